track_bias block: Iu, DAC codes, output margins, temperature, supply and power-down current into the bias tree

* word is the code pins' binary value, code = word + 1; the code pins follow
* the supply
.param word=7

* supply, with track_bias fed through its own sense source
vdd vdd 0 dc {vdd}
vtrack vdd vddtrack dc 0
ven en 0 dc {vdd}
vword word 0 dc {word}
bcode0 code0 0 v = v(vdd)*(floor(v(word) + 0.1) - 2*floor(v(word)/2 + 0.05))
bcode1 code1 0 v = v(vdd)*(floor(v(word)/2 + 0.05) - 2*floor(v(word)/4 + 0.025))
bcode2 code2 0 v = v(vdd)*(floor(v(word)/4 + 0.025) - 2*floor(v(word)/8 + 0.0125))
bcode3 code3 0 v = v(vdd)*(floor(v(word)/8 + 0.0125) - 2*floor(v(word)/16 + 0.00625))

* vcm and iref as the filter's surroundings give them
vcmsrc vcmsrc 0 dc {vdd/2}
rcm vcmsrc vcm 1k
iref vdd iref dc 1u

xtrack vddtrack 0 iref en code3 code2 code1 code0 out1 out2 out3 out4 track_bias
vsense1 out1 iset1 dc 0
vsense2 out2 iset2 dc 0
vsense3 out3 iset3 dc 0
vsense4 out4 iset4 dc 0
xbias vdd 0 vcm iset1 iset2 iset3 iset4 iref vg
+ vbp1 vbn1 vcn1 vcp1 vbp2 vbn2 vcn2 vcp2 vbp3 vbn3 vcn3 vcp3 vbp4 vbn4 vcn4 vcp4 bias_tree

* every op here ends in gmin stepping, and from zero the output cascodes'
* sources run off to nan in the first step; the tt levels below and a shorter
* first run cut the deck to about 7 s at tt, while slow still takes about 35 s
.option itl1=100
.nodeset v(iref)=0.28 v(xtrack.ngate)=0.19 v(xtrack.pgate)={vdd - 0.44} v(xtrack.ncas)=0.53 v(xtrack.nb)=0.28
.nodeset v(xtrack.pcas)={vdd - 0.67} v(xtrack.ref)={vdd - 0.47} v(xtrack.sense)={vdd} v(xtrack.kick)=0
.nodeset v(xtrack.d1a)={vdd - 0.3} v(xtrack.d10)={vdd - 0.3} v(xtrack.d11)={vdd - 0.3} v(xtrack.d12)={vdd - 0.3} v(xtrack.d13)={vdd - 0.3}
.nodeset v(xtrack.d2a)={vdd - 0.3} v(xtrack.d20)={vdd - 0.3} v(xtrack.d21)={vdd - 0.3} v(xtrack.d22)={vdd - 0.3} v(xtrack.d23)={vdd - 0.3}
.nodeset v(xtrack.d3a)={vdd - 0.3} v(xtrack.d30)={vdd - 0.3} v(xtrack.d31)={vdd - 0.3} v(xtrack.d32)={vdd - 0.3} v(xtrack.d33)={vdd - 0.3}
.nodeset v(xtrack.d4a)={vdd - 0.3} v(xtrack.d40)={vdd - 0.3} v(xtrack.d41)={vdd - 0.3} v(xtrack.d42)={vdd - 0.3} v(xtrack.d43)={vdd - 0.3}
.nodeset v(iset1)=0.28 v(iset2)=0.28 v(iset3)=0.28 v(iset4)=0.28

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0
save i(vtrack) i(vsense1) i(vsense2) i(vsense3) i(vsense4) v(vdd)

* each analysis opens a plot of its own, so values kept between analyses
* are shell variables
op
let supply = v(vdd)
set supply = "$&supply"
let iset_sum = i(vsense1) + i(vsense2) + i(vsense3) + i(vsense4)
let iu_ua = 1e6*iset_sum/16
let extra_ua = 1e6*(i(vtrack) - iset_sum)
let iset12_pct = 100*(i(vsense1)/i(vsense2) - 1)
print iu_ua extra_ua iset12_pct

* every word from 1 to 15, each from an operating point of its own; a dc
* sweep of vword found no first point at slow
set monotonic = 1
set previous = ( 0 0 0 0 )
foreach word 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vword dc = $word
  op
  let now = vector(4)
  let now[0] = i(vsense1)
  let now[1] = i(vsense2)
  let now[2] = i(vsense3)
  let now[3] = i(vsense4)
  compose before values $previous
  if vecmin(now - before) <= 0
    set monotonic = 0
  end
  set previous = ( $&now )
  if $word = 1 or $word = 7 or $word = 15
    let code = $word + 1
    set code = "$&code"
    foreach output 1 2 3 4
      let iset{$output}_code{$code}_ua = 1e6*i(vsense$output)
      print iset{$output}_code{$code}_ua
    end
  end
end
let dac_monotonic = $monotonic
print dac_monotonic

* smallest vds - vdsat of the output mirrors and cascodes at code 16 and 0.95 V
alter vword dc = 15
alter vdd dc = 0.95
alter ven dc = 0.95
alter vcmsrc dc = 0.475
op
let margin = 1
foreach output 1 2 3 4
  foreach group a 0 1 2 3
    foreach device xm xc
      let headroom = @n.xtrack.{$device}{$output}{$group}.nsg13_lv_pmos[vds] - @n.xtrack.{$device}{$output}{$group}.nsg13_lv_pmos[vdss]
      if headroom < margin
        let margin = headroom
      end
    end
  end
end
let margin_mv = 1000*margin
print margin_mv

* Iu at code 8 at 0.95, 1.1 and 1.0 V, against its value at 1.0 V
alter vword dc = 7
foreach level 0.95 1.1 1.0
  alter vdd dc = $level
  alter ven dc = $level
  alter vcmsrc dc = $level/2
  op
  let iset_sum = i(vsense1) + i(vsense2) + i(vsense3) + i(vsense4)
  set iset_sum_$level = "$&iset_sum"
end
let low = abs($iset_sum_0.95/$iset_sum_1.0 - 1)
let high = abs($iset_sum_1.1/$iset_sum_1.0 - 1)
let iu_supply_pct = 100*low
if high > low
  let iu_supply_pct = 100*high
end
print iu_supply_pct

* supply current with en low at the corner's supply
alter vdd dc = $supply
alter vcmsrc dc = $supply/2
alter ven dc = 0
op
let off_na = 1e9*i(vtrack)
print off_na
alter ven dc = $supply

* Iu at code 8 from 0 to 70 C; the option reaches the kit's models and
* overrides the corner's temperature, so it comes last
foreach temperature 0 27 70
  option temp=$temperature
  op
  let iu = 1e6*(i(vsense1) + i(vsense2) + i(vsense3) + i(vsense4))/16
  set iu_$temperature = "$&iu"
end
let iu_cold_ua = $iu_0
let iu_room_ua = $iu_27
let iu_hot_ua = $iu_70
let iu_ratio_cold = iu_cold_ua/iu_room_ua
let iu_ratio_hot = iu_hot_ua/iu_room_ua
print iu_cold_ua iu_room_ua iu_hot_ua iu_ratio_cold iu_ratio_hot
.endc
.end

lowmibq model bench: MI-OTA transconductance from the bias tree at each Iset and temperature
.option gmin=1e-18

* supply, vcm and the tree's input currents as in the filter's surroundings
vdd vdd 0 {vdd}
vcmsrc vcmx 0 {vdd/2}
rcm vcmx vcm 1k
i1 vdd iset1 4u
i2 vdd iset2 4u
i3 vdd iset3 4u
i4 vdd iset4 4u
ir vdd iref 1u
r1 vdd iset1 100meg
r2 vdd iset2 100meg
r3 vdd iset3 100meg
r4 vdd iset4 100meg
rr vdd iref 100meg

xbias vdd 0 vcm iset1 iset2 iset3 iset4 iref vg
+ vbp1 vbn1 vcn1 vcp1 vbp2 vbn2 vcn2 vcp2 vbp3 vbn3 vcn3 vcp3 vbp4 vbn4 vcn4 vcp4 bias_tree

* one input against vcm, output held at vcm so that i(vout) is the output current
* a second OTA in the deck multiplies the operating point's time several-fold,
* so each run holds one
vin inp vcm dc 0 ac 1
xota vdd 0 vcm inp vcm vcm vcm vcm vcm out bp bn vg vbp@BRANCH@ vbn@BRANCH@ vcn@BRANCH@ vcp@BRANCH@ mibd_ota
vout out vcm 0

* well junctions as lowmibq_open places them
xjp bp 0 nwell_junction area=378.27 perimeter=130.70 wells=5
xjn bn 0 nwell_junction area=378.27 perimeter=130.70 wells=5

.nodeset v(bp)={vdd/2} v(bn)={vdd/2}

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0
option reltol=1e-3 vntol=1e-3 abstol=1e-9

* a reset brings back the header's .temp, so the temperature is set with
* option temp and the currents are altered in place
let index = 0
foreach celsius @TEMPS@
  option temp=$celsius
  foreach setting @ISETS@
    let current = $setting*1e-6
    alter @i1[dc] = $&current
    alter @i2[dc] = $&current
    alter @i3[dc] = $&current
    alter @i4[dc] = $&current

    * at 5 kHz, the filter's corner, where the dividers are capacitive
    ac lin 1 5k 5k
    let gm_t{$&index}_i{$setting} = real(i(vout))
    print gm_t{$&index}_i{$setting}
  end
  let index = index + 1
end
.endc
.end

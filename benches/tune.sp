lowmibq tune: f0 against Iset
.include benches/surroundings.spice

vin insrc vcm dc 0 ac 1

xdut vdd 0 vin vcm vo io1 io2 iset1 iset2 iset3 iset4 iref lowmibq

.control
* source stepping only, never a transient op: at slow, Iset 1 and 2 uA, both
* gmin steppings failed before source stepping found the point, and skipping
* them cut the run from 544 to 156 s (schematic), f0 moving 0.02% and the Q
* error 0.03 points, both within the eased tolerances
optran 1 0 1 0 0 0
save vin vcm vo

* f0 at each Iset, all four pins together, and Q at the ends of the range
set previous = 0
set rising = 1
foreach current 1u 2u 4u 8u
  alter iset1 dc=$current
  alter iset2 dc=$current
  alter iset3 dc=$current
  alter iset4 dc=$current
  ac dec 100 100 50k
  let h = (v(vo) - v(vcm))/(v(vin) - v(vcm))
  let hmag = mag(h)
  let hphase = 180/pi*cph(h)
  let f0 = 0
  meas ac f0 when hphase=-90
  if f0 <= $previous
    set rising = 0
  end
  set previous = "$&f0"
  set f0_$current = "$&f0"

  * Q against the passband a decade below f0, as the ac bench reads it at
  * 500 Hz for Iset 4 uA
  set q_$current = 1e9
  if f0 > 1000
    let reference = 0
    let peak = 0
    meas ac reference find hmag at=$&f0/10
    meas ac peak find hmag at=$&f0
    if reference > 0 and peak > 0
      let q = 100*(peak/reference/0.70711 - 1)
      set q_$current = "$&q"
    end
  end
end

if $f0_1u > 0 and $f0_8u > 0
  let ratio = $f0_8u/$f0_1u
  let monotonic = $rising
  print ratio monotonic
end

* the worst Q error of the two ends keeps its sign
if abs($q_1u) < 1e6 and abs($q_8u) < 1e6
  let q_err_iset1_pct = $q_1u
  let q_err_iset8_pct = $q_8u
  let q_err_pct = q_err_iset1_pct
  if abs(q_err_iset8_pct) > abs(q_err_iset1_pct)
    let q_err_pct = q_err_iset8_pct
  end
  print q_err_iset1_pct q_err_iset8_pct q_err_pct
end

* f0 at each Iset for the datasheet's plots, in a plot of its own so that
* its first vector is the scale
setplot new
compose iset_ua values 1 2 4 8
compose f0_hz values $f0_1u $f0_2u $f0_4u $f0_8u
set wr_singlescale
set wr_vecnames
wrdata tune_f0.txt f0_hz
.endc
.end

lowmibq loop: phase margin of the output follower's loop
.include benches/surroundings.spice

vin insrc vcm dc 0

* the filter with the follower's loop brought out, one level down as in
* lowmibq, so the surroundings' nodesets reach it
.subckt lowmibq_loop vdd vss vin vcm vo fb io1 io2 iset1 iset2 iset3 iset4 iref
xopen vdd vss vin vcm vo fb io1 io2 iset1 iset2 iset3 iset4 iref lowmibq_open
.ends lowmibq_loop
xdut vdd 0 vin vcm vo fb io1 io2 iset1 iset2 iset3 iset4 iref lowmibq_loop

* loop-gain probe from vo to fb: voltage and current injection, both 0 at dc
* so the operating point is the closed loop's
vprobe fb vo dc 0 ac 1
iprobe 0 fb dc 0 ac 0

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0
save vo fb i(vprobe)

* voltage injection, then current injection
ac dec 50 10 10meg
set voltage = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 10 10meg

* loop gain from both injections
let voltage_ratio = -{$voltage}.v(vo)/{$voltage}.v(fb)
let current_ratio = i(vprobe)/(1 - i(vprobe))
let loopgain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loopgain_db = db(loopgain)
let loopphase = 180/pi*ph(loopgain)

* phase at the last downward unity crossing, taken as a lag between 0 and 360
* degrees, since the outer filter loop swings it through 180 degrees near f0
let unity = 0
meas ac unity when loopgain_db=0 fall=last
if unity > 0
  meas ac unity_phase find loopphase at=$&unity
  if unity_phase > 0
    let unity_phase = unity_phase - 360
  end
  let pm_deg = 180 + unity_phase
  print pm_deg
end
.endc
.end

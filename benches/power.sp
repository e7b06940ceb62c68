lowmibq power: idle supply power
.include benches/surroundings.spice

vin insrc vcm dc 0

xdut vdd 0 vin vcm vo io1 io2 iset1 iset2 iset3 iset4 iref lowmibq

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0
save vdd vdd#branch

* idle supply power of the IP's own source, which also feeds iset and iref
tran 10u 5m
let supply = -v(vdd)*i(vdd)
let supply_avg = 0
meas tran supply_avg avg supply from=1m to=5m
if supply_avg > 0
  let p_uw = 1e6*supply_avg
  print p_uw
end
.endc
.end

lowmibq_track startup: settling of vo and the iset pins from a supply ramp, or after en is low
.include benches/track_surroundings.spice

* a charge tolerance of 1e-18 C, as in the filter's own startup deck, lets
* the step control through the bulk well junctions' edge; at en's fall the
* solver still stopped on OTA1's bulk well junction (time step 2.5e-17 s)
* with 10 and with 200 us edges, and a truncation error factor of 1 in place
* of 7 takes it through
.option chgtol=1e-18 trtol=1

* supply, iref, vcm and the pins ramp up together in 10 us; wake_at > 0
* starts from a running part instead and takes en low for 1 ms from wake_at
.param wake_at=0
.param supply_from={wake_at > 0 ? 1 : 0} en_low_at={wake_at > 0 ? wake_at : 1e3}

vin insrc vcm dc 0

xdut vdd 0 vin vcm vo io1 io2 iref en code3 code2 code1 code0 lowmibq_track

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0
save vo xdut.iset1 xdut.iset2 xdut.iset3 xdut.iset4 en

* the operating point that vo and the iset pins must return to
op
set target = $curplot

tran 10u 12m 0 20u
let start = 0
meas tran start when v(en)=0.5 cross=last
let deviation = abs(v(vo) - {$target}.v(vo))
* the largest of the four pins' departures, point by point
let pin_deviation = abs(v(xdut.iset1) - {$target}.v(xdut.iset1))
foreach pin 2 3 4
  let departure = abs(v(xdut.iset{$pin}) - {$target}.v(xdut.iset{$pin}))
  let pin_deviation = (pin_deviation + departure + abs(pin_deviation - departure))/2
end
let settle = 0
let pins = 0
let late = 0
let final = 1
let final_pins = 1
meas tran settle when deviation=0.02 cross=last
meas tran pins when pin_deviation=0.001 cross=last
meas tran late find v(vo) at=9m
meas tran final find deviation at=12m
meas tran final_pins find pin_deviation at=12m
let drift = abs(late - v(vo)[length(v(vo)) - 1])
let final_mv = 1000*final
let drift_mv = 1000*drift
let final_pins_mv = 1000*final_pins
print final_mv drift_mv final_pins_mv

* still outside its band, or still moving, at the end of the 12 ms run gives
* no figure, so the run holds the part to 12 ms where its row allows 100; a
* pin 1 mV off is about a 3% Iset error, so that band also shows that the
* beta multiplier started
if settle > start and pins > start and final < 0.02 and drift < 0.002 and final_pins < 0.001
  let settle_ms = 1000*(max(settle, pins) - start)
  print settle_ms
else
  echo "Error: vo or an iset pin has not settled at 12 ms"
end
.endc
.end

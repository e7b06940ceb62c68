lowmibq startup: settling of vo from a supply ramp
.include benches/surroundings.spice

* during the ramp at slow, the step fell to 6e-17 s on a bulk well junction
* and the run stopped; a charge tolerance of 1e-18 C (default 1e-14 C) in
* the step control lets it through
.option chgtol=1e-18

* supply, vcm and bias ramp up together in 10 us
.param supply_from=0 bias_from=0

vin insrc vcm dc 0

xdut vdd 0 vin vcm vo io1 io2 iset1 iset2 iset3 iset4 iref lowmibq

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0
save vo xdut.xopen.bp1 xdut.xopen.bn1 xdut.xopen.bp2 xdut.xopen.bn2
+ xdut.xopen.bp3 xdut.xopen.bn3 xdut.xopen.bp4 xdut.xopen.bn4

* the operating point that vo must settle to, with the sources at their dc values
op
set target = $curplot

* from zero: every source starts its ramp at 0, so the initial point is all zero
tran 10u 300m 0 50u
let deviation = abs(v(vo) - {$target}.v(vo))
let settle = 0
let late = 0
let final = 1
meas tran settle when deviation=0.02 cross=last
meas tran late find v(vo) at=250m
meas tran final find deviation at=300m
let drift = abs(late - v(vo)[length(v(vo)) - 1])

* every bulk at the end against its operating point: each within the ac
* bench's 30 mV, and the two bulks of each OTA within 5 mV of each other,
* since a bulk's dc weight at vo is about 4; the common part does not reach vo
* and creeps back with the stacks' time constant, a minute at slow
let end = length(v(vo)) - 1
let bulk_final_mv = 0
let pair_final_mv = 0
foreach ota 1 2 3 4
  let plus = 1000*(v(xdut.xopen.bp{$ota})[$&end] - {$target}.v(xdut.xopen.bp{$ota}))
  let minus = 1000*(v(xdut.xopen.bn{$ota})[$&end] - {$target}.v(xdut.xopen.bn{$ota}))
  let bp{$ota}_final_mv = plus
  let bn{$ota}_final_mv = minus
  print bp{$ota}_final_mv bn{$ota}_final_mv
  if abs(plus) > bulk_final_mv
    let bulk_final_mv = abs(plus)
  end
  if abs(minus) > bulk_final_mv
    let bulk_final_mv = abs(minus)
  end
  if abs(plus - minus) > pair_final_mv
    let pair_final_mv = abs(plus - minus)
  end
end
print bulk_final_mv pair_final_mv

* still outside the band, or still moving, at the end gives no figure
if settle > 0 and final < 0.02 and drift < 0.002 and bulk_final_mv < 30 and pair_final_mv < 5
  let settle_ms = 1000*settle
  print settle_ms
else
  echo "Error: vo or a bulk has not settled at 300 ms"
end
.endc
.end

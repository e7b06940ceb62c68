lowmibq late: settling of vo when the bias currents arrive 100 ms after the supply
.include benches/surroundings.spice

* as in the startup deck, the step fell to 6e-17 s on a bulk well junction
* at slow and stopped the run; a charge tolerance of 1e-18 C let it through
* until the tail-bias stacks gained their cascodes, and a truncation error
* factor of 1 in place of 7 now takes it through, as in the tracked startup
.option chgtol=1e-18 trtol=1

* supply and vcm ramp up in 10 us, the bias currents at 100 ms
.param supply_from=0 bias_from=0 bias_at=100m

vin insrc vcm dc 0

xdut vdd 0 vin vcm vo io1 io2 iset1 iset2 iset3 iset4 iref lowmibq

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0
save vo

* the operating point that vo must settle to, with the bias present
op
set reference = $curplot

* start from zero: an op with every source at its time-zero value stands in
* for uic, which stalls on the first steps of the supply ramp
alter vdd dc=0
alter vcmsrc dc=0
alter iset1 dc=0
alter iset2 dc=0
alter iset3 dc=0
alter iset4 dc=0
alter iref dc=0
op

* bias off for 100 ms, then 300 ms with it
tran 10u 400m 0 50u
let deviation = abs(v(vo) - {$reference}.v(vo))
let last = length(time) - 1
let biased = time gt 100m
let outside = biased*(deviation gt 0.02)
let exit = vecmax(outside*vector(length(time)))
let arrival = floor(mean(time lt 100m)*length(time) + 0.5)
let late = floor(mean(time lt 350m)*length(time) + 0.5)
let drift = abs(v(vo)[$&late] - v(vo)[$&last])
let arrival_dev_mv = 1000*deviation[$&arrival]
let peak_dev_mv = 1000*vecmax(biased*deviation)
print arrival_dev_mv peak_dev_mv

* last exit from the band, interpolated; never outside after 100 ms gives 0
if exit lt last and deviation[$&last] lt 0.02 and drift lt 0.002
  if exit gt 0
    let next = exit + 1
    let step = (deviation[$&exit] - 0.02)/(deviation[$&exit] - deviation[$&next])
    let crossing = time[$&exit] + step*(time[$&next] - time[$&exit])
  else
    let crossing = 100m
  end
  let settle_ms = 1000*(crossing - 100m)
  print settle_ms
else
  echo "Error: vo has not settled at 400 ms"
end
.endc
.end

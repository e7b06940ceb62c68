lowmibq tone: DC gain shift under a 20 kHz stopband tone
.include benches/surroundings.spice

* 20 mV above vcm plus a 100 mV peak 20 kHz tone, from a 10k source
vin insrc vcm dc 0.02 sin(0.02 0.1 20k)

xdut vdd 0 vin vcm vo io1 io2 iset1 iset2 iset3 iset4 iref lowmibq

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0
save vin vcm vo

* the junction charges on the bulks gain a DC current under the tone that
* grows with the time step, and at tt it reaches vo through bulks that settle
* in about 10 ms, so a long run at coarse steps reads up to 10 mV low; the
* tone runs 2 ms from the operating point at 0.05 us steps instead, where that
* error stays within 0.03 dB, and the first point is the level without it
tran 0.05u 2m 0 0.05u
linearize vin vcm vo
let out = v(vo) - v(vcm)
let in = v(vin) - v(vcm)
let quiet_gain = out[0]/in[0]

* means over the last five tone periods (5000 samples) and the five before
let last = length(time) - 1
let first = last - 4999
let late = first - 1
let early = late - 4999
let output = mean(out[$&first,$&last])
let input = mean(in[$&first,$&last])
let drift_uv_per_ms = 4e6*(output - mean(out[$&early,$&late]))

* 50 uV/ms over the bulks' 10 ms at tt leaves at most 0.5 mV to come
if abs(drift_uv_per_ms) lt 50
  let dcgain_shift_db = db(output/input/quiet_gain)
  print dcgain_shift_db drift_uv_per_ms
else
  echo "Error: vo still drifts at 2 ms ($&drift_uv_per_ms uV/ms)"
end
.endc
.end

lowmibq tone: DC gain shift under a 20 kHz stopband tone
.include benches/surroundings.spice

* 20 mV above vcm plus a 100 mV peak 20 kHz tone, from a 10k source
vin insrc vcm dc 0.02 sin(0.02 0.1 20k)

xdut vdd 0 vin vcm vo io1 io2 iset1 iset2 iset3 iset4 iref lowmibq

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0
save vin vcm vo

* DC levels without the tone, vin at vcm + 20 mV
op
set quiet = $curplot

* the bulks settle with a time constant of about 0.4 ms at fast and 10 ms
* at tt, so 30 ms covers both; at slow (about 0.3 s) vo still drifts at the
* end and the run gives no figure
*
* the integration of the 20 kHz tone leaves a DC error on the bulks that is
* proportional to the time step (at tt, with linear resistors in place of
* the stacks, vo moved -9.1 mV at 1 us steps, -4.7 mV at 0.5 us and -2.4 mV
* at 0.25 us), far above the effect sought and unchanged by tighter
* tolerances, so the run is made at 1 us and 0.5 us and the DC levels are
* extrapolated to a zero step (Richardson, first order): 2 x fine - coarse
alter vin dc=0.02
tran 1u 30m 26m 1u
linearize vin vcm vo
set coarse = $curplot
tran 1u 30m 26m 0.5u
linearize vin vcm vo
set fine = $curplot

* means over the last two 2 ms windows (2000 samples, 40 tone periods)
let last = length({$fine}.time) - 1
let middle = last - 1999
let first = middle - 2000
let before = middle - 1
let out_c = {$coarse}.v(vo) - {$coarse}.v(vcm)
let out_f = {$fine}.v(vo) - {$fine}.v(vcm)
let in_c = {$coarse}.v(vin) - {$coarse}.v(vcm)
let in_f = {$fine}.v(vin) - {$fine}.v(vcm)
let output_c = mean(out_c[$&middle,$&last])
let output_f = mean(out_f[$&middle,$&last])
let input_c = mean(in_c[$&middle,$&last])
let input_f = mean(in_f[$&middle,$&last])
let output = 2*output_f - output_c
let input = 2*input_f - input_c
let drift_c = output_c - mean(out_c[$&first,$&before])
let drift_f = output_f - mean(out_f[$&first,$&before])
let drift = abs(2*drift_f - drift_c)
let settled = drift lt 100u

if settled
  let quiet_gain = ({$quiet}.v(vo) - {$quiet}.v(vcm))/({$quiet}.v(vin) - {$quiet}.v(vcm))
  let dcgain_shift_db = db(output/input/quiet_gain)
  let dcgain_shift_1us_db = db(output_c/input_c/quiet_gain)
  let dcgain_shift_05us_db = db(output_f/input_f/quiet_gain)
  print dcgain_shift_db dcgain_shift_1us_db dcgain_shift_05us_db
else
  echo "Error: vo still drifts at 30 ms"
end
.endc
.end

lowmibq func: two-tone passband gain and 20 kHz rejection
.include benches/surroundings.spice

* two tones in series from a 10k source at vcm
vin insrc tone dc 0 sin(0 0.1 1k)
vin2 tone vcm dc 0 sin(0 0.1 20k)

xdut vdd 0 vin vcm vo io1 io2 iset1 iset2 iset3 iset4 iref lowmibq

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0
save vo

* two whole periods of 1 kHz after 2 ms of settling, on a 0.5 us grid
tran 0.5u 4m 2m 0.5u
linearize v(vo)
let last = length(time) - 2
let wave = v(vo)[0,$&last]
let moment = time[0,$&last]

* amplitude of each tone at vo
let cosine = mean(wave*cos(2*pi*1e3*moment))
let sine = mean(wave*sin(2*pi*1e3*moment))
let low = 2*sqrt(cosine*cosine + sine*sine)
let cosine = mean(wave*cos(2*pi*20e3*moment))
let sine = mean(wave*sin(2*pi*20e3*moment))
let high = 2*sqrt(cosine*cosine + sine*sine)
if low > 0 and high > 0
  let gain_1k_db = db(low/0.1)
  let reject_db = gain_1k_db - db(high/0.1)
  print gain_1k_db reject_db
end
.endc
.end

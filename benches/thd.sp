lowmibq thd: distortion of vo for a 150 mV peak, 1 kHz input
.include benches/surroundings.spice

vin insrc vcm dc 0 sin(0 0.15 1k)

xdut vdd 0 vin vcm vo io1 io2 iset1 iset2 iset3 iset4 iref lowmibq

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0
save vo vcm

* four whole periods after 2 ms of settling, on a 1 us grid
tran 1u 6m 2m 1u
linearize v(vo) v(vcm)
let last = length(time) - 2
let wave = v(vo)[0,$&last]
let moment = time[0,$&last]

* harmonics 2 to 10 against the fundamental
let cosine = mean(wave*cos(2*pi*1e3*moment))
let sine = mean(wave*sin(2*pi*1e3*moment))
let fundamental = 2*sqrt(cosine*cosine + sine*sine)
let distortion = 0
let harmonic = 2
while harmonic <= 10
  let cosine = mean(wave*cos(2*pi*1e3*harmonic*moment))
  let sine = mean(wave*sin(2*pi*1e3*harmonic*moment))
  let distortion = distortion + 4*(cosine*cosine + sine*sine)
  let harmonic = harmonic + 1
end
* the mean over the whole periods, the part's output offset under the signal
let offset_mv = 1000*(mean(wave) - mean(v(vcm)[0,$&last]))
if fundamental > 0
  let thd_pct = 100*sqrt(distortion)/fundamental
  print thd_pct offset_mv
end
.endc
.end

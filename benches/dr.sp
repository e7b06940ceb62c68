lowmibq dr: input at 1% THD over the integrated output noise
.include benches/surroundings.spice

* KLU breaks .noise
.options sparse

vin insrc vcm dc 0 ac 1 sin(0 0.15 1k)

xdut vdd 0 vin vcm vo io1 io2 iset1 iset2 iset3 iset4 iref lowmibq

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0

* output noise from 10 Hz to 5 kHz, integrated by the analysis
* a sweep from 10 Hz would stop at 4.79 kHz, so it starts at 5 kHz / 10^2.7
noise v(vo) vin dec 50 9.9763 5k
setplot noise2
set noise_rms = "$&onoise_total"

* bisection on the 1 kHz amplitude for 1% THD, eight runs between 0 and 0.5 V peak
save vo
set passing = 0
set failing = 0.5
repeat 8
  let amplitude = ($passing + $failing)/2
  set amplitude = "$&amplitude"
  alter @vin[sin] = [ 0 $amplitude 1k ]

  * four whole periods after 2 ms of settling, on a 1 us grid
  tran 1u 6m 2m 1u
  linearize v(vo)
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
  let thd_pct = 100*sqrt(distortion)/fundamental
  echo "amplitude $amplitude V peak, thd $&thd_pct %"
  if thd_pct <= 1
    set passing = $amplitude
  else
    set failing = $amplitude
  end
end

* the largest amplitude that passed, in rms, over the noise
if $passing > 0 and $noise_rms > 0
  let dr_db = db($passing/sqrt(2)/$noise_rms)
  print dr_db
end
.endc
.end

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

* secant steps on log THD against log amplitude toward 1% THD, three runs
* from 0.2 V peak; the first step takes THD to grow as the fourth power of the
* amplitude, as the filter's does between 0.2 and 0.24 V at tt
save vo
set amplitude = 0.2
set previous_amplitude = 0
set previous_thd = 0
set rising = 1
repeat 3
  alter @vin[sin] = [ 0 $amplitude 1k ]

  * four whole periods after 1 ms of settling, on a 1 us grid
  tran 1u 5m 1m 1u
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

  * next amplitude where the line through the last two runs meets 1%
  let slope = 4
  if $previous_thd > 0 and $amplitude <> $previous_amplitude
    let slope = ln(thd_pct/$previous_thd)/ln($amplitude/$previous_amplitude)
  end
  if slope < 0.5
    set rising = 0
    let slope = 0.5
  end
  let estimate = $amplitude*exp(-ln(thd_pct)/slope)
  set previous_amplitude = $amplitude
  set previous_thd = "$&thd_pct"
  set estimate = "$&estimate"
  set amplitude = "$&estimate"
  if $estimate > 0.5
    set amplitude = 0.5
  end
end

* the amplitude at 1% THD, in rms, over the noise
if $rising and $estimate > 0 and $estimate <= 0.5 and $noise_rms > 0
  let dr_db = db($estimate/sqrt(2)/$noise_rms)
  print dr_db
else
  echo "Error: no amplitude at 1% THD up to 0.5 V peak (estimate $estimate V, last thd $previous_thd %)"
end
.endc
.end

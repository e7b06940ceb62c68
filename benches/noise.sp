lowmibq noise: integrated output noise, 10 Hz to 5 kHz
.include benches/surroundings.spice

* KLU breaks .noise
.options sparse

vin insrc vcm dc 0 ac 1

xdut vdd 0 vin vcm vo io1 io2 iset1 iset2 iset3 iset4 iref lowmibq

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0

* output noise from 10 Hz to 5 kHz, integrated by the analysis
* a sweep from 10 Hz would stop at 4.79 kHz, so it starts at 5 kHz / 10^2.7
noise v(vo) vin dec 50 9.9763 5k
setplot noise2
let vn_mv = 1000*onoise_total
print vn_mv

* density for the datasheet's plots
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum
.endc
.end

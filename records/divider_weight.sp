lowmibq divider weight: OTA1's bulk against vin from 10 uHz to 20 kHz, with the filter's Q
.include benches/surroundings.spice

* the record of the cause of the Q error at the low end of the tuning range (make
* divider_weight): bp1's divider takes vin, vcm, vcm and its ground leg to vcm, so
* v(bp1)/v(vin) is that divider's weight as OTA1 sees it, loaded by the bulk's own
* capacitance (the pair's bulk terminals and the wells on bp1)
vin insrc vcm dc 0 ac 1
xdut vdd 0 vin vcm vo io1 io2 iset1 iset2 iset3 iset4 iref lowmibq

.control
optran 1 1 1 0 0 0
save vin vcm vo xdut.xopen.bp1
ac dec 50 1e-5 20k
let w = (v(xdut.xopen.bp1) - v(vcm))/(v(vin) - v(vcm))
let wmag = mag(w)
let wphase = 180/pi*cph(w)
let w_dc = wmag[0]
meas ac w_100 find wmag at=100
meas ac w_1k find wmag at=1k
meas ac w_5k find wmag at=5k
meas ac wmax max wmag from=10 to=5k
meas ac wmin min wmag from=10 to=5k
meas ac lag_deg min wphase from=1e-5 to=20k
meas ac lead_deg max wphase from=1e-5 to=20k
let step_pct = 100*(w_5k/w_dc - 1)
let spread_pct = 100*(wmax - wmin)/w_dc
print w_dc w_100 w_1k w_5k step_pct spread_pct lag_deg lead_deg

* the filter's Q as the ac bench reads it
let h = (v(vo) - v(vcm))/(v(vin) - v(vcm))
let hmag = mag(h)
let hphase = 180/pi*cph(h)
meas ac f0 when hphase=-90
meas ac h500 find hmag at=500
meas ac hf0 find hmag at=$&f0
let f0_hz = f0
let q_err_pct = 100*(hf0/h500/0.70711 - 1)
print f0_hz q_err_pct
.endc
.end

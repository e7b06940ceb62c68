lowmibq model bench: f0, gain, offset and node capacitances of the whole filter at Iset 4 uA
vin insrc vcm dc 0 ac 1
xdut vdd 0 vin vcm vo io1 io2 iset1 iset2 iset3 iset4 iref lowmibq

* s-parameter ports on v1, v2, vo and vin, each through a hold capacitor that
* is open at DC, so the ports leave the operating point alone
* the holds start at 1e-24 F, which keeps the ports off the ac transfer, and
* become 1 F for the sp analysis
* z0 of 1 meg keeps S well away from 1 at these microsiemens, so Y keeps its digits
vport1 port1 vcm dc 0 ac 0 portnum 1 z0 1meg
chold1 port1 xdut.xopen.xcore.v1 1e-24
vport2 port2 vcm dc 0 ac 0 portnum 2 z0 1meg
chold2 port2 xdut.xopen.v2 1e-24
vport3 port3 vcm dc 0 ac 0 portnum 3 z0 1meg
chold3 port3 vo 1e-24
vport4 port4 vcm dc 0 ac 0 portnum 4 z0 1meg
chold4 port4 vin 1e-24

.option keepopinfo

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0
save vin vcm vo xdut.xopen.xcore.v1 xdut.xopen.v2
+ xdut.xopen.bp1 xdut.xopen.bn1 xdut.xopen.bp2 xdut.xopen.bn2
+ xdut.xopen.bp3 xdut.xopen.bn3 xdut.xopen.bp4 xdut.xopen.bn4

* transfer about vcm around the corner, and 500 Hz for the gain
ac dec 200 200 20k
set acplot = $curplot

* operating point with vin at vcm
setplot previous
let offset_v = v(vo) - v(vcm)

* the largest bulk error against its divider's mean, as in the ac bench
let bulk_err = vector(8)
let bulk_err[0] = v(xdut.xopen.bp1) - (v(vin) + 3*v(vcm))/4
let bulk_err[1] = v(xdut.xopen.bn1) - (v(vo) + 3*v(vcm))/4
let bulk_err[2] = v(xdut.xopen.bp2) - (v(xdut.xopen.xcore.v1) + 3*v(vcm))/4
let bulk_err[3] = v(xdut.xopen.bn2) - (v(vo) + 3*v(vcm))/4
let bulk_err[4] = v(xdut.xopen.bp3) - (v(xdut.xopen.v2) + 3*v(vcm))/4
let bulk_err[5] = v(xdut.xopen.bn3) - (v(vo) + 3*v(vcm))/4
let bulk_err[6] = v(xdut.xopen.bp4) - (v(vo) + 3*v(vcm))/4
let bulk_err[7] = v(xdut.xopen.bn4) - v(vcm)
let bulk_err_mv = 1000*vecmax(abs(bulk_err))
print offset_v bulk_err_mv

setplot $acplot
let h = (v(vo) - v(vcm))/(v(vin) - v(vcm))
let hmag = mag(h)
let hphase = 180/pi*cph(h)
meas ac f0_hz when hphase=-90
meas ac gain_500 find hmag at=500

* short-circuit admittances at f0's octave and either side of it: each
* node's own capacitance with the others held, and the OTAs' gm in place
* at 1 MHz the extracted C array already reads 2 percent low, and with the
* other nodes free the loops through vo swamp it near f0
save all
alter chold1 1
alter chold2 1
alter chold3 1
alter chold4 1
sp oct 1 2.5k 10k
let omega = 2*pi*real(frequency)
let c1 = imag(Y_1_1)/omega
let c2 = imag(Y_2_2)/omega

* vo with v2 moving along, so that OTA3's own current drops out: its bulk
* dividers lead by several degrees at fast and 70 C, which alone moved vo's
* reading by 30 percent from 2.5 to 10 kHz
let co = imag(Y_3_3 + Y_3_2)/omega

let c1_f = c1[1]
let c2_f = c2[1]
let co_f = co[1]
let c1_spread = vecmax(c1)/vecmin(c1) - 1
let c2_spread = vecmax(c2)/vecmin(c2) - 1
let co_spread = vecmax(co)/vecmin(co) - 1
print c1_f c2_f co_f c1_spread c2_spread co_spread

* OTA1 from vin and vo, OTA2 from v1 and vo, OTA3 from v2, at 5 kHz
let gm1p_filter_s = -real(Y_1_4[1])
let gm1n_filter_s = real(Y_1_3[1])
let gm2p_filter_s = -real(Y_2_1[1])
let gm2n_filter_s = real(Y_2_3[1])
let gm3p_filter_s = -real(Y_3_2[1])
print gm1p_filter_s gm1n_filter_s gm2p_filter_s gm2n_filter_s gm3p_filter_s
.endc
.end

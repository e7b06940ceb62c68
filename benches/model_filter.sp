lowmibq model bench: f0, gain, offset and node capacitances of the whole filter at Iset 4 uA, f0 at 1 and 8 uA
vin insrc vcm dc 0 ac 1
xdut vdd 0 vin vcm vo io1 io2 iset1 iset2 iset3 iset4 iref lowmibq

* s-parameter ports on v1, v2, vo and vin
@PORTS@

.option keepopinfo

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0
@SAVE@

* transfer about vcm around the corner, and 500 Hz for the gain
ac dec 200 200 20k
set acplot = $curplot

* operating point with vin at vcm
setplot previous
let offset_v = v(vo) - v(vcm)

* the largest bulk error against its divider's mean, as in the ac bench
@BULK_CHECK@
let bulk_err_mv = bulk_mv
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
@CAPACITANCES@

* OTA1 from vin and vo, OTA2 from v1 and vo, OTA3 from v2, at 5 kHz
let gm1p_filter_s = -real(Y_1_4[1])
let gm1n_filter_s = real(Y_1_3[1])
let gm2p_filter_s = -real(Y_2_1[1])
let gm2n_filter_s = real(Y_2_3[1])
let gm3p_filter_s = -real(Y_3_2[1])
print gm1p_filter_s gm1n_filter_s gm2p_filter_s gm2n_filter_s gm3p_filter_s

* f0 at the ends of the tuning range, all four pins together, with the ports off
* source stepping alone: at slow and 1 uA, dynamic and then true gmin stepping failed
* before source stepping found the point, and took most of the run's time
alter chold1 1e-24
alter chold2 1e-24
alter chold3 1e-24
alter chold4 1e-24
optran 1 0 1 0 0 0
foreach setting @TUNING_ENDS@
  let current = $setting*1e-6
  alter @iset1[dc] = $&current
  alter @iset2[dc] = $&current
  alter @iset3[dc] = $&current
  alter @iset4[dc] = $&current
  ac dec 100 100 20k
  let h = (v(vo) - v(vcm))/(v(vin) - v(vcm))
  let hphase = 180/pi*cph(h)
  let f0_end = 0
  meas ac f0_end when hphase=-90
  if f0_end > 0
    let f0_iset{$setting}_hz = f0_end
    print f0_iset{$setting}_hz
  end
  setplot previous
@BULK_CHECK@
  let bulk_err_iset{$setting}_mv = bulk_mv
  print bulk_err_iset{$setting}_mv
end
.endc
.end

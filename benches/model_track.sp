lowmibq model bench: f0 of the tracked filter at code 8 and the corner's temperature
vin insrc vcm dc 0 ac 1
xdut vdd 0 vin vcm vo io1 io2 iref en code3 code2 code1 code0 lowmibq_track

.option keepopinfo

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0

* the bench's code rather than the surroundings' default; the reset keeps the header's .temp
alterparam word=@WORD@
reset
@SAVE@

* transfer about vcm around the corner
ac dec 200 200 20k
set acplot = $curplot

* operating point with vin at vcm
setplot previous
@BULK_CHECK@
let track_bulk_err_mv = bulk_mv
print track_bulk_err_mv

setplot $acplot
let h = (v(vo) - v(vcm))/(v(vin) - v(vcm))
let hphase = 180/pi*cph(h)
meas ac track_f0_hz when hphase=-90
.endc
.end

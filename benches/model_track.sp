lowmibq model bench: f0 of the tracked filter at code 8 and 27 C
vin insrc vcm dc 0 ac 1
xdut vdd 0 vin vcm vo io1 io2 iref en code3 code2 code1 code0 lowmibq_track

.option keepopinfo

* the bench's code rather than the surroundings' default
.param word=@WORD@

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0

@SAVE@

* transfer about vcm around the corner, at 27 C: at slow and 0 C the tracked
* filter's operating point failed gmin and source stepping in this deck
option temp=@TEMP@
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

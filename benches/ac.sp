lowmibq ac: f0, Q, DC gain, passband flatness, offset, bulk levels and output-stack margins
.include benches/surroundings.spice

vin insrc vcm dc 0 ac 1
xdut vdd 0 vin vcm vo io1 io2 iset1 iset2 iset3 iset4 iref lowmibq

* the ac analysis keeps its operating point as a plot of its own, so one
* operating point serves the DC levels and the sweep
.option keepopinfo

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0
save vin vcm vo xdut.xopen.xcore.v1 xdut.xopen.v2
+ xdut.xopen.bp1 xdut.xopen.bn1 xdut.xopen.bp2 xdut.xopen.bn2
+ xdut.xopen.bp3 xdut.xopen.bn3 xdut.xopen.bp4 xdut.xopen.bn4

* one sweep from 10 uHz, far below every bulk's corner, to 20 kHz
ac dec 50 1e-5 20k
set acplot = $curplot

* operating point with vin at vcm
setplot previous
let offset_mv = 1000*(v(vo) - v(vcm))

* each bulk against the mean of its divider's three inputs and ground leg
let bulk_bp1_err_mv = 1000*(v(xdut.xopen.bp1) - (v(vin) + 3*v(vcm))/4)
let bulk_bn1_err_mv = 1000*(v(xdut.xopen.bn1) - (v(vo) + 3*v(vcm))/4)
let bulk_bp2_err_mv = 1000*(v(xdut.xopen.bp2) - (v(xdut.xopen.xcore.v1) + 3*v(vcm))/4)
let bulk_bn2_err_mv = 1000*(v(xdut.xopen.bn2) - (v(vo) + 3*v(vcm))/4)
let bulk_bp3_err_mv = 1000*(v(xdut.xopen.bp3) - (3*v(xdut.xopen.v2) + v(vcm))/4)
let bulk_bn3_err_mv = 1000*(v(xdut.xopen.bn3) - (3*v(vo) + v(vcm))/4)
let bulk_bp4_err_mv = 1000*(v(xdut.xopen.bp4) - (v(vo) + 3*v(vcm))/4)
let bulk_bn4_err_mv = 1000*(v(xdut.xopen.bn4) - v(vcm))
foreach bulk bp1 bn1 bp2 bn2 bp3 bn3 bp4 bn4
  let error = bulk_{$bulk}_err_mv
  print bulk_{$bulk}_err_mv
  if abs(error) > 30
    set bulk_off = $bulk
  end
end

* smallest vds - vdsat of the output stacks of OTA3 and OTA4: sinks,
* cascodes, loads; OTA1 and OTA2 are in the drawn core, whose extraction
* renumbers its devices, so the ota bench reads theirs
set stacks = ( xota3 xota4 )
set nmos = ( xm5 xm6 xm7 xm8 )
set pmos = ( xm9 xm10 xm11 xm12 )
let index = 3
foreach stack $stacks

  * OTA4 has a second output copy, its devices suffixed c
  if index = 4
    set nmos = ( xm5 xm6 xm7 xm8 xm5c xm6c xm7c xm8c )
    set pmos = ( xm9 xm10 xm11 xm12 xm9c xm10c xm11c xm12c )
  end
  let margin = 1
  foreach device $nmos
    let headroom = @n.xdut.xopen.{$stack}.{$device}.nsg13_lv_nmos[vds] - @n.xdut.xopen.{$stack}.{$device}.nsg13_lv_nmos[vdss]
    if headroom < margin
      let margin = headroom
    end
  end
  foreach device $pmos
    let headroom = @n.xdut.xopen.{$stack}.{$device}.nsg13_lv_pmos[vds] - @n.xdut.xopen.{$stack}.{$device}.nsg13_lv_pmos[vdss]
    if headroom < margin
      let margin = headroom
    end
  end
  let margin_ota{$&index}_mv = 1000*margin
  print margin_ota{$&index}_mv
  let index = index + 1
end

* a bulk off its divider value means a false DC point, so void the run
if $?bulk_off
  echo "Error: bulk $bulk_off sits more than 30 mV from its divider value"
else
  print offset_mv

  * transfer about vcm
  setplot $acplot
  let h = (v(vo) - v(vcm))/(v(vin) - v(vcm))
  let hmag = mag(h)
  let hphase = 180/pi*cph(h)
  let f0 = 0
  let h100 = 0
  let h500 = 0
  let hf0 = 0
  let hpeak = 0
  meas ac f0 when hphase=-90
  meas ac h100 find hmag at=100
  meas ac h500 find hmag at=500
  meas ac hpeak max hmag from=100 to=2k
  if f0 > 0
    meas ac hf0 find hmag at=$&f0
  end

  * dc gain as the gain at 10 uHz, the sweep's first point; the real part
  * keeps the sign, so a gain that is not positive gives no figure
  let dcgain = real(h[0])

  let f0_hz = f0
  if f0_hz > 0 and h100 > 0 and h500 > 0 and hf0 > 0 and hpeak > 0 and dcgain > 0
    let q_err_pct = 100*(hf0/h500/0.70711 - 1)
    let dcgain_err_db = db(dcgain) - db(h500)
    let flat_db = db(hpeak) - db(h100)
    print f0_hz q_err_pct dcgain_err_db flat_db
  end

  * sweep for the datasheet's plots
  set wr_singlescale
  set wr_vecnames
  wrdata ac_response.txt hmag hphase
end
.endc
.end

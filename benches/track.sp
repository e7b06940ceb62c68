lowmibq_track track: f0 and Q at code 8 from 0 to 70 C, and f0 against the supply at 27 C
.include benches/track_surroundings.spice

vin insrc vcm dc 0 ac 1

xdut vdd 0 vin vcm vo io1 io2 iref en code3 code2 code1 code0 lowmibq_track

.option keepopinfo

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0
save vdd vin vcm vo xdut.xfilter.xopen.xcore.v1 xdut.xfilter.xopen.v2
+ xdut.xfilter.xopen.bp1 xdut.xfilter.xopen.bn1 xdut.xfilter.xopen.bp2 xdut.xfilter.xopen.bn2
+ xdut.xfilter.xopen.bp3 xdut.xfilter.xopen.bn3 xdut.xfilter.xopen.bp4 xdut.xfilter.xopen.bn4

* the corner's process, supply and passives at three temperatures, then
* 27 C at the two supplies of 0.95, 1.0 and 1.1 V that the corner lacks; the
* temperature option reaches the kit's MOS and resistor models, so the
* corner's own temperature is overridden here
* cases above 500 are supplies in mV
set cases = ( 27 0 70 950 1000 1100 )
set corner_supply = 0
foreach case $cases
  set temperature = $case
  set name = $case
  if $case > 500
    set temperature = 27
    set name = v$case
    if abs($case - $corner_supply) < 1
      set f0_{$name} = $f0_27
      set q_{$name} = $q_27
      continue
    end
    let supply = $case/1000
    set supply = "$&supply"
    alterparam vdd=$supply
    reset
  end
  option temp=$temperature
  ac dec 50 100 20k
  set acplot = $curplot

  * bulks against their divider values, as the ac bench checks them
  setplot previous
  if $corner_supply = 0
    let corner = 1000*v(vdd)
    set corner_supply = "$&corner"
  end
  let bulk_bp1_err_mv = 1000*(v(xdut.xfilter.xopen.bp1) - (v(vin) + 3*v(vcm))/4)
  let bulk_bn1_err_mv = 1000*(v(xdut.xfilter.xopen.bn1) - (v(vo) + 3*v(vcm))/4)
  let bulk_bp2_err_mv = 1000*(v(xdut.xfilter.xopen.bp2) - (v(xdut.xfilter.xopen.xcore.v1) + 3*v(vcm))/4)
  let bulk_bn2_err_mv = 1000*(v(xdut.xfilter.xopen.bn2) - (v(vo) + 3*v(vcm))/4)
  let bulk_bp3_err_mv = 1000*(v(xdut.xfilter.xopen.bp3) - (3*v(xdut.xfilter.xopen.v2) + v(vcm))/4)
  let bulk_bn3_err_mv = 1000*(v(xdut.xfilter.xopen.bn3) - (3*v(vo) + v(vcm))/4)
  let bulk_bp4_err_mv = 1000*(v(xdut.xfilter.xopen.bp4) - (v(vo) + 3*v(vcm))/4)
  let bulk_bn4_err_mv = 1000*(v(xdut.xfilter.xopen.bn4) - v(vcm))
  foreach bulk bp1 bn1 bp2 bn2 bp3 bn3 bp4 bn4
    let error = bulk_{$bulk}_err_mv
    if abs(error) > 30
      set bulk_off = "$bulk in case $case"
    end
  end

  setplot $acplot
  let h = (v(vo) - v(vcm))/(v(vin) - v(vcm))
  let hmag = mag(h)
  let hphase = 180/pi*cph(h)
  let f0 = 0
  let h500 = 0
  let hf0 = 0
  meas ac f0 when hphase=-90
  meas ac h500 find hmag at=500
  if f0 > 0
    meas ac hf0 find hmag at=$&f0
  end
  set f0_{$name} = "$&f0"
  set q_{$name} = 1e9
  if f0 > 0 and h500 > 0 and hf0 > 0
    let q = 100*(hf0/h500/0.70711 - 1)
    set q_{$name} = "$&q"
  end
end

if $?bulk_off
  echo "Error: bulk $bulk_off sits more than 30 mV from its divider value"
else
  if $f0_0 > 0 and $f0_27 > 0 and $f0_70 > 0
    let f0_cold_hz = $f0_0
    let f0_hz = $f0_27
    let f0_hot_hz = $f0_70
    print f0_cold_hz f0_hz f0_hot_hz

    * the larger departure from 27 C keeps its sign, and so does the
    * frequency farthest from 5 kHz
    let drift_cold_pct = 100*(f0_cold_hz/f0_hz - 1)
    let drift_hot_pct = 100*(f0_hot_hz/f0_hz - 1)
    let drift_pct = drift_cold_pct
    if abs(drift_hot_pct) > abs(drift_cold_pct)
      let drift_pct = drift_hot_pct
    end
    let f0_worst_hz = f0_hz
    if abs(f0_cold_hz - 5000) > abs(f0_worst_hz - 5000)
      let f0_worst_hz = f0_cold_hz
    end
    if abs(f0_hot_hz - 5000) > abs(f0_worst_hz - 5000)
      let f0_worst_hz = f0_hot_hz
    end
    print drift_cold_pct drift_hot_pct drift_pct f0_worst_hz
  end
  if abs($q_0) < 1e6 and abs($q_27) < 1e6 and abs($q_70) < 1e6
    let q_err_cold_pct = $q_0
    let q_err_27_pct = $q_27
    let q_err_hot_pct = $q_70
    let q_err_pct = q_err_27_pct
    if abs(q_err_cold_pct) > abs(q_err_pct)
      let q_err_pct = q_err_cold_pct
    end
    if abs(q_err_hot_pct) > abs(q_err_pct)
      let q_err_pct = q_err_hot_pct
    end
    print q_err_cold_pct q_err_27_pct q_err_hot_pct q_err_pct
  end

  * the larger departure from 1.0 V keeps its sign
  if $f0_v950 > 0 and $f0_v1000 > 0 and $f0_v1100 > 0
    let supply_low_pct = 100*($f0_v950/$f0_v1000 - 1)
    let supply_high_pct = 100*($f0_v1100/$f0_v1000 - 1)
    let supply_pct = supply_low_pct
    if abs(supply_high_pct) > abs(supply_low_pct)
      let supply_pct = supply_high_pct
    end
    print supply_low_pct supply_high_pct supply_pct
  end
end
.endc
.end

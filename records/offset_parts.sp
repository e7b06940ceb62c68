lowmibq offset parts: OTA1's input offset from each device's threshold and mobility spread
.include build/offset_parts/mibd_ota_probe.spice
.param iset=4u
.option gmin=1e-18

vdd vdd 0 {vdd}
vcmsrc vcmx 0 {vdd/2}
rcm vcmx vcm 1k
i1 vdd iset1 {iset}
i2 vdd iset2 {iset}
i3 vdd iset3 {iset}
i4 vdd iset4 {iset}
ir vdd iref 1u
r1 vdd iset1 100meg
r2 vdd iset2 100meg
r3 vdd iset3 100meg
r4 vdd iset4 100meg
rr vdd iref 100meg

xbias vdd 0 vcm iset1 iset2 iset3 iset4 iref vg
+ vbp1 vbn1 vcn1 vcp1 vbp2 vbn2 vcn2 vcp2 vbp3 vbn3 vcn3 vcp3 vbp4 vbn4 vcn4 vcp4 bias_tree

* OTA1 as the core wires it, vin on inp1 and vo on inn1, output held at vcm
vin inp vcm dc 0
xota vdd 0 vcm inp vcm vcm vcm vcm vcm out bp bn vg vbp1 vbn1 vcn1 vcp1 mibd_ota_probe
vout out vcm 0
xjp bp 0 nwell_junction area=378.27 perimeter=130.70 wells=5
xjn bn 0 nwell_junction area=378.27 perimeter=130.70 wells=5
.nodeset v(bp)={vdd/2} v(bn)={vdd/2}
* near the tree's tt levels, so that slow finds the running state
.nodeset v(vg)=0.1
.nodeset v(vbp1)={vdd-0.48} v(vbn1)=0.2 v(vcn1)=0.28 v(vcp1)={vdd-0.64}

.control
optran 1 1 1 0 0 0
* Newton's updates on the bulks jitter by about a millivolt at slow, so the
* tolerances are those of the ota bench and the gates move by 10 mV
option reltol=1e-3 vntol=1e-3
op
let base = i(vout)
set base = "$&base"

* dc transconductance from vin, through the pseudo-resistor weights
alter vin dc=10m
op
let gm_dc = (i(vout) - $base)/1e-2
print gm_dc
alter vin dc=0

* each gate moved by 10 mV in turn; scripts/offset_parts.py refers each device's
* threshold and mobility spread to vin with these figures
foreach device xm3 xm4 xm1 xm2 xm1sd xm2sd xm9 xm10 xm11 xm12
  op
  let ids_{$device} = abs(@n.xota.{$device}.nsg13_lv_pmos[ids])
  let gm_{$device} = @n.xota.{$device}.nsg13_lv_pmos[gm]
  print ids_{$device} gm_{$device}
  alter v.xota.v{$device} dc=10m
  op
  let shift_{$device} = (i(vout) - $base)/1e-2
  print shift_{$device}
  alter v.xota.v{$device} dc=0
end
foreach device xm5 xm6 xm7 xm8
  op
  let ids_{$device} = abs(@n.xota.{$device}.nsg13_lv_nmos[ids])
  let gm_{$device} = @n.xota.{$device}.nsg13_lv_nmos[gm]
  print ids_{$device} gm_{$device}
  alter v.xota.v{$device} dc=10m
  op
  let shift_{$device} = (i(vout) - $base)/1e-2
  print shift_{$device}
  alter v.xota.v{$device} dc=0
end
.endc
.end

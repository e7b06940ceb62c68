mibd_ota and mibd_ota2 transconductance and output-stack margin from the bias tree
* iset in uA, so the loop below can step it with integers
.param iset=4
.option gmin=1e-18

* supply, vcm and the tree's input currents as in the filter's surroundings
vdd vdd 0 {vdd}
vcmsrc vcmx 0 {vdd/2}
rcm vcmx vcm 1k
i1 vdd iset1 {iset*1u}
i2 vdd iset2 {iset*1u}
i3 vdd iset3 {iset*1u}
i4 vdd iset4 {iset*1u}
ir vdd iref 1u
r1 vdd iset1 100meg
r2 vdd iset2 100meg
r3 vdd iset3 100meg
r4 vdd iset4 100meg
rr vdd iref 100meg

xbias vdd 0 vcm iset1 iset2 iset3 iset4 iref vg
+ vbp1 vbn1 vcn1 vcp1 vbp2 vbn2 vcn2 vcp2 vbp3 vbn3 vcn3 vcp3 vbp4 vbn4 vcn4 vcp4 bias_tree

* one input against vcm, outputs held at vcm so i(v...) is the output current
vin inp vcm dc 0 ac 1

xota vdd 0 vcm inp vcm vcm vcm vcm vcm out bp bn vg vbp1 vbn1 vcn1 vcp1 mibd_ota
vout out vcm 0

xota2 vdd 0 vcm inp vcm vcm vcm vcm vcm outp outn bp4 bn4 vg vbp4 vbn4 vcn4 vcp4 mibd_ota2
voutp outp vcm 0
voutn outn vcm 0

* well junctions as lowmibq_open places them
xjp bp 0 nwell_junction area=378.27 perimeter=130.70 wells=5
xjn bn 0 nwell_junction area=378.27 perimeter=130.70 wells=5
xjp4 bp4 0 nwell_junction area=756.54 perimeter=261.40 wells=10
xjn4 bn4 0 nwell_junction area=756.54 perimeter=261.40 wells=10

.nodeset v(bp)={vdd/2} v(bn)={vdd/2} v(bp4)={vdd/2} v(bn4)={vdd/2}

.control
foreach setting 1 4 8
  alterparam iset = $setting
  reset

  * reset clears these, so they are set again for every operating point
  * optran 1 1 1 0 0 0 keeps gmin and source stepping but never falls back
  * to a transient operating point. Newton's updates on the bulks (near
  * 1e-15 S at slow) jitter by about a millivolt, so the tolerances are
  * loosened to 1 mV; gm moves by less than 0.1 percent
  optran 1 1 1 0 0 0
  option reltol=1e-3 vntol=1e-3 abstol=1e-9

  * gm at 5 kHz, the filter's corner, where the dividers are capacitive
  ac lin 1 5k 5k
  let gm = real(i(vout))
  let gm4 = real(i(voutp))
  let gm4n = real(i(voutn))

  * vds - vdsat of every output-stack device of the MI-OTA, at the ac's
  * operating point; the ac bench reads OTA4's in the filter
  let margin = vector(8)
  let margin[0] = @n.xota.xm5.nsg13_lv_nmos[vds] - @n.xota.xm5.nsg13_lv_nmos[vdss]
  let margin[1] = @n.xota.xm6.nsg13_lv_nmos[vds] - @n.xota.xm6.nsg13_lv_nmos[vdss]
  let margin[2] = @n.xota.xm7.nsg13_lv_nmos[vds] - @n.xota.xm7.nsg13_lv_nmos[vdss]
  let margin[3] = @n.xota.xm8.nsg13_lv_nmos[vds] - @n.xota.xm8.nsg13_lv_nmos[vdss]
  let margin[4] = @n.xota.xm9.nsg13_lv_pmos[vds] - @n.xota.xm9.nsg13_lv_pmos[vdss]
  let margin[5] = @n.xota.xm10.nsg13_lv_pmos[vds] - @n.xota.xm10.nsg13_lv_pmos[vdss]
  let margin[6] = @n.xota.xm11.nsg13_lv_pmos[vds] - @n.xota.xm11.nsg13_lv_pmos[vdss]
  let margin[7] = @n.xota.xm12.nsg13_lv_pmos[vds] - @n.xota.xm12.nsg13_lv_pmos[vdss]
  let margin_mv = 1000 * vecmin(margin)

  if $setting = 1
    let gm_iset1 = gm
    let margin_iset1_mv = margin_mv
    print gm_iset1 margin_iset1_mv
  end
  if $setting = 4
    let gm_iset4 = gm
    let margin_iset4_mv = margin_mv
    print gm_iset4 margin_iset4_mv gm4 gm4n
  end
  if $setting = 8
    let gm_iset8 = gm
    let margin_iset8_mv = margin_mv
    print gm_iset8 margin_iset8_mv
  end
end

* the same margins at iset 4 with the output held at each end of the swing of
* a part at the 3 sigma offset limit of 90 mV carrying a 150 mV peak
alterparam iset = 4
reset
optran 1 1 1 0 0 0
option reltol=1e-3 vntol=1e-3 abstol=1e-9
foreach level 0.24 -0.24
  alter vout dc=$level
  op
  let margin = vector(8)
  let margin[0] = @n.xota.xm5.nsg13_lv_nmos[vds] - @n.xota.xm5.nsg13_lv_nmos[vdss]
  let margin[1] = @n.xota.xm6.nsg13_lv_nmos[vds] - @n.xota.xm6.nsg13_lv_nmos[vdss]
  let margin[2] = @n.xota.xm7.nsg13_lv_nmos[vds] - @n.xota.xm7.nsg13_lv_nmos[vdss]
  let margin[3] = @n.xota.xm8.nsg13_lv_nmos[vds] - @n.xota.xm8.nsg13_lv_nmos[vdss]
  let margin[4] = @n.xota.xm9.nsg13_lv_pmos[vds] - @n.xota.xm9.nsg13_lv_pmos[vdss]
  let margin[5] = @n.xota.xm10.nsg13_lv_pmos[vds] - @n.xota.xm10.nsg13_lv_pmos[vdss]
  let margin[6] = @n.xota.xm11.nsg13_lv_pmos[vds] - @n.xota.xm11.nsg13_lv_pmos[vdss]
  let margin[7] = @n.xota.xm12.nsg13_lv_pmos[vds] - @n.xota.xm12.nsg13_lv_pmos[vdss]
  if $level > 0
    let margin_high_mv = 1000 * vecmin(margin)
    print margin_high_mv
  else
    let margin_low_mv = 1000 * vecmin(margin)
    print margin_low_mv
  end
end
.endc
.end

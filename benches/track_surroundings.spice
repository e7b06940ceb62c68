* the tracked filter's bench surroundings: supply, iref, code and en pins, vcm, source impedance and loads
* these follow benches/surroundings.spice, with the tracking bias in place
* of the four ideal iset sources
.include spice/lowmibq_track.spice
.include spice/track_bias.spice
.include spice/lowmibq.spice
.include spice/lowmibq_open.spice
.include spice/lowmibq_core.spice
.include spice/mibd_ota.spice
.include spice/mibd_ota2.spice
.include spice/mibd_div.spice
.include spice/pseudo_res.spice
.include spice/pseudo_pair.spice
.include spice/c_array.spice
.include spice/bias_tree.spice
.include spice/nwell_junction.spice

.option gmin=1e-18
* as in the filter's own surroundings, Newton stalls at a few hundred uV on
* the bulk and pseudo-resistor nodes at slow
.option reltol=1e-3 vntol=1e-3

* word is the code pins' binary value, code = word + 1; 7 gives code 8,
* Iset 4 uA; supply_from 0 ramps the supply, iref, vcm and the pins from
* zero in 10 us; en falls at en_low_at for en_low_for, by default never
.param word=7 supply_from=1 cload=2p en_low_at=1e3 en_low_for=1m

vdd vdd 0 dc {vdd} pwl(0 {supply_from*vdd} 10u {vdd})
iref vdd iref dc 1u pwl(0 {supply_from*1u} 10u 1u)
rref vdd iref 100meg

* code and en pins from the chip's registers, at vdd while set; en's edges
* take 10 us, because at a 1 us rise the solver stopped on a bulk well's
* junction (time step 2.5e-17 s) at tt
ven ensrc 0 dc {vdd} pwl(0 {supply_from*vdd} 10u {vdd} {en_low_at} {vdd} {en_low_at + 10u} 0 {en_low_at + en_low_for} 0 {en_low_at + en_low_for + 10u} {vdd})
vcode0 code0src 0 dc {vdd*(word - 2*floor(word/2))} pwl(0 {supply_from*vdd*(word - 2*floor(word/2))} 10u {vdd*(word - 2*floor(word/2))})
vcode1 code1src 0 dc {vdd*(floor(word/2) - 2*floor(word/4))} pwl(0 {supply_from*vdd*(floor(word/2) - 2*floor(word/4))} 10u {vdd*(floor(word/2) - 2*floor(word/4))})
vcode2 code2src 0 dc {vdd*(floor(word/4) - 2*floor(word/8))} pwl(0 {supply_from*vdd*(floor(word/4) - 2*floor(word/8))} 10u {vdd*(floor(word/4) - 2*floor(word/8))})
vcode3 code3src 0 dc {vdd*floor(word/8)} pwl(0 {supply_from*vdd*floor(word/8)} 10u {vdd*floor(word/8)})
ren ensrc en 1k
rcode0 code0src code0 1k
rcode1 code1src code1 1k
rcode2 code2src code2 1k
rcode3 code3src code3 1k

vcmsrc vcmsrc 0 dc {vdd/2} pwl(0 {supply_from*vdd/2} 10u {vdd/2})
rcm vcmsrc vcm 1k

rin insrc vin 10k

cload vo 0 {cload}
rio1 io1 vcm 10k
rio2 io2 vcm 10k

.nodeset v(vcm)={vdd/2} v(vo)={vdd/2} v(xdut.xfilter.xopen.xcore.v1)={vdd/2} v(xdut.xfilter.xopen.v2)={vdd/2}
.nodeset v(xdut.xfilter.xopen.bp1)={vdd/2} v(xdut.xfilter.xopen.bn1)={vdd/2} v(xdut.xfilter.xopen.bp2)={vdd/2} v(xdut.xfilter.xopen.bn2)={vdd/2}
.nodeset v(xdut.xfilter.xopen.bp3)={vdd/2} v(xdut.xfilter.xopen.bn3)={vdd/2} v(xdut.xfilter.xopen.bp4)={vdd/2} v(xdut.xfilter.xopen.bn4)={vdd/2}

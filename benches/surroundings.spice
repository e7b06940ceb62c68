* the filter's bench surroundings: supply, bias pins, vcm, source impedance and loads
* decks include every schematic file they use, because the core's own
* configuration lists only the core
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
* Newton stalls at up to a few hundred uV on the bulk and pseudo-resistor
* nodes, worst at slow, so reltol and vntol are eased for every analysis
.option reltol=1e-3 vntol=1e-3

* cload is the next stage's sample capacitor on vo, and iset3_scale sets
* iset3 apart from the other pins
* supply_from and bias_from scale the supply and the bias currents at t = 0
* (0 ramps them from zero), and bias_at is when the bias ramp starts
* the idle point 10 us before the bias ramp shortens the steps ahead of its
* edge: arriving from 50 us steps, the edge stopped the solver (timestep too
* small)
.param iset=4u supply_from=1 bias_from=1 bias_at=1n cload=2p iset3_scale=1

* supply, also feeding the bias currents
vdd vdd 0 dc {vdd} pwl(0 {supply_from*vdd} 10u {vdd})
iset1 vdd iset1 dc {iset} pwl(0 {bias_from*iset} {max(bias_at - 10u, 0.5n)} {bias_from*iset} {bias_at} {bias_from*iset} {bias_at + 10u} {iset})
iset2 vdd iset2 dc {iset} pwl(0 {bias_from*iset} {max(bias_at - 10u, 0.5n)} {bias_from*iset} {bias_at} {bias_from*iset} {bias_at + 10u} {iset})
iset3 vdd iset3 dc {iset*iset3_scale} pwl(0 {bias_from*iset*iset3_scale} {max(bias_at - 10u, 0.5n)} {bias_from*iset*iset3_scale} {bias_at} {bias_from*iset*iset3_scale} {bias_at + 10u} {iset*iset3_scale})
iset4 vdd iset4 dc {iset} pwl(0 {bias_from*iset} {max(bias_at - 10u, 0.5n)} {bias_from*iset} {bias_at} {bias_from*iset} {bias_at + 10u} {iset})
iref vdd iref dc 1u pwl(0 {bias_from*1u} {max(bias_at - 10u, 0.5n)} {bias_from*1u} {bias_at} {bias_from*1u} {bias_at + 10u} 1u)
rset1 vdd iset1 100meg
rset2 vdd iset2 100meg
rset3 vdd iset3 100meg
rset4 vdd iset4 100meg
rref vdd iref 100meg

* signal ground from its own source
vcmsrc vcmsrc 0 dc {vdd/2} pwl(0 {supply_from*vdd/2} 10u {vdd/2})
rcm vcmsrc vcm 1k

* each deck drives insrc about vcm
rin insrc vin 10k

* loads: the next stage's sample capacitor and the current outputs into vcm
cload vo 0 {cload}
rio1 io1 vcm 10k
rio2 io2 vcm 10k

.nodeset v(vcm)={vdd/2} v(vo)={vdd/2} v(xdut.xopen.xcore.v1)={vdd/2} v(xdut.xopen.v2)={vdd/2}
.nodeset v(xdut.xopen.bp1)={vdd/2} v(xdut.xopen.bn1)={vdd/2} v(xdut.xopen.bp2)={vdd/2} v(xdut.xopen.bn2)={vdd/2}
.nodeset v(xdut.xopen.bp3)={vdd/2} v(xdut.xopen.bn3)={vdd/2} v(xdut.xopen.bp4)={vdd/2} v(xdut.xopen.bn4)={vdd/2}

lowmibq model bench: OTA4's transconductance from the bias tree at Iset 4 uA
.option gmin=1e-18

* supply, vcm and the tree's input currents as in the filter's surroundings
vdd vdd 0 {vdd}
vcmsrc vcmx 0 {vdd/2}
rcm vcmx vcm 1k
i1 vdd iset1 4u
i2 vdd iset2 4u
i3 vdd iset3 4u
i4 vdd iset4 4u
ir vdd iref 1u
r1 vdd iset1 100meg
r2 vdd iset2 100meg
r3 vdd iset3 100meg
r4 vdd iset4 100meg
rr vdd iref 100meg

xbias vdd 0 vcm iset1 iset2 iset3 iset4 iref vg
+ vbp1 vbn1 vcn1 vcp1 vbp2 vbn2 vcn2 vcp2 vbp3 vbn3 vcn3 vcp3 vbp4 vbn4 vcn4 vcp4 bias_tree

* vo's place on the non-inverting input, both copies held at vcm
vin inp vcm dc 0 ac 1
xota4 vdd 0 vcm inp vcm vcm vcm vcm vcm outp outn bp4 bn4 vg vbp4 vbn4 vcn4 vcp4 mibd_ota2
voutp outp vcm 0
voutn outn vcm 0

* well junctions as lowmibq_open places them
xjp4 bp4 0 nwell_junction area=756.54 perimeter=261.40 wells=10
xjn4 bn4 0 nwell_junction area=756.54 perimeter=261.40 wells=10

.nodeset v(bp4)={vdd/2} v(bn4)={vdd/2}

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0
option reltol=1e-3 vntol=1e-3 abstol=1e-9

ac lin 1 5k 5k
let gm4p = real(i(voutp))
let gm4n = -real(i(voutn))
print gm4p gm4n
.endc
.end

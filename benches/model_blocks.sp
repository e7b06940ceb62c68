lowmibq model bench: MI-OTA transconductance from the bias tree at each Iset and temperature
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

* the tree's lines near their tt values at 1 uA: from vdd/2, the operating point at
* 70 C and Iset 1 uA converged to vbn1 at -8e13 V with the pairs off
.nodeset v(vg)=0.1
.nodeset v(vbp1)={vdd-0.48} v(vbn1)=0.2 v(vcn1)=0.28 v(vcp1)={vdd-0.64}
.nodeset v(vbp2)={vdd-0.48} v(vbn2)=0.2 v(vcn2)=0.28 v(vcp2)={vdd-0.64}
.nodeset v(vbp3)={vdd-0.48} v(vbn3)=0.2 v(vcn3)=0.28 v(vcp3)={vdd-0.64}
.nodeset v(vbp4)={vdd-0.48} v(vbn4)=0.2 v(vcn4)=0.28 v(vcp4)={vdd-0.64}

* one stage's OTAs as the filter wires them, with the well junctions of their bulks:
* the signal input on inp against vcm, every other input on vcm, and the output held
* at vcm so that i(vout) is the output current; the OTA1 run also swings the output
* with the inputs held, for the current's own curvature against its output level
* a second stage in the deck multiplies the operating point's time several-fold,
* so each run holds one
vin inp vcm dc 0 ac 1 sin(0 @SINE_V@ @SINE_HZ@)
@STAGE@
vout out vcm dc 0 sin(0 0 @SINE_HZ@)

.option keepopinfo

.control
* keep gmin and source stepping, but never fall back to a transient op
optran 1 1 1 0 0 0
option reltol=1e-3 vntol=1e-3 abstol=1e-9

* a reset brings back the header's .temp, so the temperature is set with
* option temp and the currents are altered in place
* each ac point is at 5 kHz, the filter's corner, where the dividers are capacitive
@POINTS@
.endc
.end

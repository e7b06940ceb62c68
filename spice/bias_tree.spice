* bias tree: per-OTA tail, sink and cascode biases, input-gate replica
.subckt bias_tree vdd vss vcm iset1 iset2 iset3 iset4 iref vg
+ vbp1 vbn1 vcn1 vcp1 vbp2 vbn2 vcn2 vcp2 vbp3 vbn3 vcn3 vcp3 vbp4 vbn4 vcn4 vcp4

* input-gate replica
* the iref diode and two equal copies aim at 2 uA, one input device's current
* at iset 4 uA; the copies sit near triode, so they draw 1.8 uA at tt and
* 1.2 uA at slow and 0.95 V
xmref iref iref vss vss sg13_lv_nmos w=4u l=4u
xmg1 vg iref vss vss sg13_lv_nmos w=4u l=4u
xmg2 vg iref vss vss sg13_lv_nmos w=4u l=4u
* the same device as one input device, source and bulk on vcm, so the
* pair's sources sit near their bulks at every corner
xmrep vg vg vcm vcm sg13_lv_pmos w=20u l=2.5u ng=2

* ota1
* sink diode, the same device as the sinks xm5/xm6, fed by the pin
* every nmos on a vbn line is the sinks' device, two 16u/24u fingers
xmn1 iset1 iset1 vss vss sg13_lv_nmos w=32u l=24u ng=2
* gate line to the sinks, carries no dc current
xrn1 iset1 vbn1 vss rhigh w=0.5e-6 l=0.96e-6

* tail bias
* two sink units in series give iset1/2, because the lv nmos current grows
* faster than w and every ratio here keeps the finger width
* the cascode on vcn holds the stack's drain still, because the stack's vds
* followed vdd one for one and moved f0 by +0.9% from 1.0 to 1.1 V at tt
* at slow and 0.95 V it sits 36 mV below its own vdsat, and still holds the
* stack's current within 0.07% over the supply range, with the stack 44 mV
* above vdsat; no size gives both 30 mV there
xmb1c vbp1 vcn1 nc1 vss sg13_lv_nmos w=40u l=3u
xmb1a nc1 vbn1 nb1 vss sg13_lv_nmos w=32u l=24u ng=2
xmb1b nb1 vbn1 vss vss sg13_lv_nmos w=32u l=24u ng=2
* the same device as the tails xm3/xm4 at the same current
xmp1 vbp1 vbp1 vdd vdd sg13_lv_pmos w=6u l=10u

* nmos cascode bias
* two tail units in series give iset1/4
xmcn1a mcn1 vbp1 vdd vdd sg13_lv_pmos w=6u l=10u
xmcn1b vcn1 vbp1 mcn1 vdd sg13_lv_pmos w=6u l=10u
* narrow diode at about 30 times the cascode's current density, so the
* sinks keep 40 to 90 mV above vdsat from 1 to 8 uA at every corner
* its vgs already rises with iset as the cascode's vgs and the sink's vdsat
* do, and a series rhigh only steepened that and cost margin at slow, 8 uA
xmcn1 vcn1 vcn1 vss vss sg13_lv_nmos w=1.5u l=9u

* pmos cascode bias
* two sink units in series pull iset1/2
xmcp1a vcp1 vbn1 mcp1 vss sg13_lv_nmos w=32u l=24u ng=2
xmcp1b mcp1 vbn1 vss vss sg13_lv_nmos w=32u l=24u ng=2
* two stacked diodes near weak inversion, because vdd - vcp must move more
* from slow to fast than one pmos vsg does
* the lower one sits in a well of its own with the bulk on its source
xmcp1 mcp1d mcp1d vdd vdd sg13_lv_pmos w=16u l=1u
xmcp1s vcp1 vcp1 mcp1d mcp1d sg13_lv_pmos w=16u l=1u

* ota2
xmn2 iset2 iset2 vss vss sg13_lv_nmos w=32u l=24u ng=2
xrn2 iset2 vbn2 vss rhigh w=0.5e-6 l=0.96e-6

* tail bias
xmb2c vbp2 vcn2 nc2 vss sg13_lv_nmos w=40u l=3u
xmb2a nc2 vbn2 nb2 vss sg13_lv_nmos w=32u l=24u ng=2
xmb2b nb2 vbn2 vss vss sg13_lv_nmos w=32u l=24u ng=2
xmp2 vbp2 vbp2 vdd vdd sg13_lv_pmos w=6u l=10u

* nmos cascode bias
xmcn2a mcn2 vbp2 vdd vdd sg13_lv_pmos w=6u l=10u
xmcn2b vcn2 vbp2 mcn2 vdd sg13_lv_pmos w=6u l=10u
xmcn2 vcn2 vcn2 vss vss sg13_lv_nmos w=1.5u l=9u

* pmos cascode bias
xmcp2a vcp2 vbn2 mcp2 vss sg13_lv_nmos w=32u l=24u ng=2
xmcp2b mcp2 vbn2 vss vss sg13_lv_nmos w=32u l=24u ng=2
xmcp2 mcp2d mcp2d vdd vdd sg13_lv_pmos w=16u l=1u
xmcp2s vcp2 vcp2 mcp2d mcp2d sg13_lv_pmos w=16u l=1u

* ota3
xmn3 iset3 iset3 vss vss sg13_lv_nmos w=32u l=24u ng=2
xrn3 iset3 vbn3 vss rhigh w=0.5e-6 l=0.96e-6

* tail bias
xmb3c vbp3 vcn3 nc3 vss sg13_lv_nmos w=40u l=3u
xmb3a nc3 vbn3 nb3 vss sg13_lv_nmos w=32u l=24u ng=2
xmb3b nb3 vbn3 vss vss sg13_lv_nmos w=32u l=24u ng=2
xmp3 vbp3 vbp3 vdd vdd sg13_lv_pmos w=6u l=10u

* nmos cascode bias
xmcn3a mcn3 vbp3 vdd vdd sg13_lv_pmos w=6u l=10u
xmcn3b vcn3 vbp3 mcn3 vdd sg13_lv_pmos w=6u l=10u
xmcn3 vcn3 vcn3 vss vss sg13_lv_nmos w=1.5u l=9u

* pmos cascode bias
xmcp3a vcp3 vbn3 mcp3 vss sg13_lv_nmos w=32u l=24u ng=2
xmcp3b mcp3 vbn3 vss vss sg13_lv_nmos w=32u l=24u ng=2
xmcp3 mcp3d mcp3d vdd vdd sg13_lv_pmos w=16u l=1u
xmcp3s vcp3 vcp3 mcp3d mcp3d sg13_lv_pmos w=16u l=1u

* ota4
xmn4 iset4 iset4 vss vss sg13_lv_nmos w=32u l=24u ng=2
xrn4 iset4 vbn4 vss rhigh w=0.5e-6 l=0.96e-6

* tail bias
xmb4c vbp4 vcn4 nc4 vss sg13_lv_nmos w=40u l=3u
xmb4a nc4 vbn4 nb4 vss sg13_lv_nmos w=32u l=24u ng=2
xmb4b nb4 vbn4 vss vss sg13_lv_nmos w=32u l=24u ng=2
xmp4 vbp4 vbp4 vdd vdd sg13_lv_pmos w=6u l=10u

* nmos cascode bias
xmcn4a mcn4 vbp4 vdd vdd sg13_lv_pmos w=6u l=10u
xmcn4b vcn4 vbp4 mcn4 vdd sg13_lv_pmos w=6u l=10u
xmcn4 vcn4 vcn4 vss vss sg13_lv_nmos w=1.5u l=9u

* pmos cascode bias
xmcp4a vcp4 vbn4 mcp4 vss sg13_lv_nmos w=32u l=24u ng=2
xmcp4b mcp4 vbn4 vss vss sg13_lv_nmos w=32u l=24u ng=2
xmcp4 mcp4d mcp4d vdd vdd sg13_lv_pmos w=16u l=1u
xmcp4s vcp4 vcp4 mcp4d mcp4d sg13_lv_pmos w=16u l=1u

* vcn is drawn from vbp, so the cascodes close a loop through it; from 0.2 V
* on their sources the operating point at slow and 0.95 V needs gmin stepping
* only, where it fell back to source stepping (316 against 69 s)
.nodeset v(nc1)=0.2 v(nc2)=0.2 v(nc3)=0.2 v(nc4)=0.2
.ends bias_tree

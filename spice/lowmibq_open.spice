* whole filter with the output follower's feedback input brought out as fb
.subckt lowmibq_open vdd vss vin vcm vo fb io1 io2 iset1 iset2 iset3 iset4 iref

xcore vdd vss vin vcm vo v2 vg vbp1 vbn1 vcn1 vcp1 vbp2 vbn2 vcn2 vcp2 bp1 bn1 bp2 bn2 lowmibq_core

* output follower, v2 against fb on every input, two MI-OTAs in parallel
* with one input a side and one OTA its unity-gain frequency sat near 42 kHz,
* and its pole lifted Q by about 11 percent and moved it with the vo load;
* three inputs a side triple the bulk weight, and the second OTA on the same
* bulks and bias lines doubles gm3 again
xota3 vdd vss vcm v2 v2 v2 fb fb fb vo bp3 bn3 vg vbp3 vbn3 vcn3 vcp3 mibd_ota
xota3b vdd vss vcm v2 v2 v2 fb fb fb vo bp3 bn3 vg vbp3 vbn3 vcn3 vcp3 mibd_ota

* transadmittance copies io1 and io2 of vo
xota4 vdd vss vcm vo vcm vcm vcm vcm vcm io1 io2 bp4 bn4 vg vbp4 vbn4 vcn4 vcp4 mibd_ota2

xbias vdd vss vcm iset1 iset2 iset3 iset4 iref vg
+ vbp1 vbn1 vcn1 vcp1 vbp2 vbn2 vcn2 vcp2 vbp3 vbn3 vcn3 vcp3 vbp4 vbn4 vcn4 vcp4 bias_tree

* n-well junctions of the eight bulk nets
* the MOS model has none and the extraction keeps none, so they sit here on
* the bulk ports; each counts every well on its net: the input pair's well
* and the bulk-end wells of the four stacks beside it
* the figures of bp1 to bn2 are those that the core's layout script prints
* for one MI-OTA, and OTA3 and OTA4 hold twice its pair and its stacks
xj1 bp1 vss nwell_junction area=378.27 perimeter=130.70 wells=5
xj2 bn1 vss nwell_junction area=378.27 perimeter=130.70 wells=5
xj3 bp2 vss nwell_junction area=378.27 perimeter=130.70 wells=5
xj4 bn2 vss nwell_junction area=378.27 perimeter=130.70 wells=5
xj5 bp3 vss nwell_junction area=756.54 perimeter=261.40 wells=10
xj6 bn3 vss nwell_junction area=756.54 perimeter=261.40 wells=10
xj7 bp4 vss nwell_junction area=756.54 perimeter=261.40 wells=10
xj8 bn4 vss nwell_junction area=756.54 perimeter=261.40 wells=10

* feed wiring of OTA3 and OTA4's divider inputs, estimated at 5 fF a plate
xw1 v2 vss cparasitic c=30f
xw2 fb vss cparasitic c=30f
xw3 vo vss cparasitic c=10f

* vo and fb routing to the core, the OTAs and the pin, estimated
xw4 vo vss cparasitic c=40f
xw5 fb vss cparasitic c=5f
.ends lowmibq_open

* drawn core: the two integrators on C1 and C2
.subckt lowmibq_core vdd vss vin vcm vo v2 vg vbp1 vbn1 vcn1 vcp1 vbp2 vbn2 vcn2 vcp2 bp1 bn1 bp2 bn2

* integrator 1, vin against vo onto C1
xota1 vdd vss vcm vin vcm vcm vo vcm vcm v1 bp1 bn1 vg vbp1 vbn1 vcn1 vcp1 mibd_ota

* integrator 2, v1 against vo onto C2
xota2 vdd vss vcm v1 vcm vcm vo vcm vcm v2 bp2 bn2 vg vbp2 vbn2 vcn2 vcp2 mibd_ota

xcap v1 v2 vss c_array
.ends lowmibq_core

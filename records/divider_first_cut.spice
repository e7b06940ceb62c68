* the first cut's divider, for the record of the cause of the Q error at the low end of the
* tuning range (make divider_weight); never part of a sign-off configuration
* 0.5 pF plates, no ground leg, stacks of eight 6u/2u pairs whose sixteen device wells each
* carry a 7 x 5 um junction to the substrate, as the first cut's netlists had them
.subckt pseudo_pair_first x y
xa y x x y sg13_lv_pmos w=6u l=2u
xb x y y x sg13_lv_pmos w=6u l=2u
.ends pseudo_pair_first

.subckt pseudo_res_first a b sub
xp1 a  n1 pseudo_pair_first
xp2 n1 n2 pseudo_pair_first
xp3 n2 n3 pseudo_pair_first
xp4 n3 n4 pseudo_pair_first
xp5 n4 n5 pseudo_pair_first
xp6 n5 n6 pseudo_pair_first
xp7 n6 n7 pseudo_pair_first
xp8 n7 b  pseudo_pair_first
xj1 a  sub nwell_junction area=35 perimeter=24 wells=1
xj2 n1 sub nwell_junction area=70 perimeter=48 wells=2
xj3 n2 sub nwell_junction area=70 perimeter=48 wells=2
xj4 n3 sub nwell_junction area=70 perimeter=48 wells=2
xj5 n4 sub nwell_junction area=70 perimeter=48 wells=2
xj6 n5 sub nwell_junction area=70 perimeter=48 wells=2
xj7 n6 sub nwell_junction area=70 perimeter=48 wells=2
xj8 n7 sub nwell_junction area=70 perimeter=48 wells=2
* the bulk-end well is counted on the bulk port, as in every netlist
.nodeset v(n1)={vdd/2} v(n2)={vdd/2} v(n3)={vdd/2} v(n4)={vdd/2} v(n5)={vdd/2} v(n6)={vdd/2} v(n7)={vdd/2}
.ends pseudo_res_first

* named as the mended divider, so that a configuration can put it in its place; ref is left
* open because the first cut had no ground leg, and the junctions go to ground (vss)
.subckt mibd_div in1 in2 in3 ref bulk
xc1 bulk in1 cap_cmim w=18.25u l=18.25u
xc2 bulk in2 cap_cmim w=18.25u l=18.25u
xc3 bulk in3 cap_cmim w=18.25u l=18.25u
xr1 in1 bulk 0 pseudo_res_first
xr2 in2 bulk 0 pseudo_res_first
xr3 in3 bulk 0 pseudo_res_first
.ends mibd_div

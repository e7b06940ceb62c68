* pseudo_res with the junctions that its drawn wells have and its netlists leave out, for the
* record of what they move (make inner_wells); never part of a sign-off configuration
* the figures are those of the core's layout script: an inner well holds two 3u/1u devices
* and its tie (5.74 x 3.62 um), the input-end well one device (3.61 x 3.62 um); the
* bulk-end well is counted on the bulk port as in every netlist
.subckt pseudo_res a b
xp1 a  n1 pseudo_pair
xp2 n1 n2 pseudo_pair
xp3 n2 n3 pseudo_pair
xp4 n3 n4 pseudo_pair
xp5 n4 n5 pseudo_pair
xp6 n5 n6 pseudo_pair
xp7 n6 n7 pseudo_pair
xp8 n7 b  pseudo_pair

xj0 a 0 nwell_junction area=13.07 perimeter=14.46 wells=1
xj1 n1 0 nwell_junction area=20.78 perimeter=18.72 wells=1
xj2 n2 0 nwell_junction area=20.78 perimeter=18.72 wells=1
xj3 n3 0 nwell_junction area=20.78 perimeter=18.72 wells=1
xj4 n4 0 nwell_junction area=20.78 perimeter=18.72 wells=1
xj5 n5 0 nwell_junction area=20.78 perimeter=18.72 wells=1
xj6 n6 0 nwell_junction area=20.78 perimeter=18.72 wells=1
xj7 n7 0 nwell_junction area=20.78 perimeter=18.72 wells=1
.nodeset v(n1)={vdd/2} v(n2)={vdd/2} v(n3)={vdd/2} v(n4)={vdd/2} v(n5)={vdd/2} v(n6)={vdd/2} v(n7)={vdd/2}
.ends pseudo_res

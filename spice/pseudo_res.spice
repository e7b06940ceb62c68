* pseudo-resistor between a divider input (a) and an OTA bulk net (b)
* eight pairs in series keep each pair near 9 mV at a 69 mV swing across
* the stack, so its conductance stays flat within the THD budget at fast
* and 70 C, where the stack carries much of the divider's current at 1 kHz
* w/l of 3 is set by leakage, not noise: the input pair's drain junction
* leaks about 10 pA out of the bulk well at 70 C, and the stack must hold
* that to a few mV
* the wells of the inner nodes carry no junction here, because the cell is
* drawn and the extraction keeps no n-well capacitance; the bulk-end well
* is counted in the junction on the bulk port

* the inner nodes start at vcm (vdd/2): with them, the slow corner's
* operating point converges, where gmin stepping alone stalled in it
.subckt pseudo_res a b
xp1 a  n1 pseudo_pair
xp2 n1 n2 pseudo_pair
xp3 n2 n3 pseudo_pair
xp4 n3 n4 pseudo_pair
xp5 n4 n5 pseudo_pair
xp6 n5 n6 pseudo_pair
xp7 n6 n7 pseudo_pair
xp8 n7 b  pseudo_pair
.nodeset v(n1)={vdd/2} v(n2)={vdd/2} v(n3)={vdd/2} v(n4)={vdd/2} v(n5)={vdd/2} v(n6)={vdd/2} v(n7)={vdd/2}
.ends pseudo_res

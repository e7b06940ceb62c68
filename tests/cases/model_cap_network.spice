* known capacitances on the nodes that the model bench's sp ports probe, in the filter's
* hierarchy: v1 inside the core, v2 in lowmibq_open, vo at the top
* every node has 1 GOhm to vcm for its operating point, which moves only the real parts

.subckt lowmibq vdd vss vin vcm vo io1 io2 iset1 iset2 iset3 iset4 iref
xopen vdd vss vin vcm vo vo io1 io2 iset1 iset2 iset3 iset4 iref lowmibq_open
.ends lowmibq

.subckt lowmibq_open vdd vss vin vcm vo fb io1 io2 iset1 iset2 iset3 iset4 iref
xcore vss vcm v2 lowmibq_core

* v2: three cap units, 0.7 pF, and 0.9 pF to vo
xu21 v2 vss cap_cmim w=36.2u l=36.2u
xu22 v2 vss cap_cmim w=36.2u l=36.2u
xu23 v2 vss cap_cmim w=36.2u l=36.2u
c2 v2 vss 0.7p
c23 v2 fb 0.9p
r2 v2 vcm 1g

* vo: 2.2 pF, and a follower's 6 uS from v2, which adds to the real parts only
c3 fb vss 2.2p
g3 vcm fb v2 fb 6u
r3 fb vcm 1g
.ends lowmibq_open

.subckt lowmibq_core vss vcm v2
* v1: five cap units, 1.5 pF, and 0.4 pF to v2
xu11 v1 vss cap_cmim w=36.2u l=36.2u
xu12 v1 vss cap_cmim w=36.2u l=36.2u
xu13 v1 vss cap_cmim w=36.2u l=36.2u
xu14 v1 vss cap_cmim w=36.2u l=36.2u
xu15 v1 vss cap_cmim w=36.2u l=36.2u
c1 v1 vss 1.5p
c12 v1 v2 0.4p
r1 v1 vcm 1g
.ends lowmibq_core

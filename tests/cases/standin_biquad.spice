* stand-in filter for the bench tests: an ideal gm-C biquad whose gm
* follows the iset1 pin current, with known bulk levels and offset
.param standin_gm_per_amp=0.25
.param standin_gm_inverse=0
.param standin_c1=40p
.param standin_c2=20p
.param standin_dc_weight=0.9
.param standin_offset=7m
.param standin_bulk_shift=0
.param standin_starve_first=0
.param standin_starve_last=0
* integrator 2's gm against integrator 1's: 1 + tilt (iset/1u - pivot)
.param standin_gm2_tilt=0
.param standin_gm2_pivot=4

* devices that the ac bench reads vds and vdsat from
.subckt standin_stack vdd vss starve=0
* a starved xm5 has its gate on vdd and sits in triode
xm5 n5 g5 vss vss sg13_lv_nmos w=1u l=1u
rg5 g5 n5 {starve > 0.5 ? 1e15 : 1m}
rs5 g5 vdd {starve > 0.5 ? 1m : 1e15}
xm6 n6 n6 vss vss sg13_lv_nmos w=1u l=1u
xm7 n7 n7 vss vss sg13_lv_nmos w=1u l=1u
xm8 n8 n8 vss vss sg13_lv_nmos w=1u l=1u
r5 vdd n5 1meg
r6 vdd n6 1meg
r7 vdd n7 1meg
r8 vdd n8 1meg
xm9 n9 n9 vdd vdd sg13_lv_pmos w=1u l=1u
xm10 n10 n10 vdd vdd sg13_lv_pmos w=1u l=1u
xm11 n11 n11 vdd vdd sg13_lv_pmos w=1u l=1u
xm12 n12 n12 vdd vdd sg13_lv_pmos w=1u l=1u
r9 n9 vss 1meg
r10 n10 vss 1meg
r11 n11 vss 1meg
r12 n12 vss 1meg
.ends standin_stack

* the same with a second copy, as in the two-output OTA
.subckt standin_stack_pair vdd vss
xm5 n5 n5 vss vss sg13_lv_nmos w=1u l=1u
xm6 n6 n6 vss vss sg13_lv_nmos w=1u l=1u
xm7 n7 n7 vss vss sg13_lv_nmos w=1u l=1u
xm8 n8 n8 vss vss sg13_lv_nmos w=1u l=1u
r5 vdd n5 1meg
r6 vdd n6 1meg
r7 vdd n7 1meg
r8 vdd n8 1meg
xm9 n9 n9 vdd vdd sg13_lv_pmos w=1u l=1u
xm10 n10 n10 vdd vdd sg13_lv_pmos w=1u l=1u
xm11 n11 n11 vdd vdd sg13_lv_pmos w=1u l=1u
xm12 n12 n12 vdd vdd sg13_lv_pmos w=1u l=1u
r9 n9 vss 1meg
r10 n10 vss 1meg
r11 n11 vss 1meg
r12 n12 vss 1meg
xm5c c5 c5 vss vss sg13_lv_nmos w=1u l=1u
xm6c c6 c6 vss vss sg13_lv_nmos w=1u l=1u
xm7c c7 c7 vss vss sg13_lv_nmos w=1u l=1u
xm8c c8 c8 vss vss sg13_lv_nmos w=1u l=1u
r5c vdd c5 1meg
r6c vdd c6 1meg
r7c vdd c7 1meg
r8c vdd c8 1meg
xm9c c9 c9 vdd vdd sg13_lv_pmos w=1u l=1u
xm10c c10 c10 vdd vdd sg13_lv_pmos w=1u l=1u
xm11c c11 c11 vdd vdd sg13_lv_pmos w=1u l=1u
* a starved xm12c has its gate on vss and sits in triode
xm12c c12 g12 vdd vdd sg13_lv_pmos w=1u l=1u
rg12 g12 c12 {standin_starve_last > 0.5 ? 1e15 : 1m}
rs12 g12 vss {standin_starve_last > 0.5 ? 1m : 1e15}
r9c c9 vss 1meg
r10c c10 vss 1meg
r11c c11 vss 1meg
r12c c12 vss 1meg
.ends standin_stack_pair

* both integrators, v1 inside as in the real core
.subckt standin_core vdd vss u vo v2 vcm bp2 gm gm2
b1 vss v1 i = v(gm)*(v(u) - v(vo) + standin_offset)
c1 v1 vss {standin_c1}
b2 vss v2 i = v(gm2)*(v(v1) - v(vo))
c2 v2 vss {standin_c2}
bbp2 bp2 vss v = (v(v1) + 3*v(vcm))/4
.ends standin_core

.subckt lowmibq_open vdd vss vin vcm vo fb io1 io2 iset1 iset2 iset3 iset4 iref

* bias pins sink into vss, iset1 sets gm (as a voltage on node gm)
vsense iset1 vss 0
rsink2 iset2 vss 1k
rsink3 iset3 vss 1k
rsink4 iset4 vss 1k
rsinkref iref vss 1k
bgm gm vss v = standin_gm_per_amp*i(vsense) + standin_gm_inverse/i(vsense)
bgm2 gm2 vss v = v(gm)*(1 + standin_gm2_tilt*(i(vsense)/1u - standin_gm2_pivot))

* input whose dc weight differs from its passband weight (corner near 2 Hz)
ra vin u 1meg
rb u vcm {1meg*standin_dc_weight/(1 - standin_dc_weight)}
ca vin u 100n

xcore vdd vss u vo v2 vcm bp2 gm gm2 standin_core
eout vo vss v2 vss 1
xota3 vdd vss standin_stack starve={standin_starve_first}
xota4 vdd vss standin_stack_pair

* bulks at their divider values, bp1 shifted by a known amount
bbp1 bp1 vss v = (v(vin) + 3*v(vcm))/4 + standin_bulk_shift
bbn1 bn1 vss v = (v(vo) + 3*v(vcm))/4
bbn2 bn2 vss v = (v(vo) + 3*v(vcm))/4
bbp3 bp3 vss v = (3*v(v2) + v(vcm))/4
bbn3 bn3 vss v = (3*v(fb) + v(vcm))/4
bbp4 bp4 vss v = (v(vo) + 3*v(vcm))/4
bbn4 bn4 vss v = v(vcm)
.ends lowmibq_open

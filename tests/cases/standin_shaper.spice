* stand-in filter for the bench tests: vo = vin + a2 x^2 + a3 x^3 (x = vin - vcm)
* plus a known share of iset1's pin voltage
* through a known resistor and capacitor, and a known supply load
.param standin_a2=0
.param standin_a3=0
.param standin_drift=0
.param standin_r=1
.param standin_c=1f
.param standin_supply_load=10k
.param standin_bias_to_vdd=1m
.param standin_bias_to_vss=1e15
.param standin_bias_gain=0
.param standin_bulk_r=1meg
.param standin_bulk_c=1f

.subckt standin_core vcm
r1 v1 vcm 1meg
.ends standin_core

.subckt lowmibq_open vdd vss vin vcm vo fb io1 io2 iset1 iset2 iset3 iset4 iref

* supply load
rload vdd vss {standin_supply_load}

* bias pins, each to vdd and to vss by its own resistor
rup1 iset1 vdd {standin_bias_to_vdd}
rup2 iset2 vdd {standin_bias_to_vdd}
rup3 iset3 vdd {standin_bias_to_vdd}
rup4 iset4 vdd {standin_bias_to_vdd}
rupref iref vdd {standin_bias_to_vdd}
rdown1 iset1 vss {standin_bias_to_vss}
rdown2 iset2 vss {standin_bias_to_vss}
rdown3 iset3 vss {standin_bias_to_vss}
rdown4 iset4 vss {standin_bias_to_vss}
rdownref iref vss {standin_bias_to_vss}

* shaped copy of the input, then the output resistor and capacitor
bshape s vss v = v(vin) + standin_a2*(v(vin) - v(vcm))*(v(vin) - v(vcm))
+ + standin_a3*(v(vin) - v(vcm))*(v(vin) - v(vcm))*(v(vin) - v(vcm)) + standin_drift*time
+ + standin_bias_gain*v(iset1, vss)
rout s vo {standin_r}
cout vo vss {standin_c}

* nets the benches set nodes on
xcore vcm standin_core
rv2 v2 vcm 1meg
rbp1 bp1 vcm {standin_bulk_r}
cbp1 bp1 vss {standin_bulk_c}
rbn1 bn1 vcm 1meg
rbp2 bp2 vcm 1meg
rbn2 bn2 vcm 1meg
rbp3 bp3 vcm 1meg
rbn3 bn3 vcm 1meg
rbp4 bp4 vcm 1meg
rbn4 bn4 vcm 1meg
.ends lowmibq_open

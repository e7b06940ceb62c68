* LOWMIBQ with the tracking bias on its four iset pins
* iref feeds the filter's input-gate replica and the tracking bias's iref share
.subckt lowmibq_track vdd vss vin vcm vo io1 io2 iref en code3 code2 code1 code0
xfilter vdd vss vin vcm vo io1 io2 iset1 iset2 iset3 iset4 iref lowmibq
xtrack vdd vss iref en code3 code2 code1 code0 iset1 iset2 iset3 iset4 track_bias
.ends lowmibq_track

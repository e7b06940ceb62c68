`ifndef LOWMIBQ_TRACK_PARAMETERS_SVH
`define LOWMIBQ_TRACK_PARAMETERS_SVH

`include "lowmibq_parameters.svh"

// parameters of the tracking bias in lowmibq_track, with defaults from the tt run
// Iu(T) = IU_A (1 + IU_TC1_PER_K dT + IU_TC2_PER_K2 dT^2), with dT = T - 27 C, passes exactly
// through the unit current at 0, 27 and 70 C
`define LOWMIBQ_TRACK_PARAMETERS \
    parameter real IU_A = 1.0e-6,           /* unit current at 27 C, a quarter of Iset at code 8 */ \
    parameter real IU_TC1_PER_K = 1.68e-3,  /* relative slope of Iu at 27 C */ \
    parameter real IU_TC2_PER_K2 = -2.7e-6  /* relative curvature of Iu */

// the tracked model with every parameter passed down and its ports connected by name
`define LOWMIBQ_TRACK_INSTANCE(name) \
    lowmibq_track #( \
        .STEP_NS(STEP_NS), .TEMP_C(TEMP_C), .C1_F(C1_F), .C2_F(C2_F), .CO_F(CO_F), \
        .GM_REF_S(GM_REF_S), .ISET_REF_A(ISET_REF_A), .TEMP_REF_C(TEMP_REF_C), \
        .GM_EXP_ISET(GM_EXP_ISET), .GM_CURV_ISET(GM_CURV_ISET), .GM_EXP_TEMP(GM_EXP_TEMP), \
        .GM3_RATIO(GM3_RATIO), .GM4_RATIO(GM4_RATIO), .VLIN_V(VLIN_V), .GM_CM_PER_V(GM_CM_PER_V), \
        .GO2_PER_V(GO2_PER_V), .GO3_PER_V2(GO3_PER_V2), .GAIN(GAIN), \
        .VOS_V(VOS_V), .VDD_MIN_V(VDD_MIN_V), \
        .IU_A(IU_A), .IU_TC1_PER_K(IU_TC1_PER_K), .IU_TC2_PER_K2(IU_TC2_PER_K2) \
    ) name (.*)

`endif

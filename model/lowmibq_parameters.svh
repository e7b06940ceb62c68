`ifndef LOWMIBQ_PARAMETERS_SVH
`define LOWMIBQ_PARAMETERS_SVH

// parameters of lowmibq and their defaults, declared alike by the model and its drivers
// gm(Iset, T) = GM_REF_S exp(GM_EXP_ISET x + GM_CURV_ISET x^2) (T/TEMP_REF_C)^GM_EXP_TEMP,
// with x = ln(Iset/ISET_REF_A) and temperatures in kelvin; each MI-OTA of the filter gives
// i = gm ((1 + GM_CM_PER_V vc) VLIN_V tanh(vd/VLIN_V) + GO2_PER_V u^2 + GO3_PER_V2 u^3) for its
// inputs' difference vd, their mean vc about vcm and its output's swing u about vcm
`define LOWMIBQ_PARAMETERS \
    parameter real STEP_NS = 20.0,       /* integration step */ \
    parameter real TEMP_C = 27.0,        /* die temperature */ \
    parameter real C1_F = 57e-12,        /* capacitance of node v1 */ \
    parameter real C2_F = 29e-12,        /* capacitance of node v2 */ \
    parameter real CO_F = 6e-12,         /* capacitance of node vo, load included */ \
    parameter real GM_REF_S = 1.24e-6,   /* one OTA's gm at ISET_REF_A and TEMP_REF_C */ \
    parameter real ISET_REF_A = 4e-6, \
    parameter real TEMP_REF_C = 27.0, \
    parameter real GM_EXP_ISET = 0.74,   /* slope of ln gm against ln Iset at ISET_REF_A */ \
    parameter real GM_CURV_ISET = -0.02, /* curvature of ln gm against ln Iset */ \
    parameter real GM_EXP_TEMP = -0.35,  /* gm follows absolute temperature to this power */ \
    parameter real GM3_RATIO = 6.0,      /* OTA3's gm against gm at its own Iset */ \
    parameter real GM4_RATIO = 1.0,      /* OTA4's gm against gm at its own Iset */ \
    parameter real VLIN_V = 2.5,         /* tanh limit of each OTA's differential input */ \
    parameter real GM_CM_PER_V = -0.13,  /* gm's relative slope against the common-mode input */ \
    parameter real GO2_PER_V = 0.0,      /* output current's u^2 term over gm, u its swing */ \
    parameter real GO3_PER_V2 = 0.0,     /* output current's u^3 term over gm */ \
    parameter real GAIN = 0.97,          /* passband (DC) gain */ \
    parameter real VOS_V = 0.0,          /* output offset at DC */ \
    parameter real VDD_MIN_V = 0.8       /* below this supply the states rest at vcm */

// the model with every parameter passed down and its ports connected by name
`define LOWMIBQ_INSTANCE(name) \
    lowmibq #( \
        .STEP_NS(STEP_NS), .TEMP_C(TEMP_C), .C1_F(C1_F), .C2_F(C2_F), .CO_F(CO_F), \
        .GM_REF_S(GM_REF_S), .ISET_REF_A(ISET_REF_A), .TEMP_REF_C(TEMP_REF_C), \
        .GM_EXP_ISET(GM_EXP_ISET), .GM_CURV_ISET(GM_CURV_ISET), .GM_EXP_TEMP(GM_EXP_TEMP), \
        .GM3_RATIO(GM3_RATIO), .GM4_RATIO(GM4_RATIO), .VLIN_V(VLIN_V), .GM_CM_PER_V(GM_CM_PER_V), \
        .GO2_PER_V(GO2_PER_V), .GO3_PER_V2(GO3_PER_V2), .GAIN(GAIN), \
        .VOS_V(VOS_V), .VDD_MIN_V(VDD_MIN_V) \
    ) name (.*)

`endif

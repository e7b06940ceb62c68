`timescale 1ns / 1ps
`include "lowmibq_track_parameters.svh"

module lowmibq_track #(
    `LOWMIBQ_PARAMETERS,
    `LOWMIBQ_TRACK_PARAMETERS
) (
    input real vdd, input real vss, input real vin, input real vcm,
    output real vo, output real io1, output real io2,
    input real iref, input logic en, input logic [3:0] code
);

    localparam real UNKNOWN = 0.0 / 0.0;

    // unit current at the die temperature
    localparam real DELTA_T_K = TEMP_C - 27.0;
    localparam real IU_AT_TEMP_A = IU_A * (1.0 + IU_TC1_PER_K * DELTA_T_K + IU_TC2_PER_K2 * DELTA_T_K * DELTA_T_K);

    // Iu was fitted with iref at 1 uA and does not follow iref. An x or z on en or code gives NaN
    // currents, which the filter carries to its outputs.
    real iset;
    assign iset = $isunknown({en, code}) ? UNKNOWN : en ? (code + 1) * IU_AT_TEMP_A / 2.0 : 0.0;

    // en low takes the supply from the filter's model, so it rests at vcm with no output current
    // as below VDD_MIN_V. With gm at zero alone, its states would hold their last values.
    real vdd_filter;
    assign vdd_filter = en === 1'b0 ? 0.0 : vdd;

    lowmibq #(
        .STEP_NS(STEP_NS), .TEMP_C(TEMP_C), .C1_F(C1_F), .C2_F(C2_F), .CO_F(CO_F),
        .GM_REF_S(GM_REF_S), .ISET_REF_A(ISET_REF_A), .TEMP_REF_C(TEMP_REF_C),
        .GM_EXP_ISET(GM_EXP_ISET), .GM_CURV_ISET(GM_CURV_ISET), .GM_EXP_TEMP(GM_EXP_TEMP),
        .GM3_RATIO(GM3_RATIO), .GM4_RATIO(GM4_RATIO), .VLIN_V(VLIN_V), .GM_CM_PER_V(GM_CM_PER_V),
        .GO2_PER_V(GO2_PER_V), .GO3_PER_V2(GO3_PER_V2), .GAIN(GAIN),
        .VOS_V(VOS_V), .VDD_MIN_V(VDD_MIN_V)
    ) filter (
        .vdd(vdd_filter), .vss, .vin, .vcm, .vo, .io1, .io2,
        .iset1(iset), .iset2(iset), .iset3(iset), .iset4(iset), .iref
    );

endmodule

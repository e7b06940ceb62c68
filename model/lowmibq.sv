`timescale 1ns / 1ps
module lowmibq #(
    parameter real STEP_NS = 20.0,       // integration step
    parameter real TEMP_C = 27.0,        // die temperature
    parameter real C1_F = 64e-12,        // capacitance of node v1
    parameter real C2_F = 27e-12,        // capacitance of node v2
    parameter real CO_F = 3e-12,         // capacitance of node vo, load included
    parameter real GM_REF_S = 1.26e-6,   // one OTA's gm at ISET_REF_A and TEMP_REF_C
    parameter real ISET_REF_A = 4e-6,
    parameter real TEMP_REF_C = 27.0,
    parameter real GM_EXP_ISET = 0.75,   // gm follows Iset to this power
    parameter real GM_EXP_TEMP = -1.0,   // gm follows absolute temperature to this power
    parameter real GM3_RATIO = 1.0,      // OTA3's gm against GM at its own Iset
    parameter real GM4_RATIO = 1.0,      // OTA4's gm against GM at its own Iset
    parameter real VLIN_V = 0.15,        // tanh limit of each OTA's differential input
    parameter real GAIN = 0.97,          // passband (DC) gain
    parameter real VOS_V = 0.0,          // output offset at DC
    parameter real VDD_MIN_V = 0.8       // below this supply the states rest at vcm
) (
    input real vdd, input real vss, input real vin, input real vcm,
    output real vo, output real io1, output real io2,
    input real iset1, input real iset2, input real iset3, input real iset4, input real iref
);

    localparam real STEP_S = STEP_NS * 1e-9;
    localparam real TEMP_FACTOR = ((TEMP_C + 273.15) / (TEMP_REF_C + 273.15)) ** GM_EXP_TEMP;

    real v1, v2;
    real gm1, gm2, gm3, gm4;

    function automatic real gm_at(input real iset);
        return iset > 0.0 ? GM_REF_S * (iset / ISET_REF_A) ** GM_EXP_ISET * TEMP_FACTOR : 0.0;
    endfunction

    function automatic real ota(input real gm, input real vd);
        return gm * VLIN_V * $tanh(vd / VLIN_V);
    endfunction

    // large-signal gm over small-signal gm, tanh(x)/x
    function automatic real secant(input real vd);
        real x;
        x = vd / VLIN_V;
        return x == 0.0 ? 1.0 : $tanh(x) / x;
    endfunction

    function automatic bit supply_up();
        return vdd >= VDD_MIN_V;
    endfunction

    task automatic rest();
        v1 = vcm;
        v2 = vcm;
        vo = vcm;
        io1 = 0.0;
        io2 = 0.0;
    endtask

    // at time 0 the states also take up inputs that are assigned then
    always @(vdd, vcm)
        if ($realtime == 0 || !supply_up()) rest();

    // v1 and v2 take explicit Euler steps, each from the node just updated upstream, so the step
    // must stay well below C2_F/gm2 (about 7 us at the defaults and 4 uS). vo moves along OTA3's
    // exponential at its secant gm, so the follower is stable at any step and CO_F.
    always #(STEP_NS) begin
        if (!supply_up()) begin
            rest();
        end else begin
            real vd3;

            gm1 = gm_at(iset1);
            gm2 = gm_at(iset2);
            gm3 = GM3_RATIO * gm_at(iset3);
            gm4 = GM4_RATIO * gm_at(iset4);

            v1 = v1 + ota(gm1, vcm + GAIN * (vin - vcm) + VOS_V - vo) * STEP_S / C1_F;
            v2 = v2 + ota(gm2, v1 - vo) * STEP_S / C2_F;
            vd3 = v2 - vo;
            vo = vo + vd3 * (1.0 - $exp(-gm3 * secant(vd3) * STEP_S / CO_F));

            io1 = ota(gm4, vo - vcm);
            io2 = -io1;
        end
    end

endmodule

`timescale 1ns / 1ps
`include "lowmibq_parameters.svh"

module lowmibq #(
    `LOWMIBQ_PARAMETERS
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
        real x;
        if (iset <= 0.0) return 0.0;
        x = $ln(iset / ISET_REF_A);
        return GM_REF_S * $exp(GM_EXP_ISET * x + GM_CURV_ISET * x * x) * TEMP_FACTOR;
    endfunction

    // i = gm ((1 + GM_CM_PER_V vc) VLIN tanh(vd/VLIN) + GO2_PER_V u^2 + GO3_PER_V2 u^3), with
    // vd = vp - vn, vc = (vp + vn)/2 - vcm and u = vout - vcm. The bulk-driven pair's gm moves
    // with its bulks' common-mode level; in the filter each OTA sees a small vd on a large vc,
    // and vd vc makes most of the second harmonic. The u terms are the output stage's curvature
    // over its swing, the third harmonic at 0.95 V and 0 C.
    function automatic real ota(input real gm, input real vp, input real vn, input real vout);
        real u;
        u = vout - vcm;
        return gm * ((1.0 + GM_CM_PER_V * ((vp + vn) / 2.0 - vcm)) * VLIN_V * $tanh((vp - vn) / VLIN_V)
                     + GO2_PER_V * u * u + GO3_PER_V2 * u * u * u);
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

            v1 = v1 + ota(gm1, vcm + GAIN * (vin - vcm) + VOS_V, vo, v1) * STEP_S / C1_F;
            v2 = v2 + ota(gm2, v1, vo, v2) * STEP_S / C2_F;
            vd3 = v2 - vo;
            gm3 = gm3 * (1.0 + GM_CM_PER_V * ((v2 + vo) / 2.0 - vcm));
            vo = vo + vd3 * (1.0 - $exp(-gm3 * secant(vd3) * STEP_S / CO_F));

            // OTA4 is another cell, whose second- and third-order terms are not fitted
            io1 = gm4 * VLIN_V * $tanh((vo - vcm) / VLIN_V);
            io2 = -io1;
        end
    end

endmodule

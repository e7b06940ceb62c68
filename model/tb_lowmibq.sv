`timescale 1ns / 1ps

`include "lowmibq_parameters.svh"

module lowmibq_channel #(
    `LOWMIBQ_PARAMETERS,
    parameter int TONES = 0              // 0 none, 1 f0 at 4 uA, 2 also Q at 4 uA and f0 at 8 and 1 uA
) ();

    localparam real PI = 3.141592653589793;
    localparam real STEP_S = STEP_NS * 1e-9;
    localparam real VDD_V = 1.0;
    localparam real ISET_A = 4e-6;
    localparam real IREF_A = 1e-6;
    localparam int IDLE_STEPS = 1e3 / STEP_NS;
    localparam int RAMP_STEPS = 100e3 / STEP_NS;
    localparam int DC_STEPS = 400e3 / STEP_NS;
    localparam real DC_STEP_V = 20e-3;
    localparam real TONE_V = 2e-3;
    localparam real SETTLE_TAUS = 8.0;
    localparam real V_BOUND = 10.0;
    localparam real I_BOUND = 1e-3;

    real vdd, vss, vin, vcm, iset1, iset2, iset3, iset4, iref;
    real vo, io1, io2;

    `LOWMIBQ_INSTANCE(dut);

    bit done = 0;
    int samples = 0;
    int broken = 0;
    real first_broken_ns = -1.0;
    int rest_samples = 0;
    int unrested = 0;
    real dc_out_v, dc_expected_v;
    real f0_hz, f0_expected_hz;
    real f0_8u_hz, f0_8u_expected_hz;
    real f0_1u_hz, f0_1u_expected_hz;
    real q, q_expected;

    // expected values
    function real gm_expected(input real iset);
        real x;
        x = $ln(iset / ISET_REF_A);
        return GM_REF_S * $exp(GM_EXP_ISET * x + GM_CURV_ISET * x * x)
               * ((TEMP_C + 273.15) / (TEMP_REF_C + 273.15)) ** GM_EXP_TEMP;
    endfunction

    function real f0_of(input real iset);
        real gm;
        gm = gm_expected(iset);
        return $sqrt(gm * gm / (C1_F * C2_F)) / (2.0 * PI);
    endfunction

    // OTA3's pole adds s^3 C1 C2 CO/gm3 to the denominator. That leaves the -90 degree point at
    // f0 but raises |H(f0)|, so the expected Q is divided by 1 - w0^2 C2 CO/(gm2 gm3).
    function real q_of(input real iset);
        real gm1, gm2, gm3, w0;
        gm1 = gm_expected(iset);
        gm2 = gm_expected(iset);
        gm3 = GM3_RATIO * gm_expected(iset);
        w0 = 2.0 * PI * f0_of(iset);
        return $sqrt(gm1 * C2_F / (gm2 * C1_F)) / (1.0 - w0 * w0 * C2_F * CO_F / (gm2 * gm3));
    endfunction

    // sampling
    function bit unbounded(input real x, input real bound);
        return x != x || x > bound || x < -bound;
    endfunction

    task check_outputs();
        samples++;
        if (unbounded(vo, V_BOUND) || unbounded(io1, I_BOUND) || unbounded(io2, I_BOUND)
                || unbounded(dut.v1, V_BOUND) || unbounded(dut.v2, V_BOUND)) begin
            if (broken == 0) first_broken_ns = $realtime;
            broken++;
        end
    endtask

    task tick();
        check_outputs();
        #(STEP_NS);
    endtask

    task set_isets(input real iset);
        iset1 = iset;
        iset2 = iset;
        iset3 = iset;
        iset4 = iset;
    endtask

    task check_rest();
        rest_samples++;
        if (vo != vcm || dut.v1 != vcm || dut.v2 != vcm || io1 != 0.0 || io2 != 0.0) unrested++;
    endtask

    // supply ramp
    task power_up();
        vss = 0.0;
        iref = IREF_A;
        set_isets(ISET_A);
        for (int k = 0; k <= RAMP_STEPS; k++) begin
            if (vdd < VDD_MIN_V) check_rest();
            vdd = VDD_V * k / RAMP_STEPS;
            vcm = vdd / 2.0;
            vin = vcm;
            tick();
        end
    endtask

    // One period is a whole number of steps, so the correlation sums reject the DC and the
    // returned frequency is the one that was applied.
    task tone(input real target_hz, input int periods, output real freq_hz, output real gain, output real phase_deg);
        int period_steps, settle_steps;
        real theta, in_re, in_im, out_re, out_im;
        if (!(target_hz > 0.0 && target_hz < 1.0 / (8.0 * STEP_S))) begin
            freq_hz = $bitstoreal(64'h7ff8000000000000);
            gain = freq_hz;
            phase_deg = freq_hz;
        end else begin
            period_steps = $rtoi(1.0 / (target_hz * STEP_S) + 0.5);
            freq_hz = 1.0 / (period_steps * STEP_S);
            settle_steps = $rtoi(SETTLE_TAUS * 2.0 * C2_F / gm_expected(iset2) / STEP_S);
            in_re = 0.0;
            in_im = 0.0;
            out_re = 0.0;
            out_im = 0.0;
            for (int k = 0; k < settle_steps + periods * period_steps; k++) begin
                theta = 2.0 * PI * (k % period_steps) / period_steps;
                vin = vcm + TONE_V * $sin(theta);
                if (k >= settle_steps) begin
                    in_re += (vin - vcm) * $cos(theta);
                    in_im -= (vin - vcm) * $sin(theta);
                    out_re += (vo - vcm) * $cos(theta);
                    out_im -= (vo - vcm) * $sin(theta);
                end
                tick();
            end
            gain = $sqrt((out_re * out_re + out_im * out_im) / (in_re * in_re + in_im * in_im));
            phase_deg = ($atan2(out_im, out_re) - $atan2(in_im, in_re)) * 180.0 / PI;
            if (phase_deg > 180.0) phase_deg -= 360.0;
            if (phase_deg <= -180.0) phase_deg += 360.0;
        end
    endtask

    // -90 degree crossing, interpolated in log frequency between tones 5 % either side of a guess
    task find_f0(input real guess_hz, output real found_hz);
        real low_hz, high_hz, low_gain, high_gain, low_deg, high_deg;
        tone(0.95 * guess_hz, 1, low_hz, low_gain, low_deg);
        tone(1.05 * guess_hz, 1, high_hz, high_gain, high_deg);
        found_hz = low_hz * (high_hz / low_hz) ** ((-90.0 - low_deg) / (high_deg - low_deg));
    endtask

    initial begin
        real freq_hz, gain_f0, phase_deg;

        // nothing assigned yet
        check_outputs();
        #(STEP_NS / 2.0);
        repeat (IDLE_STEPS) tick();

        power_up();

        vin = vcm + DC_STEP_V;
        repeat (DC_STEPS) tick();
        dc_out_v = vo - vcm;
        dc_expected_v = GAIN * DC_STEP_V + VOS_V;

        if (TONES >= 1) begin
            f0_expected_hz = f0_of(ISET_A);
            find_f0(f0_expected_hz, f0_hz);
        end

        if (TONES >= 2) begin
            q_expected = q_of(ISET_A);
            tone(f0_hz, 1, freq_hz, gain_f0, phase_deg);
            q = gain_f0 / ((dc_out_v - VOS_V) / DC_STEP_V);

            set_isets(2.0 * ISET_A);
            f0_8u_expected_hz = f0_of(2.0 * ISET_A);
            find_f0(f0_8u_expected_hz, f0_8u_hz);

            set_isets(0.25 * ISET_A);
            f0_1u_expected_hz = f0_of(0.25 * ISET_A);
            find_f0(f0_1u_expected_hz, f0_1u_hz);
        end

        // the states rest again, and the model idles while the other channels run
        vdd = 0.0;
        tick();
        check_rest();
        done = 1;
    end

endmodule


module tb_lowmibq;

    localparam real DC_TOLERANCE = 0.005;
    localparam real F0_TOLERANCE = 0.02;
    localparam real Q_TOLERANCE = 0.03;
    localparam real GM_EXP_TEMP = -1.0;
    localparam real TIME_LIMIT_NS = 100e6;

    // the default step against the fastest follower: gm 4 uS into 1 pF
    lowmibq_channel #(.STEP_NS(20.0), .VOS_V(3e-3), .TONES(0), .GM_REF_S(4e-6), .CO_F(1e-12), .GM_EXP_TEMP(GM_EXP_TEMP)) base ();
    lowmibq_channel #(.STEP_NS(200.0), .TONES(2), .GM_EXP_TEMP(GM_EXP_TEMP)) room ();
    lowmibq_channel #(.STEP_NS(200.0), .TEMP_C(0.0), .TONES(1), .GM_EXP_TEMP(GM_EXP_TEMP)) cold ();
    lowmibq_channel #(.STEP_NS(200.0), .TEMP_C(70.0), .TONES(1), .GM_EXP_TEMP(GM_EXP_TEMP)) hot ();

    int checks = 0;
    int failures = 0;
    int rest_samples, unrested;

    function real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function int sign(input real x);
        return x > 0.0 ? 1 : x < 0.0 ? -1 : 0;
    endfunction

    task check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) failures++;
        $display("%s  %s: %s", ok ? "PASS" : "FAIL", name, detail);
    endtask

    task check_close(input string name, input real measured, input real expected, input real tolerance, input string unit, input real scale);
        real error;
        error = measured / expected - 1.0;
        check(name, magnitude(error) <= tolerance,
              $sformatf("%.4g%s against %.4g%s (error %+.3f %%, limit %.1f %%)",
                        measured * scale, unit, expected * scale, unit, 100.0 * error, 100.0 * tolerance));
    endtask

    task check_finite(input string name, input int samples, input int broken, input real first_ns);
        if (broken == 0)
            check(name, samples > 0, $sformatf("%0d samples from t = 0", samples));
        else
            check(name, 0, $sformatf("%0d of %0d samples not finite or out of bounds, first at %.3f us",
                                     broken, samples, first_ns / 1e3));
    endtask

    initial begin
        wait (base.done && room.done && cold.done && hot.done);

        check_finite("finite outputs, 20 ns step, gm 4 uS, CO 1 pF", base.samples, base.broken, base.first_broken_ns);
        check_finite("finite outputs, 200 ns step, 27 C", room.samples, room.broken, room.first_broken_ns);
        check_finite("finite outputs, 200 ns step, 0 C", cold.samples, cold.broken, cold.first_broken_ns);
        check_finite("finite outputs, 200 ns step, 70 C", hot.samples, hot.broken, hot.first_broken_ns);

        rest_samples = base.rest_samples + room.rest_samples + cold.rest_samples + hot.rest_samples;
        unrested = base.unrested + room.unrested + cold.unrested + hot.unrested;
        check("rest at vcm below VDD_MIN_V", rest_samples > 0 && unrested == 0,
              $sformatf("%0d of %0d samples off vcm", unrested, rest_samples));

        check_close("dc gain, vin at vcm + 20 mV", base.dc_out_v, base.dc_expected_v, DC_TOLERANCE, " mV", 1e3);

        check_close("f0 at 4 uA, 27 C", room.f0_hz, room.f0_expected_hz, F0_TOLERANCE, " Hz", 1.0);
        check_close("Q at 4 uA, 27 C", room.q, room.q_expected, Q_TOLERANCE, "", 1.0);
        check_close("f0 at 8 uA, 27 C", room.f0_8u_hz, room.f0_8u_expected_hz, F0_TOLERANCE, " Hz", 1.0);
        check_close("f0 at 1 uA, 27 C", room.f0_1u_hz, room.f0_1u_expected_hz, F0_TOLERANCE, " Hz", 1.0);
        check_close("f0 at 4 uA, 0 C", cold.f0_hz, cold.f0_expected_hz, F0_TOLERANCE, " Hz", 1.0);
        check_close("f0 at 4 uA, 70 C", hot.f0_hz, hot.f0_expected_hz, F0_TOLERANCE, " Hz", 1.0);

        check("f0 rises when every iset doubles", room.f0_8u_hz > room.f0_hz,
              $sformatf("%.1f Hz at 8 uA, %.1f Hz at 4 uA", room.f0_8u_hz, room.f0_hz));
        check("f0 moves with temperature as GM_EXP_TEMP", sign(hot.f0_hz - cold.f0_hz) == sign(GM_EXP_TEMP),
              $sformatf("%.1f Hz at 70 C, %.1f Hz at 0 C, GM_EXP_TEMP %.2f", hot.f0_hz, cold.f0_hz, GM_EXP_TEMP));

        if (failures == 0) begin
            $display("tb_lowmibq: PASS");
            $finish(0);
        end
        $display("tb_lowmibq: FAIL (%0d of %0d)", failures, checks);
        $fatal(0);
    end

    initial begin
        #(TIME_LIMIT_NS);
        $display("FAIL  run time: the checks had not finished at %.0f ms", TIME_LIMIT_NS / 1e6);
        $display("tb_lowmibq: FAIL (1 of 1)");
        $fatal(0);
    end

endmodule

`timescale 1ns / 1ps

`include "lowmibq_track_parameters.svh"

module lowmibq_track_channel #(
    `LOWMIBQ_PARAMETERS,
    `LOWMIBQ_TRACK_PARAMETERS,
    parameter bit TONES = 0,             // f0 at words 3, 7 and 15
    parameter bit UNKNOWN_CODE = 0       // a code pin goes to x once the filter runs
) ();

    localparam real PI = 3.141592653589793;
    localparam real STEP_S = STEP_NS * 1e-9;
    localparam real VDD_V = 1.0;
    localparam real IREF_A = 1e-6;
    localparam int RAMP_STEPS = 100e3 / STEP_NS;
    localparam int REST_STEPS = 100e3 / STEP_NS;
    localparam int DC_STEPS = 400e3 / STEP_NS;
    localparam real DC_STEP_V = 20e-3;
    localparam real TONE_V = 2e-3;
    localparam real SETTLE_TAUS = 8.0;
    localparam real V_BOUND = 10.0;
    localparam real I_BOUND = 1e-3;
    localparam int TONE_WORDS = 3;

    real vdd, vss, vin, vcm, iref;
    real vo, io1, io2;
    logic en;
    logic [3:0] code;

    `LOWMIBQ_TRACK_INSTANCE(dut);

    bit done = 0;
    int samples = 0;
    int broken = 0;
    real first_broken_ns = -1.0;
    int rest_samples = 0;
    int unrested = 0;
    real iset_a [16];
    real dc_out_v, dc_expected_v;
    int tone_word [TONE_WORDS];
    real f0_hz [TONE_WORDS];
    real f0_expected_hz [TONE_WORDS];
    real unknown_iset_a, unknown_vo;

    // expected values
    function real iset_expected(input int word);
        real dt;
        dt = TEMP_C - 27.0;
        return (word + 1) * IU_A * (1.0 + IU_TC1_PER_K * dt + IU_TC2_PER_K2 * dt * dt) / 2.0;
    endfunction

    function real gm_expected(input real iset);
        real x;
        x = $ln(iset / ISET_REF_A);
        return GM_REF_S * $exp(GM_EXP_ISET * x + GM_CURV_ISET * x * x)
               * ((TEMP_C + 273.15) / (TEMP_REF_C + 273.15)) ** GM_EXP_TEMP;
    endfunction

    function real f0_of(input int word);
        return gm_expected(iset_expected(word)) / $sqrt(C1_F * C2_F) / (2.0 * PI);
    endfunction

    // sampling
    function bit unbounded(input real x, input real bound);
        return x != x || x > bound || x < -bound;
    endfunction

    task check_outputs();
        samples++;
        if (unbounded(vo, V_BOUND) || unbounded(io1, I_BOUND) || unbounded(io2, I_BOUND)
                || unbounded(dut.filter.v1, V_BOUND) || unbounded(dut.filter.v2, V_BOUND)) begin
            if (broken == 0) first_broken_ns = $realtime;
            broken++;
        end
    endtask

    task tick();
        if (!UNKNOWN_CODE) check_outputs();
        #(STEP_NS);
    endtask

    task check_rest();
        rest_samples++;
        if (vo != vcm || dut.filter.v1 != vcm || dut.filter.v2 != vcm || io1 != 0.0 || io2 != 0.0
                || dut.iset != 0.0)
            unrested++;
    endtask

    // supply ramp with en low
    task power_up();
        vss = 0.0;
        iref = IREF_A;
        en = 1'b0;
        code = 4'd7;
        for (int k = 0; k <= RAMP_STEPS; k++) begin
            vdd = VDD_V * k / RAMP_STEPS;
            vcm = vdd / 2.0;
            vin = vcm;
            tick();
        end
    endtask

    // One period is a whole number of steps, so the correlation sums reject the DC.
    task tone(input real target_hz, output real freq_hz, output real phase_deg);
        int period_steps, settle_steps;
        real theta, in_re, in_im, out_re, out_im;
        period_steps = $rtoi(1.0 / (target_hz * STEP_S) + 0.5);
        freq_hz = 1.0 / (period_steps * STEP_S);
        settle_steps = $rtoi(SETTLE_TAUS * 2.0 * C2_F / gm_expected(dut.iset) / STEP_S);
        in_re = 0.0;
        in_im = 0.0;
        out_re = 0.0;
        out_im = 0.0;
        for (int k = 0; k < settle_steps + period_steps; k++) begin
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
        phase_deg = ($atan2(out_im, out_re) - $atan2(in_im, in_re)) * 180.0 / PI;
        if (phase_deg > 180.0) phase_deg -= 360.0;
        if (phase_deg <= -180.0) phase_deg += 360.0;
    endtask

    // -90 degree crossing, interpolated in log frequency between tones 5 % either side of a guess
    task find_f0(input real guess_hz, output real found_hz);
        real low_hz, high_hz, low_deg, high_deg;
        tone(0.95 * guess_hz, low_hz, low_deg);
        tone(1.05 * guess_hz, high_hz, high_deg);
        found_hz = low_hz * (high_hz / low_hz) ** ((-90.0 - low_deg) / (high_deg - low_deg));
    endtask

    initial begin
        tone_word = '{3, 7, 15};
        check_outputs();
        #(STEP_NS / 2.0);

        power_up();

        // en low at every code, with an input step pending
        vin = vcm + DC_STEP_V;
        for (int k = 0; k < REST_STEPS; k++) begin
            code = k % 16;
            tick();
            check_rest();
        end

        // Iset at every code
        en = 1'b1;
        for (int word = 0; word < 16; word++) begin
            code = word;
            tick();
            iset_a[word] = dut.iset;
        end

        if (UNKNOWN_CODE) begin
            code = 4'b01x1;
            repeat (10) tick();
            unknown_iset_a = dut.iset;
            unknown_vo = vo;
        end else begin
            code = 4'd7;
            repeat (DC_STEPS) tick();
            dc_out_v = vo - vcm;
            dc_expected_v = GAIN * DC_STEP_V + VOS_V;

            if (TONES) begin
                for (int n = 0; n < TONE_WORDS; n++) begin
                    code = tone_word[n];
                    f0_expected_hz[n] = f0_of(tone_word[n]);
                    find_f0(f0_expected_hz[n], f0_hz[n]);
                end
            end

            // en falls with vin off vcm
            vin = vcm + TONE_V;
            en = 1'b0;
            repeat (10) begin
                tick();
                check_rest();
            end
        end
        done = 1;
    end

endmodule


module tb_lowmibq_track;

    localparam real ISET_TOLERANCE = 1e-9;
    localparam real DC_TOLERANCE = 0.005;
    localparam real F0_TOLERANCE = 0.02;
    localparam real TIME_LIMIT_NS = 100e6;

    // Iu is 1 uA at 27 C, and the temperature terms move it at 0 and 70 C only
    lowmibq_track_channel #(.STEP_NS(200.0), .TONES(1), .IU_A(1e-6), .IU_TC1_PER_K(1e-3), .IU_TC2_PER_K2(1e-5)) room ();
    lowmibq_track_channel #(.STEP_NS(200.0), .TEMP_C(0.0), .IU_A(1e-6), .IU_TC1_PER_K(1e-3), .IU_TC2_PER_K2(1e-5)) cold ();
    lowmibq_track_channel #(.STEP_NS(200.0), .TEMP_C(70.0), .IU_A(1e-6), .IU_TC1_PER_K(1e-3), .IU_TC2_PER_K2(1e-5)) hot ();
    lowmibq_track_channel #(.STEP_NS(200.0), .UNKNOWN_CODE(1)) unknown ();

    int checks = 0;
    int failures = 0;
    int rest_samples, unrested;
    int iu_steps;

    function real magnitude(input real x);
        return x < 0.0 ? -x : x;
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
              $sformatf("%.6g%s against %.6g%s (error %+.3g %%, limit %.3g %%)",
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
        wait (room.done && cold.done && hot.done && unknown.done);

        check_finite("finite outputs, 27 C", room.samples, room.broken, room.first_broken_ns);
        check_finite("finite outputs, 0 C", cold.samples, cold.broken, cold.first_broken_ns);
        check_finite("finite outputs, 70 C", hot.samples, hot.broken, hot.first_broken_ns);

        rest_samples = room.rest_samples + cold.rest_samples + hot.rest_samples + unknown.rest_samples;
        unrested = room.unrested + cold.unrested + hot.unrested + unknown.unrested;
        check("rest at vcm with en low, Iset 0 at every code", rest_samples > 0 && unrested == 0,
              $sformatf("%0d of %0d samples off vcm or with current", unrested, rest_samples));

        check_close("Iset at code 2 (word 1), Iu 1 uA", room.iset_a[1], 1e-6, ISET_TOLERANCE, " uA", 1e6);
        check_close("Iset at code 16 (word 15), Iu 1 uA", room.iset_a[15], 8e-6, ISET_TOLERANCE, " uA", 1e6);
        check_close("Iset at code 1 (word 0) is half of Iu", room.iset_a[0], 0.5e-6, ISET_TOLERANCE, " uA", 1e6);
        check_close("Iset at code 8, 0 C", cold.iset_a[7], 4e-6 * 0.98029, ISET_TOLERANCE, " uA", 1e6);
        check_close("Iset at code 8, 70 C", hot.iset_a[7], 4e-6 * 1.06149, ISET_TOLERANCE, " uA", 1e6);
        iu_steps = 0;
        for (int word = 1; word < 16; word++)
            if (magnitude(room.iset_a[word] - room.iset_a[word - 1] - 0.5e-6) < ISET_TOLERANCE * 0.5e-6) iu_steps++;
        check("Iset steps by Iu/2 from word to word", iu_steps == 15, $sformatf("%0d of 15 steps", iu_steps));

        check_close("dc gain after en rises", room.dc_out_v, room.dc_expected_v, DC_TOLERANCE, " mV", 1e3);

        for (int n = 0; n < room.TONE_WORDS; n++)
            check_close($sformatf("f0 at code %0d, 27 C", room.tone_word[n] + 1), room.f0_hz[n],
                        room.f0_expected_hz[n], F0_TOLERANCE, " Hz", 1.0);
        check("f0 rises with code", room.f0_hz[0] < room.f0_hz[1] && room.f0_hz[1] < room.f0_hz[2],
              $sformatf("%.1f, %.1f and %.1f Hz at codes 4, 8 and 16", room.f0_hz[0], room.f0_hz[1], room.f0_hz[2]));

        check("unknown code pin reaches vo as NaN", unknown.unknown_iset_a != unknown.unknown_iset_a
              && unknown.unknown_vo != unknown.unknown_vo,
              $sformatf("Iset %g A, vo %g V", unknown.unknown_iset_a, unknown.unknown_vo));

        if (failures == 0) begin
            $display("tb_lowmibq_track: PASS");
            $finish(0);
        end
        $display("tb_lowmibq_track: FAIL (%0d of %0d)", failures, checks);
        $fatal(0);
    end

    initial begin
        #(TIME_LIMIT_NS);
        $display("FAIL  run time: the checks had not finished at %.0f ms", TIME_LIMIT_NS / 1e6);
        $display("tb_lowmibq_track: FAIL (1 of 1)");
        $fatal(0);
    end

endmodule

`timescale 1ns / 1ps

`include "lowmibq_track_parameters.svh"

module tb_model_f0 #(
    `LOWMIBQ_PARAMETERS,
    `LOWMIBQ_TRACK_PARAMETERS,
    parameter real VDD_V = 1.0,
    parameter real ISET_A = 4e-6,
    parameter bit TRACKED = 0,           // lowmibq_track at WORD in place of lowmibq at ISET_A
    parameter int WORD = 7,
    parameter real IREF_A = 1e-6,
    parameter real F_CENTER_HZ = 5e3,    // expected f0, the middle of the grid
    parameter real F_SPAN = 1.2,         // the grid runs from F_CENTER_HZ/F_SPAN to F_CENTER_HZ*F_SPAN
    parameter int POINTS = 11,
    parameter real TONE_V = 1e-3,        // tanh takes under 0.01 percent off gm at this level
    parameter real SETTLE_TAUS = 10.0,   // decay time constants 2Q/w0 of the biquad at F_CENTER_HZ
    parameter int PERIODS = 2
) ();

    localparam real PI = 3.141592653589793;
    localparam real STEP_S = STEP_NS * 1e-9;
    localparam real SETTLE_S = SETTLE_TAUS * 2.0 * 0.7071 / (2.0 * PI * F_CENTER_HZ);

    real vdd, vss, vcm, iset1, iset2, iset3, iset4, iref;
    real freq_hz [POINTS];
    real phase_deg [POINTS];
    real gain [POINTS];
    int finished = 0;

    initial begin
        vdd = VDD_V;
        vss = 0.0;
        vcm = VDD_V / 2.0;
        iset1 = ISET_A;
        iset2 = ISET_A;
        iset3 = ISET_A;
        iset4 = ISET_A;
        iref = IREF_A;
    end

    // one model per frequency, all driven in the same run
    for (genvar k = 0; k < POINTS; k++) begin : point
        real vin, vo, io1, io2;

        // lowmibq_track.sv is compiled only for the tracked runs
        if (TRACKED) begin : tracked
            logic en = 1'b1;
            logic [3:0] code = WORD;
            `LOWMIBQ_TRACK_INSTANCE(dut);
        end else begin : direct
            `LOWMIBQ_INSTANCE(dut);
        end

        // the input moves half a step away from the model's own steps and is
        // sampled there together with vo, so neither side races the other
        initial begin
            real freq, t, x, y, s, c, in_sin, in_cos, out_sin, out_cos;
            real sum_sin, sum_cos, sum_in, sum_out;
            int settle_steps, samples;

            freq = F_CENTER_HZ * F_SPAN ** ((2.0 * k - (POINTS - 1)) / (POINTS - 1));
            settle_steps = $rtoi(SETTLE_S / STEP_S);
            samples = $rtoi(PERIODS / (freq * STEP_S) + 0.5);
            in_sin = 0.0;
            in_cos = 0.0;
            out_sin = 0.0;
            out_cos = 0.0;
            sum_sin = 0.0;
            sum_cos = 0.0;
            sum_in = 0.0;
            sum_out = 0.0;
            vin = VDD_V / 2.0;
            #(STEP_NS / 2.0);

            // correlation over whole periods after settling
            for (int n = 0; n < settle_steps + samples; n++) begin
                t = (n + 0.5) * STEP_S;
                if (n >= settle_steps) begin
                    x = vin - vcm;
                    y = vo - vcm;
                    s = $sin(2.0 * PI * freq * t);
                    c = $cos(2.0 * PI * freq * t);
                    in_sin += x * s;
                    in_cos += x * c;
                    out_sin += y * s;
                    out_cos += y * c;
                    sum_sin += s;
                    sum_cos += c;
                    sum_in += x;
                    sum_out += y;
                end
                vin = vcm + TONE_V * $sin(2.0 * PI * freq * t);
                #(STEP_NS);
            end

            // the window ends up to half a step off a whole period, so the
            // offset at vo would leak into the correlation without this
            in_sin -= sum_in / samples * sum_sin;
            in_cos -= sum_in / samples * sum_cos;
            out_sin -= sum_out / samples * sum_sin;
            out_cos -= sum_out / samples * sum_cos;

            freq_hz[k] = freq;
            phase_deg[k] = 180.0 / PI * ($atan2(out_cos, out_sin) - $atan2(in_cos, in_sin));
            while (phase_deg[k] > 90.0) phase_deg[k] -= 360.0;
            while (phase_deg[k] <= -270.0) phase_deg[k] += 360.0;
            gain[k] = $sqrt(out_sin ** 2 + out_cos ** 2) / $sqrt(in_sin ** 2 + in_cos ** 2);
            finished++;
        end
    end

    // f0 where the phase first falls through -90 degrees, linear in log frequency
    initial begin
        real f0_hz, fraction;
        bit found;

        wait (finished == POINTS);
        found = 0;
        for (int k = 0; k < POINTS; k++) begin
            $display("point %0d: frequency %.6e Hz, phase %.6f deg, gain %.6f", k, freq_hz[k],
                     phase_deg[k], gain[k]);
            if (phase_deg[k] != phase_deg[k] || gain[k] != gain[k])
                $fatal(1, "Error: point %0d has no finite response", k);
        end
        for (int k = 1; k < POINTS && !found; k++) begin
            if (phase_deg[k - 1] > -90.0 && phase_deg[k] <= -90.0) begin
                fraction = (-90.0 - phase_deg[k - 1]) / (phase_deg[k] - phase_deg[k - 1]);
                f0_hz = freq_hz[k - 1] * (freq_hz[k] / freq_hz[k - 1]) ** fraction;
                found = 1;
            end
        end
        if (!found)
            $fatal(1, "Error: the phase does not cross -90 deg between %.6e and %.6e Hz",
                   freq_hz[0], freq_hz[POINTS - 1]);
        $display("f0_model_hz = %.9e", f0_hz);
        $finish;
    end

endmodule

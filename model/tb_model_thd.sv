`timescale 1ns / 1ps
`include "lowmibq_parameters.svh"

module tb_model_thd #(
    `LOWMIBQ_PARAMETERS,
    parameter real VDD_V = 1.0,
    parameter real ISET_A = 4e-6,
    parameter real FREQ_HZ = 1e3,
    parameter real AMP_V = 0.15,
    parameter integer SETTLE_PERIODS = 10,
    parameter integer PERIODS = 10,
    parameter integer HARMONICS = 9
) ();

    localparam real PI = 3.14159265358979;

    real vdd, vss, vin, vcm, vo, io1, io2, iset1, iset2, iset3, iset4, iref;
    real t, sample_ns, cosine[1:9], sine[1:9], amplitude[1:9], distortion;
    integer count, k, samples;

    `LOWMIBQ_INSTANCE(dut);

    initial begin
        vdd = VDD_V;
        vss = 0.0;
        vcm = VDD_V / 2;
        vin = vcm;
        iset1 = ISET_A;
        iset2 = ISET_A;
        iset3 = ISET_A;
        iset4 = ISET_A;
        iref = 1e-6;
        for (k = 1; k <= HARMONICS; k = k + 1) begin
            cosine[k] = 0.0;
            sine[k] = 0.0;
        end

        // input sine on a fixed grid, 200 samples a period
        sample_ns = 1e9 / FREQ_HZ / 200.0;
        samples = 200 * PERIODS;
        for (count = 0; count < 200 * SETTLE_PERIODS + samples; count = count + 1) begin
            t = count * sample_ns * 1e-9;
            vin = vcm + AMP_V * $sin(2.0 * PI * FREQ_HZ * t);
            #(sample_ns);
            if (vo != vo || vo > 1e3 || vo < -1e3) begin
                $display("Error: vo is not finite at %0t", $time);
                $fatal(1);
            end
            if (count >= 200 * SETTLE_PERIODS)
                for (k = 1; k <= HARMONICS; k = k + 1) begin
                    cosine[k] = cosine[k] + (vo - vcm) * $cos(2.0 * PI * k * FREQ_HZ * t);
                    sine[k] = sine[k] + (vo - vcm) * $sin(2.0 * PI * k * FREQ_HZ * t);
                end
        end

        // harmonic amplitudes by correlation over whole periods
        distortion = 0.0;
        for (k = 1; k <= HARMONICS; k = k + 1) begin
            amplitude[k] = 2.0 / samples * $sqrt(cosine[k] * cosine[k] + sine[k] * sine[k]);
            if (k > 1)
                distortion = distortion + amplitude[k] * amplitude[k];
        end
        if (!(amplitude[1] > 0.0)) begin
            $display("Error: no fundamental at vo");
            $fatal(1);
        end
        $display("amp_mv = %0.6g", 1e3 * AMP_V);
        $display("fundamental_mv = %0.6g", 1e3 * amplitude[1]);
        $display("thd_pct = %0.6g", 100.0 * $sqrt(distortion) / amplitude[1]);
        $finish;
    end
endmodule

`timescale 1ns / 1ps

module lentacal_model_tb #(
    parameter CASES = "tests/cases"
);
    localparam integer N = 8192;
    localparam integer K1 = 100, K2 = 110;
    localparam real PI = 3.14159265358979;

    // hand-worked answers for model_known.params and model_noisy.params
    localparam real GAIN_DB = 13.9794;          // |3 - 4j| = 5
    localparam real GAIN_DEG = -53.1301;
    localparam real IIP3_DBM = 0.0;             // |c3| = 10, |hpad| = 0.5
    localparam real IM3_DEG = 73.7398;          // arg(G c3) = arg(14 + 48j)
    localparam real HPAD = 0.5;
    // 2 S B with F - 1 = 2 (4.7712 dB) and |G hpad|^2 = 6.25
    localparam real NOISE_V2 = 2.0 * 2.0 * 4.0 * 1.380649e-23 * 290.0 * 50.0 * 6.25 * 100e6;

    logic clk = 1'b0;
    real x_re = 0.0, x_im = 0.0, zero = 0.0;
    real y_re, y_im, noise_re, noise_im;
    logic ready, noisy_ready;
    integer passed = 0, failed = 0, bad_samples = 0;
    integer bin_index [4] = '{K1, K2, 2 * K1 - K2, 2 * K2 - K1};
    real bin_re [4], bin_im [4];
    real noise_power, noise_power_re;
    real gain, im3_low, im3_high;

    lentacal_model #(.PARAMS({CASES, "/model_known.params"})) clean (
        .clk, .x_re, .x_im, .y_re, .y_im, .ready);
    lentacal_model #(.PARAMS({CASES, "/model_noisy.params"}), .SEED(7)) noisy (
        .clk, .x_re(zero), .x_im(zero), .y_re(noise_re), .y_im(noise_im), .ready(noisy_ready));

    always #5 clk = ~clk;

    always @(negedge clk)
        if (ready !== 1'b1 || noisy_ready !== 1'b1 || y_re - y_re != 0.0 || y_im - y_im != 0.0
                || noise_re - noise_re != 0.0 || noise_im - noise_im != 0.0)
            bad_samples++;

    function automatic real pad_amplitude(input real pin_dbm);
        return HPAD * $sqrt(8.0 * 50.0 * 1e-3 * $pow(10.0, pin_dbm / 10.0));
    endfunction

    function automatic real magnitude(input integer b);
        return $sqrt(bin_re[b] ** 2 + bin_im[b] ** 2);
    endfunction

    task automatic capture(input real amplitude_1, input real amplitude_2);
        real angle;
        for (int b = 0; b < 4; b++) begin
            bin_re[b] = 0.0;
            bin_im[b] = 0.0;
        end
        noise_power = 0.0;
        noise_power_re = 0.0;
        for (int n = 0; n < N; n++) begin
            x_re = amplitude_1 * $cos(2.0 * PI * K1 * n / N) + amplitude_2 * $cos(2.0 * PI * K2 * n / N);
            x_im = amplitude_1 * $sin(2.0 * PI * K1 * n / N) + amplitude_2 * $sin(2.0 * PI * K2 * n / N);
            @(posedge clk) #1;
            for (int b = 0; b < 4; b++) begin
                angle = 2.0 * PI * bin_index[b] * n / N;
                bin_re[b] += (y_re * $cos(angle) + y_im * $sin(angle)) / N;
                bin_im[b] += (y_im * $cos(angle) - y_re * $sin(angle)) / N;
            end
            noise_power += (noise_re ** 2 + noise_im ** 2) / N;
            noise_power_re += noise_re ** 2 / N;
        end
    endtask

    task automatic check(input string name, input real value, input real expected, input real tolerance);
        if (value - expected <= tolerance && expected - value <= tolerance) begin
            passed++;
            $display("PASS %0s: %.6g (expected %.6g +- %.3g)", name, value, expected, tolerance);
        end else begin
            failed++;
            $display("FAIL %0s: %.6g (expected %.6g +- %.3g)", name, value, expected, tolerance);
        end
    endtask

    initial begin
        capture(1e-3, 0.0);
        gain = magnitude(0) / 1e-3;
        check("small-signal gain, dB", 20.0 * $log10(gain), GAIN_DB, 0.01);
        check("small-signal phase, deg", $atan2(bin_im[0], bin_re[0]) * 180.0 / PI, GAIN_DEG, 0.05);

        capture(pad_amplitude(-30.0), pad_amplitude(-30.0));
        im3_low = 20.0 * $log10($max(magnitude(2), magnitude(3)));
        capture(pad_amplitude(-20.0), pad_amplitude(-20.0));
        im3_high = 20.0 * $log10($max(magnitude(2), magnitude(3)));
        check("im3 phase, deg", $atan2(bin_im[2], bin_re[2]) * 180.0 / PI, IM3_DEG, 0.05);
        check("im3 slope from -30 to -20 dBm, dB/dB", (im3_high - im3_low) / 10.0, 3.0, 0.05);
        check("iip3 from two -20 dBm tones, dBm",
              -20.0 + (20.0 * $log10(gain * pad_amplitude(-20.0)) - im3_high) / 2.0, IIP3_DBM, 0.2);

        // mean of N draws of |n|^2 has a relative deviation of 1/sqrt(N), of n_re^2 sqrt(2/N)
        check("noise E|y|^2 / 2SB", noise_power / NOISE_V2, 1.0, 5.0 / $sqrt(N));
        check("noise E[y_re^2] / SB", 2.0 * noise_power_re / NOISE_V2, 1.0, 5.0 * $sqrt(2.0 / N));

        check("samples not ready or not finite", bad_samples, 0.0, 0.0);

        $display("model tb: %0d passed, %0d failed", passed, failed);
        if (failed) $fatal(1, "TB FAIL");
        $display("TB PASS");
        $finish(0);
    end
endmodule

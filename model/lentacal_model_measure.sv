`timescale 1ns / 1ps

module lentacal_model_measure;
    localparam integer N = 8192;
    localparam integer K1 = 100, K2 = 110;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    real x_re = 0.0, x_im = 0.0, zero = 0.0;
    real y_re, y_im, floor_re, floor_im;
    logic ready, quiet_ready;
    integer bin_index [4] = '{K1, K2, 2 * K1 - K2, 2 * K2 - K1};
    real bin_re [4], bin_im [4];
    real tone_re, tone_im, noise_power;
    real small_gain, ratio_re, ratio_im, linear_dbm, pout_dbm, gain_db;

    // both instances read the same file and seed, so they draw the same noise. the
    // difference of their outputs is the noiseless response, the quiet one the noise floor.
    lentacal_model amplifier (.clk, .x_re, .x_im, .y_re, .y_im, .ready);
    lentacal_model quiet (.clk, .x_re(zero), .x_im(zero), .y_re(floor_re), .y_im(floor_im),
                          .ready(quiet_ready));

    always #5 clk = ~clk;

    function automatic real output_dbm(input real amplitude);
        return 10.0 * $log10(amplitude ** 2 / (2.0 * 300.0) / 1e-3);
    endfunction

    function automatic real magnitude(input integer b);
        return $sqrt(bin_re[b] ** 2 + bin_im[b] ** 2);
    endfunction

    function automatic real tone_amplitude();
        return $sqrt(tone_re ** 2 + tone_im ** 2);
    endfunction

    function automatic real im3_dbm();
        return output_dbm($max(magnitude(2), magnitude(3)));
    endfunction

    task automatic capture(input real pin_dbm, input integer tones);
        real source, angle, out_re, out_im;

        // pad phasor of one tone, from the open-circuit source amplitude
        source = $sqrt(8.0 * 50.0 * 1e-3 * $pow(10.0, pin_dbm / 10.0));
        tone_re = source * amplifier.hpad_re;
        tone_im = source * amplifier.hpad_im;

        for (int b = 0; b < 4; b++) begin
            bin_re[b] = 0.0;
            bin_im[b] = 0.0;
        end
        noise_power = 0.0;
        for (int n = 0; n < N; n++) begin
            x_re = 0.0;
            x_im = 0.0;
            for (int t = 0; t < tones; t++) begin
                angle = 2.0 * PI * bin_index[t] * n / N;
                x_re += tone_re * $cos(angle) - tone_im * $sin(angle);
                x_im += tone_im * $cos(angle) + tone_re * $sin(angle);
            end
            @(posedge clk) #1;
            out_re = y_re - floor_re;
            out_im = y_im - floor_im;
            for (int b = 0; b < 4; b++) begin
                angle = 2.0 * PI * bin_index[b] * n / N;
                bin_re[b] += (out_re * $cos(angle) + out_im * $sin(angle)) / N;
                bin_im[b] += (out_im * $cos(angle) - out_re * $sin(angle)) / N;
            end
            noise_power += (floor_re ** 2 + floor_im ** 2) / N;
        end
    endtask

    initial begin
        #1;
        if (ready !== 1'b1 || quiet_ready !== 1'b1) $fatal(1, "lentacal_model not ready");

        if ($test$plusargs("sweep")) begin
            for (int pin = -50; pin <= -5; pin++) begin
                capture(pin, 1);
                pout_dbm = output_dbm(magnitude(0));
                gain_db = 20.0 * $log10(magnitude(0) / tone_amplitude());
                capture(pin, 2);
                $display("SWEEP %0d %.6g %.6g %.6g", pin, pout_dbm, gain_db, im3_dbm());
            end
        end else begin
            capture(-40.0, 1);
            ratio_re = (bin_re[0] * tone_re + bin_im[0] * tone_im) / tone_amplitude() ** 2;
            ratio_im = (bin_im[0] * tone_re - bin_re[0] * tone_im) / tone_amplitude() ** 2;
            small_gain = $sqrt(ratio_re ** 2 + ratio_im ** 2);
            $display("MEASURE gain_db %.6g", 20.0 * $log10(small_gain));
            $display("MEASURE gain_deg %.6g", $atan2(ratio_im, ratio_re) * 180.0 / PI);

            // linear output extrapolated from the small-signal gain
            capture(-20.0, 2);
            linear_dbm = output_dbm(small_gain * tone_amplitude());
            $display("MEASURE iip3_dbm %.6g", -20.0 + (linear_dbm - im3_dbm()) / 2.0);
            $display("MEASURE noise_v2 %.6g", noise_power);
        end
        $finish(0);
    end
endmodule

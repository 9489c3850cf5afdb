`timescale 1ns / 1ps

module lentacal_model #(
    parameter PARAMS = "",
    parameter real SAMPLE_HZ = 100e6,
    parameter integer SEED = 1
) (
    input  logic clk,
    input  real  x_re,
    input  real  x_im,
    output real  y_re,
    output real  y_im,
    output logic ready = 1'b0
);
    localparam real PI = 3.14159265358979;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real SOURCE_OHMS = 50.0;
    string keys [9] = '{"corner", "code", "gain_re", "gain_im", "c3_re", "c3_im", "nf_db",
                        "hpad_re", "hpad_im"};

    string corner;
    integer code;
    real gain_re, gain_im, cubic_re, cubic_im, nf_db, hpad_re, hpad_im;
    real noise_density, noise_rms;
    integer seed;

    initial begin : load
        string file, line, key, value, rest;
        integer fd, fields, line_number, index;
        real number;
        logic [8:0] seen;

        file = PARAMS;
        if (file == "" && !$value$plusargs("params=%s", file))
            $fatal(1, "lentacal_model: no parameter file (PARAMS or +params=FILE)");
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "%0s: cannot be read", file);

        seen = '0;
        line_number = 0;
        while ($fgets(line, fd)) begin
            line_number++;
            fields = $sscanf(line, "%s %s %s", key, value, rest);
            if (fields <= 0) continue;
            if (fields != 2) $fatal(1, "%0s:%0d: expected exactly a name and a value", file, line_number);
            for (index = 0; index < 9 && keys[index] != key; index++) ;
            if (index == 9) $fatal(1, "%0s:%0d: unknown key %0s", file, line_number, key);
            if (seen[index]) $fatal(1, "%0s:%0d: repeated key %0s", file, line_number, key);
            seen[index] = 1'b1;

            if (key == "corner") corner = value;
            else if (key == "code") begin
                if ($sscanf(value, "%d%s", code, rest) != 1 || code < 0 || code > 31)
                    $fatal(1, "%0s:%0d: code %0s is not an integer 0 to 31", file, line_number, value);
            end else begin
                // a bare "nan" or "inf" does not scan, 1e400 scans as inf
                if ($sscanf(value, "%f%s", number, rest) != 1 || number - number != 0.0)
                    $fatal(1, "%0s:%0d: %0s %0s is not a finite number", file, line_number, key, value);
                if (key == "gain_re") gain_re = number;
                else if (key == "gain_im") gain_im = number;
                else if (key == "c3_re") cubic_re = number;
                else if (key == "c3_im") cubic_im = number;
                else if (key == "nf_db") nf_db = number;
                else if (key == "hpad_re") hpad_re = number;
                else hpad_im = number;
            end
        end
        $fclose(fd);

        for (index = 0; index < 9; index++)
            if (!seen[index]) $fatal(1, "%0s: missing key %0s", file, keys[index]);
        if (nf_db < 0.0) $fatal(1, "%0s: nf_db %g is negative", file, nf_db);

        // output noise density, one-sided
        noise_density = ($pow(10.0, nf_db / 10.0) - 1.0) * 4.0 * BOLTZMANN * 290.0 * SOURCE_OHMS
                      * (gain_re ** 2 + gain_im ** 2) * (hpad_re ** 2 + hpad_im ** 2);
        noise_rms = $sqrt(noise_density * SAMPLE_HZ);
        // a +seed=N plusarg replaces SEED in every instance
        if (!$value$plusargs("seed=%d", seed)) seed = SEED;
        ready = 1'b1;
    end

    always @(posedge clk) if (ready) begin : sample
        real power, compressed_re, compressed_im, uniform_1, uniform_2, radius, noise_re, noise_im;

        // x (1 + c3 |x|^2)
        power = x_re ** 2 + x_im ** 2;
        compressed_re = x_re * (1.0 + cubic_re * power) - x_im * cubic_im * power;
        compressed_im = x_im * (1.0 + cubic_re * power) + x_re * cubic_im * power;

        // box-muller, uniforms in (0, 1]
        uniform_1 = ($unsigned($random(seed)) + 1.0) / 4294967296.0;
        uniform_2 = ($unsigned($random(seed)) + 1.0) / 4294967296.0;
        radius = noise_rms * $sqrt(-2.0 * $ln(uniform_1));
        noise_re = radius * $cos(2.0 * PI * uniform_2);
        noise_im = radius * $sin(2.0 * PI * uniform_2);

        y_re <= gain_re * compressed_re - gain_im * compressed_im + noise_re;
        y_im <= gain_re * compressed_im + gain_im * compressed_re + noise_im;
    end
endmodule

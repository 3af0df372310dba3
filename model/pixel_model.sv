`timescale 1ns/1ps

// $dist_normal returns an integer, so unit normals are drawn in millionths.
`define NORMAL(seed) ($dist_normal(seed, 0, 1000000) * 1.0e-6)

// White gaussian noise, one draw a step
module white_noise (
    input  logic   step,
    input  integer seed_start,
    input  real    rms,
    output real    value
);

    integer seed;
    logic   started = 1'b0;

    initial value = 0.0;

    always @(posedge step) begin
        if (!started) begin
            seed    = seed_start;
            started = 1'b1;
        end
        value = rms * `NORMAL(seed);
    end

endmodule

// First-order low-pass noise with one-sided PSD psd / (1 + (f / corner)^2), sampled each period.
// The state is kept in volts, so when psd or corner change it relaxes to the new variance
// instead of restarting.
module lowpass_noise (
    input  logic   step,
    input  integer seed_start,
    input  real    psd,
    input  real    corner,
    input  real    period,
    output real    value
);

    localparam real PI = 3.14159265358979;

    integer seed;
    logic   started = 1'b0;
    real    sigma, pole;

    initial value = 0.0;

    always @(posedge step) begin
        sigma = $sqrt(psd * PI * corner / 2.0);
        pole  = $exp(-2.0 * PI * corner * period);
        if (!started) begin
            seed    = seed_start;
            started = 1'b1;
            value   = sigma * `NORMAL(seed);
        end else begin
            value = pole * value + $sqrt(1.0 - pole * pole) * sigma * `NORMAL(seed);
        end
    end

endmodule

// 1/f noise with one-sided PSD level / f between lowest and highest. It is a sum of first-order
// sections whose corners are spaced evenly in log frequency, at least two a decade, each with a
// variance of level ln(ratio). Two a decade keep the ripple of the sum under 0.1 %.
module flicker_noise #(
    parameter int MAX_SECTIONS = 64
) (
    input  logic   step,
    input  integer seed_start,
    input  real    level,
    input  real    lowest,
    input  real    highest,
    input  real    period,
    output real    value
);

    localparam real PI = 3.14159265358979;

    integer seed;
    logic   started = 1'b0;
    integer sections;
    real    ratio, sigma, sum;
    real    pole  [0:MAX_SECTIONS-1];
    real    spread[0:MAX_SECTIONS-1];
    real    state [0:MAX_SECTIONS-1];

    initial value = 0.0;

    always @(posedge step) begin
        if (!started) begin

            // sections, started from their stationary spread
            if (!(lowest > 0.0) || !(highest > lowest))
                $fatal(1, "flicker_noise: corners %g Hz and %g Hz are not rising", lowest, highest);
            sections = $rtoi($ceil(2.0 * $log10(highest / lowest) - 1.0e-9)) + 1;
            if (sections < 2)
                sections = 2;
            if (sections > MAX_SECTIONS)
                $fatal(1, "flicker_noise: %0d sections needed, %0d fit", sections, MAX_SECTIONS);
            ratio = $pow(highest / lowest, 1.0 / (sections - 1));
            seed  = seed_start;
            sigma = $sqrt(level * $ln(ratio));
            sum   = 0.0;
            for (int i = 0; i < sections; i++) begin
                pole[i]   = $exp(-2.0 * PI * lowest * $pow(ratio, i) * period);
                spread[i] = $sqrt(1.0 - pole[i] * pole[i]);
                state[i]  = sigma * `NORMAL(seed);
                sum = sum + state[i];
            end
            started = 1'b1;

        end else begin
            sigma = $sqrt(level * $ln(ratio));
            sum   = 0.0;
            for (int i = 0; i < sections; i++) begin
                state[i] = pole[i] * state[i] + spread[i] * sigma * `NORMAL(seed);
                sum = sum + state[i];
            end
        end
        value = sum;
    end

endmodule

// Real-number model of one pixel: the photoreceptor's measured transfer, the leaky first-order
// modulator and its noise sources, driving the decimator RTL itself. Each modulator cycle draws
// the noises, forms u = vmid - vpix + offset + noise, takes d = (v > 0), lets the decimator take
// d with one serial burst, and updates v = p v + (Cs/Ci)(u - dvr (2d - 1)). Each frame writes
// the code, the count of ones and every noise source as the decimation window sees it.
module pixel_model;

    localparam real     PI = 3.14159265358979;
    localparam int      MAX_ROWS = 1024;
    localparam int      MAX_SEGMENTS = 4096;
    localparam int      SERIAL_CYCLES = 32;
    localparam realtime SERIAL_HALF = 5.0;
    localparam realtime RESET_TIME = 10.0;

    // settings and block parameters
    integer osr, seed, noise_ktc, noise_ota, noise_pr;
    real    fmod, vmid, dvr, cs, ci, cp, ota_gain, offset;
    real    ktc_rms, ota_rms, ota_flicker;

    integer transfer_rows, prnoise_rows, segments;
    real    transfer_iph[0:MAX_ROWS-1], transfer_vpix[0:MAX_ROWS-1];
    real    prnoise_iph[0:MAX_ROWS-1], prnoise_psd[0:MAX_ROWS-1], prnoise_corner[0:MAX_ROWS-1];
    real    prnoise_flicker[0:MAX_ROWS-1], prnoise_white[0:MAX_ROWS-1];
    integer segment_kind[0:MAX_SEGMENTS-1], segment_frames[0:MAX_SEGMENTS-1];
    real    segment_value[0:MAX_SEGMENTS-1];

    localparam int KIND_IPH = 0;
    localparam int KIND_U = 1;

    // loop
    real    period, charge_gain, pole;
    real    signal, u, v;
    real    pr_psd, pr_corner, pr_flicker, pr_white;
    logic   photocurrent;
    integer samples, shift, full_scale, total_cycles;
    real    flicker_lowest, flicker_highest;

    // decimator
    logic        sclk = 1'b0;
    logic        rst_n;
    logic        sample = 1'b0;
    logic        osr_sel = 1'b0;
    logic        d = 1'b0;
    logic        coef, start, active, frame;
    logic [19:0] code;

    coefgen generator (
        .clk(sclk), .rst_n, .sample, .osr_sel,
        .coef, .start, .active, .frame
    );

    decim_pixel pixel (
        .clk(sclk), .rst_n, .d, .coef, .start, .active, .frame, .code
    );

    // noise sources
    logic   step = 1'b0;
    integer seed_ktc, seed_ota_white, seed_ota_flicker, seed_pr_lowpass, seed_pr_flicker, seed_pr_white;
    real    e_ktc, e_ota_white, e_ota_flicker, e_pr_lowpass, e_pr_flicker, e_pr_white;
    real    e_ota, e_pr;

    wire step_ktc = step && noise_ktc != 0;
    wire step_ota = step && noise_ota != 0;
    wire step_pr  = step && noise_pr != 0 && photocurrent;

    white_noise ktc_source (
        .step(step_ktc), .seed_start(seed_ktc), .rms(ktc_rms), .value(e_ktc)
    );

    white_noise ota_white_source (
        .step(step_ota), .seed_start(seed_ota_white), .rms(ota_rms), .value(e_ota_white)
    );

    flicker_noise ota_flicker_source (
        .step(step_ota), .seed_start(seed_ota_flicker), .level(ota_flicker),
        .lowest(flicker_lowest), .highest(flicker_highest), .period(period), .value(e_ota_flicker)
    );

    lowpass_noise pr_lowpass_source (
        .step(step_pr), .seed_start(seed_pr_lowpass), .psd(pr_psd), .corner(pr_corner),
        .period(period), .value(e_pr_lowpass)
    );

    flicker_noise pr_flicker_source (
        .step(step_pr), .seed_start(seed_pr_flicker), .level(pr_flicker),
        .lowest(flicker_lowest), .highest(flicker_highest), .period(period), .value(e_pr_flicker)
    );

    white_noise pr_white_source (
        .step(step_pr), .seed_start(seed_pr_white), .rms(pr_white), .value(e_pr_white)
    );

    // input file
    integer input_file;

    function automatic real read_setting(input string key);
        string  name;
        real    value;
        integer count;
        count = $fscanf(input_file, " %s %g", name, value);
        if (count != 2 || name != key)
            $fatal(1, "pixel_model: expected '%s' in the input file, read '%s'", key, name);
        return value;
    endfunction

    function automatic integer read_count(input string key, input integer limit);
        real value;
        value = read_setting(key);
        if (value < 0 || value > limit || value != $floor(value))
            $fatal(1, "pixel_model: %s %g is not a count up to %0d", key, value, limit);
        return $rtoi(value);
    endfunction

    task automatic read_input(input string path);
        integer count;
        real    row[0:4];

        input_file = $fopen(path, "r");
        if (input_file == 0)
            $fatal(1, "pixel_model: cannot open %s", path);

        osr       = read_count("osr", 1024);
        seed      = read_count("seed", 32'h7fffffff);
        noise_ktc = read_count("noise_ktc", 1);
        noise_ota = read_count("noise_ota", 1);
        noise_pr  = read_count("noise_pr", 1);
        if (osr != 1024 && osr != 256)
            $fatal(1, "pixel_model: OSR %0d, only 1024 and 256 exist", osr);

        fmod        = read_setting("fmod_hz");
        vmid        = read_setting("vmid_v");
        dvr         = read_setting("dvr_v");
        cs          = read_setting("cs_f");
        ci          = read_setting("ci_f");
        cp          = read_setting("cp_f");
        ota_gain    = read_setting("ota_gain_vv");
        offset      = read_setting("offset_v");
        ktc_rms     = read_setting("ktc_rms_v");
        ota_rms     = read_setting("ota_rms_v");
        ota_flicker = read_setting("ota_flicker_v2");

        transfer_rows = read_count("transfer", MAX_ROWS);
        if (transfer_rows < 2)
            $fatal(1, "pixel_model: the transfer needs two rows or more");
        for (int i = 0; i < transfer_rows; i++) begin
            count = $fscanf(input_file, " %g %g", row[0], row[1]);
            if (count != 2)
                $fatal(1, "pixel_model: transfer row %0d is garbled", i);
            transfer_iph[i]  = row[0];
            transfer_vpix[i] = row[1];
        end

        prnoise_rows = read_count("prnoise", MAX_ROWS);
        if (prnoise_rows < 2)
            $fatal(1, "pixel_model: the noise table needs two rows or more");
        for (int i = 0; i < prnoise_rows; i++) begin
            count = $fscanf(input_file, " %g %g %g %g %g", row[0], row[1], row[2], row[3], row[4]);
            if (count != 5)
                $fatal(1, "pixel_model: prnoise row %0d is garbled", i);
            prnoise_iph[i]     = row[0];
            prnoise_psd[i]     = row[1];
            prnoise_corner[i]  = row[2];
            prnoise_flicker[i] = row[3];
            prnoise_white[i]   = row[4];
        end

        segments = read_count("segments", MAX_SEGMENTS);
        for (int i = 0; i < segments; i++) begin
            count = $fscanf(input_file, " %g %g %g", row[0], row[1], row[2]);
            if (count != 3 || (row[0] != KIND_IPH && row[0] != KIND_U) || row[2] < 1)
                $fatal(1, "pixel_model: segment %0d is garbled", i);
            segment_kind[i]   = $rtoi(row[0]);
            segment_value[i]  = row[1];
            segment_frames[i] = $rtoi(row[2]);
        end

        if (read_count("end", 0) != 0)
            $fatal(1, "pixel_model: the input file does not end where expected");
        $fclose(input_file);
    endtask

    // table look-up
    // Both tables rise in iph. A photocurrent just outside an end, by rounding in the table, is
    // taken at that end. Any further out is an error, not an extrapolation.
    localparam real EDGE_TOLERANCE = 1.0e-6;

    function automatic real clamp_to_table(input real iph, input real low, input real high,
                                           input string name);
        if (iph < low * (1.0 - EDGE_TOLERANCE) || iph > high * (1.0 + EDGE_TOLERANCE))
            $fatal(1, "pixel_model: %g A is outside the %s table", iph, name);
        return (iph < low) ? low : (iph > high) ? high : iph;
    endfunction

    function automatic real log_fraction(input real x, input real low, input real high);
        return ($ln(x) - $ln(low)) / ($ln(high) - $ln(low));
    endfunction

    // vpix is linear in ln(iph)
    function automatic real transfer_at(input real iph);
        integer i;
        iph = clamp_to_table(iph, transfer_iph[0], transfer_iph[transfer_rows - 1], "transfer");
        i = 0;
        while (i < transfer_rows - 2 && iph > transfer_iph[i + 1])
            i++;
        return transfer_vpix[i] + log_fraction(iph, transfer_iph[i], transfer_iph[i + 1])
                                  * (transfer_vpix[i + 1] - transfer_vpix[i]);
    endfunction

    // noise parameters are interpolated log-log, or linearly where an end is zero
    function automatic real log_log(input real t, input real low, input real high);
        if (low > 0.0 && high > 0.0)
            return $exp($ln(low) + t * ($ln(high) - $ln(low)));
        return low + t * (high - low);
    endfunction

    task automatic photoreceptor_noise_at(input real iph);
        integer i;
        real    t;
        iph = clamp_to_table(iph, prnoise_iph[0], prnoise_iph[prnoise_rows - 1], "prnoise");
        i = 0;
        while (i < prnoise_rows - 2 && iph > prnoise_iph[i + 1])
            i++;
        t = log_fraction(iph, prnoise_iph[i], prnoise_iph[i + 1]);
        pr_psd     = log_log(t, prnoise_psd[i], prnoise_psd[i + 1]);
        pr_corner  = log_log(t, prnoise_corner[i], prnoise_corner[i + 1]);
        pr_flicker = log_log(t, prnoise_flicker[i], prnoise_flicker[i + 1]);
        pr_white   = log_log(t, prnoise_white[i], prnoise_white[i + 1]);
    endtask

    // seeds
    // Neighbouring seeds give nearly equal first draws from $dist_normal, so each source's seed
    // is scrambled from the run's seed and the source number.
    function automatic integer source_seed(input integer base, input integer source);
        logic [31:0] x;
        x = base * 32'h9e3779b1 + source * 32'h85ebca77 + 32'h165667b1;
        x = x ^ (x >> 15);
        x = x * 32'h2c1b3c6d;
        x = x ^ (x >> 12);
        x = x * 32'h297a2d39;
        x = x ^ (x >> 15);
        return x;
    endfunction

    // decimator burst
    // One request, then 32 serial clocks as in the pixel testbench. The frame strobe follows the
    // last active cycle of sample N - 1, and the code is latched on the next edge, inside the burst.
    integer strobes = 0;

    always @(posedge frame)
        strobes++;

    task automatic serial_burst;
        sample = 1'b1;
        for (int cycle = 0; cycle < SERIAL_CYCLES; cycle++) begin
            #(SERIAL_HALF) sclk = 1'b1;
            #(SERIAL_HALF) sclk = 1'b0;
            sample = 1'b0;
        end
    endtask

    // run
    string  input_path, frames_path, trace_path;
    integer frames_file, trace_file;
    integer c, ones, frames_written, n;
    real    window_ktc, window_ota_white, window_ota_flicker;
    real    window_pr_lowpass, window_pr_flicker, window_pr_white;

    // The #0 lets every flip-flop process reach its event control first, so that the x to 0 step
    // of rst_n is seen as a falling edge.
    initial begin
        #0 rst_n = 1'b0;

        if (!$value$plusargs("input=%s", input_path))
            $fatal(1, "pixel_model: +input=FILE is missing");
        if (!$value$plusargs("frames=%s", frames_path))
            $fatal(1, "pixel_model: +frames=FILE is missing");
        read_input(input_path);

        trace_file = 0;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace_file = $fopen(trace_path, "w");
            if (trace_file == 0)
                $fatal(1, "pixel_model: cannot open %s", trace_path);
            $fdisplay(trace_file, "cycle u d v ktc ota_white ota_flicker pr_lowpass pr_flicker pr_white");
        end

        frames_file = $fopen(frames_path, "w");
        if (frames_file == 0)
            $fatal(1, "pixel_model: cannot open %s", frames_path);

        // loop constants
        period      = 1.0 / fmod;
        charge_gain = cs / ci;
        pole        = (ci * (1.0 + 1.0 / ota_gain) + cp / ota_gain)
                    / (ci * (1.0 + 1.0 / ota_gain) + (cs + cp) / ota_gain);
        samples     = osr;
        shift       = (osr == 1024) ? 8 : 4;
        full_scale  = 0;
        for (int k = 0; k < samples; k++)
            full_scale += (k * (samples - 1 - k)) >>> shift;

        // 1/f from half the record's own 1/T up to fmod/2
        total_cycles = 0;
        for (int i = 0; i < segments; i++)
            total_cycles += segment_frames[i] * samples;
        flicker_lowest  = fmod / (2.0 * total_cycles);
        flicker_highest = fmod / 2.0;

        seed_ktc         = source_seed(seed, 1);
        seed_ota_white   = source_seed(seed, 2);
        seed_ota_flicker = source_seed(seed, 3);
        seed_pr_lowpass  = source_seed(seed, 4);
        seed_pr_flicker  = source_seed(seed, 5);
        seed_pr_white    = source_seed(seed, 6);

        pr_psd = 0.0; pr_corner = 1.0; pr_flicker = 0.0; pr_white = 0.0;
        photocurrent = 1'b0;

        $display("charge_gain = %.9f", charge_gain);
        $display("pole = %.12f", pole);
        $display("full_scale = %0d", full_scale);
        $display("cycles = %0d", total_cycles);
        $display("flicker_lowest_hz = %.6e", flicker_lowest);

        $fdisplay(frames_file, "# pixel_model frames");
        $fdisplay(frames_file, "osr %0d", osr);
        $fdisplay(frames_file, "segment kind input frame code ones signal %s",
                  "ktc ota_white ota_flicker pr_lowpass pr_flicker pr_white");

        // reset
        osr_sel = (osr == 1024);
        #(RESET_TIME) rst_n = 1'b1;

        v = 0.0;
        n = 0;
        frames_written = 0;

        for (int segment = 0; segment < segments; segment++) begin

            // segment input
            // A u segment sets the modulator's input, offset included, and has no photoreceptor,
            // so its noise is held and left out.
            photocurrent = segment_kind[segment] == KIND_IPH;
            if (photocurrent) begin
                signal = vmid - transfer_at(segment_value[segment]) + offset;
                if (noise_pr != 0)
                    photoreceptor_noise_at(segment_value[segment]);
            end else begin
                signal = segment_value[segment];
            end
            $display("segment %0d %0s %.6e signal %.9e", segment, photocurrent ? "iph" : "u",
                     segment_value[segment], signal);
            #1;

            for (int frame_index = 0; frame_index < segment_frames[segment]; frame_index++) begin
                ones = 0;
                window_ktc = 0.0; window_ota_white = 0.0; window_ota_flicker = 0.0;
                window_pr_lowpass = 0.0; window_pr_flicker = 0.0; window_pr_white = 0.0;

                for (int k = 0; k < samples; k++) begin

                    // noise draws
                    step = 1'b1;
                    #1 step = 1'b0;
                    e_ota = e_ota_white + e_ota_flicker;
                    e_pr  = photocurrent ? e_pr_lowpass + e_pr_flicker + e_pr_white : 0.0;

                    // modulator input and decision
                    u = signal + e_ktc + e_ota + e_pr;
                    d = v > 0.0;
                    ones += d;

                    // noise through the decimation window
                    c = (k * (samples - 1 - k)) >>> shift;
                    window_ktc         += c * e_ktc;
                    window_ota_white   += c * e_ota_white;
                    window_ota_flicker += c * e_ota_flicker;
                    if (photocurrent) begin
                        window_pr_lowpass += c * e_pr_lowpass;
                        window_pr_flicker += c * e_pr_flicker;
                        window_pr_white   += c * e_pr_white;
                    end

                    if (trace_file != 0)
                        $fdisplay(trace_file, "%0d %.9e %0d %.9e %.9e %.9e %.9e %.9e %.9e %.9e",
                                  n, u, d, v, e_ktc, e_ota_white, e_ota_flicker,
                                  photocurrent ? e_pr_lowpass : 0.0,
                                  photocurrent ? e_pr_flicker : 0.0,
                                  photocurrent ? e_pr_white : 0.0);

                    serial_burst();
                    if (strobes != frames_written + (k == samples - 1))
                        $fatal(1, "pixel_model: frame strobe at sample %0d of %0d", k, samples);

                    // integrator
                    v = pole * v + charge_gain * (u - dvr * (d ? 1.0 : -1.0));
                    n++;
                end

                if ($isunknown(code))
                    $fatal(1, "pixel_model: the decimator's code is unknown");
                $fdisplay(frames_file, "%0d %0s %.9e %0d %0d %0d %.9e %.9e %.9e %.9e %.9e %.9e %.9e",
                          segment, photocurrent ? "iph" : "u", segment_value[segment], frame_index,
                          code, ones, signal,
                          window_ktc / full_scale, window_ota_white / full_scale,
                          window_ota_flicker / full_scale, window_pr_lowpass / full_scale,
                          window_pr_flicker / full_scale, window_pr_white / full_scale);
                frames_written++;
            end
        end

        $fclose(frames_file);
        if (trace_file != 0)
            $fclose(trace_file);
        $display("pixel_model done: %0d frames, %0d cycles", frames_written, n);
        $finish;
    end

endmodule

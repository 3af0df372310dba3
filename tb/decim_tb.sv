`timescale 1ns/1ps
// Self-checking bench of coefgen and decim_pixel against the window's formula
module decim_tb;
    import decim_reference::*;

    localparam int SEED          = 1729;
    localparam int BURST_CYCLES  = 32;
    localparam int ACTIVE_CYCLES = 20;
    localparam int MAX_GAP       = 5;
    localparam int REPORT_LIMIT  = 20;

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b1;
    logic        sample  = 1'b0;
    logic        osr_sel = 1'b1;
    logic        d       = 1'b0;
    logic        coef, start, active, frame;
    logic [19:0] code;

    coefgen generator (
        .clk, .rst_n, .sample, .osr_sel, .coef, .start, .active, .frame
    );

    decim_pixel pixel (
        .clk, .rst_n, .d, .coef, .start, .active, .frame, .code
    );

    always #5 clk = ~clk;

    // cycle limit
    localparam int CYCLE_LIMIT = 400_000;

    initial begin
        repeat (CYCLE_LIMIT) @(posedge clk);
        $fatal(1, "decim_tb: no summary within %0d cycles", CYCLE_LIMIT);
    end

    // reference state
    int seed           = SEED;
    int k_reference    = 0;
    bit long_reference = 1'b0;
    int sum_reference  = 0;
    int code_expected  = 0;
    int frames_checked = 0;
    int failures       = 0;

    function automatic void fail(string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("decim_tb mismatch at %0t: %s", $time, message);
    endfunction

    function automatic bit next_bit(int density);
        return ($unsigned($random(seed)) % 100) < density;
    endfunction

    function automatic int next_gap();
        return $unsigned($random(seed)) % (MAX_GAP + 1);
    endfunction

    // Tasks start and end at a falling edge, where inputs change and outputs are read.
    task automatic idle(int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    task automatic run_sample(bit bit_d, int gap);
        int  starts = 0, actives = 0, frames = 0;
        int  coef_word = 0;
        int  weight;
        bit  frame_end;

        if (k_reference == 0) begin
            long_reference = osr_sel;
            sum_reference  = 0;
        end
        weight    = coefficient(k_reference, long_reference);
        frame_end = k_reference == frame_length(long_reference) - 1;

        d      = bit_d;
        sample = 1'b1;
        for (int cycle = 0; cycle < BURST_CYCLES; cycle++) begin
            @(posedge clk);
            sample <= 1'b0;
            @(negedge clk);
            // Icarus 13 reads $isunknown of a concatenation as true inside a condition.
            if ($isunknown(start) || $isunknown(active) || $isunknown(frame))
                fail("unknown strobe");
            if (start === 1'b1)
                starts++;
            if (active === 1'b1) begin
                if ($isunknown(coef))
                    fail("unknown coefficient bit");
                else
                    coef_word |= int'(coef) << actives;
                actives++;
            end
            if (frame === 1'b1)
                frames++;
        end

        if (starts != 1 || actives != ACTIVE_CYCLES)
            fail($sformatf("k %0d: %0d start and %0d active cycles", k_reference, starts, actives));
        if (coef_word != weight)
            fail($sformatf("k %0d of %0d: coefficient %0d, expected %0d",
                           k_reference, frame_length(long_reference), coef_word, weight));

        if (bit_d)
            sum_reference += weight;

        if (frame_end) begin
            code_expected = sum_reference;
            frames_checked++;
            if (frames != 1)
                fail($sformatf("last sample of a frame of %0d gave %0d frame strobes",
                               frame_length(long_reference), frames));
            if ($isunknown(code) || int'(code) != code_expected)
                fail($sformatf("frame of %0d: code %0d, expected %0d",
                               frame_length(long_reference), code, code_expected));
            k_reference = 0;
        end else begin
            if (frames != 0)
                fail($sformatf("frame strobe at k %0d of %0d", k_reference, frame_length(long_reference)));
            if ($isunknown(code) || int'(code) != code_expected)
                fail($sformatf("code changed to %0d inside a frame, holding %0d", code, code_expected));
            k_reference++;
        end

        idle(gap);
    endtask

    task automatic run_samples(int count, int density);
        for (int index = 0; index < count; index++)
            run_sample(next_bit(density), next_gap());
    endtask

    // osr_sel is changed while reset is asserted, and the partial frame is dropped.
    task automatic reset_with(bit osr_during_reset);
        rst_n = 1'b0;
        idle(3);
        osr_sel = osr_during_reset;
        idle(3);
        rst_n = 1'b1;
        idle(2);
        k_reference   = 0;
        code_expected = 0;
    endtask

    initial begin
        if (full_scale(1'b1) != 696496 || full_scale(1'b0) != 172608)
            fail("reference full scale");

        @(negedge clk);
        osr_sel = 1'b0;
        reset_with(1'b1);

        // OSR 1024
        run_samples(1024, 100);
        if (code_expected != 696496)
            fail("all ones at OSR 1024 is not full scale");
        run_samples(1024, 0);
        run_samples(1024, 50);
        run_samples(1024, 90);

        // 1024 to 256 at k = 600
        run_samples(600, 50);
        osr_sel = 1'b0;
        run_samples(424, 50);
        run_samples(256, 100);
        if (code_expected != 172608)
            fail("all ones at OSR 256 is not full scale");
        run_samples(256, 0);
        run_samples(256, 50);
        run_samples(256, 10);

        // 256 to 1024 at k = 100
        run_samples(100, 30);
        osr_sel = 1'b1;
        run_samples(156, 30);
        run_samples(1024, 60);

        // a pulse inside a 256 frame, then a change at its last sample
        osr_sel = 1'b0;
        run_samples(256, 50);
        run_samples(10, 50);
        osr_sel = 1'b1;
        run_samples(10, 50);
        osr_sel = 1'b0;
        run_samples(235, 50);
        osr_sel = 1'b1;
        run_samples(1, 100);

        // during reset, 1024 to 256 and back
        run_samples(300, 50);
        reset_with(1'b0);
        run_samples(256, 70);
        run_samples(50, 70);
        reset_with(1'b1);
        run_samples(1024, 40);

        $display("SUMMARY decim_tb frames_checked=%0d failures=%0d", frames_checked, failures);
        $finish;
    end

endmodule

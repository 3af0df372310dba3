`timescale 1ns/1ps
// Two columns on one coefficient bus, read out in turn after every frame
module column_tb;
    import decim_reference::*;

    localparam int SEED         = 2718;
    localparam int PIXELS       = 4;
    localparam int COLUMNS      = 2;
    localparam int SITES        = COLUMNS * PIXELS;
    localparam int WORD_BITS    = 20;
    localparam int BURST_CYCLES = 32;
    localparam int FRAMES       = 4;
    localparam int REPORT_LIMIT = 20;

    // OSR setting of each frame, frame 0 in bit 0
    localparam logic [FRAMES-1:0] FRAME_OSR = 4'b0100;

    // Ones in every hundred samples, site = column x PIXELS + row. Pixel 0 of column 0 sees
    // all ones, so the full-scale code crosses the whole chain.
    function automatic int density(int site);
        case (site)
            0: return 100;
            1: return 0;
            2: return 50;
            3: return 80;
            4: return 20;
            5: return 65;
            6: return 95;
            default: return 35;
        endcase
    endfunction

    logic               clk     = 1'b0;
    logic               rst_n   = 1'b1;
    logic               sample  = 1'b0;
    logic               osr_sel = 1'b0;
    logic [SITES-1:0]   d       = '0;
    logic [COLUMNS-1:0] select  = '0;
    logic [COLUMNS-1:0] column_out;
    logic               coef, start, active, frame;

    coefgen generator (
        .clk, .rst_n, .sample, .osr_sel, .coef, .start, .active, .frame
    );

    for (genvar column = 0; column < COLUMNS; column++) begin : array
        readout_column #(.PIXELS(PIXELS)) readout (
            .clk, .rst_n, .d(d[column*PIXELS +: PIXELS]), .coef, .start, .active, .frame,
            .select(select[column]), .shift_out(column_out[column])
        );
    end

    always #5 clk = ~clk;

    // cycle limit
    localparam int CYCLE_LIMIT = 100_000;

    initial begin
        repeat (CYCLE_LIMIT) @(posedge clk);
        $fatal(1, "column_tb: no summary within %0d cycles", CYCLE_LIMIT);
    end

    int seed             = SEED;
    int failures         = 0;
    int codes_checked    = 0;
    int frames_checked   = 0;
    int unselected_edges = 0;
    int loads            = 0;
    int reads [COLUMNS];
    int edges [SITES];

    function automatic void fail(string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("column_tb mismatch at %0t: %s", $time, message);
    endfunction

    // gated clock edges
    // The bench changes select after the rising edge, so each counter sees the select and load
    // that the clock gate's enable flip-flop sampled on the falling edge before.
    for (genvar column = 0; column < COLUMNS; column++) begin : watch_column
        for (genvar row = 0; row < PIXELS; row++) begin : watch_pixel
            always @(posedge array[column].readout.pixel[row].logic_cell.gated_clk) begin
                edges[column*PIXELS + row]++;
                if (!select[column] && !array[column].readout.pixel[row].logic_cell.load)
                    unselected_edges++;
            end
        end
    end

    // reference codes, SITES of them a frame
    int pending [$];
    int expected [SITES];
    int sums [SITES];
    int k_reference    = 0;
    bit long_reference = 1'b0;

    task automatic run_sample();
        logic [SITES-1:0] bits;
        int weight;

        if (k_reference == 0) begin
            long_reference = osr_sel;
            foreach (sums[site])
                sums[site] = 0;
        end
        weight = coefficient(k_reference, long_reference);

        for (int site = 0; site < SITES; site++) begin
            bits[site] = ($unsigned($random(seed)) % 100) < density(site);
            if (bits[site])
                sums[site] += weight;
        end

        @(posedge clk);
        d      <= bits;
        sample <= 1'b1;
        @(posedge clk);
        sample <= 1'b0;
        repeat (BURST_CYCLES - 2) @(posedge clk);

        // the readout registers loaded two cycles after the frame strobe, inside this burst
        if (k_reference == frame_length(long_reference) - 1) begin
            foreach (sums[site])
                pending.push_back(sums[site]);
            loads++;
            k_reference = 0;
        end else begin
            k_reference++;
        end
    endtask

    // select one column for PIXELS x 20 shifts, reading each bit before its shift edge
    task automatic read_column(int column);
        logic [PIXELS*WORD_BITS-1:0] bits;
        logic [WORD_BITS-1:0]        word;

        select[column] <= 1'b1;
        for (int index = 0; index < PIXELS * WORD_BITS; index++) begin
            @(negedge clk);
            bits[index] = column_out[column];
            @(posedge clk);
        end
        select[column] <= 1'b0;
        reads[column]++;

        for (int row = 0; row < PIXELS; row++) begin
            word = bits[row*WORD_BITS +: WORD_BITS];
            codes_checked++;
            if ($isunknown(word) || int'(word) != expected[column*PIXELS + row])
                fail($sformatf("column %0d pixel %0d read %0d, expected %0d", column, row, word,
                               expected[column*PIXELS + row]));
        end
    endtask

    initial begin
        foreach (reads[column])
            reads[column] = 0;

        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // The gated clocks go from 0 to x on the first rising edge before reset, so edges are
        // counted from reset release.
        foreach (edges[site])
            edges[site] = 0;
        @(posedge clk);

        fork
            // frames, then a few samples of the next so the last readout has its clock
            begin
                for (int frame_index = 0; frame_index < FRAMES; frame_index++) begin
                    osr_sel = FRAME_OSR[frame_index];
                    repeat (frame_length(osr_sel)) run_sample();
                end
                repeat (12) run_sample();
            end

            // readout of each frame during the next
            begin
                for (int frame_index = 0; frame_index < FRAMES; frame_index++) begin
                    wait (loads > frame_index);
                    foreach (expected[site])
                        expected[site] = pending.pop_front();
                    @(posedge clk);
                    for (int column = 0; column < COLUMNS; column++)
                        read_column(column);
                    frames_checked++;
                end
            end
        join

        // every edge is a load or a selected shift
        for (int site = 0; site < SITES; site++)
            if (edges[site] != loads + reads[site / PIXELS] * PIXELS * WORD_BITS)
                fail($sformatf("column %0d pixel %0d: %0d gated edges, expected %0d", site / PIXELS,
                               site % PIXELS, edges[site], loads + reads[site / PIXELS] * PIXELS * WORD_BITS));

        $display("SUMMARY column_tb frames_checked=%0d codes_checked=%0d unselected_edges=%0d failures=%0d",
                 frames_checked, codes_checked, unselected_edges, failures);
        $finish;
    end

endmodule

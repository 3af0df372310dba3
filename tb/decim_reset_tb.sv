`timescale 1ns/1ps
// Reset test: every output of the logic must be known after reset, whatever its inputs

// the logic under test on one clock, with its outputs in one vector
module reset_harness #(
    parameter int PIXELS = 4
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              sample,
    input  logic              osr_sel,
    input  logic              d,
    input  logic              coef_in,
    input  logic              start_in,
    input  logic              active_in,
    input  logic              frame_in,
    input  logic              select,
    input  logic              shift_in,
    input  logic [PIXELS-1:0] column_d,
    output logic [25:0]       outputs
);

    logic        coef, start, active, frame;
    logic [19:0] code;
    logic        shift_out, column_out;

    coefgen generator (
        .clk, .rst_n, .sample, .osr_sel, .coef, .start, .active, .frame
    );

    // The pixels take the bench's own strobes, so they also see sequences coefgen never makes.
    decim_pixel pixel (
        .clk, .rst_n, .d, .coef(coef_in), .start(start_in), .active(active_in), .frame(frame_in), .code
    );

    pixel_logic logic_cell (
        .clk, .rst_n, .d, .coef(coef_in), .start(start_in), .active(active_in), .frame(frame_in),
        .select, .shift_in, .shift_out
    );

    readout_column #(.PIXELS(PIXELS)) column (
        .clk, .rst_n, .d(column_d), .coef(coef_in), .start(start_in), .active(active_in),
        .frame(frame_in), .select, .shift_out(column_out)
    );

    assign outputs = {coef, start, active, frame, code, shift_out, column_out};

endmodule

module decim_reset_tb;

    localparam int SEED         = 4242;
    localparam int PIXELS       = 4;
    localparam int OUTPUT_BITS  = 26;
    localparam int RUN_CYCLES   = 300;
    localparam int REPORT_LIMIT = 20;

    // One harness has its clock running from time zero, the other's starts after reset.
    logic              clock_running = 1'b0;
    logic              clock_late    = 1'b0;
    logic              run_running   = 1'b1;
    logic              run_late      = 1'b0;
    logic              rst_n         = 1'b1;
    logic              sample, osr_sel, d, coef_in, start_in, active_in, frame_in, select, shift_in;
    logic [PIXELS-1:0] column_d;
    logic [OUTPUT_BITS-1:0] outputs_running, outputs_late;

    always #5 if (run_running) clock_running = ~clock_running;
    always #5 if (run_late) clock_late = ~clock_late;

    reset_harness #(.PIXELS(PIXELS)) running (
        .clk(clock_running), .rst_n, .sample, .osr_sel, .d, .coef_in, .start_in, .active_in,
        .frame_in, .select, .shift_in, .column_d, .outputs(outputs_running)
    );

    reset_harness #(.PIXELS(PIXELS)) late (
        .clk(clock_late), .rst_n, .sample, .osr_sel, .d, .coef_in, .start_in, .active_in,
        .frame_in, .select, .shift_in, .column_d, .outputs(outputs_late)
    );

    // time limit, in simulated clock periods
    localparam int PERIOD_LIMIT = 5000;

    initial begin
        repeat (PERIOD_LIMIT) #10;
        $fatal(1, "decim_reset_tb: no summary within %0d periods", PERIOD_LIMIT);
    end

    int seed      = SEED;
    int checks    = 0;
    int x_outputs = 0;

    task automatic check(string phase);
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            checks += 2;
            if ($isunknown(outputs_running[index])) begin
                x_outputs++;
                if (x_outputs <= REPORT_LIMIT)
                    $display("decim_reset_tb unknown at %0t, %s: running clock, output bit %0d", $time,
                             phase, index);
            end
            if ($isunknown(outputs_late[index])) begin
                x_outputs++;
                if (x_outputs <= REPORT_LIMIT)
                    $display("decim_reset_tb unknown at %0t, %s: late clock, output bit %0d", $time,
                             phase, index);
            end
        end
    endtask

    task automatic drive_unknown();
        {sample, osr_sel, d, coef_in, start_in, active_in, frame_in, select, shift_in} = 'x;
        column_d = 'x;
    endtask

    task automatic drive_random();
        {sample, osr_sel, d, coef_in, start_in, active_in, frame_in, select, shift_in} = 9'($random(seed));
        column_d = PIXELS'($random(seed));
    endtask

    // Inputs change 2 ns after the running clock rises, away from both of its edges.
    task automatic run_random(int cycles, string phase);
        repeat (cycles) begin
            @(posedge clock_running);
            #2 drive_random();
            @(negedge clock_running);
            check(phase);
        end
    endtask

    task automatic hold_reset_unknown(int cycles, string phase);
        drive_unknown();
        #1 check(phase);
        repeat (cycles) begin
            @(negedge clock_running);
            check(phase);
        end
    endtask

    initial begin
        drive_unknown();

        // power-up, reset asserted between clock edges with unknown inputs
        #23 rst_n = 1'b0;
        hold_reset_unknown(6, "power-up reset");
        @(posedge clock_running);
        #2 drive_random();
        #6 rst_n = 1'b1;
        #1 check("reset release");

        // the late clock starts low while the running one is high
        @(posedge clock_running);
        #1 run_late = 1'b1;
        run_random(RUN_CYCLES, "after power-up reset");

        // reset while running
        @(posedge clock_running);
        #3 rst_n = 1'b0;
        #1 check("reset while running");
        hold_reset_unknown(4, "reset while running");
        @(posedge clock_running);
        #2 drive_random();
        #6 rst_n = 1'b1;
        run_random(RUN_CYCLES, "after reset while running");

        // both clocks stopped, the running one high and the late one low
        @(posedge clock_running);
        #1 run_running = 1'b0;
        run_late = 1'b0;
        #20 rst_n = 1'b0;
        drive_unknown();
        #1 check("reset with clocks stopped");
        #50 check("reset with clocks stopped");
        drive_random();
        #10 rst_n = 1'b1;
        #1 check("release with clocks stopped");
        #50 check("release with clocks stopped");
        run_running = 1'b1;
        run_late    = 1'b1;
        run_random(RUN_CYCLES, "after reset with clocks stopped");

        $display("SUMMARY decim_reset_tb checks=%0d x_outputs=%0d", checks, x_outputs);
        $finish;
    end

endmodule

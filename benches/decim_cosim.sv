`timescale 1ns/1ps
// Testbench-only d_cosim wrapper that runs coefgen and decim_pixel from the deck's phi2 and d
module decim_cosim #(
    parameter bit OSR_SEL = 1'b0
) (
    input  logic [1:0]  pins,
    output logic [19:0] code
);

    // deck node order is [d phi2]
    logic d, phi2;
    assign d    = pins[1];
    assign phi2 = pins[0] === 1'b1;

    localparam realtime RESET_TIME = 5000.0;
    localparam realtime CLOCK_LEAD = 5000.0;
    localparam realtime CLOCK_HALF = 5.0;
    localparam int      CLOCK_CYCLES = 32;

    logic sclk = 1'b0;
    logic rst_n;
    logic sample = 1'b0;
    logic osr_sel = OSR_SEL;
    logic coef, start, active, frame;

    coefgen generator (
        .clk(sclk), .rst_n, .sample, .osr_sel,
        .coef, .start, .active, .frame
    );

    decim_pixel pixel (
        .clk(sclk), .rst_n, .d, .coef, .start, .active, .frame, .code
    );

    // reset from time zero, released before the first phi2
    // The #0 lets every flip-flop process reach its event control first, so the x to 0 step
    // is seen as a falling edge. No serial clock runs before the first phi2.
    initial begin
        #0 rst_n = 1'b0;
        #(RESET_TIME) rst_n = 1'b1;
    end

    // serial clock bursts
    // The 32 serial cycles of a sample run as a 320 ns burst 5 us after phi2 rises, not spread over
    // the whole cycle at 1.696 MHz. Icarus can't step back in time, so every serial edge that lands in
    // an analog step ngspice later rejects ends in a time reversal; in the middle of phi2 the integrator
    // has settled and ngspice takes long steps. d changes only at phi1's rise, so the sample is the same.
    // The pixel takes d at the second serial edge, 0.61 us after phi2 rises, while the
    // comparator still holds it.
    initial begin
        forever begin
            @(posedge phi2);
            sample = 1'b1;
            #(CLOCK_LEAD);
            for (int cycle = 0; cycle < CLOCK_CYCLES; cycle++) begin
                sclk = 1'b1;
                #(CLOCK_HALF);
                sclk = 1'b0;
                sample = 1'b0;
                if (cycle < CLOCK_CYCLES - 1)
                    #(CLOCK_HALF);
            end
        end
    end

    // frame record
    int log_file;
    int frame_index = 0;
    integer ones = 0, samples = 0;
    integer frame_ones = 0, frame_samples = 0;
    logic report = 1'b0;

    initial begin
        log_file = $fopen("codes.txt", "w");
        if (log_file == 0)
            $display("decim_cosim: cannot open codes.txt");
        else
            $fdisplay(log_file, "# frame code ones n");
    end

    always @(posedge sclk) begin
        if (frame) begin
            frame_ones    <= ones;
            frame_samples <= samples;
            ones          <= 0;
            samples       <= 0;
            report        <= 1'b1;
        end else if (start) begin
            ones    <= ones + d;
            samples <= samples + 1;
        end
    end

    // The pixel updates code on the same edge, so the line is written half a cycle later.
    always @(negedge sclk) begin
        if (report) begin
            $display("decim_cosim frame %0d code %0d ones %0d n %0d",
                     frame_index, code, frame_ones, frame_samples);
            if (log_file != 0) begin
                $fdisplay(log_file, "%0d %0d %0d %0d", frame_index, code, frame_ones, frame_samples);
                $fflush(log_file);
            end
            frame_index = frame_index + 1;
            report = 1'b0;
        end
    end

endmodule

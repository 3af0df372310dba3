// The whole logic of one pixel: the bit-serial decimator and its readout shift register, which
// takes the code the cycle after the frame strobe and then shifts only while select is asserted.
// Its clock is gated by an enable flip-flop on the falling edge ANDed with clk, so the enable only
// changes while clk is low and the gated clock can't glitch. select is read on both edges (by the
// gate and by the shift register), so it must change just after a rising edge.
module pixel_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    input  logic coef,
    input  logic start,
    input  logic active,
    input  logic frame,
    input  logic select,
    input  logic shift_in,
    output logic shift_out
);

    logic [19:0] code;

    decim_pixel decimator (
        .clk, .rst_n, .d, .coef, .start, .active, .frame, .code
    );

    // load one cycle after the frame strobe
    logic load;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            load <= 1'b0;
        else
            load <= frame;
    end

    // clock gate
    logic enable_low;
    logic gated_clk;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            enable_low <= 1'b0;
        else
            enable_low <= select | load;
    end

    assign gated_clk = clk & enable_low;

    readout_stage readout (
        .clk(gated_clk), .rst_n, .load, .shift(select), .code, .shift_in, .shift_out
    );

endmodule

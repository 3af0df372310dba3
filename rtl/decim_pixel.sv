// Bit-serial decimator of one pixel. The start strobe takes the modulator bit d and clears the
// carry, then each of the 20 active cycles adds (d AND coef) to the LSB of a circulating 20-bit
// accumulator through one full adder, so one sample rotates the accumulator exactly once. The
// frame strobe copies the accumulator to code and clears it for the next frame.
module decim_pixel (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        d,
    input  logic        coef,
    input  logic        start,
    input  logic        active,
    input  logic        frame,
    output logic [19:0] code
);

    logic [19:0] accumulator;
    logic        d_held;
    logic        carry;

    // one-bit serial adder
    logic addend, sum, carry_out;
    assign addend    = d_held & coef;
    assign sum       = accumulator[0] ^ addend ^ carry;
    assign carry_out = (accumulator[0] & addend) | (carry & (accumulator[0] ^ addend));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
            d_held      <= 1'b0;
            carry       <= 1'b0;
            code        <= '0;
        end else if (frame) begin
            code        <= accumulator;
            accumulator <= '0;
        end else if (start) begin
            d_held <= d;
            carry  <= 1'b0;
        end else if (active) begin
            accumulator <= {sum, accumulator[19:1]};
            carry       <= carry_out;
        end
    end

endmodule

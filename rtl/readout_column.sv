// A column of pixels on one coefficient bus. Their readout registers form one chain, so pixel 0
// drives shift_out and the whole column reads out in PIXELS x 20 selected cycles, pixel 0 first
// and LSB first. A readout must end before the next frame's load, because the load takes
// priority and the shift in that cycle is lost.
module readout_column #(
    parameter int PIXELS = 4
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [PIXELS-1:0] d,
    input  logic              coef,
    input  logic              start,
    input  logic              active,
    input  logic              frame,
    input  logic              select,
    output logic              shift_out
);

    logic [PIXELS:0] chain;

    assign chain[PIXELS] = 1'b0;
    assign shift_out     = chain[0];

    for (genvar row = 0; row < PIXELS; row++) begin : pixel
        pixel_logic logic_cell (
            .clk, .rst_n, .d(d[row]), .coef, .start, .active, .frame, .select,
            .shift_in(chain[row + 1]), .shift_out(chain[row])
        );
    end

endmodule

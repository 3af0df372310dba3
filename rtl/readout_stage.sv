// Readout shift register of one pixel. It loads the pixel's code one cycle after the frame
// strobe, once decim_pixel has updated it, and otherwise shifts LSB first towards shift_out
// while the column is selected. It runs on the pixel's gated clock, so it only sees an edge
// when it loads or shifts.
module readout_stage (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic        shift,
    input  logic [19:0] code,
    input  logic        shift_in,
    output logic        shift_out
);

    logic [19:0] word;

    assign shift_out = word[0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            word <= '0;
        else if (load)
            word <= code;
        else if (shift)
            word <= {shift_in, word[19:1]};
    end

endmodule

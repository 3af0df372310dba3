// The coefficient generator is shared by the whole array. Each sample request gives a one-cycle
// start strobe and then 20 active cycles that carry c[k] = floor(k(N-1-k)/2^s) on the serial
// line, LSB first and zero above bit 9. We step k(N-1-k) by N-2-2k once a sample instead of
// multiplying. The frame strobe follows the last active cycle of sample N-1, and osr_sel is
// registered as sample 0 starts, so a change waits for the next frame.
module coefgen (
    input  logic clk,
    input  logic rst_n,
    input  logic sample,
    input  logic osr_sel,
    output logic coef,
    output logic start,
    output logic active,
    output logic frame
);

    localparam int WORD_BITS = 20;
    localparam int COEF_BITS = 10;
    localparam int PRODUCT_BITS = 18;
    localparam int STEP_BITS = 11;

    logic                    osr_q;
    logic [9:0]              k;
    logic [4:0]              bit_index;
    logic [PRODUCT_BITS-1:0] product;
    logic [STEP_BITS-1:0]    step;
    logic [COEF_BITS-1:0]    coef_shift;

    // osr_sel = 1 selects N = 1024 (s = 8), 0 selects N = 256 (s = 4)
    logic [STEP_BITS-1:0] step_first;
    assign step_first = osr_sel ? STEP_BITS'(1022) : STEP_BITS'(254);

    logic [9:0] k_last;
    assign k_last = osr_q ? 10'd1023 : 10'd255;

    logic [COEF_BITS-1:0] coef_now;
    assign coef_now = osr_q ? COEF_BITS'(product >> 8) : COEF_BITS'(product >> 4);

    // Requests must be at least 22 cycles apart, because one that arrives while a sample is
    // still busy is dropped.
    logic idle;
    assign idle = !start && !active;

    assign coef = coef_shift[0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osr_q      <= 1'b0;
            k          <= '0;
            bit_index  <= '0;
            product    <= '0;
            step       <= '0;
            coef_shift <= '0;
            start      <= 1'b0;
            active     <= 1'b0;
            frame      <= 1'b0;
        end else begin
            frame <= 1'b0;

            // sample request
            if (idle && sample) begin
                start      <= 1'b1;
                coef_shift <= coef_now;
                if (k == '0) begin
                    osr_q <= osr_sel;
                    step  <= step_first;
                end
            end

            if (start) begin
                start     <= 1'b0;
                active    <= 1'b1;
                bit_index <= '0;
            end

            // serial coefficient bits
            if (active) begin
                coef_shift <= coef_shift >> 1;
                bit_index  <= bit_index + 1'b1;

                // end of sample
                if (bit_index == 5'(WORD_BITS - 1)) begin
                    active <= 1'b0;
                    if (k >= k_last) begin
                        frame   <= 1'b1;
                        k       <= '0;
                        product <= '0;
                    end else begin
                        k       <= k + 1'b1;
                        product <= product + {{(PRODUCT_BITS - STEP_BITS){step[STEP_BITS-1]}}, step};
                        step    <= step - STEP_BITS'(2);
                    end
                end
            end
        end
    end

endmodule

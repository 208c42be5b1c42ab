// ============================================================================
// hl_word_capture.sv  8:16 step and monitor capture on clk_word
// ============================================================================

module hl_word_capture (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [7:0]  q,
    input  logic        mon_bit,
    input  logic        div_toggle,
    output logic [15:0] word_hold,
    output logic [1:0]  mon_hold,
    output logic        word_toggle
);

    logic       div_seen;
    logic       div_seen_last;
    logic [7:0] byte_last;
    logic       mon_last;
    logic       mid_edge;

    // The clk_div toggle is sampled on the falling edge because its rising
    // edge coincides with every other clk_word rising edge. The sample changes
    // only ahead of the clk_word rising edges that fall between clk_div edges.
    always_ff @(negedge clk_word or negedge rst_n) begin
        if (!rst_n) div_seen <= 1'b0;
        else        div_seen <= div_toggle;
    end

    assign mid_edge = div_seen ^ div_seen_last;

    // Byte pairing
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            div_seen_last <= 1'b0;
            byte_last     <= 8'd0;
            mon_last      <= 1'b0;
            word_hold     <= 16'd0;
            mon_hold      <= 2'd0;
            word_toggle   <= 1'b0;
        end else begin
            div_seen_last <= div_seen;
            byte_last     <= q;
            mon_last      <= mon_bit;
            if (mid_edge) begin
                word_hold   <= {q, byte_last};
                mon_hold    <= {mon_bit, mon_last};
                word_toggle <= ~word_toggle;
            end
        end
    end

endmodule

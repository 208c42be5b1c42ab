// ============================================================================
// hl_prbs_checker.sv  self-synchronising PRBS7 checker on the word
// ============================================================================

module hl_prbs_checker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [15:0] word,
    input  logic        fresh,
    output logic [31:0] bits,
    output logic [31:0] errors
);

    logic [6:0]  history;
    logic        primed;
    logic [22:0] stream;
    logic [15:0] mismatch;
    logic [4:0]  mismatch_count;

    // x^7 + x^6 + 1 predicts each bit from the seven before it
    assign stream = {word, history};

    always_comb begin
        mismatch_count = 5'd0;
        for (int i = 0; i < 16; i++) begin
            mismatch[i]    = stream[i + 7] ^ stream[i] ^ stream[i + 1];
            mismatch_count = mismatch_count + {4'd0, mismatch[i]};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= 7'd0;
            primed  <= 1'b0;
            bits    <= 32'd0;
            errors  <= 32'd0;
        end else begin
            if (fresh) history <= word[15:9];

            if (!enable) begin
                primed <= 1'b0;
                bits   <= 32'd0;
                errors <= 32'd0;
            end else if (fresh) begin
                primed <= 1'b1;

                // Counting starts with the second word, when the history is filled
                if (primed && bits < 32'hffff_fff0) begin
                    bits   <= bits + 32'd16;
                    errors <= errors + {27'd0, mismatch_count};
                end
            end
        end
    end

endmodule

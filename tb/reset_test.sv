// ============================================================================
// reset_test.sv  unknown outputs of hl_logic after reset
// ============================================================================
`timescale 1ps / 1ps

module reset_test;

    logic        clk_word = 1'b0;
    logic        clk_div  = 1'b0;
    logic        rst_n    = 1'b0;
    logic [7:0]  q        = 8'h00;
    logic        mon_bit  = 1'b0;
    logic [5:0]  reg_addr = 6'h00;
    logic [15:0] reg_wdata = 16'h0000;
    logic        reg_write = 1'b0;

    logic [15:0] word;
    logic        word_valid;
    logic [4:0]  w0, w1, w2, w3;
    logic [3:0]  tap_en;
    logic [5:0]  dly, sofs, ofs0, ofs1, thr;
    logic        cal;
    logic [2:0]  ph;
    logic [3:0]  fine;
    logic        mon_edge;
    logic        done, fail;
    logic [15:0] reg_rdata;

    hl_logic dut (.*);

    // clk_div rises with every other clk_word rising edge
    always #320 clk_word = !clk_word;
    always @(posedge clk_word) clk_div <= !clk_div;

    int          edges;
    logic [18:0] unknown_port;

    always @(posedge clk_div) edges++;

    task automatic check(input int index, input string name, input logic [63:0] value, input int width);
        logic [63:0] mask;
        mask = (64'd1 << width) - 64'd1;
        if (^(value & mask) === 1'bx && !unknown_port[index]) begin
            unknown_port[index] = 1'b1;
            $display("unknown output: %s = %b", name, value[15:0]);
        end
    endtask

    task automatic check_all();
        check( 0, "word",       64'(word),       16);
        check( 1, "word_valid", 64'(word_valid), 1);
        check( 2, "w0",         64'(w0),         5);
        check( 3, "w1",         64'(w1),         5);
        check( 4, "w2",         64'(w2),         5);
        check( 5, "w3",         64'(w3),         5);
        check( 6, "tap_en",     64'(tap_en),     4);
        check( 7, "dly",        64'(dly),        6);
        check( 8, "sofs",       64'(sofs),       6);
        check( 9, "cal",        64'(cal),        1);
        check(10, "ofs0",       64'(ofs0),       6);
        check(11, "ofs1",       64'(ofs1),       6);
        check(12, "thr",        64'(thr),        6);
        check(13, "ph",         64'(ph),         3);
        check(14, "fine",       64'(fine),       4);
        check(15, "mon_edge",   64'(mon_edge),   1);
        check(16, "done",       64'(done),       1);
        check(17, "fail",       64'(fail),       1);
        check(18, "reg_rdata",  64'(reg_rdata),  16);
    endtask

    initial begin
        edges        = 0;
        unknown_port = '0;

        // Reset held for eight clk_div cycles
        repeat (8) @(posedge clk_div);
        #1 check_all();
        if (edges < 8) $fatal(1, "reset_test: clocks did not run");

        // Released, then read each register once
        rst_n = 1'b1;
        repeat (8) @(posedge clk_div);
        for (int a = 0; a < 64; a++) begin
            @(negedge clk_div) reg_addr = 6'(a);
            @(posedge clk_div) #1 check_all();
        end

        $display("reset_unknown_outputs = %0d", $countones(unknown_port));
        $finish;
    end

endmodule

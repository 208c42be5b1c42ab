// ============================================================================
// offset_stepper.sv  trim sequence of the offset bench, one decision a step
// ============================================================================
`timescale 1ps / 1ps

module offset_stepper #(
    parameter int WARMUP_TICKS = 2,
    parameter int STEP_TICKS   = 2,
    parameter int SOFS_TICKS   = 2
) (
    input  logic [4:0]  sense,
    output logic [25:0] codes
);
    // ------------------------------------------------------------------------
    // Ports
    // ------------------------------------------------------------------------
    // The analog side lists nets most significant bit first:
    // sense = {tick_even, tick_odd, d_even, d_odd, mon_q}
    // codes = {cal, trained, ofse[5:0], ofso[5:0], sofs[5:0], thr[5:0]}
    // Each tick falls where its slicer's last decision is settled and its
    // next one has not begun, so the two data slicers step on their own ticks.
    localparam logic [2:0] P_SLICER       = 3'd0;
    localparam logic [2:0] P_SOFS         = 3'd1;
    localparam logic [2:0] P_MONZERO      = 3'd2;
    localparam logic [2:0] P_SOFS_TRAINED = 3'd3;
    localparam logic [2:0] P_RECENTRE     = 3'd4;
    localparam logic [2:0] P_HOLD         = 3'd5;

    logic              cal;
    logic              trained;
    logic signed [6:0] ofse;
    logic signed [6:0] ofso;
    logic signed [6:0] sofs;
    logic signed [6:0] thr;
    logic [2:0]        phase;

    // even slicer, then sofs and thr, on tick_even
    logic [2:0]  bit_a;
    logic [5:0]  sar_a;
    logic        done_a;
    int          wait_a;

    // odd slicer on tick_odd
    logic [2:0]  bit_b;
    logic [5:0]  sar_b;
    logic        done_b;
    logic        restart_b;
    int          wait_b;

    int          decisions;
    logic        last;

    // ------------------------------------------------------------------------
    // Code helpers, as in the sequencer
    // ------------------------------------------------------------------------
    function automatic logic [5:0] to_sm6(input logic signed [6:0] value);
        logic signed [6:0] v;
        v = (value > 7'sd31) ? 7'sd31 : (value < -7'sd31) ? -7'sd31 : value;
        if (v < 0) return {1'b1, 5'(-v)};
        else       return {1'b0, 5'(v)};
    endfunction

    function automatic logic signed [6:0] rounded(input logic [5:0] sar);
        logic signed [6:0] v;
        v = $signed({1'b0, sar}) - 7'sd32;
        return (v < 0) ? v + 7'sd1 : v;
    endfunction

    function automatic logic signed [6:0] trial_code(input logic [5:0] sar, input logic [2:0] index);
        return $signed({1'b0, sar | (6'd1 << index)}) - 7'sd32;
    endfunction

    assign codes = {cal, trained, to_sm6(ofse), to_sm6(ofso), to_sm6(sofs), to_sm6(thr)};

    // ------------------------------------------------------------------------
    // Start: slicers shorted, first trial of both trims
    // ------------------------------------------------------------------------
    initial begin
        cal       = 1'b1;
        trained   = 1'b0;
        sofs      = 7'sd0;
        thr       = 7'sd0;
        phase     = P_SLICER;
        bit_a     = 3'd5;
        bit_b     = 3'd5;
        sar_a     = 6'd0;
        sar_b     = 6'd0;
        done_a    = 1'b0;
        done_b    = 1'b0;
        restart_b = 1'b0;
        wait_a    = -WARMUP_TICKS;
        wait_b    = -WARMUP_TICKS;
        ofse      = trial_code(6'd0, 3'd5);
        ofso      = trial_code(6'd0, 3'd5);
        decisions = 0;
    end

    // ------------------------------------------------------------------------
    // Even slicer, summing-node offset, monitor zero and phase changes
    // ------------------------------------------------------------------------
    // The bridge passes through an unknown state on each edge, so only the
    // arrival at a known 1 counts as a tick.
    always @(posedge sense[4]) if (sense[4] === 1'b1) begin
        wait_a = wait_a + 1;
        case (phase)
            // a 0 moves the trim up
            P_SLICER, P_RECENTRE: begin
                if (!done_a && wait_a >= STEP_TICKS) begin
                    report("even", sense[2]);
                    wait_a = 0;
                    decide(sar_a, bit_a, sense[2] === 1'b0, ofse, done_a);
                    if (done_a) $display("final %s ofs0 = %0d", phase == P_SLICER ? "slicer" : "recentre", ofse);
                end else if (done_a && done_b) begin
                    if (phase == P_SLICER) begin
                        cal    = 1'b0;
                        phase  = P_SOFS;
                        start_a();
                        sofs   = trial_code(6'd0, 3'd5);
                    end else begin
                        phase = P_HOLD;
                        $display("final sequence ends at %0t", $time);
                    end
                end
            end

            // summing-node offset against slicer 0, a 0 moves sofs up
            // At the trained codes this search stands in for the walk to
            // errors, since a symmetric eye is centred where slicer 0
            // switches at zero signal.
            P_SOFS, P_SOFS_TRAINED: if (wait_a >= SOFS_TICKS) begin
                report("sofs", sense[2]);
                wait_a = 0;
                decide(sar_a, bit_a, sense[2] === 1'b0, sofs, last);
                if (last) begin
                    if (phase == P_SOFS) begin
                        $display("final sofs = %0d", sofs);
                        phase = P_MONZERO;
                        start_a();
                        thr   = trial_code(6'd0, 3'd5);
                    end else begin
                        $display("final recentre sofs = %0d", sofs);
                        phase     = P_RECENTRE;
                        start_a();
                        ofse      = trial_code(6'd0, 3'd5);
                        ofso      = trial_code(6'd0, 3'd5);
                        done_b    = 1'b0;
                        restart_b = 1'b1;
                    end
                end
            end

            // monitor zero against the summing node, a 1 moves thr up
            P_MONZERO: if (wait_a >= STEP_TICKS) begin
                report("thr", sense[0]);
                wait_a = 0;
                decide(sar_a, bit_a, sense[0] === 1'b1, thr, last);
                if (last) begin
                    $display("final thr = %0d", thr);
                    phase   = P_SOFS_TRAINED;
                    trained = 1'b1;
                    start_a();
                    sofs    = trial_code(6'd0, 3'd5);
                end
            end

            default: ;
        endcase
    end

    // ------------------------------------------------------------------------
    // Odd slicer
    // ------------------------------------------------------------------------
    always @(posedge sense[3]) if (sense[3] === 1'b1) begin
        if (restart_b) begin
            restart_b = 1'b0;
            sar_b     = 6'd0;
            bit_b     = 3'd5;
            wait_b    = 0;
        end else begin
            wait_b = wait_b + 1;
        end
        if ((phase == P_SLICER || phase == P_RECENTRE) && !done_b && wait_b >= STEP_TICKS) begin
            report("odd", sense[1]);
            wait_b = 0;
            decide(sar_b, bit_b, sense[1] === 1'b0, ofso, done_b);
            if (done_b) $display("final %s ofs1 = %0d", phase == P_SLICER ? "slicer" : "recentre", ofso);
        end
    end

    // ------------------------------------------------------------------------
    // Trace
    // ------------------------------------------------------------------------
    task automatic start_a();
        sar_a  = 6'd0;
        bit_a  = 3'd5;
        done_a = 1'b0;
        wait_a = 0;
    endtask

    // one decision of a search, done once bit 0 is decided
    task automatic decide(inout logic [5:0] sar, inout logic [2:0] index, input logic up,
                          inout logic signed [6:0] code, output logic done);
        if (up) sar = sar | (6'd1 << index);
        done = index == 3'd0;
        if (done) code = rounded(sar);
        else begin
            index = index - 3'd1;
            code  = trial_code(sar, index);
        end
    endtask

    task automatic report(input string search, input logic decision);
        decisions = decisions + 1;
        $display("decision %0d %s phase %0d bit %0d value %b ofse %0d ofso %0d sofs %0d thr %0d time %0t",
                 decisions, search, phase, search == "odd" ? bit_b : bit_a, decision, ofse, ofso, sofs, thr, $time);
    endtask
endmodule

// ============================================================================
// kickback_stepper.sv  data-slicer thresholds beside the firing monitor
// ============================================================================
`timescale 1ps / 1ps

module kickback_stepper #(
    parameter int START_FRAMES  = 2,
    parameter int STILL_STEPS   = 6,
    parameter int SETTLE_FRAMES = 1,
    parameter int FIRING_STEPS  = 5
) (
    input  logic [2:0]  sense,
    output logic [11:0] codes
);
    // ------------------------------------------------------------------------
    // Ports
    // ------------------------------------------------------------------------
    // The analog side lists nets most significant bit first:
    // sense = {tick, d_even, d_odd}
    // codes = {run, ph[2:0], level + 128 [7:0]}
    // Ticks come 40 ps after each data-clock edge, alternately even and odd,
    // the first one after the first even edge. A tick reads the other
    // slicer's decision from about 100 ps before and sets the level for its
    // next instant. Every slicer instant k belongs to frame k / 4 and slot k % 4,
    // and each slot of each slicer has its own search, because the monitor
    // fires in one slot of the four.
    localparam int PHASES      = 8;
    localparam int BLOCK       = SETTLE_FRAMES + FIRING_STEPS;
    localparam int STILL_START = START_FRAMES;
    localparam int PHASE_START = START_FRAMES + STILL_STEPS;
    localparam int LAST_FRAME  = PHASE_START + PHASES * BLOCK;

    logic       run;
    logic [2:0] phase;
    int         level;
    int         tick;
    bit         finished;
    int         readout;
    int         phase_worst[PHASES];
    int         worst;
    int         worst_phase;
    int         worst_slicer;
    int         edges;

    int lo      [2][4];
    int hi      [2][4];
    int first_lo[2][4];
    int first_hi[2][4];
    int still   [2][4];    // twice the threshold, in codes
    int shift   [PHASES][2][4];
    bit outside [PHASES + 1][2][4];

    assign codes = {run, phase, 8'(level + 128)};

    // ------------------------------------------------------------------------
    // Schedule
    // ------------------------------------------------------------------------
    // block -1 is the still clock, 0 to 7 the monitor phases, 8 the end;
    // step -1 holds the level
    function automatic int block_of(input int frame);
        if (frame < PHASE_START) return -1;
        if (frame < LAST_FRAME)  return (frame - PHASE_START) / BLOCK;
        return PHASES;
    endfunction

    function automatic int step_of(input int frame);
        if (frame < STILL_START) return -1;
        if (frame < PHASE_START) return frame - STILL_START;
        if (frame < LAST_FRAME)  return (frame - PHASE_START) % BLOCK - SETTLE_FRAMES;
        return -1;
    endfunction

    function automatic int centre(input int block, input int slicer, input int slot);
        return (block < 0) ? 0 : (still[slicer][slot] + 1) / 2;
    endfunction

    // ------------------------------------------------------------------------
    // Level for one instant
    // ------------------------------------------------------------------------
    function automatic int level_for(input int slicer, input int index);
        int block, step, slot, half;
        block = block_of(index / 4);
        step  = step_of(index / 4);
        slot = index % 4;
        if (block >= PHASES) return 0;
        if (step < 0) return centre(block, slicer, slot);
        if (step == 0) begin
            half = 1 << (((block < 0) ? STILL_STEPS : FIRING_STEPS) - 1);
            lo[slicer][slot]       = centre(block, slicer, slot) - half;
            hi[slicer][slot]       = centre(block, slicer, slot) + half;
            first_lo[slicer][slot] = lo[slicer][slot];
            first_hi[slicer][slot] = hi[slicer][slot];
        end
        return (lo[slicer][slot] + hi[slicer][slot]) / 2;
    endfunction

    // ------------------------------------------------------------------------
    // Decision of one instant
    // ------------------------------------------------------------------------
    // A high decision puts the threshold at or below the level tried.
    task automatic decide(input int slicer, input int index, input logic decision);
        int block, step, slot, middle, steps, row;
        block = block_of(index / 4);
        step  = step_of(index / 4);
        slot = index % 4;
        if (block >= PHASES || step < 0) return;
        middle = (lo[slicer][slot] + hi[slicer][slot]) / 2;
        if (decision === 1'b1) hi[slicer][slot] = middle;
        else                   lo[slicer][slot] = middle;
        steps = (block < 0) ? STILL_STEPS : FIRING_STEPS;
        if (step != steps - 1) return;

        row = block + 1;
        outside[row][slicer][slot] = (lo[slicer][slot] == first_lo[slicer][slot])
                                  || (hi[slicer][slot] == first_hi[slicer][slot]);
        if (block < 0) still[slicer][slot] = lo[slicer][slot] + hi[slicer][slot];
        else shift[block][slicer][slot] = lo[slicer][slot] + hi[slicer][slot] - still[slicer][slot];
        $display("threshold %s %0d %s slot %0d = %0d to %0d codes%s",
                 (block < 0) ? "still" : "phase", block, slicer ? "odd" : "even", slot,
                 lo[slicer][slot], hi[slicer][slot], outside[row][slicer][slot] ? " (search edge)" : "");
    endtask

    // ------------------------------------------------------------------------
    // Figures
    // ------------------------------------------------------------------------
    // Shifts are kept as twice the shift in codes, so halves stay whole. After
    // the last search the stepper holds run at the worst slicer (1 odd) and ph
    // at the worst phase, and puts on the level bits, one tick each, the
    // largest shift of phases 0 to 7, the largest of all, and the number of
    // searches that ended at an edge of their range.
    task automatic summarise();
        int magnitude, p, s, j;
        worst = -1;
        edges = 0;
        for (s = 0; s < 2; s++) for (j = 0; j < 4; j++) edges += outside[0][s][j];
        for (p = 0; p < PHASES; p++) begin
            phase_worst[p] = 0;
            for (s = 0; s < 2; s++) for (j = 0; j < 4; j++) begin
                magnitude = (shift[p][s][j] < 0) ? -shift[p][s][j] : shift[p][s][j];
                edges += outside[p + 1][s][j];
                if (magnitude > phase_worst[p]) phase_worst[p] = magnitude;
                if (magnitude > worst) begin
                    worst        = magnitude;
                    worst_phase  = p;
                    worst_slicer = s;
                end
            end
        end
        $display("worst shift %0d half codes at phase %0d, %s slicer; %0d searches at an edge",
                 worst, worst_phase, worst_slicer ? "odd" : "even", edges);
    endtask

    function automatic int clamp(input int value);
        return (value > 255) ? 255 : value;
    endfunction

    // ------------------------------------------------------------------------
    // Ticks
    // ------------------------------------------------------------------------
    initial begin
        run      = 1'b0;
        phase    = 3'd0;
        level    = 0;
        tick     = 0;
        finished = 1'b0;
        readout  = 0;
        foreach (still[s, j]) still[s][j] = 0;
        foreach (outside[r, s, j]) outside[r][s][j] = 1'b0;
    end

    always @(posedge sense[2]) if (sense[2] === 1'b1) begin
        int index, block;
        index = tick / 2;
        if (finished) begin
            run   = worst_slicer[0];
            phase = 3'(worst_phase);
            if (readout < PHASES)       level = clamp(phase_worst[readout]) - 128;
            else if (readout == PHASES) level = clamp(worst) - 128;
            else                        level = clamp(edges) - 128;
            readout = readout + 1;
        end else if (tick % 2 == 0) begin
            if (index > 0) decide(1, index - 1, sense[0]);
            level = level_for(1, index);
            if (index == 4 * LAST_FRAME) begin
                summarise();
                finished = 1'b1;
            end
        end else begin
            decide(0, index, sense[1]);
            level = level_for(0, index + 1);
            if ((index + 1) % 4 == 0) begin
                block = block_of((index + 1) / 4);
                run   = (block >= 0 && block < PHASES);
                phase = (block >= 0 && block < PHASES) ? 3'(block) : 3'd0;
            end
        end
        tick = tick + 1;
    end
endmodule

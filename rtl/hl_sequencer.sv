// ============================================================================
// hl_sequencer.sv  calibration, training and eye-scan sequence
// ============================================================================

module hl_sequencer #(
    parameter int SETTLE          = 8,
    parameter int CAL_CYCLES      = 32,
    parameter int MONZERO_CYCLES  = 128,
    parameter int LOCK_CYCLES     = 16,
    parameter int ALIGN_CYCLES    = 64,
    parameter int LEVEL_CYCLES    = 32,
    parameter int MATCH_CYCLES    = 128,
    parameter int DATA_LEVELS     = 2,
    parameter int PULSE_CYCLES    = 8,
    parameter int BLOCK_CYCLES    = 32,
    parameter int LMS_BLOCKS      = 128,
    parameter int TOGGLE_BLOCKS   = 16,
    parameter int RAISE_BLOCKS    = 8,
    parameter int CLIMB_PASSES    = 8,
    parameter int COUNT_CYCLES    = 256,
    parameter int EYE_CYCLES      = 64,
    parameter int RECENTRE_CYCLES = 16,
    parameter int SCAN_CYCLES     = 512,
    parameter int DLEV_FLOOR      = 3,
    parameter int LOCK_MIN        = 11,
    parameter int ALIGN_MIN       = 12
) (
    input  logic          clk,
    input  logic          rst_n,

    // Control registers
    input  logic          start,
    input  logic          two_tap,
    input  logic          scan_enable,
    input  logic [3:0]    timeout_scale,
    input  logic [5:0]    data_level,
    input  logic          skip_spacing,
    input  logic [5:0]    dlev_init,
    input  logic [5:0]    dly_init,
    input  logic [5:0][5:0] spacing_list,
    input  logic [2:0]    spacing_count,
    input  logic [4:0]    eye_addr,
    input  logic [4:0]    scan_position,
    input  logic [5:0]    scan_threshold,

    // Measurement engine
    output logic          meas_start,
    output logic [9:0]    meas_cycles,
    output logic          meas_keep,
    output logic          meas_quick,
    output logic [1:0]    meas_filter,
    output logic          meas_find_lag,
    output logic [1:0]    meas_stop_on,
    output logic [4:0]    meas_lag,
    output logic          lock_slip,
    output logic          lock_take,
    input  logic          meas_done,
    input  logic [11:0]   ones0,
    input  logic [11:0]   ones1,
    input  logic [11:0]   errs0,
    input  logic [11:0]   errs1,
    input  logic [12:0]   lock_agree,
    input  logic [11:0]   mon_ones,
    input  logic [11:0]   n1,
    input  logic [11:0]   n0,
    input  logic [11:0]   err1,
    input  logic [11:0]   err0,
    input  logic [11:0]   wagree,
    input  logic [8:0]    best_agree,
    input  logic [4:0]    best_lag,
    input  logic [9:0][13:0] corr,

    // Codes
    output logic [4:0]    w0,
    output logic [4:0]    w1,
    output logic [4:0]    w2,
    output logic [4:0]    w3,
    output logic [3:0]    tap_en,
    output logic [5:0]    dly,
    output logic [5:0]    sofs,
    output logic          cal,
    output logic [5:0]    ofs0,
    output logic [5:0]    ofs1,
    output logic [5:0]    thr,
    output logic [2:0]    ph,
    output logic [3:0]    fine,
    output logic          mon_edge,

    // Status
    output logic [4:0]    state,
    output logic          busy,
    output logic          done,
    output logic          fail,
    output logic [3:0]    cause,
    output logic [3:0]    detail,
    output logic          checker_enable,
    output logic [5:0]    dlev_now,
    output logic [5:0]    zero_code,
    output logic [4:0]    data_pos,
    output logic [4:0]    centre_pos,
    output logic [7:0]    eye_centre,
    output logic [7:0]    eye_open_v,
    output logic [7:0]    eye_open_h,
    output logic [5:0]    eye_data_upper,
    output logic [5:0]    eye_data_lower,
    output logic [15:0]   scan_errors,
    output logic [15:0]   train_iter,
    output logic [4:0]    lag_now,
    output logic [5:0][15:0] spacing_result,
    output logic [7:0][3:0]  fine_match
);

    // ------------------------------------------------------------------------
    // Encodings
    // ------------------------------------------------------------------------
    localparam logic [4:0] S_IDLE         = 5'd0;
    localparam logic [4:0] S_CAL_SLICER   = 5'd1;
    localparam logic [4:0] S_CAL_SOFS     = 5'd2;
    localparam logic [4:0] S_CAL_MONZERO  = 5'd3;
    localparam logic [4:0] S_LOCK         = 5'd4;
    localparam logic [4:0] S_ALIGN        = 5'd5;
    localparam logic [4:0] S_FINE_MATCH   = 5'd6;
    localparam logic [4:0] S_DATA_INSTANT = 5'd7;
    localparam logic [4:0] S_PULSE_PROJ   = 5'd8;
    localparam logic [4:0] S_LMS          = 5'd9;
    localparam logic [4:0] S_RESOLVE      = 5'd10;
    localparam logic [4:0] S_EYESCAN      = 5'd11;
    localparam logic [4:0] S_CHOOSE       = 5'd12;
    localparam logic [4:0] S_RECENTRE     = 5'd13;
    localparam logic [4:0] S_HOST_SCAN    = 5'd14;
    localparam logic [4:0] S_DONE         = 5'd15;
    localparam logic [4:0] S_FAIL         = 5'd16;

    localparam logic [3:0] C_CAL_SLICER  = 4'd1;
    localparam logic [3:0] C_CAL_SOFS    = 4'd2;
    localparam logic [3:0] C_CAL_MONZERO = 4'd3;
    localparam logic [3:0] C_LOCK        = 4'd4;
    localparam logic [3:0] C_ALIGN       = 4'd5;
    localparam logic [3:0] C_DLEV        = 4'd6;
    localparam logic [3:0] C_TIMEOUT     = 4'd7;
    localparam logic [3:0] C_SPACING     = 4'd8;

    localparam logic [1:0] SUB_NONE   = 2'd0;
    localparam logic [1:0] SUB_ALIGN  = 2'd1;
    localparam logic [1:0] SUB_BOUNDS = 2'd2;
    localparam logic [1:0] SUB_COUNT  = 2'd3;

    localparam logic [1:0] FILTER_ALL  = 2'd0;
    localparam logic [1:0] FILTER_ONE  = 2'd1;
    localparam logic [1:0] FILTER_ZERO = 2'd2;

    localparam logic [9:0] N_CAL      = 10'(CAL_CYCLES);
    localparam logic [9:0] N_MONZERO  = 10'(MONZERO_CYCLES);
    localparam logic [9:0] N_LOCK     = 10'(LOCK_CYCLES);
    localparam logic [9:0] N_ALIGN    = 10'(ALIGN_CYCLES);
    localparam logic [9:0] N_LEVEL    = 10'(LEVEL_CYCLES);
    localparam logic [9:0] N_MATCH    = 10'(MATCH_CYCLES);
    localparam logic [9:0] N_PULSE    = 10'(PULSE_CYCLES);
    localparam logic [9:0] N_BLOCK    = 10'(BLOCK_CYCLES);
    localparam logic [9:0] N_EYE      = 10'(EYE_CYCLES);
    localparam logic [9:0] N_COUNT    = 10'(COUNT_CYCLES);
    localparam logic [9:0] N_RECENTRE = 10'(RECENTRE_CYCLES);
    localparam logic [9:0] N_SCAN     = 10'(SCAN_CYCLES);

    localparam logic [11:0] CAL_HALF     = 12'(4 * CAL_CYCLES);
    localparam logic [11:0] MONZERO_HALF = 12'(MONZERO_CYCLES);
    localparam logic [12:0] LOCK_PASS    = 13'(LOCK_MIN * LOCK_CYCLES);
    localparam logic [8:0]  ALIGN_PASS   = 9'(ALIGN_MIN * ALIGN_CYCLES / 8);
    localparam logic [1:0]  LAST_LEVEL   = 2'(DATA_LEVELS);
    localparam logic [13:0] FLAT_SCORE   = 14'(DATA_LEVELS * LEVEL_CYCLES / 4);
    localparam logic [7:0]  BLOCKS       = 8'(LMS_BLOCKS - 1);
    localparam logic [7:0]  WINDOW_START = 8'(LMS_BLOCKS - TOGGLE_BLOCKS);
    localparam logic [2:0]  RAISE_LAST   = 3'(RAISE_BLOCKS - 1);
    localparam logic [2:0]  LIMIT_HITS   = 3'd2;
    localparam logic [2:0]  RAISE_QUICK  = 3'((RAISE_BLOCKS + 3) / 4 - 1);
    localparam logic [3:0]  LAST_PASS    = 4'(CLIMB_PASSES - 1);
    localparam logic [4:0]  LAST_MOVE    = 5'd19;
    localparam int          WINDOW_SHIFT = $clog2(TOGGLE_BLOCKS);
    localparam logic signed [9:0] WINDOW_HALF = 10'(TOGGLE_BLOCKS / 2);
    localparam logic signed [6:0] FLOOR  = 7'(DLEV_FLOOR);

    // Time-out limits in clk_div cycles, about twice the normal duration
    localparam int M_CAL      = CAL_CYCLES + SETTLE + 4;
    localparam int M_MONZERO  = MONZERO_CYCLES + SETTLE + 4;
    localparam int M_LOCK     = LOCK_CYCLES + SETTLE + 6;
    localparam int M_LEVEL    = LEVEL_CYCLES + SETTLE + 4;
    localparam int M_MATCH    = MATCH_CYCLES + SETTLE + 4;
    localparam int M_PULSE    = PULSE_CYCLES + SETTLE / 2 + 4;
    localparam int M_BLOCK    = BLOCK_CYCLES + SETTLE + 18;
    localparam int M_EYE      = EYE_CYCLES + SETTLE + 4;
    localparam int M_COUNT    = 2 * (COUNT_CYCLES + SETTLE + 4);
    localparam int M_RECENTRE = RECENTRE_CYCLES + SETTLE + 4;
    localparam int M_SCAN     = SCAN_CYCLES + SETTLE + 4;
    localparam int M_ALIGN    = 2 * (ALIGN_CYCLES + SETTLE + 14);
    localparam int M_BOUNDS   = 12 * M_EYE;

    localparam logic [23:0] T_CAL_SLICER   = 24'(2 * 6 * M_CAL + 256);
    localparam logic [23:0] T_CAL_MONZERO  = 24'(2 * (16 * M_MONZERO + 12 * M_CAL) + 256);
    localparam logic [23:0] T_LOCK         = 24'(2 * 127 * M_LOCK + 256);
    localparam logic [23:0] T_ALIGN        = 24'(2 * 8 * (M_ALIGN + 2) + 256);
    localparam logic [23:0] T_FINE_MATCH   = 24'(2 * 7 * (6 * M_ALIGN + 10 * M_MATCH + 12) + 256);
    localparam logic [23:0] T_DATA_INSTANT = 24'(2 * 32 * (M_ALIGN + 2 * DATA_LEVELS * M_LEVEL + 6) + 512);
    localparam logic [23:0] T_PULSE_PROJ   = 24'(2 * (M_ALIGN + 4 * 63 * (M_PULSE + 1)) + 256);
    localparam logic [23:0] T_LMS          = 24'(2 * LMS_BLOCKS * M_BLOCK + 256);
    localparam logic [23:0] T_RESOLVE      = 24'(2 * (7 * (M_BOUNDS + 4) +
                                                     CLIMB_PASSES * (M_BOUNDS + 40 * (M_COUNT + 4))) + 256);
    localparam logic [23:0] T_EYESCAN      = 24'(2 * 32 * (M_ALIGN + M_BOUNDS + 4) + 512);
    localparam logic [23:0] T_RECENTRE     = 24'(2 * (3 * 64 * (M_RECENTRE + 2) + M_ALIGN + M_BOUNDS + 4) + 256);
    localparam logic [23:0] T_HOST_SCAN    = 24'(2 * (M_ALIGN + M_SCAN) + 256);
    localparam logic [23:0] T_SHORT        = 24'd256;

    // ------------------------------------------------------------------------
    // Code helpers
    // ------------------------------------------------------------------------
    function automatic logic signed [6:0] clamp31(input logic signed [7:0] value);
        if (value > 8'sd31)       return 7'sd31;
        else if (value < -8'sd31) return -7'sd31;
        else                      return 7'(value);
    endfunction

    function automatic logic [5:0] to_sm6(input logic signed [6:0] value);
        logic signed [6:0] v;
        v = (value > 7'sd31) ? 7'sd31 : (value < -7'sd31) ? -7'sd31 : value;
        if (v < 0) return {1'b1, 5'(-v)};
        else       return {1'b0, 5'(v)};
    endfunction

    function automatic logic [4:0] to_sm5(input logic [5:0] value);
        logic signed [5:0] v;
        v = $signed(value);
        if (v < 0) return {1'b1, 4'(-v)};
        else       return {1'b0, 4'(v)};
    endfunction

    function automatic logic signed [6:0] from_sm6(input logic [5:0] code);
        if (code[5]) return -$signed({2'b00, code[4:0]});
        else         return  $signed({2'b00, code[4:0]});
    endfunction

    // Base code moved by multiple / 2 times a matched pair offset
    function automatic logic signed [6:0] shifted_code(input logic signed [6:0] base, input logic up,
                                                       input logic [1:0] multiple, input logic signed [6:0] pair);
        logic signed [9:0] step;
        logic signed [9:0] value;
        step  = (10'(multiple) * 10'(pair) + 10'sd1) >>> 1;
        value = up ? 10'(base) + step : 10'(base) - step;
        if (value > 10'sd31)       return 7'sd31;
        else if (value < -10'sd31) return -7'sd31;
        else                       return 7'(value);
    endfunction

    function automatic logic [3:0] magnitude(input logic [5:0] code);
        return ($signed(code) < 0) ? 4'(-code) : 4'(code);
    endfunction

    function automatic logic [5:0] window_mean(input logic [9:0] sum);
        return 6'(($signed(sum) + WINDOW_HALF) >>> WINDOW_SHIFT);
    endfunction

    function automatic logic signed [7:0] wide(input logic signed [6:0] value);
        return {value[6], value};
    endfunction

    function automatic logic [3:0] fine_at(input logic [1:0] quarter, input logic [3:0] match);
        logic [5:0] scaled;
        scaled = 6'(quarter) * 6'(match) + 6'd2;
        return 4'(scaled >> 2);
    endfunction

    function automatic logic [9:0][10:0] saturate_row(input logic [9:0][13:0] row);
        logic signed [13:0] v;
        for (int j = 0; j < 10; j++) begin
            v = $signed(row[j]);
            if (v > 14'sd1023)       saturate_row[j] = 11'sd1023;
            else if (v < -14'sd1023) saturate_row[j] = -11'sd1023;
            else                     saturate_row[j] = 11'(v);
        end
    endfunction

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    logic [4:0]        step;
    logic [1:0]        sub;
    logic [2:0]        sub_step;
    logic              waiting;
    logic              two_tap_last;
    logic              restart;
    logic              timed_out;
    logic              timer_kick;

    // Codes in two's complement
    logic [3:0][5:0]   weight;
    logic [3:0]        tap_en_r;
    logic [5:0]        dly_r;
    logic signed [6:0] sofs_r;
    logic              cal_r;
    logic signed [6:0] ofs0_r;
    logic signed [6:0] ofs1_r;
    logic signed [6:0] thr_r;
    logic [2:0]        ph_r;
    logic [3:0]        fine_r;
    logic              edge_r;

    // Calibration results
    logic signed [6:0] trim0;
    logic signed [6:0] trim1;
    logic signed [6:0] zero;
    logic signed [6:0] level;

    // Loop and search registers
    logic [6:0]        index;
    logic [2:0]        bit_index;
    logic [5:0]        sar_a;
    logic [5:0]        sar_b;
    logic [5:0]        trial_a;
    logic [5:0]        trial_b;
    logic [12:0]       best_count;
    logic signed [13:0] score_a;
    logic signed [13:0] score_b;
    logic [1:0]        tap;

    // Subroutine registers
    logic [2:0]        sub_bit;
    logic [5:0]        sub_sar;
    logic [5:0]        sub_trial;
    logic [8:0]        first_agree;
    logic [4:0]        first_lag;
    logic [8:0]        align_agree;
    logic [4:0]        lag;
    logic signed [6:0] upper;
    logic signed [6:0] lower;

    // Fine match
    logic              reference_parity;
    logic              start_parity;
    logic              early;
    logic [3:0]        median_match;
    logic [2:0]        below_count;
    logic [2:0]        not_above_count;
    logic [3:0]        match_candidate;
    logic signed [15:0] target;
    logic signed [15:0] timing_now;

    // Tap training
    logic [3:0][9:0][10:0] pulse;
    logic [439:0]      pulse_flat;
    logic [3:0][28:0]  projection;
    logic [3:0][24:0]  product;
    logic [3:0]        dot_index;
    logic [7:0]        block;
    logic [1:0]        pinned;
    logic              pin_valid;
    logic signed [6:0] dlev;
    logic              dlev_flag;
    logic [1:0]        dlev_side;
    logic [2:0]        raise_count;
    logic [2:0]        limit_hits;
    logic              vote_outward;
    logic              vote_inward;
    logic              pin_outward;
    logic              pinned_negative;
    logic              raise_now;
    logic [3:0]        largest_weight;
    logic [28:0]       pinned_projection;
    logic              pin_inward;
    logic [11:0]       err_a;
    logic [11:0]       count_a;
    logic [3:0][9:0]   window_sum;
    logic [3:0]        pass;
    logic              changed;
    logic [4:0]        move;
    logic [3:0][5:0]   weight_saved;
    logic signed [6:0] level_hi;
    logic signed [6:0] level_lo;
    logic [11:0]       count_hi;
    logic [12:0]       count_now;
    logic [12:0]       count_best;
    logic signed [7:0] open_a;
    logic [5:0]        final_code;

    // Eye scan and spacing search
    logic [31:0][6:0]  eye_upper;
    logic [31:0][6:0]  eye_lower;
    logic [5:0]        run_index;
    logic [5:0]        run_length;
    logic [4:0]        run_start;
    logic [5:0]        best_length;
    logic [4:0]        best_start;
    logic [2:0]        space_index;
    logic [2:0]        best_space;
    logic              best_space_valid;
    logic [7:0]        best_open_v;
    logic [5:0]        best_open_h;
    logic              final_pass;
    logic [5:0]        flagged;

    // Data instant
    logic              refining;

    logic signed [6:0] sofs_trimmed;
    logic signed [6:0] level_trim;
    logic signed [6:0] level_thr;
    logic [31:0][12:0] instant_score;
    logic [31:0][8:0]  align_score;
    logic [8:0]        align_high;
    logic [8:0]        align_low;
    logic              flat_score;
    logic [12:0]       instant_sum;
    logic [12:0]       score_high;
    logic [12:0]       score_low;
    logic [1:0]        level_step;
    logic              level_negative;
    logic              run_marked;

    // Re-centring
    logic signed [6:0] sofs_start;
    logic [5:0]        search_distance;
    logic              search_down;
    logic              walk_down;
    logic              active_a;
    logic              active_b;
    logic signed [6:0] walk_a;
    logic signed [6:0] walk_b;
    logic signed [6:0] high_a;
    logic signed [6:0] high_b;
    logic signed [6:0] low_a;
    logic signed [6:0] low_b;

    // Host scan point
    logic              scan_first;
    logic [4:0]        scan_current;
    logic [5:0]        scan_threshold_held;
    logic              scan_toggle;

    // ------------------------------------------------------------------------
    // Combinational views
    // ------------------------------------------------------------------------
    logic [2:0]        space_count;
    logic signed [6:0] zero_plus_level;
    logic signed [6:0] zero_minus_level;
    logic signed [6:0] dlev_top;
    logic [3:0]        trainable;
    logic [3:0][5:0]   weight_next;
    logic              pin_next_valid;
    logic [1:0]        pin_next;
    logic signed [7:0] open_now;
    logic signed [7:0] open_scan;
    logic [4:0]        centre;
    logic signed [7:0] open_centre;
    logic [3:0]        centre_offset;
    logic signed [25:0] zero_drift;
    logic [20:0]       drift_scale;
    logic signed [7:0] search_code;
    logic              search_fits;
    logic signed [8:0] map_shift;
    logic              move_up_valid;
    logic              move_down_valid;
    logic [1:0]        move_up;
    logic [1:0]        move_down;
    logic [3:0]        move_pair;
    logic signed [7:0] climb_half;
    logic              move_fits;

    assign pulse_flat       = pulse;
    assign pinned_negative  = $signed(weight[pinned]) < 0;
    assign raise_now        = (largest_weight >= 4'd10) ? raise_count >= RAISE_LAST
                                                        : raise_count >= RAISE_QUICK;
    assign pinned_projection = projection[pinned];
    assign pin_outward      = pin_valid && (pinned_negative ? $signed(pinned_projection) > 0
                                                             : $signed(pinned_projection) < 0);
    assign pin_inward       = pin_valid && (pinned_negative ? $signed(pinned_projection) < 0
                                                             : $signed(pinned_projection) > 0);
    assign run_marked       = (state == S_EYESCAN) ? open_scan > 8'sd0
                            : flat_score ? {align_score[run_index[4:0]], 1'b0} >= {1'b0, align_high} + {1'b0, align_low}
                            : {instant_score[run_index[4:0]], 1'b0} >= {1'b0, score_high} + {1'b0, score_low};
    assign timing_now       = 16'($signed(corr[0])) - 16'($signed(corr[2]));
    assign space_count      = (spacing_count == 3'd0) ? 3'd1 : (spacing_count > 3'd6) ? 3'd6 : spacing_count;
    assign zero_plus_level  = clamp31(wide(zero) + wide(level));
    assign zero_minus_level = clamp31(wide(zero) - wide(level));
    assign dlev_top         = 7'sd31 - ((zero < 0) ? -zero : zero);
    assign open_now         = wide(upper) - wide(lower);
    assign open_scan        = wide($signed(eye_upper[run_index[4:0]])) - wide($signed(eye_lower[run_index[4:0]]));
    assign centre           = best_start + 5'((best_length - 6'd1) >> 1);
    assign open_centre      = wide($signed(eye_upper[centre])) - wide($signed(eye_lower[centre]));
    assign centre_offset    = 4'(centre - data_pos);
    assign search_code      = search_down ? wide(sofs_start) - $signed({2'b00, search_distance})
                                          : wide(sofs_start) + $signed({2'b00, search_distance});
    assign search_fits      = search_code <= 8'sd31 && search_code >= -8'sd31;
    assign map_shift        = (9'(upper) + 9'(lower) - 9'($signed(eye_upper[centre_pos])) - 9'($signed(eye_lower[centre_pos]))) >>> 1;

    always_comb begin
        for (int k = 0; k < 4; k++)
            trainable[k] = tap_en_r[k] && !(pin_valid && pinned == 2'(k));
    end

    // Rank of one fine match among the first seven
    assign match_candidate = fine_match[index[2:0]];

    always_comb begin
        below_count     = 3'd0;
        not_above_count = 3'd0;
        for (int k = 0; k < 7; k++) begin
            if (fine_match[k] < match_candidate)  below_count     = below_count + 3'd1;
            if (fine_match[k] <= match_candidate) not_above_count = not_above_count + 3'd1;
        end
    end

    // Largest tap magnitude after this block
    always_comb begin
        largest_weight = 4'd0;
        for (int k = 0; k < 4; k++)
            if (tap_en_r[k] && magnitude(weight_next[k]) > largest_weight) largest_weight = magnitude(weight_next[k]);
    end

    // One LSB against the sign of each projection, clamped to +-15
    always_comb begin
        pin_next_valid = 1'b0;
        pin_next       = 2'd0;
        for (int k = 0; k < 4; k++) begin
            weight_next[k] = weight[k];
            if (trainable[k]) begin
                if ($signed(projection[k]) > 0 && $signed(weight[k]) > -6'sd15)
                    weight_next[k] = weight[k] - 6'd1;
                else if ($signed(projection[k]) < 0 && $signed(weight[k]) < 6'sd15)
                    weight_next[k] = weight[k] + 6'd1;
            end
        end
        for (int k = 3; k >= 0; k--)
            if (tap_en_r[k] && ($signed(weight_next[k]) == 6'sd15 || $signed(weight_next[k]) == -6'sd15)) begin
                pin_next_valid = 1'b1;
                pin_next       = 2'(k);
            end
    end

    // Climb moves: one tap up, one tap down, then one tap up and another down
    assign move_pair  = 4'(move - 5'd8);
    assign climb_half = (open_now + 8'sd3) >>> 1;

    always_comb begin
        move_up_valid   = move < 5'd4 || move >= 5'd8;
        move_down_valid = move >= 5'd4;
        move_up         = (move < 5'd4) ? move[1:0] : 2'(move_pair / 4'd3);
        move_down       = (move < 5'd8) ? move[1:0] : 2'(move_pair % 4'd3);
        if (move >= 5'd8 && move_down >= move_up) move_down = move_down + 2'd1;
        move_fits = (!move_up_valid || (tap_en_r[move_up] && $signed(weight[move_up]) < 6'sd15)) &&
                    (!move_down_valid || (tap_en_r[move_down] && $signed(weight[move_down]) > -6'sd15));
    end

    // The difference of the two error rates moves the monitor zero
    assign zero_drift  = $signed({2'b00, 12'd0, err0} * {2'b00, 12'd0, count_a})
                       - $signed({2'b00, 12'd0, err_a} * {2'b00, 12'd0, n0});
    assign drift_scale = 21'((24'(count_a) * 24'(n0)) >> 3);

    // ------------------------------------------------------------------------
    // Time-out
    // ------------------------------------------------------------------------
    logic [4:0]  timer_state;
    logic [14:0] prescale;
    logic [23:0] timer;
    logic [23:0] limit;
    logic [14:0] tick_mask;

    assign tick_mask = 15'((16'd1 << timeout_scale) - 16'd1);

    always_comb begin
        case (state)
            S_CAL_SLICER, S_CAL_SOFS: limit = T_CAL_SLICER;
            S_CAL_MONZERO:            limit = T_CAL_MONZERO;
            S_LOCK:                   limit = T_LOCK;
            S_ALIGN:                  limit = T_ALIGN;
            S_FINE_MATCH:             limit = T_FINE_MATCH;
            S_DATA_INSTANT:           limit = T_DATA_INSTANT;
            S_PULSE_PROJ:             limit = T_PULSE_PROJ;
            S_LMS:                    limit = T_LMS;
            S_RESOLVE:                limit = T_RESOLVE;
            S_EYESCAN:                limit = T_EYESCAN;
            S_RECENTRE:               limit = T_RECENTRE;
            S_HOST_SCAN:              limit = T_HOST_SCAN;
            default:                  limit = T_SHORT;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer_state <= S_IDLE;
            prescale    <= 15'd0;
            timer       <= 24'd0;
        end else begin
            timer_state <= state;
            if (state != timer_state || timer_kick || restart) begin
                prescale <= 15'd0;
                timer    <= 24'd0;
            end else begin
                prescale <= prescale + 15'd1;
                if ((prescale & tick_mask) == tick_mask && timer != 24'hffffff)
                    timer <= timer + 24'd1;
            end
        end
    end

    assign timed_out = busy_state(state) && state == timer_state && timer >= limit;

    function automatic logic busy_state(input logic [4:0] s);
        return s != S_IDLE && s != S_DONE && s != S_FAIL;
    endfunction

    assign restart = start || (two_tap != two_tap_last && state != S_IDLE);

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    task automatic measure(input logic [9:0] cycles, input logic [1:0] filter,
                           input logic keep, input logic find_lag);
        meas_start    <= 1'b1;
        meas_stop_on  <= 2'd0;
        meas_quick    <= 1'b0;
        meas_cycles   <= cycles;
        meas_filter   <= filter;
        meas_keep     <= keep;
        meas_find_lag <= find_lag;
        waiting       <= 1'b1;
    endtask

    task automatic call(input logic [1:0] routine, input logic [4:0] resume);
        sub      <= routine;
        sub_step <= 3'd0;
        step     <= resume;
    endtask

    task automatic go_to(input logic [4:0] position);
        ph_r   <= position[4:2];
        fine_r <= fine_at(position[1:0], fine_match[(position[4:2] == 3'd7) ? 3'd6 : position[4:2]]);
    endtask

    task automatic enter(input logic [4:0] next);
        state <= next;
        step  <= 5'd0;
    endtask

    task automatic stop(input logic [3:0] why, input logic [3:0] which);
        state   <= S_FAIL;
        step    <= 5'd0;
        fail    <= 1'b1;
        cause   <= why;
        detail  <= which;
        sub     <= SUB_NONE;
        waiting <= 1'b0;
    endtask

    // Widest run of marked positions, over two laps so that a run may wrap
    task automatic run_search(input logic [4:0] next);
        if (run_marked) begin
            if (run_length != 6'd32) run_length <= run_length + 6'd1;
            if (run_length == 6'd0)  run_start  <= run_index[4:0];
            if (run_length + 6'd1 > best_length && run_length != 6'd32) begin
                best_length <= run_length + 6'd1;
                best_start  <= (run_length == 6'd0) ? run_index[4:0] : run_start;
            end
        end else begin
            run_length <= 6'd0;
        end
        run_index <= run_index + 6'd1;
        if (run_index == 6'd63) step <= next;
    endtask

    task automatic preset_weights();
        weight <= {6'd0, 6'd0, 6'd0, 6'd15};
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state               <= S_IDLE;
            step                <= 5'd0;
            sub                 <= SUB_NONE;
            sub_step            <= 3'd0;
            waiting             <= 1'b0;
            two_tap_last        <= 1'b0;
            timer_kick          <= 1'b0;
            done                <= 1'b0;
            fail                <= 1'b0;
            cause               <= 4'd0;
            detail              <= 4'd0;
            meas_start          <= 1'b0;
            meas_cycles         <= 10'd0;
            meas_keep           <= 1'b0;
            meas_quick          <= 1'b0;
            meas_filter         <= FILTER_ALL;
            meas_find_lag       <= 1'b0;
            meas_stop_on        <= 2'd0;
            lock_slip           <= 1'b0;
            lock_take           <= 1'b0;
            weight              <= '0;
            tap_en_r            <= 4'b1111;
            dly_r               <= 6'd16;
            sofs_r              <= 7'sd0;
            cal_r               <= 1'b0;
            ofs0_r              <= 7'sd0;
            ofs1_r              <= 7'sd0;
            thr_r               <= 7'sd0;
            ph_r                <= 3'd0;
            fine_r              <= 4'd0;
            edge_r              <= 1'b0;
            trim0               <= 7'sd0;
            trim1               <= 7'sd0;
            zero                <= 7'sd0;
            level               <= 7'sd6;
            index               <= 7'd0;
            bit_index           <= 3'd0;
            sar_a               <= 6'd0;
            sar_b               <= 6'd0;
            trial_a             <= 6'd0;
            trial_b             <= 6'd0;
            best_count          <= 13'd0;
            score_a             <= 14'sd0;
            score_b             <= 14'sd0;
            tap                 <= 2'd0;
            sub_bit             <= 3'd0;
            sub_sar             <= 6'd0;
            sub_trial           <= 6'd0;
            first_agree         <= 9'd0;
            first_lag           <= 5'd0;
            align_agree         <= 9'd0;
            lag                 <= 5'd0;
            upper               <= 7'sd0;
            lower               <= 7'sd0;
            reference_parity    <= 1'b0;
            start_parity        <= 1'b0;
            early               <= 1'b0;
            median_match        <= 4'd6;
            target              <= 16'sd0;
            fine_match          <= {8{4'd6}};
            pulse               <= '0;
            projection          <= '0;
            product             <= '0;
            dot_index           <= 4'd0;
            block               <= 8'd0;
            pinned              <= 2'd0;
            pin_valid           <= 1'b0;
            dlev                <= 7'sd31;
            dlev_flag           <= 1'b0;
            dlev_side           <= 2'd0;
            raise_count         <= 3'd0;
            limit_hits          <= 3'd0;
            vote_outward        <= 1'b0;
            vote_inward         <= 1'b0;
            err_a               <= 12'd0;
            count_a             <= 12'd0;
            window_sum          <= '0;
            pass                <= 4'd0;
            changed             <= 1'b0;
            move                <= 5'd0;
            weight_saved        <= '0;
            level_hi            <= 7'sd0;
            level_lo            <= 7'sd0;
            count_hi            <= 12'd0;
            count_now           <= 13'd0;
            count_best          <= 13'd0;
            open_a              <= 8'sd0;
            final_code          <= 6'd0;
            train_iter          <= 16'd0;
            eye_upper           <= '0;
            eye_lower           <= '0;
            run_index           <= 6'd0;
            run_length          <= 6'd0;
            run_start           <= 5'd0;
            best_length         <= 6'd0;
            best_start          <= 5'd0;
            space_index         <= 3'd0;
            best_space          <= 3'd0;
            best_space_valid    <= 1'b0;
            best_open_v         <= 8'd0;
            best_open_h         <= 6'd0;
            final_pass          <= 1'b0;
            flagged             <= 6'd0;
            spacing_result      <= '0;
            data_pos            <= 5'd0;
            centre_pos          <= 5'd0;
            eye_centre          <= 8'd0;
            eye_open_v          <= 8'd0;
            eye_open_h          <= 8'd0;
            refining            <= 1'b0;

            sofs_trimmed        <= 7'sd0;
            level_trim          <= 7'sd12;
            level_thr           <= 7'sd12;
            instant_score       <= '0;
            align_score         <= '0;
            align_high          <= 9'd0;
            align_low           <= 9'd0;
            flat_score          <= 1'b0;
            instant_sum         <= 13'd0;
            score_high          <= 13'd0;
            score_low           <= 13'd0;
            level_step          <= 2'd1;
            level_negative      <= 1'b0;
            sofs_start          <= 7'sd0;
            search_distance     <= 6'd0;
            search_down         <= 1'b0;
            walk_down           <= 1'b0;
            active_a            <= 1'b0;
            active_b            <= 1'b0;
            walk_a              <= 7'sd0;
            walk_b              <= 7'sd0;
            high_a              <= 7'sd0;
            high_b              <= 7'sd0;
            low_a               <= 7'sd0;
            low_b               <= 7'sd0;
            scan_first          <= 1'b1;
            scan_current        <= 5'd0;
            scan_threshold_held <= 6'd0;
            scan_toggle         <= 1'b0;
            scan_errors         <= 16'd0;
        end else begin
            meas_start   <= 1'b0;
            lock_slip    <= 1'b0;
            lock_take    <= 1'b0;
            timer_kick   <= 1'b0;
            two_tap_last <= two_tap;
            if (two_tap != two_tap_last) tap_en_r <= two_tap ? 4'b0011 : 4'b1111;

            if (restart) begin
                state      <= S_CAL_SLICER;
                step       <= 5'd0;
                sub        <= SUB_NONE;
                waiting    <= 1'b0;
                done       <= 1'b0;
                fail       <= 1'b0;
                cause      <= 4'd0;
                detail     <= 4'd0;
                train_iter <= 16'd0;
                refining   <= 1'b0;
                level      <= $signed({1'b0, data_level});
                tap_en_r   <= two_tap ? 4'b0011 : 4'b1111;
            end else if (timed_out) begin
                stop(C_TIMEOUT, state[3:0]);
            end else if (waiting) begin
                if (meas_done) waiting <= 1'b0;
            end else if (sub == SUB_ALIGN) begin
                // ------------------------------------------------------------
                // Monitored-bit lag and capture edge at the current position
                // ------------------------------------------------------------
                case (sub_step)
                    3'd0: begin
                        thr_r <= zero;
                        measure(N_ALIGN, FILTER_ALL, 1'b0, 1'b1);
                        sub_step <= 3'd1;
                    end
                    3'd1: begin
                        first_agree <= best_agree;
                        first_lag   <= best_lag;
                        edge_r      <= !edge_r;
                        measure(N_ALIGN, FILTER_ALL, 1'b0, 1'b1);
                        sub_step <= 3'd2;
                    end
                    default: begin
                        if (best_agree > first_agree) begin
                            lag         <= best_lag;
                            align_agree <= best_agree;
                        end else begin
                            edge_r      <= !edge_r;
                            lag         <= first_lag;
                            align_agree <= first_agree;
                        end
                        sub <= SUB_NONE;
                    end
                endcase
            end else if (sub == SUB_BOUNDS) begin
                // ------------------------------------------------------------
                // Inner eye boundaries by binary search on thr
                // ------------------------------------------------------------
                case (sub_step)
                    3'd0: begin
                        sub_sar  <= 6'd0;
                        sub_bit  <= 3'd5;
                        sub_step <= 3'd1;
                    end
                    3'd1: begin
                        sub_trial <= sub_sar | (6'd1 << sub_bit);
                        thr_r     <= $signed({1'b0, sub_sar | (6'd1 << sub_bit)}) - 7'sd32;
                        measure(N_EYE, FILTER_ALL, 1'b0, 1'b0);
                        meas_stop_on <= 2'd1;
                        sub_step <= 3'd2;
                    end
                    3'd2: begin
                        if (sub_bit == 3'd0) begin
                            upper    <= $signed({1'b0, (err1 == 12'd0) ? sub_trial : sub_sar}) - 7'sd32;
                            sub_sar  <= 6'd0;
                            sub_bit  <= 3'd5;
                            sub_step <= 3'd3;
                        end else begin
                            if (err1 == 12'd0) sub_sar <= sub_trial;
                            sub_bit  <= sub_bit - 3'd1;
                            sub_step <= 3'd1;
                        end
                    end
                    3'd3: begin
                        sub_trial <= sub_sar | (6'd1 << sub_bit);
                        thr_r     <= 7'sd32 - $signed({1'b0, sub_sar | (6'd1 << sub_bit)});
                        measure(N_EYE, FILTER_ALL, 1'b0, 1'b0);
                        meas_stop_on <= 2'd2;
                        sub_step <= 3'd4;
                    end
                    default: begin
                        if (sub_bit == 3'd0) begin
                            lower <= 7'sd32 - $signed({1'b0, (err0 == 12'd0) ? sub_trial : sub_sar});
                            sub   <= SUB_NONE;
                        end else begin
                            if (err0 == 12'd0) sub_sar <= sub_trial;
                            sub_bit  <= sub_bit - 3'd1;
                            sub_step <= 3'd3;
                        end
                    end
                endcase
            end else if (sub == SUB_COUNT) begin
                // ------------------------------------------------------------
                // Samples on the wrong side of the two climb levels
                // ------------------------------------------------------------
                case (sub_step)
                    3'd0: begin
                        thr_r <= level_hi;
                        measure(N_COUNT, FILTER_ALL, 1'b0, 1'b0);
                        sub_step <= 3'd1;
                    end
                    3'd1: begin
                        count_hi <= err1;
                        thr_r    <= level_lo;
                        measure(N_COUNT, FILTER_ALL, 1'b0, 1'b0);
                        sub_step <= 3'd2;
                    end
                    default: begin
                        count_now <= {1'b0, count_hi} + {1'b0, err0};
                        sub       <= SUB_NONE;
                    end
                endcase
            end else begin
                case (state)
                    // --------------------------------------------------------
                    // Idle, done and fail
                    // --------------------------------------------------------
                    S_IDLE: ;

                    S_FAIL: ;

                    S_DONE: begin
                        if (scan_enable) begin
                            enter(S_HOST_SCAN);
                            scan_first <= 1'b1;
                        end
                    end

                    // --------------------------------------------------------
                    // Slicer offsets, both slicers at once with cal asserted
                    // --------------------------------------------------------
                    S_CAL_SLICER: begin
                        case (step)
                            5'd0: begin
                                weight    <= '0;
                                sofs_r    <= 7'sd0;
                                cal_r     <= 1'b1;
                                thr_r     <= 7'sd0;
                                dly_r     <= dly_init;
                                ph_r      <= 3'd0;
                                fine_r    <= 4'd0;
                                sar_a     <= 6'd0;
                                sar_b     <= 6'd0;
                                bit_index <= 3'd5;
                                step      <= 5'd1;
                            end
                            5'd1: begin
                                trial_a <= sar_a | (6'd1 << bit_index);
                                trial_b <= sar_b | (6'd1 << bit_index);
                                ofs0_r  <= $signed({1'b0, sar_a | (6'd1 << bit_index)}) - 7'sd32;
                                ofs1_r  <= $signed({1'b0, sar_b | (6'd1 << bit_index)}) - 7'sd32;
                                measure(N_CAL, FILTER_ALL, 1'b0, 1'b0);
                                step <= 5'd2;
                            end
                            5'd2: begin
                                // A majority of zeros moves the search up
                                if (ones0 <= CAL_HALF) sar_a <= trial_a;
                                if (ones1 <= CAL_HALF) sar_b <= trial_b;
                                if (bit_index == 3'd0) step <= 5'd3;
                                else begin
                                    bit_index <= bit_index - 3'd1;
                                    step      <= 5'd1;
                                end
                            end
                            default: begin
                                trim0  <= rounded(sar_a);
                                trim1  <= rounded(sar_b);
                                ofs0_r <= rounded(sar_a);
                                ofs1_r <= rounded(sar_b);
                                if (at_end(rounded(sar_a)))      stop(C_CAL_SLICER, 4'd0);
                                else if (at_end(rounded(sar_b))) stop(C_CAL_SLICER, 4'd1);
                                else                             enter(S_CAL_SOFS);
                            end
                        endcase
                    end

                    // --------------------------------------------------------
                    // Summing-node offset against slicer 0, weights at 0
                    // --------------------------------------------------------
                    S_CAL_SOFS: begin
                        case (step)
                            5'd0: begin
                                cal_r     <= 1'b0;
                                ofs0_r    <= trim0;
                                ofs1_r    <= trim1;
                                sar_a     <= 6'd0;
                                bit_index <= 3'd5;
                                step      <= 5'd1;
                            end
                            5'd1: begin
                                trial_a <= sar_a | (6'd1 << bit_index);
                                sofs_r  <= $signed({1'b0, sar_a | (6'd1 << bit_index)}) - 7'sd32;
                                measure(N_CAL, FILTER_ALL, 1'b0, 1'b0);
                                step <= 5'd2;
                            end
                            5'd2: begin
                                if (ones0 <= CAL_HALF) sar_a <= trial_a;
                                if (bit_index == 3'd0) step <= 5'd3;
                                else begin
                                    bit_index <= bit_index - 3'd1;
                                    step      <= 5'd1;
                                end
                            end
                            default: begin
                                sofs_r <= rounded(sar_a);
                                if (at_end(rounded(sar_a))) stop(C_CAL_SOFS, 4'd0);
                                else                        enter(S_CAL_MONZERO);
                            end
                        endcase
                    end

                    // --------------------------------------------------------
                    // Monitor zero after sofs, capture edge checked first
                    // --------------------------------------------------------
                    S_CAL_MONZERO: begin
                        case (step)
                            5'd0: begin
                                ph_r   <= 3'd0;
                                fine_r <= 4'd0;
                                edge_r <= 1'b0;
                                thr_r  <= -7'sd31;
                                measure(N_MONZERO, FILTER_ALL, 1'b0, 1'b0);
                                step <= 5'd1;
                            end
                            5'd1: begin
                                score_a <= $signed({2'b00, mon_ones});
                                thr_r   <= 7'sd31;
                                measure(N_MONZERO, FILTER_ALL, 1'b0, 1'b0);
                                step <= 5'd2;
                            end
                            5'd2: begin
                                score_a <= score_a - $signed({2'b00, mon_ones});
                                edge_r  <= 1'b1;
                                thr_r   <= -7'sd31;
                                measure(N_MONZERO, FILTER_ALL, 1'b0, 1'b0);
                                step <= 5'd3;
                            end
                            5'd3: begin
                                score_b <= $signed({2'b00, mon_ones});
                                thr_r   <= 7'sd31;
                                measure(N_MONZERO, FILTER_ALL, 1'b0, 1'b0);
                                step <= 5'd4;
                            end
                            5'd4: begin
                                // The edge inside the latch hazard gives random
                                // bits, so its swing over the whole range is small.
                                // A monitor that swings at neither edge is dead, not
                                // out of range, so the step waits for it and ends on
                                // its own time-out.
                                if (score_a <= 0 && (score_b - $signed({2'b00, mon_ones})) <= 0) begin
                                    step <= 5'd31;
                                end else begin
                                    edge_r    <= (score_b - $signed({2'b00, mon_ones})) > score_a;
                                    sar_a     <= 6'd0;
                                    bit_index <= 3'd5;
                                    step      <= 5'd5;
                                end
                            end
                            5'd31: begin
                            end
                            5'd5: begin
                                trial_a <= sar_a | (6'd1 << bit_index);
                                thr_r   <= $signed({1'b0, sar_a | (6'd1 << bit_index)}) - 7'sd32;
                                measure(N_MONZERO, FILTER_ALL, 1'b0, 1'b0);
                                step <= 5'd6;
                            end
                            5'd6: begin
                                // A majority of ones moves the threshold up
                                if (mon_ones > MONZERO_HALF) sar_a <= trial_a;
                                if (bit_index == 3'd0) step <= 5'd7;
                                else begin
                                    bit_index <= bit_index - 3'd1;
                                    step      <= 5'd5;
                                end
                            end
                            5'd7: begin
                                zero  <= rounded(sar_a);
                                thr_r <= rounded(sar_a);
                                if (at_end(rounded(sar_a))) stop(C_CAL_MONZERO, 4'd0);
                                else                        step <= 5'd8;
                            end

                            // Matched levels for the level-crossing searches. The
                            // trim and threshold LSBs differ (about 4 and 5 mV), so
                            // equal codes are not equal levels. With the weights
                            // still at 0, sofs lifts the summing node to about
                            // 2 x data_level trim codes, and the slicer-0 trim and
                            // the monitor threshold that switch at that one level
                            // give the pair of offsets used for 2 x data_level.
                            5'd8: begin
                                sofs_trimmed <= sofs_r;
                                ofs0_r       <= clamp31(wide(trim0) - wide(level) - wide(level));
                                sar_a        <= 6'd0;
                                bit_index    <= 3'd5;
                                step         <= 5'd9;
                            end
                            5'd9: begin
                                trial_a <= sar_a | (6'd1 << bit_index);
                                sofs_r  <= $signed({1'b0, sar_a | (6'd1 << bit_index)}) - 7'sd32;
                                measure(N_CAL, FILTER_ALL, 1'b0, 1'b0);
                                step <= 5'd10;
                            end
                            5'd10: begin
                                if (ones0 <= CAL_HALF) sar_a <= trial_a;
                                if (bit_index == 3'd0) begin
                                    sofs_r    <= rounded((ones0 <= CAL_HALF) ? trial_a : sar_a);
                                    sar_a     <= 6'd0;
                                    bit_index <= 3'd5;
                                    step      <= 5'd11;
                                end else begin
                                    bit_index <= bit_index - 3'd1;
                                    step      <= 5'd9;
                                end
                            end
                            5'd11: begin
                                trial_a <= sar_a | (6'd1 << bit_index);
                                ofs0_r  <= $signed({1'b0, sar_a | (6'd1 << bit_index)}) - 7'sd32;
                                measure(N_CAL, FILTER_ALL, 1'b0, 1'b0);
                                step <= 5'd12;
                            end
                            5'd12: begin
                                if (ones0 <= CAL_HALF) sar_a <= trial_a;
                                if (bit_index == 3'd0) begin
                                    level_trim <= trim0 - rounded((ones0 <= CAL_HALF) ? trial_a : sar_a);
                                    sar_a      <= 6'd0;
                                    bit_index  <= 3'd5;
                                    step       <= 5'd13;
                                end else begin
                                    bit_index <= bit_index - 3'd1;
                                    step      <= 5'd11;
                                end
                            end
                            5'd13: begin
                                trial_a <= sar_a | (6'd1 << bit_index);
                                thr_r   <= $signed({1'b0, sar_a | (6'd1 << bit_index)}) - 7'sd32;
                                measure(N_MONZERO, FILTER_ALL, 1'b0, 1'b0);
                                step <= 5'd14;
                            end
                            5'd14: begin
                                if (mon_ones > MONZERO_HALF) sar_a <= trial_a;
                                if (bit_index == 3'd0) step <= 5'd15;
                                else begin
                                    bit_index <= bit_index - 3'd1;
                                    step      <= 5'd13;
                                end
                            end
                            default: begin
                                // A search that ends at a range end keeps equal codes
                                level_thr <= rounded(sar_a) - zero;
                                if (at_end(rounded(sar_a)) || level_trim <= 7'sd0 || at_end(sofs_r)) begin
                                    level_trim <= clamp31(wide(level) + wide(level));
                                    level_thr  <= clamp31(wide(level) + wide(level));
                                end
                                sofs_r <= sofs_trimmed;
                                ofs0_r <= trim0;
                                thr_r  <= zero;
                                enter(S_LOCK);
                            end
                        endcase
                    end

                    // --------------------------------------------------------
                    // Pattern lock over the 127 alignments of PRBS7
                    // --------------------------------------------------------
                    S_LOCK: begin
                        case (step)
                            5'd0: begin
                                preset_weights();
                                thr_r      <= zero;
                                index      <= 7'd0;
                                best_count <= 13'd0;
                                step       <= 5'd1;
                            end
                            5'd1: begin
                                measure(N_LOCK, FILTER_ALL, 1'b0, 1'b0);
                                step <= 5'd2;
                            end
                            5'd2: begin
                                if (lock_agree > best_count) begin
                                    best_count <= lock_agree;
                                    lock_take  <= 1'b1;
                                end
                                lock_slip <= 1'b1;
                                index     <= index + 7'd1;
                                step      <= (index == 7'd126) ? 5'd3 : 5'd1;
                            end
                            default: begin
                                if (best_count < LOCK_PASS) stop(C_LOCK, 4'd0);
                                else begin
                                    enter(S_ALIGN);
                                    index <= 7'd0;
                                end
                            end
                        endcase
                    end

                    // --------------------------------------------------------
                    // Lag and edge at every phase, as a check of the monitor
                    // --------------------------------------------------------
                    S_ALIGN: begin
                        case (step)
                            5'd0: begin
                                index      <= 7'd0;
                                best_count <= 13'd0;
                                step       <= 5'd1;
                            end
                            5'd1: begin
                                ph_r   <= index[2:0];
                                fine_r <= 4'd0;
                                call(SUB_ALIGN, 5'd2);
                            end
                            5'd2: begin
                                if ({4'd0, align_agree} > best_count) best_count <= {4'd0, align_agree};
                                index <= index + 7'd1;
                                step  <= (index == 7'd7) ? 5'd3 : 5'd1;
                            end
                            default: begin
                                if (best_count < {4'd0, ALIGN_PASS}) stop(C_ALIGN, 4'd0);
                                else begin
                                    enter(S_FINE_MATCH);
                                    index <= 7'd0;
                                end
                            end
                        endcase
                    end

                    // --------------------------------------------------------
                    // Fine code that lines up with the next phase
                    // --------------------------------------------------------
                    // The statistic is the correlation of the decisions at
                    // +-data_level with the next bit less that with the
                    // previous bit, which rises steadily with the sampling
                    // instant. Each trial is aligned again, because the fine
                    // delay moves the latch output across the capture edges.
                    // A lag of other parity than at phase ph+1 means a bit
                    // boundary lies between the two instants, and the phase-ph
                    // lag at fine 0 tells on which side the trial lies.
                    S_FINE_MATCH: begin
                        case (step)
                            5'd0: begin
                                ph_r   <= index[2:0] + 3'd1;
                                fine_r <= 4'd0;
                                call(SUB_ALIGN, 5'd1);
                            end
                            5'd1: begin
                                reference_parity <= lag[0];
                                thr_r            <= zero_plus_level;
                                measure(N_MATCH, FILTER_ALL, 1'b0, 1'b0);
                                step <= 5'd2;
                            end
                            5'd2: begin
                                thr_r <= zero_minus_level;
                                measure(N_MATCH, FILTER_ALL, 1'b1, 1'b0);
                                step <= 5'd3;
                            end
                            5'd3: begin
                                target <= timing_now;
                                ph_r   <= index[2:0];
                                fine_r <= 4'd0;
                                call(SUB_ALIGN, 5'd4);
                            end
                            5'd4: begin
                                start_parity <= lag[0];
                                sar_a        <= 6'd0;
                                bit_index    <= 3'd3;
                                step         <= 5'd5;
                            end
                            5'd5: begin
                                trial_a <= sar_a | (6'd1 << bit_index);
                                fine_r  <= 4'(sar_a | (6'd1 << bit_index));
                                call(SUB_ALIGN, 5'd6);
                            end
                            5'd6: begin
                                if (lag[0] != reference_parity) begin
                                    early <= start_parity != reference_parity;
                                    step  <= 5'd9;
                                end else begin
                                    thr_r <= zero_plus_level;
                                    measure(N_MATCH, FILTER_ALL, 1'b0, 1'b0);
                                    step <= 5'd7;
                                end
                            end
                            5'd7: begin
                                thr_r <= zero_minus_level;
                                measure(N_MATCH, FILTER_ALL, 1'b1, 1'b0);
                                step <= 5'd8;
                            end
                            5'd8: begin
                                early <= timing_now <= target;
                                step  <= 5'd9;
                            end
                            // The fine step is common to all phases, so a match far
                            // from the median of the seven is a failed search
                            // (a noisy statistic or a lag slip) and takes the median
                            5'd10: begin
                                if (below_count <= 3'd3 && not_above_count >= 3'd4)
                                    median_match <= match_candidate;
                                index <= index + 7'd1;
                                if (index == 7'd6) step <= 5'd11;
                            end
                            5'd11: begin
                                for (int k = 0; k < 7; k++)
                                    if (fine_match[k] > median_match + 4'd2 || fine_match[k] + 4'd2 < median_match)
                                        fine_match[k] <= median_match;
                                fine_match[7] <= (fine_match[6] > median_match + 4'd2 || fine_match[6] + 4'd2 < median_match)
                                                 ? median_match : fine_match[6];
                                index <= 7'd0;
                                enter(S_DATA_INSTANT);
                            end
                            default: begin
                                if (bit_index == 3'd0) begin
                                    fine_match[index[2:0]] <= early ? 4'(trial_a) : 4'(sar_a);
                                    if (index == 7'd6) begin
                                        index <= 7'd0;
                                        step  <= 5'd10;
                                    end else begin
                                        index <= index + 7'd1;
                                        step  <= 5'd0;
                                    end
                                end else begin
                                    if (early) sar_a <= trial_a;
                                    bit_index <= bit_index - 3'd1;
                                    step      <= 5'd5;
                                end
                            end
                        endcase
                    end

                    // --------------------------------------------------------
                    // Data slicers' instant by level crossing
                    // --------------------------------------------------------
                    // Slicer trims and monitor threshold move by a matched pair
                    // of offsets, so both decide against one level that data
                    // transitions cross near the sampling instant. At threshold
                    // 0 the agreement is flat across an open eye. It can still
                    // have a broad top on a slow waveform, so the instant is the
                    // centre of the positions above half height.
                    S_DATA_INSTANT: begin
                        case (step)
                            5'd0: begin
                                go_to(index[4:0]);
                                ofs0_r <= trim0;
                                ofs1_r <= trim1;
                                call(SUB_ALIGN, 5'd1);
                            end
                            5'd1: begin
                                align_score[index[4:0]] <= align_agree;
                                level_step     <= 2'd1;
                                level_negative <= 1'b0;
                                instant_sum    <= 13'd0;
                                step           <= 5'd2;
                            end
                            5'd2: begin
                                ofs0_r <= shifted_code(trim0, level_negative, level_step, level_trim);
                                ofs1_r <= shifted_code(trim1, level_negative, level_step, level_trim);
                                thr_r  <= shifted_code(zero, !level_negative, level_step, level_thr);
                                measure(N_LEVEL, FILTER_ALL, 1'b0, 1'b0);
                                step <= 5'd3;
                            end
                            5'd3: begin
                                instant_sum    <= instant_sum + {1'b0, wagree};
                                level_negative <= !level_negative;
                                if (level_negative) level_step <= level_step + 2'd1;
                                if (level_negative && level_step == LAST_LEVEL) step <= 5'd4;
                                else                                            step <= 5'd2;
                            end
                            5'd4: begin
                                instant_score[index[4:0]] <= instant_sum;
                                index <= index + 7'd1;
                                if (index == 7'd31) begin
                                    run_index  <= 6'd0;
                                    score_high <= 13'd0;
                                    score_low  <= 13'h1fff;
                                    align_high <= 9'd0;
                                    align_low  <= 9'h1ff;
                                    step       <= 5'd5;
                                end else begin
                                    step <= 5'd0;
                                end
                            end
                            5'd5: begin
                                if (instant_score[run_index[4:0]] > score_high) score_high <= instant_score[run_index[4:0]];
                                if (instant_score[run_index[4:0]] < score_low)  score_low  <= instant_score[run_index[4:0]];
                                if (align_score[run_index[4:0]] > align_high)   align_high <= align_score[run_index[4:0]];
                                if (align_score[run_index[4:0]] < align_low)    align_low  <= align_score[run_index[4:0]];
                                run_index <= run_index + 6'd1;
                                if (run_index == 6'd31) begin
                                    run_index   <= 6'd0;
                                    run_length  <= 6'd0;
                                    best_length <= 6'd0;
                                    step        <= 5'd6;
                                end
                            end
                            // A flat agreement (levels outside the signal, or a
                            // waveform too slow to time) holds no instant. The
                            // centre of the eye at threshold 0 is taken instead,
                            // so that training still starts from an eye.
                            5'd6: begin
                                flat_score <= {1'b0, score_high - score_low} < FLAT_SCORE;
                                step       <= 5'd8;
                            end
                            5'd8: run_search(5'd7);
                            default: begin
                                data_pos         <= centre;
                                ofs0_r           <= trim0;
                                ofs1_r           <= trim1;
                                thr_r            <= zero;
                                if (refining) begin
                                    refining <= 1'b0;
                                    enter(S_RESOLVE);
                                end else begin
                                    space_index      <= 3'd0;
                                    best_space_valid <= 1'b0;
                                    best_open_v      <= 8'd0;
                                    best_open_h      <= 6'd0;
                                    flagged          <= 6'd0;
                                    spacing_result   <= '0;
                                    final_pass       <= skip_spacing;
                                    dly_r            <= skip_spacing ? dly_init : spacing_list[0];
                                    enter(S_PULSE_PROJ);
                                end
                            end
                        endcase
                    end

                    // --------------------------------------------------------
                    // P(k, j): each tap alone at +15, thr over its whole range
                    // --------------------------------------------------------
                    S_PULSE_PROJ: begin
                        case (step)
                            5'd0: begin
                                preset_weights();
                                go_to(data_pos);
                                call(SUB_ALIGN, 5'd1);
                            end
                            5'd1: begin
                                tap  <= 2'd0;
                                step <= 5'd2;
                            end
                            5'd2: begin
                                if (tap_en_r[tap]) begin
                                    weight      <= '0;
                                    weight[tap] <= 6'd15;
                                    thr_r       <= -7'sd31;
                                    measure(N_PULSE, FILTER_ALL, 1'b0, 1'b0);
                                    step <= 5'd3;
                                end else begin
                                    step <= 5'd4;
                                end
                            end
                            5'd3: begin
                                if (thr_r == 7'sd31) begin
                                    pulse[tap] <= saturate_row(corr);
                                    step <= 5'd4;
                                end else begin
                                    // One code further on, so a few samples
                                    // taken at the previous code do no harm
                                    thr_r <= thr_r + 7'sd1;
                                    measure(N_PULSE, FILTER_ALL, 1'b1, 1'b0);
                                    meas_quick <= 1'b1;
                                end
                            end
                            default: begin
                                if (tap == 2'd3) enter(S_LMS);
                                else begin
                                    tap  <= tap + 2'd1;
                                    step <= 5'd2;
                                end
                            end
                        endcase
                    end

                    // --------------------------------------------------------
                    // Sign-sign LMS, blocks alternating +dLev and -dLev
                    // --------------------------------------------------------
                    S_LMS: begin
                        case (step)
                            5'd0: begin
                                weight     <= '0;
                                dlev       <= ($signed({1'b0, dlev_init}) < dlev_top) ? $signed({1'b0, dlev_init}) : dlev_top;
                                pin_valid  <= 1'b0;
                                pinned     <= 2'd0;
                                dlev_flag  <= 1'b0;
                                dlev_side  <= 2'd0;
                                block      <= 8'd0;
                                window_sum <= '0;
                                raise_count  <= 3'd0;
                                limit_hits   <= 3'd0;
                                vote_outward <= 1'b0;
                                vote_inward  <= 1'b0;
                                step       <= 5'd1;
                            end
                            5'd1: begin
                                if (block[0]) begin
                                    thr_r <= clamp31(wide(zero) - wide(dlev));
                                    measure(N_BLOCK, FILTER_ZERO, 1'b0, 1'b0);
                                end else begin
                                    thr_r <= clamp31(wide(zero) + wide(dlev));
                                    measure(N_BLOCK, FILTER_ONE, 1'b0, 1'b0);
                                end
                                step <= 5'd2;
                            end
                            5'd2: begin
                                if (!block[0]) begin
                                    err_a   <= err1;
                                    count_a <= n1;
                                end
                                dot_index  <= 4'd0;
                                projection <= '0;
                                step       <= 5'd3;
                            end
                            5'd3: begin
                                // Projection sum over j of c(j) P(k, j), one j a cycle
                                for (int k = 0; k < 4; k++) begin
                                    if (dot_index < 4'd10)
                                        product[k] <= $signed(corr[dot_index]) * $signed(pulse_flat[11 * (10 * k + int'(dot_index)) +: 11]);
                                    if (dot_index != 4'd0)
                                        projection[k] <= projection[k] + 29'($signed(product[k]));
                                end
                                dot_index <= dot_index + 4'd1;
                                if (dot_index == 4'd10) step <= 5'd4;
                            end
                            default: begin
                                weight <= weight_next;
                                if (!pin_valid && pin_next_valid) begin
                                    pin_valid <= 1'b1;
                                    pinned    <= pin_next;
                                end

                                // Sum of the codes over the last blocks
                                for (int k = 0; k < 4; k++) begin
                                    if (block == WINDOW_START)
                                        window_sum[k] <= 10'($signed(weight_next[k]));
                                    else if (block > WINDOW_START)
                                        window_sum[k] <= window_sum[k] + 10'($signed(weight_next[k]));
                                end

                                // Scale of the equalised signal (R17). Before any tap
                                // holds the scale, dLev starts low and rises one code
                                // every RAISE_BLOCKS blocks (four times as often while
                                // the largest tap is below 10), so the free taps stay
                                // close to the least-squares direction and the tap
                                // with the largest optimum weight reaches 15 first.
                                // Starting at the top instead lets every tap grow at
                                // one LSB a block and pins whichever never reverses,
                                // often a post-cursor tap. Once a tap holds, dLev
                                // moves with the held tap's own update, down when it
                                // would grow and up when it would shrink. Following
                                // the sum of the error counts instead lets the free
                                // taps cancel the held tap while dLev follows |y|
                                // down, which ends below the floor.
                                if (!pin_valid && !pin_next_valid) begin
                                    raise_count <= raise_now ? 3'd0 : raise_count + 3'd1;
                                    if (raise_now) begin
                                        if (dlev + 7'sd1 > dlev_top) begin
                                            dlev_flag    <= 1'b1;
                                            dlev_side[1] <= 1'b1;
                                        end else begin
                                            dlev <= dlev + 7'sd1;
                                        end
                                    end
                                end

                                if (pin_valid) begin
                                    if (!block[0]) begin
                                        vote_outward <= pin_outward;
                                        vote_inward  <= pin_inward;
                                    end else if (vote_outward && pin_outward) begin
                                        if (dlev - 7'sd1 < FLOOR) begin
                                            limit_hits   <= limit_hits + 3'd1;
                                            dlev_side[0] <= 1'b1;
                                        end else begin
                                            dlev <= dlev - 7'sd1;
                                        end
                                    end else if (vote_inward && pin_inward && dlev + 7'sd1 <= dlev_top) begin
                                        dlev <= dlev + 7'sd1;
                                    end

                                    // Single votes against the floor are sign-sign noise,
                                    // so the flag needs a few of them. A held tap that
                                    // would shrink with dLev at the top of the monitor
                                    // range only means a strong signal, since the tap
                                    // reached full scale, so dLev stays at the top.
                                    if (limit_hits == LIMIT_HITS) dlev_flag <= 1'b1;
                                end

                                // The difference of the error rates tracks the zero (R15)
                                if (block[0]) begin
                                    if (zero_drift > $signed({5'd0, drift_scale}) && zero + dlev < 7'sd31)
                                        zero <= zero + 7'sd1;
                                    else if (-zero_drift > $signed({5'd0, drift_scale}) && zero - dlev > -7'sd31)
                                        zero <= zero - 7'sd1;
                                end

                                // No tap at full scale by the last block: the scale
                                // was never pinned inside the monitor range
                                if (block == BLOCKS && !pin_valid && !pin_next_valid) begin
                                    dlev_flag    <= 1'b1;
                                    dlev_side[1] <= 1'b1;
                                end

                                train_iter <= {8'd0, block} + 16'd1;
                                block      <= block + 8'd1;

                                // The instant found with the preset is coarse,
                                // since the unequalised waveform is slow. With
                                // the final taps its transitions are sharper, so
                                // the instant is found again before the codes
                                // are settled on it.
                                if (block == BLOCKS) begin
                                    if (final_pass) begin
                                        refining <= 1'b1;
                                        index    <= 7'd0;
                                        enter(S_DATA_INSTANT);
                                    end else begin
                                        enter(S_RESOLVE);
                                    end
                                end
                                else                 step <= 5'd1;
                            end
                        endcase
                    end

                    // --------------------------------------------------------
                    // Final codes by the opening at the data instant (R18)
                    // --------------------------------------------------------
                    // Every free tap first takes its mean over the last blocks.
                    // At a trial spacing each tap then moves one code either
                    // way while that widens the opening at the data instant,
                    // which settles a toggling tap on the better of its two
                    // codes. LMS alone minimises the mean error, and its widest
                    // eye was seen to sit 10 to 20 ps off the instant it was
                    // trained at.
                    //
                    // The final spacing climbs instead (R27). One tap code moves
                    // the opening by less than a threshold code, so the climb
                    // counts the samples on the wrong side of two levels and
                    // keeps a move while the count falls. The levels sit about
                    // a code outside the measured boundaries but equally far
                    // from the monitor zero. Levels at the boundaries themselves
                    // let the climb trade one side of the eye for the other,
                    // which moved the monitor zero taken from the eye map by
                    // more than a code. Pairs of taps also move in opposite
                    // directions, because neighbouring taps at a short spacing
                    // carry nearly the same pulse and one tap alone stalls. Each
                    // pass measures the boundaries and the reference count
                    // again, so that one lucky count does not hold the climb.
                    S_RESOLVE: begin
                        case (step)
                            5'd0: begin
                                for (int k = 0; k < 4; k++)
                                    if (trainable[k]) weight[k] <= window_mean(window_sum[k]);
                                tap     <= 2'd0;
                                pass    <= 4'd0;
                                changed <= 1'b0;
                                go_to(data_pos);
                                call(SUB_ALIGN, 5'd7);
                            end
                            5'd7: call(SUB_BOUNDS, 5'd1);
                            5'd1: begin
                                open_a <= open_now;
                                step   <= final_pass ? 5'd8 : 5'd2;
                            end
                            5'd2: begin
                                final_code <= weight[tap];
                                if (tap_en_r[tap] && $signed(weight[tap]) < 6'sd15) begin
                                    weight[tap] <= weight[tap] + 6'd1;
                                    call(SUB_BOUNDS, 5'd3);
                                end else begin
                                    step <= 5'd4;
                                end
                            end
                            5'd3: begin
                                if (open_now > open_a) begin
                                    open_a <= open_now;
                                    step   <= 5'd6;
                                end else begin
                                    weight[tap] <= final_code;
                                    step        <= 5'd4;
                                end
                            end
                            5'd4: begin
                                if (tap_en_r[tap] && $signed(final_code) > -6'sd15) begin
                                    weight[tap] <= final_code - 6'd1;
                                    call(SUB_BOUNDS, 5'd5);
                                end else begin
                                    step <= 5'd6;
                                end
                            end
                            5'd5: begin
                                if (open_now > open_a) open_a <= open_now;
                                else                   weight[tap] <= final_code;
                                step <= 5'd6;
                            end
                            5'd6: begin
                                tap  <= tap + 2'd1;
                                step <= 5'd2;
                                if (tap == 2'd3) enter(S_EYESCAN);
                            end

                            // Climb of the final spacing
                            5'd8: begin
                                level_hi <= clamp31(wide(zero) + climb_half);
                                level_lo <= clamp31(wide(zero) - climb_half);
                                call(SUB_COUNT, 5'd9);
                            end
                            5'd9: begin
                                count_best <= count_now;
                                move       <= 5'd0;
                                changed    <= 1'b0;
                                step       <= 5'd10;
                            end
                            5'd10: begin
                                if (move_fits) begin
                                    weight_saved <= weight;
                                    if (move_up_valid)   weight[move_up]   <= weight[move_up] + 6'd1;
                                    if (move_down_valid) weight[move_down] <= weight[move_down] - 6'd1;
                                    call(SUB_COUNT, 5'd11);
                                end else begin
                                    step <= 5'd12;
                                end
                            end
                            5'd11: begin
                                if (count_now < count_best) begin
                                    count_best <= count_now;
                                    changed    <= 1'b1;
                                    step       <= 5'd10;
                                end else begin
                                    weight <= weight_saved;
                                    step   <= 5'd12;
                                end
                            end
                            default: begin
                                move <= move + 5'd1;
                                step <= 5'd10;
                                if (move == LAST_MOVE) begin
                                    pass <= pass + 4'd1;
                                    if (!changed || pass == LAST_PASS) enter(S_EYESCAN);
                                    else                               call(SUB_BOUNDS, 5'd8);
                                end
                            end
                        endcase
                    end

                    // --------------------------------------------------------
                    // Eye scan, 32 positions by 2 boundaries
                    // --------------------------------------------------------
                    S_EYESCAN: begin
                        case (step)
                            5'd0: begin
                                index <= 7'd0;
                                step  <= 5'd1;
                            end
                            5'd1: begin
                                go_to(index[4:0]);
                                call(SUB_ALIGN, 5'd2);
                            end
                            5'd2: call(SUB_BOUNDS, 5'd3);
                            5'd3: begin
                                eye_upper[index[4:0]] <= upper;
                                eye_lower[index[4:0]] <= lower;
                                index <= index + 7'd1;
                                if (index == 7'd31) begin
                                    run_index   <= 6'd0;
                                    run_length  <= 6'd0;
                                    run_start   <= 5'd0;
                                    best_length <= 6'd0;
                                    best_start  <= 5'd0;
                                    step        <= 5'd4;
                                end else begin
                                    step <= 5'd1;
                                end
                            end
                            5'd4: run_search(5'd5);
                            default: begin
                                eye_open_h <= {2'd0, best_length};
                                eye_open_v <= (best_length == 6'd0) ? 8'd0 : open_centre;
                                centre_pos <= centre;
                                eye_centre <= {{4{centre_offset[3]}}, centre_offset[3:0]};
                                if (final_pass) begin
                                    if (dlev_flag)                                      stop(C_DLEV, {2'd0, dlev_side});
                                    else if (best_length == 6'd0 || open_centre <= 0)  stop(C_SPACING, 4'd0);
                                    else                                                enter(S_RECENTRE);
                                end else begin
                                    spacing_result[space_index] <= {1'b1, dlev_flag, best_length,
                                                                    (best_length == 6'd0) ? 8'd0 : open_centre};
                                    flagged[space_index]        <= dlev_flag;
                                    if (!dlev_flag && best_length != 6'd0 && open_centre > 0 &&
                                        (!best_space_valid || open_centre > best_open_v ||
                                         (open_centre == best_open_v && best_length > best_open_h))) begin
                                        best_space_valid <= 1'b1;
                                        best_space       <= space_index;
                                        best_open_v      <= open_centre;
                                        best_open_h      <= best_length;
                                    end
                                    if (space_index + 3'd1 >= space_count) begin
                                        enter(S_CHOOSE);
                                    end else begin
                                        space_index <= space_index + 3'd1;
                                        dly_r       <= spacing_list[space_index + 3'd1];
                                        enter(S_PULSE_PROJ);
                                    end
                                end
                            end
                        endcase
                    end

                    // --------------------------------------------------------
                    // Spacing with the largest opening, trained again
                    // --------------------------------------------------------
                    S_CHOOSE: begin
                        if (!best_space_valid) begin
                            if ((flagged | ~((6'd1 << space_count) - 6'd1)) == 6'b111111) stop(C_DLEV, {2'd0, dlev_side});
                            else                                                         stop(C_SPACING, 4'd0);
                        end else begin
                            dly_r      <= spacing_list[best_space];
                            final_pass <= 1'b1;
                            enter(S_PULSE_PROJ);
                        end
                    end

                    // --------------------------------------------------------
                    // sofs, then the slicer trims, walked to errors on both sides
                    // --------------------------------------------------------
                    // The delay lines' offsets reach the summing node through
                    // the trained weights, so sofs is walked again against
                    // slicer 0 at the trained codes. A walk that starts with
                    // errors stops at once, so the nearest code without errors
                    // is found first, alternately above and below.
                    S_RECENTRE: begin
                        case (step)
                            5'd0: begin
                                sofs_start <= sofs_r;
                                ofs0_r     <= trim0;
                                ofs1_r     <= trim1;
                                measure(N_RECENTRE, FILTER_ALL, 1'b0, 1'b0);
                                step <= 5'd10;
                            end
                            5'd10: begin
                                search_distance <= 6'd1;
                                search_down     <= 1'b0;
                                step            <= (errs0 == 12'd0) ? 5'd13 : 5'd11;
                            end

                            // Nearest open code
                            5'd11: begin
                                if (search_distance == 6'd63) begin
                                    sofs_r <= sofs_start;
                                    step   <= 5'd20;
                                end else if (search_fits) begin
                                    sofs_r <= 7'(search_code);
                                    measure(N_RECENTRE, FILTER_ALL, 1'b0, 1'b0);
                                    step <= 5'd12;
                                end else begin
                                    search_down <= !search_down;
                                    if (search_down) search_distance <= search_distance + 6'd1;
                                end
                            end
                            5'd12: begin
                                if (errs0 == 12'd0) begin
                                    sofs_start <= sofs_r;
                                    step       <= 5'd13;
                                end else begin
                                    search_down <= !search_down;
                                    if (search_down) search_distance <= search_distance + 6'd1;
                                    step <= 5'd11;
                                end
                            end

                            // sofs walk
                            5'd13: begin
                                walk_down <= 1'b0;
                                walk_a    <= sofs_start + 7'sd1;
                                active_a  <= sofs_start != 7'sd31;
                                high_a    <= 7'sd31;
                                low_a     <= -7'sd31;
                                step      <= 5'd14;
                            end
                            5'd14: begin
                                if (!active_a) begin
                                    if (walk_down) step <= 5'd16;
                                    else begin
                                        walk_down <= 1'b1;
                                        walk_a    <= sofs_start - 7'sd1;
                                        active_a  <= sofs_start != -7'sd31;
                                    end
                                end else begin
                                    sofs_r <= walk_a;
                                    measure(N_RECENTRE, FILTER_ALL, 1'b0, 1'b0);
                                    step <= 5'd15;
                                end
                            end
                            5'd15: begin
                                if (errs0 != 12'd0) begin
                                    active_a <= 1'b0;
                                    if (walk_down) low_a  <= walk_a + 7'sd1;
                                    else           high_a <= walk_a - 7'sd1;
                                end else if (walk_a == (walk_down ? -7'sd31 : 7'sd31)) begin
                                    active_a <= 1'b0;
                                    if (walk_down) low_a  <= walk_a;
                                    else           high_a <= walk_a;
                                end else begin
                                    walk_a <= walk_down ? walk_a - 7'sd1 : walk_a + 7'sd1;
                                end
                                step <= 5'd14;
                            end

                            // The monitor sees the sofs move as well, so the
                            // boundaries at the eye centre are measured again and
                            // the whole map moves by the shift of their midpoint.
                            5'd16: begin
                                sofs_r <= 7'((wide(high_a) + wide(low_a)) >>> 1);
                                go_to(centre_pos);
                                call(SUB_ALIGN, 5'd17);
                            end
                            5'd17: call(SUB_BOUNDS, 5'd18);
                            5'd18: begin
                                for (int k = 0; k < 32; k++) begin
                                    eye_upper[k] <= map_clamp(9'($signed(eye_upper[k])) + map_shift, -9'sd32, 9'sd31);
                                    eye_lower[k] <= map_clamp(9'($signed(eye_lower[k])) + map_shift, -9'sd31, 9'sd32);
                                end
                                step <= 5'd20;
                            end

                            // Trim walks
                            5'd20: begin
                                walk_down <= 1'b0;
                                walk_a    <= trim0 + 7'sd1;
                                walk_b    <= trim1 + 7'sd1;
                                active_a  <= trim0 != 7'sd31;
                                active_b  <= trim1 != 7'sd31;
                                high_a    <= 7'sd31;
                                high_b    <= 7'sd31;
                                low_a     <= -7'sd31;
                                low_b     <= -7'sd31;
                                step      <= 5'd21;
                            end
                            5'd21: begin
                                if (!active_a && !active_b) begin
                                    if (walk_down) step <= 5'd23;
                                    else begin
                                        walk_down <= 1'b1;
                                        walk_a    <= trim0 - 7'sd1;
                                        walk_b    <= trim1 - 7'sd1;
                                        active_a  <= trim0 != -7'sd31;
                                        active_b  <= trim1 != -7'sd31;
                                    end
                                end else begin
                                    ofs0_r <= active_a ? walk_a : trim0;
                                    ofs1_r <= active_b ? walk_b : trim1;
                                    measure(N_RECENTRE, FILTER_ALL, 1'b0, 1'b0);
                                    step <= 5'd22;
                                end
                            end
                            5'd22: begin
                                if (active_a) begin
                                    if (errs0 != 12'd0) begin
                                        active_a <= 1'b0;
                                        if (walk_down) low_a  <= walk_a + 7'sd1;
                                        else           high_a <= walk_a - 7'sd1;
                                    end else if (walk_a == (walk_down ? -7'sd31 : 7'sd31)) begin
                                        active_a <= 1'b0;
                                        if (walk_down) low_a  <= walk_a;
                                        else           high_a <= walk_a;
                                    end else begin
                                        walk_a <= walk_down ? walk_a - 7'sd1 : walk_a + 7'sd1;
                                    end
                                end
                                if (active_b) begin
                                    if (errs1 != 12'd0) begin
                                        active_b <= 1'b0;
                                        if (walk_down) low_b  <= walk_b + 7'sd1;
                                        else           high_b <= walk_b - 7'sd1;
                                    end else if (walk_b == (walk_down ? -7'sd31 : 7'sd31)) begin
                                        active_b <= 1'b0;
                                        if (walk_down) low_b  <= walk_b;
                                        else           high_b <= walk_b;
                                    end else begin
                                        walk_b <= walk_down ? walk_b - 7'sd1 : walk_b + 7'sd1;
                                    end
                                end
                                step <= 5'd21;
                            end
                            default: begin
                                trim0          <= 7'((wide(high_a) + wide(low_a)) >>> 1);
                                trim1          <= 7'((wide(high_b) + wide(low_b)) >>> 1);
                                ofs0_r         <= 7'((wide(high_a) + wide(low_a)) >>> 1);
                                ofs1_r         <= 7'((wide(high_b) + wide(low_b)) >>> 1);
                                zero           <= 7'((wide($signed(eye_upper[centre_pos])) + wide($signed(eye_lower[centre_pos]))) >>> 1);
                                thr_r          <= 7'((wide($signed(eye_upper[centre_pos])) + wide($signed(eye_lower[centre_pos]))) >>> 1);
                                go_to(data_pos);
                                done           <= 1'b1;
                                enter(S_DONE);
                            end
                        endcase
                    end

                    // --------------------------------------------------------
                    // Host scan point, counted after done
                    // --------------------------------------------------------
                    S_HOST_SCAN: begin
                        case (step)
                            5'd0: begin
                                if (!scan_enable) begin
                                    enter(S_DONE);
                                end else begin
                                    scan_threshold_held <= scan_threshold;
                                    if (scan_first || scan_position != scan_current) begin
                                        scan_first   <= 1'b0;
                                        scan_current <= scan_position;
                                        go_to(scan_position);
                                        call(SUB_ALIGN, 5'd1);
                                    end else begin
                                        step <= 5'd1;
                                    end
                                end
                            end
                            5'd1: begin
                                thr_r <= from_sm6(scan_threshold_held);
                                measure(N_SCAN, FILTER_ALL, 1'b0, 1'b0);
                                step <= 5'd2;
                            end
                            default: begin
                                scan_toggle <= !scan_toggle;
                                scan_errors <= {!scan_toggle, 2'd0, 13'(err0) + 13'(err1)};
                                timer_kick  <= 1'b1;
                                step        <= 5'd0;
                            end
                        endcase
                    end

                    default: enter(S_IDLE);
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Search helpers
    // ------------------------------------------------------------------------
    // The end result of a 6-bit search is the last code on the low side of
    // the crossing, -32 to 31. Negative results round up so that both ends
    // of the trim range read as exactly +-31.
    function automatic logic signed [6:0] rounded(input logic [5:0] sar);
        logic signed [6:0] v;
        v = $signed({1'b0, sar}) - 7'sd32;
        return (v < 0) ? v + 7'sd1 : v;
    endfunction

    function automatic logic [6:0] map_clamp(input logic signed [8:0] value, input logic signed [8:0] low,
                                            input logic signed [8:0] high);
        if (value > high)     return 7'(high);
        else if (value < low) return 7'(low);
        else                  return 7'(value);
    endfunction

    function automatic logic at_end(input logic signed [6:0] code);
        return code == 7'sd31 || code == -7'sd31;
    endfunction

    // ------------------------------------------------------------------------
    // PRBS checker start
    // ------------------------------------------------------------------------
    // The checker waits for the words decided with the final trims, since
    // the walk of the re-centring is still in the pipeline.
    logic [4:0] quiet;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet          <= 5'd0;
            checker_enable <= 1'b0;
        end else if (state != S_DONE && state != S_HOST_SCAN) begin
            quiet          <= 5'(SETTLE);
            checker_enable <= 1'b0;
        end else if (quiet != 5'd0) begin
            quiet <= quiet - 5'd1;
        end else begin
            checker_enable <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Registered outputs
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            w0       <= 5'd0;
            w1       <= 5'd0;
            w2       <= 5'd0;
            w3       <= 5'd0;
            tap_en   <= 4'b1111;
            dly      <= 6'd16;
            sofs     <= 6'd0;
            cal      <= 1'b0;
            ofs0     <= 6'd0;
            ofs1     <= 6'd0;
            thr      <= 6'd0;
            ph       <= 3'd0;
            fine     <= 4'd0;
            mon_edge <= 1'b0;
        end else begin
            w0       <= to_sm5(weight[0]);
            w1       <= to_sm5(weight[1]);
            w2       <= to_sm5(weight[2]);
            w3       <= to_sm5(weight[3]);
            tap_en   <= tap_en_r;
            dly      <= dly_r;
            sofs     <= to_sm6(sofs_r);
            cal      <= cal_r;
            ofs0     <= to_sm6(ofs0_r);
            ofs1     <= to_sm6(ofs1_r);
            thr      <= to_sm6(thr_r);
            ph       <= ph_r;
            fine     <= fine_r;
            mon_edge <= edge_r;
        end
    end

    assign busy           = busy_state(state) && state != S_HOST_SCAN;
    assign dlev_now       = 6'(dlev);
    assign zero_code      = to_sm6(zero);
    assign lag_now        = lag;
    assign meas_lag       = lag;
    assign eye_data_upper = 6'(eye_upper[eye_addr]);
    assign eye_data_lower = ($signed(eye_lower[eye_addr]) > 7'sd31) ? 6'd31 : 6'(eye_lower[eye_addr]);

endmodule

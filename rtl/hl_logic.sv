// ============================================================================
// hl_logic.sv  receiver lane logic top
// ============================================================================

module hl_logic #(
    // Sample counts in clk_div cycles (two monitor samples and 16 data bits each)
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

    // Limits
    parameter int DLEV_FLOOR      = 3,
    parameter int LOCK_MIN        = 11,
    parameter int ALIGN_MIN       = 12
) (
    input  logic        clk_word,
    input  logic        clk_div,
    input  logic        rst_n,

    // Data path
    input  logic [7:0]  q,
    input  logic        mon_bit,
    output logic [15:0] word,
    output logic        word_valid,

    // Codes
    output logic [4:0]  w0,
    output logic [4:0]  w1,
    output logic [4:0]  w2,
    output logic [4:0]  w3,
    output logic [3:0]  tap_en,
    output logic [5:0]  dly,
    output logic [5:0]  sofs,
    output logic        cal,
    output logic [5:0]  ofs0,
    output logic [5:0]  ofs1,
    output logic [5:0]  thr,
    output logic [2:0]  ph,
    output logic [3:0]  fine,
    output logic        mon_edge,

    // Status
    output logic        done,
    output logic        fail,

    // Host registers
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata
);

    // ------------------------------------------------------------------------
    // Parameter ranges that the counter widths hold
    // ------------------------------------------------------------------------
    if (CAL_CYCLES > 511 || LOCK_CYCLES > 511 || RECENTRE_CYCLES > 511) begin : check_data_counts
        $error("hl_logic: data-slicer counts hold at most 511 cycles");
    end
    if (ALIGN_CYCLES > 255) begin : check_align
        $error("hl_logic: ALIGN_CYCLES holds at most 255 cycles");
    end
    if (MONZERO_CYCLES > 1023 || LEVEL_CYCLES > 511 || MATCH_CYCLES > 1023 || BLOCK_CYCLES > 1023 ||
        EYE_CYCLES > 1023 || SCAN_CYCLES > 1023) begin : check_monitor_counts
        $error("hl_logic: a count exceeds 1023 cycles");
    end
    if (PULSE_CYCLES > 8) begin : check_pulse
        $error("hl_logic: P(k, j) holds 11 bits, so PULSE_CYCLES is at most 8");
    end
    if (DATA_LEVELS < 1 || DATA_LEVELS > 3 || DATA_LEVELS * LEVEL_CYCLES * 4 > 8191) begin : check_levels
        $error("hl_logic: DATA_LEVELS is 1 to 3, and the level sums hold 13 bits");
    end
    if (LMS_BLOCKS > 255 || TOGGLE_BLOCKS > LMS_BLOCKS || (TOGGLE_BLOCKS & (TOGGLE_BLOCKS - 1)) != 0 ||
        RAISE_BLOCKS < 1 || RAISE_BLOCKS > 8 || CLIMB_PASSES < 1 || CLIMB_PASSES > 16) begin : check_blocks
        $error("hl_logic: LMS_BLOCKS is at most 255, TOGGLE_BLOCKS a power of 2 below it, RAISE_BLOCKS 1 to 8, CLIMB_PASSES 1 to 16");
    end
    if (COUNT_CYCLES * 2 > 4095) begin : check_count
        $error("hl_logic: COUNT_CYCLES overflows the error counters");
    end
    if (MATCH_CYCLES * 2 * 2 > 8191) begin : check_match
        $error("hl_logic: MATCH_CYCLES overflows the correlators");
    end

    // ------------------------------------------------------------------------
    // Resets and the clk_div phase seen by clk_word
    // ------------------------------------------------------------------------
    logic rst_word_n;
    logic rst_div_n;
    logic div_toggle;

    hl_reset_sync word_reset (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));
    hl_reset_sync div_reset  (.clk(clk_div),  .rst_n(rst_n), .rst_sync_n(rst_div_n));

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) div_toggle <= 1'b0;
        else            div_toggle <= !div_toggle;
    end

    // ------------------------------------------------------------------------
    // 8:16 step
    // ------------------------------------------------------------------------
    logic [15:0] word_hold;
    logic [1:0]  mon_hold;
    logic        word_toggle;

    hl_word_capture capture (
        .clk_word    (clk_word),
        .rst_n       (rst_word_n),
        .q           (q),
        .mon_bit     (mon_bit),
        .div_toggle  (div_toggle),
        .word_hold   (word_hold),
        .mon_hold    (mon_hold),
        .word_toggle (word_toggle)
    );

    // ------------------------------------------------------------------------
    // Measurement engine
    // ------------------------------------------------------------------------
    logic          word_fresh;
    logic          meas_start;
    logic [9:0]    meas_cycles;
    logic          meas_keep;
    logic          meas_quick;
    logic [1:0]    meas_filter;
    logic          meas_find_lag;
    logic [1:0]    meas_stop_on;
    logic [4:0]    meas_lag;
    logic          lock_slip;
    logic          lock_take;
    logic          meas_done;
    logic [11:0]   ones0;
    logic [11:0]   ones1;
    logic [11:0]   errs0;
    logic [11:0]   errs1;
    logic [12:0]   lock_agree;
    logic [11:0]   mon_ones;
    logic [11:0]   n1;
    logic [11:0]   n0;
    logic [11:0]   err1;
    logic [11:0]   err0;
    logic [11:0]   wagree;
    logic [8:0]    best_agree;
    logic [4:0]    best_lag;
    logic [9:0][13:0] corr;

    hl_measure #(
        .SETTLE (SETTLE)
    ) measure (
        .clk         (clk_div),
        .rst_n       (rst_div_n),
        .word_hold   (word_hold),
        .mon_hold    (mon_hold),
        .word_toggle (word_toggle),
        .word        (word),
        .word_valid  (word_valid),
        .word_fresh  (word_fresh),
        .start       (meas_start),
        .cycles      (meas_cycles),
        .keep        (meas_keep),
        .quick       (meas_quick),
        .filter      (meas_filter),
        .find_lag    (meas_find_lag),
        .stop_on     (meas_stop_on),
        .lag         (meas_lag),
        .slip        (lock_slip),
        .take        (lock_take),
        .done        (meas_done),
        .ones0       (ones0),
        .ones1       (ones1),
        .errs0       (errs0),
        .errs1       (errs1),
        .lock_agree  (lock_agree),
        .mon_ones    (mon_ones),
        .n1          (n1),
        .n0          (n0),
        .err1        (err1),
        .err0        (err0),
        .wagree      (wagree),
        .best_agree  (best_agree),
        .best_lag    (best_lag),
        .corr        (corr)
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    logic          start;
    logic          two_tap;
    logic          scan_enable;
    logic [3:0]    timeout_scale;
    logic [5:0]    data_level;
    logic          skip_spacing;
    logic [5:0]    dlev_init;
    logic [5:0]    dly_init;
    logic [5:0][5:0] spacing_list;
    logic [2:0]    spacing_count;
    logic [4:0]    eye_addr;
    logic [4:0]    scan_position;
    logic [5:0]    scan_threshold;
    logic [4:0]    state;
    logic          busy;
    logic [3:0]    cause;
    logic [3:0]    detail;
    logic          checker_enable;
    logic [5:0]    dlev_now;
    logic [5:0]    zero_code;
    logic [4:0]    data_pos;
    logic [4:0]    centre_pos;
    logic [7:0]    eye_centre;
    logic [7:0]    eye_open_v;
    logic [7:0]    eye_open_h;
    logic [5:0]    eye_data_upper;
    logic [5:0]    eye_data_lower;
    logic [15:0]   scan_errors;
    logic [15:0]   train_iter;
    logic [4:0]    lag_now;
    logic [5:0][15:0] spacing_result;
    logic [7:0][3:0]  fine_match;

    hl_sequencer #(
        .SETTLE          (SETTLE),
        .CAL_CYCLES      (CAL_CYCLES),
        .MONZERO_CYCLES  (MONZERO_CYCLES),
        .LOCK_CYCLES     (LOCK_CYCLES),
        .ALIGN_CYCLES    (ALIGN_CYCLES),
        .LEVEL_CYCLES    (LEVEL_CYCLES),
        .MATCH_CYCLES    (MATCH_CYCLES),
        .DATA_LEVELS     (DATA_LEVELS),
        .PULSE_CYCLES    (PULSE_CYCLES),
        .BLOCK_CYCLES    (BLOCK_CYCLES),
        .LMS_BLOCKS      (LMS_BLOCKS),
        .TOGGLE_BLOCKS   (TOGGLE_BLOCKS),
        .RAISE_BLOCKS    (RAISE_BLOCKS),
        .CLIMB_PASSES    (CLIMB_PASSES),
        .COUNT_CYCLES    (COUNT_CYCLES),
        .EYE_CYCLES      (EYE_CYCLES),
        .RECENTRE_CYCLES (RECENTRE_CYCLES),
        .SCAN_CYCLES     (SCAN_CYCLES),
        .DLEV_FLOOR      (DLEV_FLOOR),
        .LOCK_MIN        (LOCK_MIN),
        .ALIGN_MIN       (ALIGN_MIN)
    ) sequencer (
        .clk            (clk_div),
        .rst_n          (rst_div_n),
        .start          (start),
        .two_tap        (two_tap),
        .scan_enable    (scan_enable),
        .timeout_scale  (timeout_scale),
        .data_level     (data_level),
        .skip_spacing   (skip_spacing),
        .dlev_init      (dlev_init),
        .dly_init       (dly_init),
        .spacing_list   (spacing_list),
        .spacing_count  (spacing_count),
        .eye_addr       (eye_addr),
        .scan_position  (scan_position),
        .scan_threshold (scan_threshold),
        .meas_start     (meas_start),
        .meas_cycles    (meas_cycles),
        .meas_keep      (meas_keep),
        .meas_quick     (meas_quick),
        .meas_filter    (meas_filter),
        .meas_find_lag  (meas_find_lag),
        .meas_stop_on   (meas_stop_on),
        .meas_lag       (meas_lag),
        .lock_slip      (lock_slip),
        .lock_take      (lock_take),
        .meas_done      (meas_done),
        .ones0          (ones0),
        .ones1          (ones1),
        .errs0          (errs0),
        .errs1          (errs1),
        .lock_agree     (lock_agree),
        .mon_ones       (mon_ones),
        .n1             (n1),
        .n0             (n0),
        .err1           (err1),
        .err0           (err0),
        .wagree         (wagree),
        .best_agree     (best_agree),
        .best_lag       (best_lag),
        .corr           (corr),
        .w0             (w0),
        .w1             (w1),
        .w2             (w2),
        .w3             (w3),
        .tap_en         (tap_en),
        .dly            (dly),
        .sofs           (sofs),
        .cal            (cal),
        .ofs0           (ofs0),
        .ofs1           (ofs1),
        .thr            (thr),
        .ph             (ph),
        .fine           (fine),
        .mon_edge       (mon_edge),
        .state          (state),
        .busy           (busy),
        .done           (done),
        .fail           (fail),
        .cause          (cause),
        .detail         (detail),
        .checker_enable (checker_enable),
        .dlev_now       (dlev_now),
        .zero_code      (zero_code),
        .data_pos       (data_pos),
        .centre_pos     (centre_pos),
        .eye_centre     (eye_centre),
        .eye_open_v     (eye_open_v),
        .eye_open_h     (eye_open_h),
        .eye_data_upper (eye_data_upper),
        .eye_data_lower (eye_data_lower),
        .scan_errors    (scan_errors),
        .train_iter     (train_iter),
        .lag_now        (lag_now),
        .spacing_result (spacing_result),
        .fine_match     (fine_match)
    );

    // ------------------------------------------------------------------------
    // PRBS7 checker
    // ------------------------------------------------------------------------
    logic [31:0] bits;
    logic [31:0] errors;

    hl_prbs_checker prbs_checker (
        .clk    (clk_div),
        .rst_n  (rst_div_n),
        .enable (checker_enable),
        .word   (word),
        .fresh  (word_fresh),
        .bits   (bits),
        .errors (errors)
    );

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    hl_regs regs (
        .clk            (clk_div),
        .rst_n          (rst_div_n),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_write      (reg_write),
        .reg_rdata      (reg_rdata),
        .start          (start),
        .two_tap        (two_tap),
        .scan_enable    (scan_enable),
        .timeout_scale  (timeout_scale),
        .data_level     (data_level),
        .skip_spacing   (skip_spacing),
        .dlev_init      (dlev_init),
        .dly_init       (dly_init),
        .spacing_list   (spacing_list),
        .spacing_count  (spacing_count),
        .eye_addr       (eye_addr),
        .scan_position  (scan_position),
        .scan_threshold (scan_threshold),
        .state          (state),
        .busy           (busy),
        .done           (done),
        .fail           (fail),
        .cause          (cause),
        .detail         (detail),
        .dlev_now       (dlev_now),
        .w0             (w0),
        .w1             (w1),
        .w2             (w2),
        .w3             (w3),
        .tap_en         (tap_en),
        .dly            (dly),
        .sofs           (sofs),
        .ofs0           (ofs0),
        .ofs1           (ofs1),
        .thr            (thr),
        .zero_code      (zero_code),
        .ph             (ph),
        .fine           (fine),
        .mon_edge       (mon_edge),
        .data_pos       (data_pos),
        .centre_pos     (centre_pos),
        .bits           (bits),
        .errors         (errors),
        .eye_centre     (eye_centre),
        .eye_open_v     (eye_open_v),
        .eye_open_h     (eye_open_h),
        .eye_data_upper (eye_data_upper),
        .eye_data_lower (eye_data_lower),
        .scan_errors    (scan_errors),
        .train_iter     (train_iter),
        .lag_now        (lag_now),
        .spacing_result (spacing_result),
        .fine_match     (fine_match)
    );

endmodule

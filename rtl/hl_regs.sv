// ============================================================================
// hl_regs.sv  host register block
// ============================================================================

module hl_regs (
    input  logic          clk,
    input  logic          rst_n,

    // Host bus
    input  logic [5:0]    reg_addr,
    // Bit 14 is reserved in every writable register
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0]   reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic          reg_write,
    output logic [15:0]   reg_rdata,

    // Control
    output logic          start,
    output logic          two_tap,
    output logic          scan_enable,
    output logic [3:0]    timeout_scale,
    output logic [5:0]    data_level,
    output logic          skip_spacing,
    output logic [5:0]    dlev_init,
    output logic [5:0]    dly_init,
    output logic [5:0][5:0] spacing_list,
    output logic [2:0]    spacing_count,
    output logic [4:0]    eye_addr,
    output logic [4:0]    scan_position,
    output logic [5:0]    scan_threshold,

    // Status
    input  logic [4:0]    state,
    input  logic          busy,
    input  logic          done,
    input  logic          fail,
    input  logic [3:0]    cause,
    input  logic [3:0]    detail,
    input  logic [5:0]    dlev_now,
    input  logic [4:0]    w0,
    input  logic [4:0]    w1,
    input  logic [4:0]    w2,
    input  logic [4:0]    w3,
    input  logic [3:0]    tap_en,
    input  logic [5:0]    dly,
    input  logic [5:0]    sofs,
    input  logic [5:0]    ofs0,
    input  logic [5:0]    ofs1,
    input  logic [5:0]    thr,
    input  logic [5:0]    zero_code,
    input  logic [2:0]    ph,
    input  logic [3:0]    fine,
    input  logic          mon_edge,
    input  logic [4:0]    data_pos,
    input  logic [4:0]    centre_pos,
    input  logic [31:0]   bits,
    input  logic [31:0]   errors,
    input  logic [7:0]    eye_centre,
    input  logic [7:0]    eye_open_v,
    input  logic [7:0]    eye_open_h,
    input  logic [5:0]    eye_data_upper,
    input  logic [5:0]    eye_data_lower,
    input  logic [15:0]   scan_errors,
    input  logic [15:0]   train_iter,
    input  logic [4:0]    lag_now,
    input  logic [5:0][15:0] spacing_result,
    input  logic [7:0][3:0]  fine_match
);

    // ------------------------------------------------------------------------
    // Addresses
    // ------------------------------------------------------------------------
    localparam logic [5:0] A_CTRL          = 6'h00;
    localparam logic [5:0] A_STATUS        = 6'h01;
    localparam logic [5:0] A_DLEV          = 6'h02;
    localparam logic [5:0] A_DLY_INIT      = 6'h03;
    localparam logic [5:0] A_W0            = 6'h04;
    localparam logic [5:0] A_W1            = 6'h05;
    localparam logic [5:0] A_W2            = 6'h06;
    localparam logic [5:0] A_W3            = 6'h07;
    localparam logic [5:0] A_DLY           = 6'h08;
    localparam logic [5:0] A_TAP_EN        = 6'h09;
    localparam logic [5:0] A_SOFS          = 6'h0a;
    localparam logic [5:0] A_OFS0          = 6'h0b;
    localparam logic [5:0] A_OFS1          = 6'h0c;
    localparam logic [5:0] A_THR           = 6'h0d;
    localparam logic [5:0] A_MON           = 6'h0e;
    localparam logic [5:0] A_DATA_POS      = 6'h0f;
    localparam logic [5:0] A_BITS_LO       = 6'h10;
    localparam logic [5:0] A_BITS_HI       = 6'h11;
    localparam logic [5:0] A_ERRS_LO       = 6'h12;
    localparam logic [5:0] A_ERRS_HI       = 6'h13;
    localparam logic [5:0] A_EYE_CENTRE    = 6'h14;
    localparam logic [5:0] A_EYE_OPEN      = 6'h15;
    localparam logic [5:0] A_EYE_ADDR      = 6'h16;
    localparam logic [5:0] A_EYE_DATA      = 6'h17;
    localparam logic [5:0] A_SCAN_PT       = 6'h18;
    localparam logic [5:0] A_SCAN_ERR      = 6'h19;
    localparam logic [5:0] A_TRAIN_ITER    = 6'h1a;
    localparam logic [5:0] A_PM_ALIGN      = 6'h1b;
    localparam logic [5:0] A_SPACING_A     = 6'h1c;
    localparam logic [5:0] A_SPACING_B     = 6'h1d;
    localparam logic [5:0] A_SPACING_C     = 6'h1e;
    localparam logic [5:0] A_SPACING_COUNT = 6'h1f;
    localparam logic [5:0] A_FINE_LO       = 6'h26;
    localparam logic [5:0] A_FINE_HI       = 6'h27;

    // ------------------------------------------------------------------------
    // Writable registers
    // ------------------------------------------------------------------------
    logic [15:0] bits_held;
    logic [31:0] errors_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start          <= 1'b0;
            two_tap        <= 1'b0;
            scan_enable    <= 1'b0;
            timeout_scale  <= 4'd0;
            data_level     <= 6'd6;
            skip_spacing   <= 1'b0;
            dlev_init      <= 6'd4;
            dly_init       <= 6'd16;
            spacing_list   <= {6'd0, 6'd63, 6'd54, 6'd38, 6'd22, 6'd6};
            spacing_count  <= 3'd5;
            eye_addr       <= 5'd0;
            scan_position  <= 5'd0;
            scan_threshold <= 6'd0;
        end else begin
            start <= 1'b0;
            if (reg_write) begin
                case (reg_addr)
                    A_CTRL: begin
                        start         <= reg_wdata[0];
                        two_tap       <= reg_wdata[1];
                        scan_enable   <= reg_wdata[2];
                        timeout_scale <= reg_wdata[7:4];
                        data_level    <= reg_wdata[13:8];
                        skip_spacing  <= reg_wdata[15];
                    end
                    A_DLEV:          dlev_init <= reg_wdata[5:0];
                    A_DLY_INIT:      dly_init  <= reg_wdata[5:0];
                    A_EYE_ADDR:      eye_addr  <= reg_wdata[4:0];
                    A_SCAN_PT: begin
                        scan_position  <= reg_wdata[4:0];
                        scan_threshold <= reg_wdata[13:8];
                    end
                    A_SPACING_A: begin
                        spacing_list[0] <= reg_wdata[5:0];
                        spacing_list[1] <= reg_wdata[13:8];
                    end
                    A_SPACING_B: begin
                        spacing_list[2] <= reg_wdata[5:0];
                        spacing_list[3] <= reg_wdata[13:8];
                    end
                    A_SPACING_C: begin
                        spacing_list[4] <= reg_wdata[5:0];
                        spacing_list[5] <= reg_wdata[13:8];
                    end
                    A_SPACING_COUNT: spacing_count <= reg_wdata[2:0];
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Read port
    // ------------------------------------------------------------------------
    // Presenting BITS_LO holds both counters, so that the four halves read
    // after it belong to one instant.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata   <= 16'd0;
            bits_held   <= 16'd0;
            errors_held <= 32'd0;
        end else begin
            if (reg_addr == A_BITS_LO) begin
                bits_held   <= bits[31:16];
                errors_held <= errors;
            end

            case (reg_addr)
                A_CTRL:          reg_rdata <= {skip_spacing, 1'b0, data_level, timeout_scale,
                                               1'b0, scan_enable, two_tap, 1'b0};
                A_STATUS:        reg_rdata <= {detail, cause, fail, done, busy, state};
                A_DLEV:          reg_rdata <= {10'd0, dlev_now};
                A_DLY_INIT:      reg_rdata <= {10'd0, dly_init};
                A_W0:            reg_rdata <= {11'd0, w0};
                A_W1:            reg_rdata <= {11'd0, w1};
                A_W2:            reg_rdata <= {11'd0, w2};
                A_W3:            reg_rdata <= {11'd0, w3};
                A_DLY:           reg_rdata <= {10'd0, dly};
                A_TAP_EN:        reg_rdata <= {12'd0, tap_en};
                A_SOFS:          reg_rdata <= {10'd0, sofs};
                A_OFS0:          reg_rdata <= {10'd0, ofs0};
                A_OFS1:          reg_rdata <= {10'd0, ofs1};
                A_THR:           reg_rdata <= {2'd0, zero_code, 2'd0, thr};
                A_MON:           reg_rdata <= {7'd0, mon_edge, fine, 1'b0, ph};
                A_DATA_POS:      reg_rdata <= {3'd0, centre_pos, 3'd0, data_pos};
                A_BITS_LO:       reg_rdata <= bits[15:0];
                A_BITS_HI:       reg_rdata <= bits_held;
                A_ERRS_LO:       reg_rdata <= errors_held[15:0];
                A_ERRS_HI:       reg_rdata <= errors_held[31:16];
                A_EYE_CENTRE:    reg_rdata <= {8'd0, eye_centre};
                A_EYE_OPEN:      reg_rdata <= {eye_open_h, eye_open_v};
                A_EYE_ADDR:      reg_rdata <= {11'd0, eye_addr};
                A_EYE_DATA:      reg_rdata <= {2'd0, eye_data_lower, 2'd0, eye_data_upper};
                A_SCAN_PT:       reg_rdata <= {2'd0, scan_threshold, 3'd0, scan_position};
                A_SCAN_ERR:      reg_rdata <= scan_errors;
                A_TRAIN_ITER:    reg_rdata <= train_iter;
                A_PM_ALIGN:      reg_rdata <= {7'd0, mon_edge, 3'd0, lag_now};
                A_SPACING_A:     reg_rdata <= {2'd0, spacing_list[1], 2'd0, spacing_list[0]};
                A_SPACING_B:     reg_rdata <= {2'd0, spacing_list[3], 2'd0, spacing_list[2]};
                A_SPACING_C:     reg_rdata <= {2'd0, spacing_list[5], 2'd0, spacing_list[4]};
                A_SPACING_COUNT: reg_rdata <= {13'd0, spacing_count};
                6'h20:           reg_rdata <= spacing_result[0];
                6'h21:           reg_rdata <= spacing_result[1];
                6'h22:           reg_rdata <= spacing_result[2];
                6'h23:           reg_rdata <= spacing_result[3];
                6'h24:           reg_rdata <= spacing_result[4];
                6'h25:           reg_rdata <= spacing_result[5];
                A_FINE_LO:       reg_rdata <= {fine_match[3], fine_match[2], fine_match[1], fine_match[0]};
                A_FINE_HI:       reg_rdata <= {fine_match[7], fine_match[6], fine_match[5], fine_match[4]};
                default:         reg_rdata <= 16'd0;
            endcase
        end
    end

endmodule

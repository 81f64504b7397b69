// ==============================================================================
// menip_logic.sv        Menip logic top: coding, training, registers
// ==============================================================================

module menip_logic (
    // core clock and reset
    input  logic        clk,
    input  logic        rst_n,
    input  logic        auto_train,

    // APB slave
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // training status
    output logic        train_ready,
    output logic        train_fail,

    // transmit
    input  logic [95:0] tx_payload,
    input  logic        tx_clk200,
    output logic [63:0] tx_word,
    output logic [7:0]  tx_mid,
    output logic [5:0]  zp,
    output logic [5:0]  zn,
    output logic [5:0]  rzn,

    // impedance calibration
    output logic [5:0]  zq_zp,
    output logic [5:0]  zq_zn,
    output logic        zq_select,
    output logic        zq_clock,
    input  logic        zq_vote,

    // receive, forwarded clock domain
    input  logic        rx_clk200,
    input  logic        rx_clk100,
    input  logic [31:0] rx_high,
    input  logic [31:0] rx_low,
    output logic [111:0] th,
    output logic [111:0] tl,
    output logic [6:0]  dl,
    output logic [3:0]  dc,
    output logic [95:0] rx_payload,
    output logic        rx_valid
);

    import menip_pkg::*;

    // --------------------------------------------------------------------------
    // Register addresses
    // --------------------------------------------------------------------------

    localparam logic [7:0] ADDR_CONTROL           = 8'h00;
    localparam logic [7:0] ADDR_STATUS            = 8'h04;
    localparam logic [7:0] ADDR_PATTERN           = 8'h08;
    localparam logic [7:0] ADDR_TIMEOUT_IMPEDANCE = 8'h10;
    localparam logic [7:0] ADDR_TIMEOUT_TRIM      = 8'h14;
    localparam logic [7:0] ADDR_TIMEOUT_ALIGN     = 8'h18;
    localparam logic [7:0] ADDR_TIMEOUT_TIMING    = 8'h1c;
    localparam logic [7:0] ADDR_TIMEOUT_PRBS      = 8'h20;
    localparam logic [7:0] ADDR_ZQ_CONFIG         = 8'h24;
    localparam logic [7:0] ADDR_RX_CONFIG         = 8'h28;
    localparam logic [7:0] ADDR_TIMING_CONFIG     = 8'h2c;
    localparam logic [7:0] ADDR_PRBS_CONFIG       = 8'h30;
    localparam logic [7:0] ADDR_ZP                = 8'h40;
    localparam logic [7:0] ADDR_ZN                = 8'h44;
    localparam logic [7:0] ADDR_RZN               = 8'h48;
    localparam logic [7:0] ADDR_DC                = 8'h4c;
    localparam logic [7:0] ADDR_DL                = 8'h50;
    localparam logic [7:0] ADDR_TRIM_H            = 8'h60;
    localparam logic [7:0] ADDR_TRIM_L            = 8'h70;
    localparam logic [7:0] ADDR_TRIM_FAIL         = 8'h80;
    localparam logic [7:0] ADDR_ALIGN_STATUS      = 8'h84;
    localparam logic [7:0] ADDR_WINDOW_EVEN       = 8'h88;
    localparam logic [7:0] ADDR_WINDOW_ODD        = 8'h8c;
    localparam logic [7:0] ADDR_PRBS_ERRORS       = 8'h90;
    localparam logic [7:0] ADDR_PRBS_STATUS       = 8'h94;

    // --------------------------------------------------------------------------
    // Core reset
    // --------------------------------------------------------------------------

    logic core_rst_n;

    menip_reset_sync core_reset (.clk(clk), .rst_n(rst_n), .rst_sync_n(core_rst_n));

    // --------------------------------------------------------------------------
    // APB writes
    // --------------------------------------------------------------------------

    logic        write;
    logic [7:0]  write_address;
    logic [31:0] write_data;
    logic        trim_select_h, trim_select_l, prbs_monitor;
    logic [2:0]  pattern_select;
    logic [15:0] timeout_impedance, timeout_trim, timeout_align, timeout_timing, timeout_prbs;
    logic [3:0]  zq_votes;
    logic [7:0]  zq_settle;
    logic [4:0]  trim_words, align_words, count_words;
    logic [3:0]  discard_words;
    logic [7:0]  duty_ratio;
    logic [5:0]  half_ui;
    logic [3:0]  min_width;
    logic [7:0]  error_limit;
    logic [3:0]  scan_align_words;
    logic [15:0] prbs_time, prbs_limit;

    assign pready  = 1'b1;
    assign pslverr = 1'b0;

    // A write takes effect on the cycle after its access phase, which keeps
    // the port inputs off the sequencer's paths. A read cannot follow sooner.
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            write         <= 1'b0;
            write_address <= '0;
            write_data    <= '0;
        end else begin
            write <= psel && penable && pwrite;
            if (psel && penable && pwrite) begin
                write_address <= paddr;
                write_data    <= pwdata;
            end
        end
    end

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            trim_select_h     <= 1'b1;
            trim_select_l     <= 1'b1;
            prbs_monitor      <= 1'b0;
            pattern_select    <= PATTERN_SCHEDULE;
            timeout_impedance <= 16'd600;
            timeout_trim      <= 16'd800;
            timeout_align     <= 16'd200;
            timeout_timing    <= 16'd5000;
            timeout_prbs      <= 16'd1200;
            zq_votes          <= 4'd5;
            zq_settle         <= 8'd8;
            trim_words        <= 5'd8;
            align_words       <= 5'd8;
            count_words       <= 5'd8;
            discard_words     <= 4'd4;
            duty_ratio        <= 8'h16;
            half_ui           <= 6'd26;
            min_width         <= 4'd4;
            error_limit       <= 8'd0;
            scan_align_words  <= 4'd4;
            prbs_time         <= 16'd1000;
            prbs_limit        <= 16'd0;
        end else if (write) begin
            case (write_address)
                ADDR_CONTROL: begin
                    trim_select_h <= write_data[8];
                    trim_select_l <= write_data[9];
                    prbs_monitor  <= write_data[17];
                end
                ADDR_PATTERN:           pattern_select    <= write_data[2:0];
                ADDR_TIMEOUT_IMPEDANCE: timeout_impedance <= write_data[15:0];
                ADDR_TIMEOUT_TRIM:      timeout_trim      <= write_data[15:0];
                ADDR_TIMEOUT_ALIGN:     timeout_align     <= write_data[15:0];
                ADDR_TIMEOUT_TIMING:    timeout_timing    <= write_data[15:0];
                ADDR_TIMEOUT_PRBS:      timeout_prbs      <= write_data[15:0];
                ADDR_ZQ_CONFIG: begin
                    zq_votes  <= write_data[3:0];
                    zq_settle <= write_data[15:8];
                end
                ADDR_RX_CONFIG: begin
                    trim_words    <= write_data[4:0];
                    align_words   <= write_data[12:8];
                    count_words   <= write_data[20:16];
                    discard_words <= write_data[27:24];
                end
                ADDR_TIMING_CONFIG: begin
                    duty_ratio       <= write_data[7:0];
                    min_width        <= write_data[11:8];
                    half_ui          <= {write_data[25:24], write_data[15:12]};
                    error_limit      <= write_data[23:16];
                    scan_align_words <= write_data[31:28];
                end
                ADDR_PRBS_CONFIG: begin
                    prbs_time  <= write_data[15:0];
                    prbs_limit <= write_data[31:16];
                end
                default: ;
            endcase
        end
    end

    // --------------------------------------------------------------------------
    // Training
    // --------------------------------------------------------------------------

    logic [5:0]  start;
    logic        stop, clear_errors;
    logic [3:0]  write_trim_h, write_trim_l;
    logic [2:0]  step, failed, pattern;
    logic        busy, schedule_on, moving;
    logic [5:1]  done;
    logic [3:0]  cause;
    logic [31:0] trim_fail;
    logic [6:0]  dl_now;
    logic [3:0]  dc_now;
    logic        align_ok, found_even, found_odd, prbs_locked;
    logic [3:0]  align_rotation;
    logic [4:0]  align_count;
    logic [15:0] window_even, window_odd;
    logic [31:0] prbs_errors;

    logic        op_toggle, op_step, done_toggle;
    logic [1:0]  op_code;
    logic [6:0]  op_dl;
    logic [3:0]  op_dc, op_discard;
    logic [4:0]  op_words, op_align_words;
    logic [15:0] vote_high, vote_low, errors_even, errors_odd, best_errors_even, best_errors_odd;
    logic        rx_aligned;
    logic [3:0]  rx_rotation;
    logic [4:0]  rx_align_votes;
    logic        prbs_restart_toggle, prbs_clear_toggle, prbs_check;
    logic        mirror_toggle, mirror_ack_toggle, mirror_locked, mirror_restart;
    logic [31:0] mirror_errors;
    logic [6:0]  mirror_dl;
    logic [3:0]  mirror_dc;

    assign start        = (write && write_address == ADDR_CONTROL) ? write_data[5:0] : 6'd0;
    assign stop         = write && write_address == ADDR_CONTROL && write_data[7];
    assign clear_errors = write && write_address == ADDR_CONTROL && write_data[16];

    for (genvar p = 0; p < 4; p++) begin : g_trim_write
        assign write_trim_h[p] = write && write_address == ADDR_TRIM_H + 8'(4*p);
        assign write_trim_l[p] = write && write_address == ADDR_TRIM_L + 8'(4*p);
    end

    assign train_ready = &done;
    assign train_fail  = (failed != STEP_NONE);

    menip_train train (
        .clk                 (clk),
        .rst_n               (core_rst_n),
        .auto_train          (auto_train),
        .start               (start),
        .stop                (stop),
        .trim_select_h       (trim_select_h),
        .trim_select_l       (trim_select_l),
        .clear_errors        (clear_errors),
        .prbs_monitor        (prbs_monitor),
        .pattern_select      (pattern_select),
        .timeout_impedance   (timeout_impedance),
        .timeout_trim        (timeout_trim),
        .timeout_align       (timeout_align),
        .timeout_timing      (timeout_timing),
        .timeout_prbs        (timeout_prbs),
        .zq_votes            (zq_votes),
        .zq_settle           (zq_settle),
        .trim_words          (trim_words),
        .align_words         (align_words),
        .count_words         (count_words),
        .discard_words       (discard_words),
        .duty_ratio          (duty_ratio),
        .half_ui             (half_ui),
        .min_width           (min_width),
        .error_limit         (error_limit),
        .scan_align_words    (scan_align_words),
        .prbs_time           (prbs_time),
        .prbs_limit          (prbs_limit),
        .write_zp            (write && write_address == ADDR_ZP),
        .write_zn            (write && write_address == ADDR_ZN),
        .write_rzn           (write && write_address == ADDR_RZN),
        .write_dl            (write && write_address == ADDR_DL),
        .write_dc            (write && write_address == ADDR_DC),
        .write_trim_h        (write_trim_h),
        .write_trim_l        (write_trim_l),
        .write_data          (write_data),
        .step                (step),
        .busy                (busy),
        .schedule_on         (schedule_on),
        .done                (done),
        .failed              (failed),
        .cause               (cause),
        .pattern             (pattern),
        .trim_fail           (trim_fail),
        .moving              (moving),
        .dl_now              (dl_now),
        .dc_now              (dc_now),
        .align_ok            (align_ok),
        .align_rotation      (align_rotation),
        .align_count         (align_count),
        .window_even         (window_even),
        .window_odd          (window_odd),
        .found_even          (found_even),
        .found_odd           (found_odd),
        .prbs_errors         (prbs_errors),
        .prbs_locked         (prbs_locked),
        .zp                  (zp),
        .zn                  (zn),
        .rzn                 (rzn),
        .th                  (th),
        .tl                  (tl),
        .zq_zp               (zq_zp),
        .zq_zn               (zq_zn),
        .zq_select           (zq_select),
        .zq_clock            (zq_clock),
        .zq_vote             (zq_vote),
        .op_toggle           (op_toggle),
        .op_code             (op_code),
        .op_step             (op_step),
        .op_dl               (op_dl),
        .op_dc               (op_dc),
        .op_words            (op_words),
        .op_align_words      (op_align_words),
        .op_discard          (op_discard),
        .rx_done_toggle      (done_toggle),
        .rx_vote_high        (vote_high),
        .rx_vote_low         (vote_low),
        .rx_aligned          (rx_aligned),
        .rx_rotation         (rx_rotation),
        .rx_align_votes      (rx_align_votes),
        .rx_errors_even      (errors_even),
        .rx_errors_odd       (errors_odd),
        .rx_best_errors_even (best_errors_even),
        .rx_best_errors_odd  (best_errors_odd),
        .prbs_restart_toggle (prbs_restart_toggle),
        .prbs_clear_toggle   (prbs_clear_toggle),
        .prbs_check          (prbs_check),
        .rx_mirror_toggle    (mirror_toggle),
        .mirror_ack_toggle   (mirror_ack_toggle),
        .rx_mirror_errors    (mirror_errors),
        .rx_mirror_locked    (mirror_locked),
        .rx_mirror_restart   (mirror_restart),
        .rx_mirror_dl        (mirror_dl),
        .rx_mirror_dc        (mirror_dc)
    );

    // --------------------------------------------------------------------------
    // Transmit and receive
    // --------------------------------------------------------------------------

    menip_tx tx (
        .clk       (clk),
        .rst_n     (core_rst_n),
        .pattern   (pattern),
        .payload   (tx_payload),
        .tx_clk200 (tx_clk200),
        .tx_word   (tx_word),
        .tx_mid    (tx_mid)
    );

    menip_rx rx (
        .rst_n               (rst_n),
        .rx_clk200           (rx_clk200),
        .rx_clk100           (rx_clk100),
        .rx_high             (rx_high),
        .rx_low              (rx_low),
        .op_toggle           (op_toggle),
        .op_code             (op_code),
        .op_step             (op_step),
        .op_dl               (op_dl),
        .op_dc               (op_dc),
        .op_words            (op_words),
        .op_align_words      (op_align_words),
        .op_discard          (op_discard),
        .done_toggle         (done_toggle),
        .vote_high           (vote_high),
        .vote_low            (vote_low),
        .aligned             (rx_aligned),
        .rotation            (rx_rotation),
        .align_votes         (rx_align_votes),
        .errors_even         (errors_even),
        .errors_odd          (errors_odd),
        .best_errors_even    (best_errors_even),
        .best_errors_odd     (best_errors_odd),
        .prbs_restart_toggle (prbs_restart_toggle),
        .prbs_clear_toggle   (prbs_clear_toggle),
        .prbs_check          (prbs_check),
        .mirror_toggle       (mirror_toggle),
        .mirror_ack_toggle   (mirror_ack_toggle),
        .mirror_errors       (mirror_errors),
        .mirror_locked       (mirror_locked),
        .mirror_restart      (mirror_restart),
        .mirror_dl           (mirror_dl),
        .mirror_dc           (mirror_dc),
        .dl                  (dl),
        .dc                  (dc),
        .rx_payload          (rx_payload),
        .rx_valid            (rx_valid)
    );

    // --------------------------------------------------------------------------
    // APB reads
    // --------------------------------------------------------------------------

    function automatic logic [31:0] trim_word(input logic [111:0] codes, input int pair);
        logic [31:0] word;
        word = '0;
        for (int k = 0; k < 4; k++)
            word[8*k +: 7] = codes[28*pair + 7*k +: 7];
        return word;
    endfunction

    // HALF_UI fills the two free fields of TIMING_CONFIG, so the library sets
    // it in the same write as DUTY_RATIO
    logic [31:0] timing_config;

    assign timing_config = {scan_align_words, 2'd0, half_ui[5:4], error_limit, half_ui[3:0], min_width,
                            duty_ratio};

    always_comb begin
        prdata = '0;
        case (paddr)
            ADDR_CONTROL:           prdata = {14'd0, prbs_monitor, 7'd0, trim_select_l, trim_select_h, 8'd0};
            ADDR_STATUS:            prdata = {8'd0, cause, 1'b0, failed, 3'd0, done, 2'd0,
                                              schedule_on, &done, busy, step};
            ADDR_PATTERN:           prdata = {21'd0, pattern, 5'd0, pattern_select};
            ADDR_TIMEOUT_IMPEDANCE: prdata = {16'd0, timeout_impedance};
            ADDR_TIMEOUT_TRIM:      prdata = {16'd0, timeout_trim};
            ADDR_TIMEOUT_ALIGN:     prdata = {16'd0, timeout_align};
            ADDR_TIMEOUT_TIMING:    prdata = {16'd0, timeout_timing};
            ADDR_TIMEOUT_PRBS:      prdata = {16'd0, timeout_prbs};
            ADDR_ZQ_CONFIG:         prdata = {16'd0, zq_settle, 4'd0, zq_votes};
            ADDR_RX_CONFIG:         prdata = {4'd0, discard_words, 3'd0, count_words, 3'd0,
                                              align_words, 3'd0, trim_words};
            ADDR_TIMING_CONFIG:     prdata = timing_config;
            ADDR_PRBS_CONFIG:       prdata = {prbs_limit, prbs_time};
            ADDR_ZP:                prdata = {26'd0, zp};
            ADDR_ZN:                prdata = {26'd0, zn};
            ADDR_RZN:               prdata = {26'd0, rzn};
            ADDR_DC:                prdata = {moving, 27'd0, dc_now};
            ADDR_DL:                prdata = {moving, 24'd0, dl_now};
            ADDR_TRIM_FAIL:         prdata = trim_fail;
            ADDR_ALIGN_STATUS:      prdata = {11'd0, align_count, 7'd0, align_ok, 4'd0, align_rotation};
            ADDR_WINDOW_EVEN:       prdata = {15'd0, found_even, window_even};
            ADDR_WINDOW_ODD:        prdata = {15'd0, found_odd, window_odd};
            ADDR_PRBS_ERRORS:       prdata = prbs_errors;
            ADDR_PRBS_STATUS:       prdata = {31'd0, prbs_locked};
            default: begin
                for (int p = 0; p < 4; p++) begin
                    if (paddr == ADDR_TRIM_H + 8'(4*p)) prdata = trim_word(th, p);
                    if (paddr == ADDR_TRIM_L + 8'(4*p)) prdata = trim_word(tl, p);
                end
            end
        endcase
    end

endmodule

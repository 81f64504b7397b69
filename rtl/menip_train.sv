// ==============================================================================
// menip_train.sv        Training sequencer, schedule and code registers
// ==============================================================================

module menip_train
    import menip_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        auto_train,

    // commands and settings
    input  logic [5:0]  start,
    input  logic        stop,
    input  logic        trim_select_h,
    input  logic        trim_select_l,
    input  logic        clear_errors,
    input  logic        prbs_monitor,
    input  logic [2:0]  pattern_select,
    input  logic [15:0] timeout_impedance,
    input  logic [15:0] timeout_trim,
    input  logic [15:0] timeout_align,
    input  logic [15:0] timeout_timing,
    input  logic [15:0] timeout_prbs,
    input  logic [3:0]  zq_votes,
    input  logic [7:0]  zq_settle,
    input  logic [4:0]  trim_words,
    input  logic [4:0]  align_words,
    input  logic [4:0]  count_words,
    input  logic [3:0]  discard_words,
    input  logic [7:0]  duty_ratio,
    input  logic [5:0]  half_ui,
    input  logic [3:0]  min_width,
    input  logic [7:0]  error_limit,
    input  logic [3:0]  scan_align_words,
    input  logic [15:0] prbs_time,
    input  logic [15:0] prbs_limit,

    // code writes
    input  logic        write_zp,
    input  logic        write_zn,
    input  logic        write_rzn,
    input  logic        write_dl,
    input  logic        write_dc,
    input  logic [3:0]  write_trim_h,
    input  logic [3:0]  write_trim_l,
    input  logic [31:0] write_data,

    // status and results
    output logic [2:0]  step,
    output logic        busy,
    output logic        schedule_on,
    output logic [5:1]  done,
    output logic [2:0]  failed,
    output logic [3:0]  cause,
    output logic [2:0]  pattern,
    output logic [31:0] trim_fail,
    output logic        moving,
    output logic [6:0]  dl_now,
    output logic [3:0]  dc_now,
    output logic        align_ok,
    output logic [3:0]  align_rotation,
    output logic [4:0]  align_count,
    output logic [15:0] window_even,
    output logic [15:0] window_odd,
    output logic        found_even,
    output logic        found_odd,
    output logic [31:0] prbs_errors,
    output logic        prbs_locked,

    // codes
    output logic [5:0]  zp,
    output logic [5:0]  zn,
    output logic [5:0]  rzn,
    output logic [111:0] th,
    output logic [111:0] tl,

    // impedance calibration
    output logic [5:0]  zq_zp,
    output logic [5:0]  zq_zn,
    output logic        zq_select,
    output logic        zq_clock,
    input  logic        zq_vote,

    // receive domain
    output logic        op_toggle,
    output logic [1:0]  op_code,
    output logic        op_step,
    output logic [6:0]  op_dl,
    output logic [3:0]  op_dc,
    output logic [4:0]  op_words,
    output logic [4:0]  op_align_words,
    output logic [3:0]  op_discard,
    input  logic        rx_done_toggle,
    input  logic [15:0] rx_vote_high,
    input  logic [15:0] rx_vote_low,
    input  logic        rx_aligned,
    input  logic [3:0]  rx_rotation,
    input  logic [4:0]  rx_align_votes,
    input  logic [15:0] rx_errors_even,
    input  logic [15:0] rx_errors_odd,
    input  logic [15:0] rx_best_errors_even,
    input  logic [15:0] rx_best_errors_odd,
    output logic        prbs_restart_toggle,
    output logic        prbs_clear_toggle,
    output logic        prbs_check,
    input  logic        rx_mirror_toggle,
    output logic        mirror_ack_toggle,
    input  logic [31:0] rx_mirror_errors,
    input  logic        rx_mirror_locked,
    input  logic        rx_mirror_restart,
    input  logic [6:0]  rx_mirror_dl,
    input  logic [3:0]  rx_mirror_dc
);

    // Rx steps wait this long after their start for the far pattern to arrive
    localparam logic [15:0] GUARD_CYCLES = 16'd16;

    // --------------------------------------------------------------------------
    // Schedule
    // --------------------------------------------------------------------------

    // Timing comes ahead of alignment because the reset delay code can sample
    // where no rotation wins, and the scan realigns at every code anyway.
    typedef enum logic [2:0] {
        SLOT_IDLE, SLOT_IMPEDANCE, SLOT_TRIM_H, SLOT_TRIM_L,
        SLOT_TIMING, SLOT_ALIGN, SLOT_PRBS, SLOT_AFTER
    } slot_t;

    slot_t       slot;
    logic [15:0] slot_timer;
    logic        slot_enter;
    logic        started;
    logic        schedule_start;

    function automatic logic [15:0] slot_length(input slot_t which, input logic [15:0] imp,
                                               input logic [15:0] trim, input logic [15:0] align,
                                               input logic [15:0] timing, input logic [15:0] prbs);
        logic [15:0] length;
        case (which)
            SLOT_IMPEDANCE: length = imp;
            SLOT_TRIM_H:    length = {1'b0, trim[15:1]};
            SLOT_TRIM_L:    length = trim - {1'b0, trim[15:1]};
            SLOT_TIMING:    length = timing;
            SLOT_ALIGN:     length = align;
            SLOT_PRBS:      length = prbs;
            default:        length = 16'd0;
        endcase
        return (length == 16'd0) ? 16'd1 : length;
    endfunction

    assign schedule_start = start[0] || (!started && auto_train);
    assign schedule_on    = (slot != SLOT_IDLE) && (slot != SLOT_AFTER);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started    <= 1'b0;
            slot       <= SLOT_IDLE;
            slot_timer <= '0;
            slot_enter <= 1'b0;
        end else begin
            started    <= 1'b1;
            slot_enter <= 1'b0;
            if (schedule_start) begin
                slot       <= SLOT_IMPEDANCE;
                slot_timer <= slot_length(SLOT_IMPEDANCE, timeout_impedance, timeout_trim,
                                          timeout_align, timeout_timing, timeout_prbs);
                slot_enter <= 1'b1;
            end else if (schedule_on) begin
                if (slot_timer > 16'd1)
                    slot_timer <= slot_timer - 16'd1;
                else begin
                    slot       <= slot_t'(slot + 3'd1);
                    slot_timer <= slot_length(slot_t'(slot + 3'd1), timeout_impedance, timeout_trim,
                                              timeout_align, timeout_timing, timeout_prbs);
                    slot_enter <= 1'b1;
                end
            end
        end
    end

    // The impedance slot sends mid L rather than zero. With seven trim bits
    // code 0 can sit below 0 mV, so the trim's votes at codes 0 and 127 flip
    // on a zero pattern, but never on the opposite mid pattern. A late far
    // die's impedance slot therefore cannot start the H search.
    always_comb begin
        if (pattern_select != PATTERN_SCHEDULE)
            pattern = pattern_select;
        else begin
            case (slot)
                SLOT_IMPEDANCE: pattern = PATTERN_MID_L;
                SLOT_TRIM_H:    pattern = PATTERN_MID_H;
                SLOT_TRIM_L:    pattern = PATTERN_MID_L;
                SLOT_TIMING:    pattern = PATTERN_ALIGN;
                SLOT_ALIGN:     pattern = PATTERN_ALIGN;
                SLOT_PRBS:      pattern = PATTERN_PRBS;
                SLOT_AFTER:     pattern = PATTERN_PAYLOAD;
                default:        pattern = PATTERN_ZERO;
            endcase
        end
    end

    // --------------------------------------------------------------------------
    // Receive operations and status mirror
    // --------------------------------------------------------------------------

    logic issue;
    logic [1:0] issue_code;
    logic issue_step;
    logic [6:0] issue_dl;
    logic [3:0] issue_dc;
    logic launch;
    logic done_sync, done_sync_prev, op_complete;
    logic mirror_sync;

    menip_sync #(.WIDTH(2)) rx_toggle_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     ({rx_done_toggle, rx_mirror_toggle}),
        .q     ({done_sync, mirror_sync})
    );

    assign op_complete = (done_sync != done_sync_prev);

    // Fields are set a cycle ahead of the toggle, so they are settled when
    // the receive domain sees it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            op_toggle      <= 1'b0;
            op_code        <= OP_MOVE;
            op_step        <= 1'b0;
            op_dl          <= 7'd64;
            op_dc          <= 4'd8;
            op_words       <= '0;
            op_align_words <= '0;
            op_discard     <= '0;
            launch         <= 1'b0;
            done_sync_prev <= 1'b0;
        end else begin
            done_sync_prev <= done_sync;
            launch         <= 1'b0;
            if (issue) begin
                op_code        <= issue_code;
                op_step        <= issue_step;
                op_dl          <= issue_dl;
                op_dc          <= issue_dc;
                op_words       <= (issue_code == OP_VOTE) ? trim_words : count_words;
                op_align_words <= (issue_code == OP_MEASURE) ? {1'b0, scan_align_words} : align_words;
                op_discard     <= discard_words;
                launch         <= 1'b1;
            end
            if (launch)
                op_toggle <= ~op_toggle;
        end
    end

    // Mirror words are settled when their toggle has passed the synchroniser
    logic mirror_update;
    logic mirror_restart;

    assign mirror_update = (mirror_sync != mirror_ack_toggle);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mirror_ack_toggle <= 1'b0;
            prbs_errors       <= '0;
            prbs_locked       <= 1'b0;
            mirror_restart    <= 1'b0;
            dl_now            <= 7'd64;
            dc_now            <= 4'd8;
        end else if (mirror_update) begin
            mirror_ack_toggle <= mirror_sync;
            prbs_errors       <= rx_mirror_errors;
            prbs_locked       <= rx_mirror_locked;
            mirror_restart    <= rx_mirror_restart;
            dl_now            <= rx_mirror_dl;
            dc_now            <= rx_mirror_dc;
        end
    end

    // --------------------------------------------------------------------------
    // Impedance engine
    // --------------------------------------------------------------------------

    logic       zq_start, zq_stop, zq_done, zq_fail;
    logic [5:0] zq_up, zq_down;

    menip_zq zq (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (zq_start),
        .stop      (zq_stop),
        .votes     (zq_votes),
        .settle    (zq_settle),
        .done      (zq_done),
        .fail      (zq_fail),
        .code_up   (zq_up),
        .code_down (zq_down),
        .zq_zp     (zq_zp),
        .zq_zn     (zq_zn),
        .zq_select (zq_select),
        .zq_clock  (zq_clock),
        .zq_vote   (zq_vote)
    );

    // --------------------------------------------------------------------------
    // Sequencer
    // --------------------------------------------------------------------------

    typedef enum logic [4:0] {
        S_IDLE, S_GUARD, S_ZQ,
        S_TRIM_SET, S_TRIM_WAIT, S_TRIM_CHECK, S_TRIM_SLOT,
        S_ALIGN,
        S_SCAN_START, S_SCAN_WAIT, S_SCAN_UPDATE, S_SCAN_CHECK, S_SCAN_NEXT, S_GAP,
        S_MULTIPLY, S_CENTRE, S_DUTY,
        S_CHECK_MOVE, S_CHECK_WAIT, S_CHECK, S_CENTRE_WAIT,
        S_PRBS_LOCK, S_PRBS_COUNT, S_PRBS_READ,
        S_MOVE
    } seq_state_t;

    // trim stages: codes 0 and 127, the search, then two codes either side
    typedef enum logic [2:0] {
        TRIM_ZERO, TRIM_FULL, TRIM_SEARCH, TRIM_BELOW, TRIM_ABOVE
    } trim_stage_t;

    seq_state_t    state;
    logic          auto_run;
    logic [15:0]   step_timer;
    logic [15:0]   wait_count;
    logic          trim_low;
    trim_stage_t   trim_stage;
    logic [2:0]    trim_bit;
    logic [6:0]    trim_h [16];
    logic [6:0]    trim_l [16];
    logic [6:0]    trim_result [16];
    logic [15:0]   trim_votes;
    logic [15:0]   trim_first_votes;
    logic [15:0]   trim_flipped;
    logic          trim_partial;
    logic          trim_l_pending;
    logic [6:0]    dl_target;
    logic [3:0]    dc_target;
    logic          move_pending;
    logic [6:0]    scan_code;
    logic [3:0]    scan_dc;
    logic          window_clear, window_update;
    logic          windows_overlap;
    logic [6:0]    even_first, even_last, odd_first, odd_last;
    logic          gap_even, gap_odd, gaps_near, gap_mode, gap_usable;
    logic [6:0]    gap_even_first, gap_even_last, gap_odd_first, gap_odd_last;
    logic [7:0]    gap_sum_even, gap_sum_odd;
    logic [6:0]    gap_centre;
    logic [7:0]    gap_above;
    logic          gap_fits;
    logic [6:0]    centre_code;
    logic [7:0]    beyond_gap;
    logic [6:0]    check_high, check_low;
    logic signed [8:0]  scan_offset;
    logic          attempted;
    logic          scan_seen, scan_restart;
    logic          check_upper;
    logic          clean_even, clean_odd, aligned_clean_even, aligned_clean_odd;
    logic [7:0]    sum_even, sum_odd;
    logic signed [8:0]  centre_offset;
    logic [7:0]         offset_magnitude;
    logic [3:0]         multiply_count;
    logic signed [16:0] multiplicand;
    logic signed [16:0] duty_product;
    logic signed [11:0] duty_delta;
    logic signed [12:0] duty_new;
    logic [2:0]    next_step;
    logic          manual_start;
    logic [5:1]    start_hold;
    logic [5:1]    start_any;
    logic          op_pending;
    logic          auto_go;

    for (genvar i = 0; i < 16; i++) begin : g_trim_out
        assign th[7*i +: 7] = trim_h[i];
        assign tl[7*i +: 7] = trim_l[i];
    end

    assign busy        = (state != S_IDLE && state != S_MOVE) || auto_run;
    assign moving      = move_pending || (state == S_MOVE);
    assign window_even = {1'b0, even_last, 1'b0, even_first};
    assign window_odd  = {1'b0, odd_last, 1'b0, odd_first};

    // windows of the two phase pairs, paired only where they overlap
    menip_window even_window (
        .clk       (clk),
        .rst_n     (rst_n),
        .clear     (window_clear),
        .update    (window_update),
        .clean     (clean_even),
        .code      (scan_code),
        .min_width (min_width),
        .found     (found_even),
        .first     (even_first),
        .last      (even_last),
        .found_gap (gap_even),
        .gap_first (gap_even_first),
        .gap_last  (gap_even_last)
    );

    menip_window odd_window (
        .clk       (clk),
        .rst_n     (rst_n),
        .clear     (window_clear),
        .update    (window_update),
        .clean     (clean_odd),
        .code      (scan_code),
        .min_width (min_width),
        .found     (found_odd),
        .first     (odd_first),
        .last      (odd_last),
        .found_gap (gap_odd),
        .gap_first (gap_odd_first),
        .gap_last  (gap_odd_last)
    );

    // Codes scanned before the first rotation wins may have been counted
    // while the far die was not yet sending the pattern, so the scan starts
    // again from code 0 when that win comes above code 0.
    assign scan_restart    = !scan_seen && rx_aligned && (scan_code != '0);
    assign window_clear    = (state == S_SCAN_START);
    assign window_update   = (state == S_SCAN_UPDATE) && !scan_restart;
    assign windows_overlap = scan_seen && found_even && found_odd &&
                             (even_first <= odd_last) && (odd_first <= even_last);

    // A scan code's realignment fails when one phase pair samples across an
    // edge, so each pair is judged at the best of the last winning rotation
    // and its two neighbours. The checks after the duty move take the
    // winning rotation alone, as the decoder does. The comparisons are
    // registered and used a cycle after the result arrives.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean_even         <= 1'b0;
            clean_odd          <= 1'b0;
            aligned_clean_even <= 1'b0;
            aligned_clean_odd  <= 1'b0;
        end else begin
            clean_even         <= (rx_best_errors_even <= {8'd0, error_limit});
            clean_odd          <= (rx_best_errors_odd <= {8'd0, error_limit});
            aligned_clean_even <= (rx_errors_even <= {8'd0, error_limit});
            aligned_clean_odd  <= (rx_errors_odd <= {8'd0, error_limit});
        end
    end

    // delay and duty from the two window centres
    assign sum_even      = {1'b0, even_first} + {1'b0, even_last};
    assign sum_odd       = {1'b0, odd_first} + {1'b0, odd_last};
    assign centre_offset = $signed({1'b0, sum_odd}) - $signed({1'b0, sum_even});
    assign duty_new      = $signed({9'd0, scan_dc}) + 13'(duty_delta);

    // When the line holds no whole window of both pairs, the delay goes half
    // a UI from the centre of the p0/p2 gap, upwards unless that passes code
    // 127. The gaps of the two pairs must lie within a few codes, or they
    // would belong to different transitions.
    localparam logic [7:0] GAP_SLACK = 8'd4;

    assign gaps_near    = scan_seen && gap_even && gap_odd &&
                          ({1'b0, gap_even_first} <= {1'b0, gap_odd_last} + GAP_SLACK) &&
                          ({1'b0, gap_odd_first} <= {1'b0, gap_even_last} + GAP_SLACK);
    assign gap_sum_even = {1'b0, gap_even_first} + {1'b0, gap_even_last};
    assign gap_sum_odd  = {1'b0, gap_odd_first} + {1'b0, gap_odd_last};
    assign gap_centre   = 7'((gap_sum_even + 8'd1) >> 1);
    assign gap_above    = {1'b0, gap_centre} + {2'b0, half_ui};
    assign gap_fits     = !gap_above[7] || (gap_centre >= {1'b0, half_ui});
    assign scan_offset  = windows_overlap ? centre_offset
                                          : $signed({1'b0, gap_sum_odd}) - $signed({1'b0, gap_sum_even});

    // The checked codes lie two inside each end of the p0/p2 window, or two
    // inside the clean runs on each side of the p0/p2 gap. The scan measured
    // those edges, so the checks do not rest on HALF_UI.
    assign beyond_gap = {1'b0, gap_even_last} + 8'd3;
    assign check_high = !gap_mode ? even_last - 7'd2 : beyond_gap[7] ? 7'd127 : beyond_gap[6:0];
    assign check_low  = !gap_mode ? even_first + 7'd2 :
                        (gap_even_first < 7'd3) ? 7'd0 : gap_even_first - 7'd3;

    // manual step starts, lowest number first; a start written during a
    // manual delay or duty move is held until the move ends
    assign start_any = start[5:1] | start_hold;

    always_comb begin
        next_step = STEP_NONE;
        for (int n = 5; n >= 1; n--)
            if (start_any[n])
                next_step = 3'(n);
    end
    assign manual_start = !auto_run && (state == S_IDLE) && (next_step != STEP_NONE);

    // An operation left over from an aborted step must end before the next
    // is issued, or its completion would be taken for the new one.
    assign op_pending = issue || launch || (op_toggle != done_sync);

    // scheduled step starts
    always_comb begin
        auto_go = 1'b0;
        if ((auto_run || schedule_start) && slot_enter && !stop) begin
            case (slot)
                SLOT_IMPEDANCE: auto_go = 1'b1;
                SLOT_TRIM_H, SLOT_ALIGN, SLOT_TIMING, SLOT_PRBS: auto_go = (state == S_IDLE);
                SLOT_TRIM_L: auto_go = (state == S_TRIM_SLOT);
                default: auto_go = 1'b0;
            endcase
        end
    end

    // the checker counts during the PRBS step, and after it on request
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            prbs_check <= 1'b0;
        else
            prbs_check <= prbs_monitor || state == S_PRBS_LOCK || state == S_PRBS_COUNT ||
                          state == S_PRBS_READ;
    end

    function automatic logic [15:0] at_least_one(input logic [15:0] cycles);
        return (cycles == 16'd0) ? 16'd1 : cycles;
    endfunction

    // the impedance search stops with its step
    assign zq_stop = stop || (state == S_ZQ && step_timer == 16'd1);

    // trial code of one slicer at each trim stage
    function automatic logic [6:0] trial_code(input trim_stage_t stage, input logic [6:0] code,
                                              input logic [6:0] result, input logic [2:0] bit_index);
        case (stage)
            TRIM_ZERO:   return 7'd0;
            TRIM_FULL:   return 7'd127;
            TRIM_SEARCH: return (bit_index == 3'd6) ? 7'd64 : (code | 7'(1 << bit_index));
            TRIM_BELOW:  return (code < 7'd2) ? 7'd0 : code - 7'd2;
            default:     return (result > 7'd124) ? 7'd127 : result + 7'd3;
        endcase
    endfunction

    assign trim_votes = trim_low ? rx_vote_low : rx_vote_high;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state               <= S_IDLE;
            auto_run            <= 1'b0;
            step                <= STEP_NONE;
            done                <= '0;
            failed              <= STEP_NONE;
            cause               <= CAUSE_NONE;
            step_timer          <= '0;
            wait_count          <= '0;
            zp                  <= 6'd32;
            zn                  <= 6'd32;
            rzn                 <= 6'd32;
            zq_start            <= 1'b0;
            trim_low            <= 1'b0;
            trim_stage          <= TRIM_ZERO;
            trim_bit            <= '0;
            trim_first_votes    <= '0;
            trim_flipped        <= '0;
            trim_partial        <= 1'b0;
            trim_l_pending      <= 1'b0;
            trim_fail           <= '0;
            start_hold          <= '0;
            dl_target           <= 7'd64;
            dc_target           <= 4'd8;
            move_pending        <= 1'b0;
            scan_code           <= '0;
            scan_dc             <= 4'd8;
            attempted           <= 1'b0;
            scan_seen           <= 1'b0;
            check_upper         <= 1'b0;
            gap_mode            <= 1'b0;
            gap_usable          <= 1'b0;
            centre_code         <= 7'd64;
            offset_magnitude    <= '0;
            multiplicand        <= '0;
            duty_product        <= '0;
            duty_delta          <= '0;
            multiply_count      <= '0;
            align_ok            <= 1'b0;
            align_rotation      <= '0;
            align_count         <= '0;
            issue               <= 1'b0;
            issue_code          <= OP_MOVE;
            issue_step          <= 1'b0;
            issue_dl            <= 7'd64;
            issue_dc            <= 4'd8;
            prbs_restart_toggle <= 1'b0;
            prbs_clear_toggle   <= 1'b0;
            for (int i = 0; i < 16; i++) begin
                trim_h[i]      <= 7'd64;
                trim_l[i]      <= 7'd64;
                trim_result[i] <= 7'd64;
            end
        end else begin
            issue    <= 1'b0;
            zq_start <= 1'b0;
            if (state == S_MOVE)
                start_hold <= start_hold | start[5:1];
            if (slot_enter && slot == SLOT_AFTER)
                auto_run <= 1'b0;

            // register writes
            if (write_zp)  zp  <= write_data[5:0];
            if (write_zn)  zn  <= write_data[5:0];
            if (write_rzn) rzn <= write_data[5:0];
            if (write_dl) begin
                dl_target    <= write_data[6:0];
                move_pending <= 1'b1;
            end
            if (write_dc) begin
                dc_target    <= write_data[3:0];
                move_pending <= 1'b1;
            end
            for (int p = 0; p < 4; p++) begin
                for (int k = 0; k < 4; k++) begin
                    if (write_trim_h[p]) trim_h[4*p + k] <= write_data[8*k +: 7];
                    if (write_trim_l[p]) trim_l[4*p + k] <= write_data[8*k +: 7];
                end
            end
            if (clear_errors)
                prbs_clear_toggle <= ~prbs_clear_toggle;

            if (step_timer != '0)
                step_timer <= step_timer - 16'd1;

            // step starts
            if (schedule_start)
                auto_run <= 1'b1;
            if (auto_go) begin
                if (slot != SLOT_TRIM_L)
                    trim_l_pending <= 1'b0;
                case (slot)
                    SLOT_IMPEDANCE: begin
                        step       <= STEP_IMPEDANCE;
                        step_timer <= slot_timer;
                        done       <= '0;
                        failed     <= STEP_NONE;
                        cause      <= CAUSE_NONE;
                        zq_start   <= 1'b1;
                        state      <= S_ZQ;
                    end
                    SLOT_TRIM_H, SLOT_ALIGN, SLOT_TIMING, SLOT_PRBS: begin
                        if (state == S_IDLE) begin
                            step       <= (slot == SLOT_TRIM_H) ? STEP_TRIM :
                                          (slot == SLOT_ALIGN)  ? STEP_ALIGN :
                                          (slot == SLOT_TIMING) ? STEP_TIMING : STEP_PRBS;
                            step_timer <= slot_timer;
                            wait_count <= GUARD_CYCLES;
                            state      <= S_GUARD;
                        end
                    end
                    SLOT_TRIM_L: begin
                        if (state == S_TRIM_SLOT) begin
                            step_timer <= slot_timer;
                            wait_count <= GUARD_CYCLES;
                            state      <= S_GUARD;
                        end
                    end
                    default: ;
                endcase
            end else if (manual_start) begin
                start_hold     <= '0;
                trim_l_pending <= 1'b0;
                step       <= next_step;
                step_timer <= at_least_one((next_step == STEP_IMPEDANCE) ? timeout_impedance :
                                           (next_step == STEP_TRIM)      ? timeout_trim :
                                           (next_step == STEP_ALIGN)     ? timeout_align :
                                           (next_step == STEP_TIMING)    ? timeout_timing :
                                                                           timeout_prbs);
                done[next_step] <= 1'b0;
                failed     <= STEP_NONE;
                cause      <= CAUSE_NONE;
                if (next_step == STEP_IMPEDANCE) begin
                    zq_start <= 1'b1;
                    state    <= S_ZQ;
                end else begin
                    wait_count <= GUARD_CYCLES;
                    state      <= S_GUARD;
                end
            end else if (stop && state != S_IDLE && state != S_MOVE) begin
                failed   <= step;
                cause    <= CAUSE_ABORT;
                auto_run <= 1'b0;
                state    <= S_IDLE;
            end else if (step_timer == 16'd1 && state != S_IDLE && state != S_MOVE &&
                         state != S_TRIM_SLOT) begin
                failed   <= step;
                cause    <= (state == S_PRBS_LOCK) ? CAUSE_PRBS :
                            (state == S_ALIGN && attempted) ? CAUSE_ALIGN : CAUSE_TIMEOUT;
                auto_run <= 1'b0;
                state    <= S_IDLE;

                // slicers that never flipped between codes 0 and 127
                if (step == STEP_TRIM && (trim_stage == TRIM_ZERO || trim_stage == TRIM_FULL) &&
                    state != S_GUARD) begin
                    if (trim_low) trim_fail[31:16] <= ~trim_flipped;
                    else          trim_fail[15:0]  <= ~trim_flipped;
                end
            end else begin
                case (state)

                    // manual delay and duty writes
                    S_IDLE: begin
                        if (move_pending && !auto_run && !op_pending) begin
                            move_pending <= 1'b0;
                            issue        <= 1'b1;
                            issue_code   <= OP_MOVE;
                            issue_dl     <= dl_target;
                            issue_dc     <= dc_target;
                            state        <= S_MOVE;
                        end
                    end

                    S_MOVE: begin
                        if (op_complete) begin
                            align_ok       <= rx_aligned;
                            align_rotation <= rx_rotation;
                            align_count    <= rx_align_votes;
                            state          <= S_IDLE;
                        end
                    end

                    S_GUARD: begin
                        if (wait_count != '0)
                            wait_count <= wait_count - 16'd1;
                        else if (!op_pending) begin
                            attempted <= 1'b0;
                            case (step)
                                STEP_TRIM: begin
                                    trim_stage    <= TRIM_ZERO;
                                    trim_bit      <= 3'd6;
                                    trim_flipped  <= '0;
                                    trim_partial  <= 1'b0;
                                    if (trim_l_pending) begin
                                        trim_low       <= 1'b1;
                                        trim_l_pending <= 1'b0;
                                    end else begin
                                        trim_low       <= !trim_select_h;
                                        trim_l_pending <= trim_select_h && trim_select_l;
                                    end
                                    if (!trim_l_pending && !trim_select_h && !trim_select_l) begin
                                        done[STEP_TRIM] <= 1'b1;
                                        state           <= S_IDLE;
                                    end else
                                        state <= S_TRIM_SET;
                                end
                                STEP_ALIGN: begin
                                    issue      <= 1'b1;
                                    issue_code <= OP_ALIGN;
                                    state      <= S_ALIGN;
                                end
                                STEP_TIMING: begin
                                    scan_seen <= 1'b0;
                                    state     <= S_SCAN_START;
                                end
                                default: begin
                                    prbs_restart_toggle <= ~prbs_restart_toggle;
                                    state               <= S_PRBS_LOCK;
                                end
                            endcase
                        end
                    end

                    S_ZQ: begin
                        if (zq_done) begin
                            zp    <= zq_up;
                            zn    <= zq_down;
                            rzn   <= zq_down;
                            done[STEP_IMPEDANCE] <= 1'b1;
                            state <= S_IDLE;
                        end else if (zq_fail) begin
                            failed   <= STEP_IMPEDANCE;
                            cause    <= CAUSE_ZQ_VOTE;
                            auto_run <= 1'b0;
                            state    <= S_IDLE;
                        end
                    end

                    // Slicer trim. Codes 0 and 127 must vote 1 and 0 before the
                    // search, which shows that the far die sends the mid
                    // pattern; until then the pair of votes is repeated. A
                    // slicer that does not flip while others do is out of
                    // range, once that is seen twice in a row.
                    S_TRIM_SET: begin
                        for (int i = 0; i < 16; i++) begin
                            if (trim_stage == TRIM_BELOW)
                                trim_result[i] <= trim_low ? trim_l[i] : trim_h[i];
                            if (trim_low) trim_l[i] <= trial_code(trim_stage, trim_l[i], trim_result[i], trim_bit);
                            else          trim_h[i] <= trial_code(trim_stage, trim_h[i], trim_result[i], trim_bit);
                        end
                        issue      <= 1'b1;
                        issue_code <= OP_VOTE;
                        state      <= S_TRIM_WAIT;
                    end

                    S_TRIM_WAIT: begin
                        if (op_complete) begin
                            state <= S_TRIM_SET;
                            case (trim_stage)
                                TRIM_ZERO: begin
                                    trim_first_votes <= trim_votes;
                                    trim_stage       <= TRIM_FULL;
                                end
                                TRIM_FULL: begin
                                    trim_flipped <= trim_first_votes & ~trim_votes;
                                    if ((trim_first_votes & ~trim_votes) == 16'hffff)
                                        trim_stage <= TRIM_SEARCH;
                                    else if ((trim_first_votes & ~trim_votes) != '0 && trim_partial)
                                        state <= S_TRIM_CHECK;
                                    else begin
                                        trim_partial <= (trim_first_votes & ~trim_votes) != '0;
                                        trim_stage   <= TRIM_ZERO;
                                    end
                                end

                                // keep the trial bit on a majority of ones
                                TRIM_SEARCH: begin
                                    for (int i = 0; i < 16; i++) begin
                                        if (trim_low && !rx_vote_low[i])
                                            trim_l[i][trim_bit] <= 1'b0;
                                        if (!trim_low && !rx_vote_high[i])
                                            trim_h[i][trim_bit] <= 1'b0;
                                    end
                                    if (trim_bit == 3'd0)
                                        trim_stage <= TRIM_BELOW;
                                    else
                                        trim_bit <= trim_bit - 3'd1;
                                end

                                // Two codes below the result must vote 1 and three
                                // above it 0. The codes next to the result are
                                // within the vote noise of the target and can vote
                                // either way, so the check keeps clear of them.
                                TRIM_BELOW: begin
                                    trim_first_votes <= trim_votes;
                                    trim_stage       <= TRIM_ABOVE;
                                end
                                default: begin
                                    trim_flipped <= trim_first_votes & ~trim_votes;
                                    for (int i = 0; i < 16; i++) begin
                                        if (trim_low) trim_l[i] <= trim_result[i];
                                        else          trim_h[i] <= trim_result[i];
                                    end
                                    state <= S_TRIM_CHECK;
                                end
                            endcase
                        end
                    end

                    // every slicer of the half must have flipped
                    S_TRIM_CHECK: begin
                        if (trim_low)
                            trim_fail[31:16] <= ~trim_flipped;
                        else
                            trim_fail[15:0] <= ~trim_flipped;
                        if (trim_flipped != 16'hffff) begin
                            failed         <= STEP_TRIM;
                            cause          <= (trim_stage == TRIM_FULL) ? CAUSE_TRIM_RAIL : CAUSE_TRIM_CHECK;
                            auto_run       <= 1'b0;
                            trim_l_pending <= 1'b0;
                            state          <= S_IDLE;
                        end else if (trim_l_pending) begin
                            if (auto_run)
                                state <= S_TRIM_SLOT;
                            else begin
                                wait_count <= GUARD_CYCLES;
                                state      <= S_GUARD;
                            end
                        end else begin
                            done[STEP_TRIM] <= 1'b1;
                            state           <= S_IDLE;
                        end
                    end

                    S_TRIM_SLOT: ;

                    // word alignment, repeated until a rotation wins
                    S_ALIGN: begin
                        if (op_complete) begin
                            attempted      <= 1'b1;
                            align_ok       <= rx_aligned;
                            align_rotation <= rx_rotation;
                            align_count    <= rx_align_votes;
                            if (rx_aligned) begin
                                done[step] <= 1'b1;
                                state      <= S_IDLE;
                            end else begin
                                issue      <= 1'b1;
                                issue_code <= OP_ALIGN;
                            end
                        end
                    end

                    // timing: walk to code 0, then scan up one code at a time
                    S_SCAN_START: begin
                        scan_code  <= '0;
                        scan_dc    <= dc_target;
                        dl_target  <= '0;
                        issue      <= 1'b1;
                        issue_code <= OP_MOVE;
                        issue_dl   <= '0;
                        issue_dc   <= dc_target;
                        state      <= S_SCAN_NEXT;
                    end

                    S_SCAN_NEXT: begin
                        if (op_complete) begin
                            issue      <= 1'b1;
                            issue_code <= OP_MEASURE;
                            issue_step <= 1'b0;
                            state      <= S_SCAN_WAIT;
                        end
                    end

                    S_SCAN_WAIT: begin
                        if (op_complete)
                            state <= S_SCAN_UPDATE;
                    end

                    S_SCAN_UPDATE: begin
                        if (rx_aligned)
                            scan_seen <= 1'b1;
                        if (scan_restart)
                            state <= S_SCAN_START;
                        else
                            state <= S_SCAN_CHECK;
                    end

                    // The duty ratio times the centre offset is formed by
                    // shift and add over eight cycles, to keep a multiplier
                    // out of the core clock's paths. The multiplicand takes
                    // the offset's sign, so each cycle only adds.
                    S_SCAN_CHECK: begin
                        if (windows_overlap || scan_code == 7'd127) begin
                            gap_mode         <= !windows_overlap;
                            gap_usable       <= gaps_near && gap_fits;
                            centre_code      <= windows_overlap ? 7'((sum_even + 8'd1) >> 1) :
                                                !gap_above[7]   ? gap_above[6:0] :
                                                                  gap_centre - {1'b0, half_ui};
                            offset_magnitude <= 8'((scan_offset < 0) ? -scan_offset : scan_offset);
                            multiplicand     <= (scan_offset < 0) ? -$signed({9'd0, duty_ratio})
                                                                  : $signed({9'd0, duty_ratio});
                            duty_product     <= '0;
                            multiply_count   <= '0;
                            if (windows_overlap)
                                state <= S_MULTIPLY;
                            else
                                state <= S_GAP;
                        end else begin
                            scan_code  <= scan_code + 7'd1;
                            dl_target  <= scan_code + 7'd1;
                            issue      <= 1'b1;
                            issue_code <= OP_MEASURE;
                            issue_step <= 1'b1;
                            state      <= S_SCAN_WAIT;
                        end
                    end

                    // The gap rule is judged a cycle after the last code, to
                    // keep its adders off the state register's paths.
                    S_GAP: begin
                        if (gap_usable)
                            state <= S_MULTIPLY;
                        else begin
                            failed   <= STEP_TIMING;
                            cause    <= CAUSE_EDGE;
                            auto_run <= 1'b0;
                            state    <= S_IDLE;
                        end
                    end

                    S_MULTIPLY: begin
                        if (offset_magnitude[0])
                            duty_product <= duty_product + multiplicand;
                        offset_magnitude <= offset_magnitude >> 1;
                        multiplicand     <= multiplicand <<< 1;
                        multiply_count   <= multiply_count + 4'd1;
                        if (multiply_count == 4'd7)
                            state <= S_CENTRE;
                    end

                    // duty ratio has four fraction bits, the offset is in half codes
                    S_CENTRE: begin
                        duty_delta <= 12'((duty_product + 17'sd16) >>> 5);
                        state      <= S_DUTY;
                    end

                    // delay to the p0/p2 centre, duty from the p1/p3 offset
                    S_DUTY: begin
                        if (duty_new < 0 || duty_new > 15) begin
                            failed   <= STEP_TIMING;
                            cause    <= CAUSE_DUTY;
                            auto_run <= 1'b0;
                            state    <= S_IDLE;
                        end else begin
                            dl_target   <= centre_code;
                            dc_target   <= 4'(duty_new);
                            check_upper <= 1'b1;
                            issue       <= 1'b1;
                            issue_code  <= OP_MOVE;
                            issue_dl    <= check_high;
                            issue_dc    <= 4'(duty_new);
                            state       <= S_CHECK_MOVE;
                        end
                    end

                    // After the duty move both phase pairs are counted at the
                    // winning rotation at the two checked codes, where p1/p3
                    // must be clean as well.
                    S_CHECK_MOVE: begin
                        if (op_complete) begin
                            issue      <= 1'b1;
                            issue_code <= OP_MEASURE;
                            issue_step <= 1'b0;
                            state      <= S_CHECK_WAIT;
                        end
                    end

                    S_CHECK_WAIT: begin
                        if (op_complete)
                            state <= S_CHECK;
                    end

                    S_CHECK: begin
                        if (!aligned_clean_even || !aligned_clean_odd) begin
                            failed   <= STEP_TIMING;
                            cause    <= aligned_clean_odd ? CAUSE_EDGE : CAUSE_DUTY;
                            auto_run <= 1'b0;
                            state    <= S_IDLE;
                        end else if (check_upper) begin
                            check_upper <= 1'b0;
                            issue       <= 1'b1;
                            issue_code  <= OP_MOVE;
                            issue_dl    <= check_low;
                            state       <= S_CHECK_MOVE;
                        end else begin
                            issue      <= 1'b1;
                            issue_code <= OP_MOVE;
                            issue_dl   <= dl_target;
                            state      <= S_CENTRE_WAIT;
                        end
                    end

                    S_CENTRE_WAIT: begin
                        if (op_complete) begin
                            align_ok       <= rx_aligned;
                            align_rotation <= rx_rotation;
                            align_count    <= rx_align_votes;
                            if (rx_aligned) begin
                                done[STEP_TIMING] <= 1'b1;
                                state             <= S_IDLE;
                            end else begin
                                issue      <= 1'b1;
                                issue_code <= OP_ALIGN;
                            end
                        end
                    end

                    // PRBS: wait for the restarted checker to lock, then count
                    S_PRBS_LOCK: begin
                        if (mirror_restart == prbs_restart_toggle && prbs_locked) begin
                            wait_count <= prbs_time;
                            state      <= S_PRBS_COUNT;
                        end
                    end

                    S_PRBS_COUNT: begin
                        if (wait_count != '0)
                            wait_count <= wait_count - 16'd1;
                        else
                            state <= S_PRBS_READ;
                    end

                    S_PRBS_READ: begin
                        if (mirror_update) begin
                            if (rx_mirror_errors <= {16'd0, prbs_limit}) begin
                                done[STEP_PRBS] <= 1'b1;
                                auto_run        <= 1'b0;
                            end else begin
                                failed   <= STEP_PRBS;
                                cause    <= CAUSE_PRBS;
                                auto_run <= 1'b0;
                            end
                            state <= S_IDLE;
                        end
                    end

                    default: state <= S_IDLE;
                endcase
            end
        end
    end

endmodule

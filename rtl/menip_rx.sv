// ==============================================================================
// menip_rx.sv        Receive domain: words, votes, alignment, decoding, PRBS
// ==============================================================================

module menip_rx
    import menip_pkg::*;
(
    input  logic        rst_n,
    input  logic        rx_clk200,
    input  logic        rx_clk100,
    input  logic [31:0] rx_high,
    input  logic [31:0] rx_low,

    // operations from the core, held while op_toggle differs from done_toggle
    input  logic        op_toggle,
    input  logic [1:0]  op_code,
    input  logic        op_step,
    input  logic [6:0]  op_dl,
    input  logic [3:0]  op_dc,
    input  logic [4:0]  op_words,
    input  logic [4:0]  op_align_words,
    input  logic [3:0]  op_discard,
    output logic        done_toggle,
    output logic [15:0] vote_high,
    output logic [15:0] vote_low,
    output logic        aligned,
    output logic [3:0]  rotation,
    output logic [4:0]  align_votes,
    output logic [15:0] errors_even,
    output logic [15:0] errors_odd,
    output logic [15:0] best_errors_even,
    output logic [15:0] best_errors_odd,

    // PRBS checker controls
    input  logic        prbs_restart_toggle,
    input  logic        prbs_clear_toggle,
    input  logic        prbs_check,

    // status mirror to the core
    output logic        mirror_toggle,
    input  logic        mirror_ack_toggle,
    output logic [31:0] mirror_errors,
    output logic        mirror_locked,
    output logic        mirror_restart,
    output logic [6:0]  mirror_dl,
    output logic [3:0]  mirror_dc,

    // analog codes and received data
    output logic [6:0]  dl,
    output logic [3:0]  dc,
    output logic [95:0] rx_payload,
    output logic        rx_valid
);

    // --------------------------------------------------------------------------
    // Resets and synchronisers
    // --------------------------------------------------------------------------

    logic rst200_n, rst100_n;
    logic op_seen, op_sync, restart_sync, clear_sync, check_sync, mirror_ack_sync;

    menip_reset_sync reset200 (.clk(rx_clk200), .rst_n(rst_n), .rst_sync_n(rst200_n));
    menip_reset_sync reset100 (.clk(rx_clk100), .rst_n(rst_n), .rst_sync_n(rst100_n));

    menip_sync #(.WIDTH(5)) control_sync (
        .clk   (rx_clk100),
        .rst_n (rst100_n),
        .d     ({op_toggle, prbs_restart_toggle, prbs_clear_toggle, prbs_check, mirror_ack_toggle}),
        .q     ({op_sync, restart_sync, clear_sync, check_sync, mirror_ack_sync})
    );

    // --------------------------------------------------------------------------
    // 8:16 stage
    // --------------------------------------------------------------------------

    // rx_clk100 rises with every other rx_clk200 edge and takes the last two
    // bytes; which two depends on the divider's start state, and alignment
    // takes that out with the rest of the rotation.
    logic [31:0] byte_high, byte_low, byte_high_prev, byte_low_prev;

    always_ff @(posedge rx_clk200 or negedge rst200_n) begin
        if (!rst200_n) begin
            byte_high      <= '0;
            byte_low       <= '0;
            byte_high_prev <= '0;
            byte_low_prev  <= '0;
        end else begin
            byte_high      <= rx_high;
            byte_low       <= rx_low;
            byte_high_prev <= byte_high;
            byte_low_prev  <= byte_low;
        end
    end

    // Streams 2p and 2p+1 are the H and L decisions of pair p, bit 0 first
    logic [15:0] raw [8];
    logic [15:0] raw_prev [8];

    always_ff @(posedge rx_clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            for (int s = 0; s < 8; s++) begin
                raw[s]      <= '0;
                raw_prev[s] <= '0;
            end
        end else begin
            for (int p = 0; p < 4; p++) begin
                raw[2*p]     <= {byte_high[8*p +: 8], byte_high_prev[8*p +: 8]};
                raw[2*p + 1] <= {byte_low[8*p +: 8], byte_low_prev[8*p +: 8]};
            end
            for (int s = 0; s < 8; s++)
                raw_prev[s] <= raw[s];
        end
    end

    // --------------------------------------------------------------------------
    // Alignment pattern and distances
    // --------------------------------------------------------------------------

    function automatic logic [15:0] rotate(input logic [15:0] word, input logic [3:0] places);
        return (word << places) | (word >> (5'd16 - {1'b0, places}));
    endfunction

    function automatic logic [15:0] expected(input logic [1:0] stream, input logic [3:0] places);
        logic [31:0] decisions;
        decisions = align_decisions(stream[1]);
        return rotate(stream[0] ? decisions[31:16] : decisions[15:0], places);
    endfunction

    // Popcounts are written as balanced trees, because a chain of additions
    // is mapped as one ripple adder after another.
    function automatic logic [4:0] ones16(input logic [15:0] word);
        logic [1:0] pairs [8];
        logic [2:0] quads [4];
        logic [3:0] octets [2];
        for (int i = 0; i < 8; i++)
            pairs[i] = 2'(word[2*i]) + 2'(word[2*i + 1]);
        for (int i = 0; i < 4; i++)
            quads[i] = 3'(pairs[2*i]) + 3'(pairs[2*i + 1]);
        for (int i = 0; i < 2; i++)
            octets[i] = 4'(quads[2*i]) + 4'(quads[2*i + 1]);
        return 5'(octets[0]) + 5'(octets[1]);
    endfunction

    // A word hits a rotation when group 0 is within ALIGN_MAX_DISTANCE of it.
    // Group 1 is left out to halve the adders; both groups share the rotation.
    // The counts are registered twice on the way, which the discarded words
    // cover.
    //
    // The distance to a rotation is the word's ones plus the pattern's ones,
    // less twice the ones that they share. The word's ones are counted once
    // for all rotations, and each rotation counts only the 29 decisions where
    // its pattern is 1.
    localparam int PATTERN_ONES = ones16(expected(2'd0, 4'd0)) + ones16(expected(2'd1, 4'd0)) +
                                  ones16(expected(2'd2, 4'd0)) + ones16(expected(2'd3, 4'd0));

    logic [15:0] hit, hit_q;
    logic [4:0]  stream_ones [4];
    logic [4:0]  stream_ones_q [4];
    logic [3:0]  stream_shared [16][4];
    logic [3:0]  stream_shared_q [16][4];
    logic [7:0]  word_ones;

    for (genvar s = 0; s < 4; s++) begin : g_ones
        assign stream_ones[s] = ones16(raw[s]);
    end

    assign word_ones = (8'(stream_ones_q[0]) + 8'(stream_ones_q[1])) +
                       (8'(stream_ones_q[2]) + 8'(stream_ones_q[3]));

    for (genvar r = 0; r < 16; r++) begin : g_rotation
        for (genvar s = 0; s < 4; s++) begin : g_stream
            localparam logic [15:0] PATTERN = expected(2'(s), 4'(r));
            assign stream_shared[r][s] = 4'(ones16(raw[s] & PATTERN));
        end
        always_comb begin
            logic [7:0] shared;
            shared = (8'(stream_shared_q[r][0]) + 8'(stream_shared_q[r][1])) +
                     (8'(stream_shared_q[r][2]) + 8'(stream_shared_q[r][3]));
            hit[r] = (word_ones + 8'(PATTERN_ONES) <= 8'(ALIGN_MAX_DISTANCE) + (shared << 1));
        end
    end

    // Decisions that differ from the pattern, summed for each phase pair at
    // the current rotation (index 1) and one UI either side of it (0 and 2).
    // A phase pair that has passed a UI edge ahead of the other one samples
    // the neighbouring UI, where the word as a whole does not align, so the
    // scan judges each pair at whichever of the three rotations fits it best.
    // The rotated pattern, the half counts and the sums are registered, so a
    // count starts three words after the rotation changes.
    logic [15:0] pattern_now [8];
    logic [15:0] pattern_near [3][8];
    logic [5:0]  phase_errors [3][4];
    logic [6:0]  pair_errors_even [3];
    logic [6:0]  pair_errors_odd [3];

    logic [31:0] by_phase [3][4];
    logic [4:0]  phase_half [3][4][2];
    logic [4:0]  phase_half_q [3][4][2];

    for (genvar s = 0; s < 8; s++) begin : g_near
        assign pattern_near[0][s] = rotate(pattern_now[s], 4'd15);
        assign pattern_near[1][s] = pattern_now[s];
        assign pattern_near[2][s] = rotate(pattern_now[s], 4'd1);
    end

    for (genvar t = 0; t < 3; t++) begin : g_try
        for (genvar k = 0; k < 4; k++) begin : g_phase
            for (genvar s = 0; s < 8; s++) begin : g_stream
                for (genvar i = 0; i < 4; i++) begin : g_ui
                    assign by_phase[t][k][4*s + i] = raw[s][4*i + k] ^ pattern_near[t][s][4*i + k];
                end
            end
            assign phase_half[t][k][0] = ones16(by_phase[t][k][15:0]);
            assign phase_half[t][k][1] = ones16(by_phase[t][k][31:16]);
            assign phase_errors[t][k]  = 6'(phase_half_q[t][k][0]) + 6'(phase_half_q[t][k][1]);
        end
    end

    // --------------------------------------------------------------------------
    // Operations
    // --------------------------------------------------------------------------

    typedef enum logic [2:0] {
        R_IDLE, R_WALK, R_DISCARD, R_ALIGN, R_EVAL, R_COUNT, R_VOTE, R_REPLY
    } rx_state_t;

    rx_state_t   state;
    logic [1:0]  code;
    logic [6:0]  target_dl;
    logic [3:0]  target_dc;
    logic [4:0]  words, align_words;
    logic [4:0]  remaining;
    logic [4:0]  votes [16];
    logic [6:0]  ones_high [16];
    logic [6:0]  ones_low [16];
    logic [15:0] count_even [3];
    logic [15:0] count_odd [3];
    logic [1:0]  count_skip;

    function automatic logic [2:0] ones4(input logic [15:0] word, input int phase);
        return 3'(word[phase]) + 3'(word[phase + 4]) + 3'(word[phase + 8]) + 3'(word[phase + 12]);
    endfunction

    function automatic logic [15:0] saturate_add(input logic [15:0] total, input logic [6:0] add);
        logic [16:0] sum;
        sum = {1'b0, total} + 17'(add);
        return sum[16] ? 16'hffff : sum[15:0];
    endfunction

    function automatic logic [15:0] fewest(input logic [15:0] a, input logic [15:0] b, input logic [15:0] c);
        logic [15:0] low;
        low = (a < b) ? a : b;
        return (c < low) ? c : low;
    endfunction

    always_ff @(posedge rx_clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            hit_q <= '0;
            for (int s = 0; s < 8; s++)
                pattern_now[s] <= '0;
            for (int s = 0; s < 4; s++)
                stream_ones_q[s] <= '0;
            for (int r = 0; r < 16; r++)
                for (int s = 0; s < 4; s++)
                    stream_shared_q[r][s] <= '0;
            for (int t = 0; t < 3; t++) begin
                pair_errors_even[t] <= '0;
                pair_errors_odd[t]  <= '0;
                for (int k = 0; k < 4; k++) begin
                    phase_half_q[t][k][0] <= '0;
                    phase_half_q[t][k][1] <= '0;
                end
            end
        end else begin
            hit_q <= hit;
            for (int s = 0; s < 4; s++)
                stream_ones_q[s] <= stream_ones[s];
            for (int r = 0; r < 16; r++)
                for (int s = 0; s < 4; s++)
                    stream_shared_q[r][s] <= stream_shared[r][s];
            for (int s = 0; s < 8; s++)
                pattern_now[s] <= expected(2'(s), rotation);
            for (int t = 0; t < 3; t++) begin
                for (int k = 0; k < 4; k++) begin
                    phase_half_q[t][k][0] <= phase_half[t][k][0];
                    phase_half_q[t][k][1] <= phase_half[t][k][1];
                end
                pair_errors_even[t] <= 7'(phase_errors[t][0]) + 7'(phase_errors[t][2]);
                pair_errors_odd[t]  <= 7'(phase_errors[t][1]) + 7'(phase_errors[t][3]);
            end
        end
    end

    always_ff @(posedge rx_clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            state            <= R_IDLE;
            op_seen          <= 1'b0;
            done_toggle      <= 1'b0;
            code             <= OP_MOVE;
            target_dl        <= 7'd64;
            target_dc        <= 4'd8;
            words            <= '0;
            align_words      <= '0;
            remaining        <= '0;
            dl               <= 7'd64;
            dc               <= 4'd8;
            aligned          <= 1'b0;
            rotation         <= '0;
            align_votes      <= '0;
            vote_high        <= '0;
            vote_low         <= '0;
            errors_even      <= '0;
            errors_odd       <= '0;
            best_errors_even <= '0;
            best_errors_odd  <= '0;
            count_skip       <= '0;
            for (int t = 0; t < 3; t++) begin
                count_even[t] <= '0;
                count_odd[t]  <= '0;
            end
            for (int i = 0; i < 16; i++) begin
                votes[i]     <= '0;
                ones_high[i] <= '0;
                ones_low[i]  <= '0;
            end
        end else begin
            case (state)

                // take a new operation
                R_IDLE: begin
                    if (op_sync != op_seen) begin
                        op_seen     <= op_sync;
                        code        <= op_code;
                        target_dl   <= op_dl;
                        target_dc   <= op_dc;
                        words       <= op_words;
                        align_words <= op_align_words;
                        remaining   <= {1'b0, op_discard};
                        for (int t = 0; t < 3; t++) begin
                            count_even[t] <= '0;
                            count_odd[t]  <= '0;
                        end
                        for (int i = 0; i < 16; i++) begin
                            votes[i]     <= '0;
                            ones_high[i] <= '0;
                            ones_low[i]  <= '0;
                        end
                        if (op_code == OP_MOVE)
                            state <= R_WALK;
                        else begin
                            if (op_code == OP_MEASURE && op_step && dl != 7'd127)
                                dl <= dl + 7'd1;
                            state <= R_DISCARD;
                        end
                    end
                end

                // one code step a cycle, delay first
                R_WALK: begin
                    if (dl != target_dl)
                        dl <= (dl < target_dl) ? dl + 7'd1 : dl - 7'd1;
                    else if (dc != target_dc)
                        dc <= (dc < target_dc) ? dc + 4'd1 : dc - 4'd1;
                    else
                        state <= R_DISCARD;
                end

                R_DISCARD: begin
                    if (remaining != '0)
                        remaining <= remaining - 5'd1;
                    else if (code == OP_VOTE) begin
                        remaining <= words;
                        state     <= R_VOTE;
                    end else begin
                        remaining <= align_words;
                        state     <= R_ALIGN;
                    end
                end

                // alignment votes
                R_ALIGN: begin
                    if (remaining != '0) begin
                        remaining <= remaining - 5'd1;
                        for (int r = 0; r < 16; r++)
                            if (hit_q[r])
                                votes[r] <= votes[r] + 5'd1;
                    end else
                        state <= R_EVAL;
                end

                // a rotation wins with more than half of the words
                R_EVAL: begin
                    aligned     <= 1'b0;
                    align_votes <= '0;
                    for (int r = 0; r < 16; r++) begin
                        if ({votes[r], 1'b0} > {1'b0, align_words}) begin
                            aligned     <= 1'b1;
                            rotation    <= 4'(r);
                            align_votes <= votes[r];
                        end
                    end
                    remaining   <= words;
                    count_skip  <= 2'd3;
                    if (code == OP_MEASURE)
                        state <= R_COUNT;
                    else
                        state <= R_REPLY;
                end

                // decisions off the pattern, even and odd phases
                R_COUNT: begin
                    if (count_skip != '0)
                        count_skip <= count_skip - 2'd1;
                    else begin
                        if (remaining != '0) begin
                            remaining <= remaining - 5'd1;
                            for (int t = 0; t < 3; t++) begin
                                count_even[t] <= saturate_add(count_even[t], pair_errors_even[t]);
                                count_odd[t]  <= saturate_add(count_odd[t], pair_errors_odd[t]);
                            end
                        end else
                            state <= R_REPLY;
                    end
                end

                // slicer outputs at 1, four decisions a word each
                R_VOTE: begin
                    if (remaining != '0) begin
                        remaining <= remaining - 5'd1;
                        for (int p = 0; p < 4; p++) begin
                            for (int k = 0; k < 4; k++) begin
                                ones_high[4*p + k] <= ones_high[4*p + k] + 7'(ones4(raw[2*p], k));
                                ones_low[4*p + k]  <= ones_low[4*p + k] + 7'(ones4(raw[2*p + 1], k));
                            end
                        end
                    end else
                        state <= R_REPLY;
                end

                R_REPLY: begin
                    for (int i = 0; i < 16; i++) begin
                        vote_high[i] <= ones_high[i] > 7'({words, 1'b0});
                        vote_low[i]  <= ones_low[i] > 7'({words, 1'b0});
                    end
                    errors_even      <= count_even[1];
                    errors_odd       <= count_odd[1];
                    best_errors_even <= fewest(count_even[0], count_even[1], count_even[2]);
                    best_errors_odd  <= fewest(count_odd[0], count_odd[1], count_odd[2]);
                    done_toggle      <= ~done_toggle;
                    state            <= R_IDLE;
                end

                default: state <= R_IDLE;
            endcase
        end
    end

    // --------------------------------------------------------------------------
    // Aligned word and decoder
    // --------------------------------------------------------------------------

    logic [15:0] shifted [8];

    always_comb begin
        for (int s = 0; s < 8; s++)
            shifted[s] = 16'({raw[s], raw_prev[s]} >> rotation);
    end

    always_ff @(posedge rx_clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            rx_payload <= '0;
            rx_valid   <= 1'b0;
        end else begin
            for (int g = 0; g < 2; g++)
                for (int u = 0; u < 16; u++)
                    {rx_payload[48*g + 3*u + 2], rx_payload[48*g + 3*u + 1], rx_payload[48*g + 3*u]}
                        <= ppd_decode(shifted[4*g][u], ~shifted[4*g + 1][u],
                                      shifted[4*g + 2][u], ~shifted[4*g + 3][u]);
            rx_valid <= aligned;
        end
    end

    // --------------------------------------------------------------------------
    // PRBS checker
    // --------------------------------------------------------------------------

    typedef enum logic [1:0] {C_LOAD, C_TRY, C_LOCKED} check_state_t;

    check_state_t check_state;
    logic [14:0]  check_prbs;
    logic [95:0]  predicted, miss, miss_q;
    logic         restart_seen, clear_seen;
    logic [31:0]  errors;
    logic [6:0]   word_errors, miss_count;
    logic         counting, counting_next, counting_mid;
    logic [8:0]   low_sum;

    assign predicted = prbs_word(check_prbs);
    assign miss      = predicted ^ rx_payload;

    logic [4:0] miss_sixteen [6];
    logic [4:0] miss_sixteen_q [6];

    for (genvar i = 0; i < 6; i++) begin : g_miss
        assign miss_sixteen[i] = ones16(miss_q[16*i +: 16]);
    end

    assign miss_count = (7'(miss_sixteen_q[0]) + 7'(miss_sixteen_q[1])) +
                        (7'(miss_sixteen_q[2]) + 7'(miss_sixteen_q[3])) +
                        (7'(miss_sixteen_q[4]) + 7'(miss_sixteen_q[5]));

    // The misses, their counts by sixteen and their total are registered, and
    // the total is added as a low byte and a carry into the upper bits, to
    // keep the count at 100 MHz on the slow corner.
    assign low_sum = {1'b0, errors[7:0]} + {2'b0, word_errors};

    always_ff @(posedge rx_clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            check_state   <= C_LOAD;
            check_prbs    <= '0;
            restart_seen  <= 1'b0;
            clear_seen    <= 1'b0;
            errors        <= '0;
            word_errors   <= '0;
            miss_q        <= '0;
            counting      <= 1'b0;
            counting_next <= 1'b0;
            counting_mid  <= 1'b0;
            for (int i = 0; i < 6; i++)
                miss_sixteen_q[i] <= '0;
        end else begin
            for (int i = 0; i < 6; i++)
                miss_sixteen_q[i] <= miss_sixteen[i];
            restart_seen  <= restart_sync;
            clear_seen    <= clear_sync;
            miss_q        <= miss;
            word_errors   <= miss_count;
            counting_next <= check_sync && check_state == C_LOCKED;
            counting_mid  <= counting_next;
            counting      <= counting_mid;
            if (restart_sync != restart_seen) begin
                check_state   <= C_LOAD;
                counting_next <= 1'b0;
                counting_mid  <= 1'b0;
                counting      <= 1'b0;
                errors      <= '0;
            end else begin
                if (clear_sync != clear_seen)
                    errors <= '0;
                else if (counting && errors != 32'hffffffff) begin
                    if (low_sum[8] && errors[31:8] == 24'hffffff)
                        errors <= 32'hffffffff;
                    else
                        errors <= {errors[31:8] + 24'(low_sum[8]), low_sum[7:0]};
                end
                case (check_state)
                    C_LOAD: begin
                        check_prbs  <= prbs_state(rx_payload);
                        check_state <= C_TRY;
                    end
                    C_TRY: begin
                        if (miss == '0) begin
                            check_prbs  <= prbs_state(predicted);
                            check_state <= C_LOCKED;
                        end else
                            check_prbs <= prbs_state(rx_payload);
                    end
                    default: check_prbs <= prbs_state(predicted);
                endcase
            end
        end
    end

    // --------------------------------------------------------------------------
    // Status mirror
    // --------------------------------------------------------------------------

    always_ff @(posedge rx_clk100 or negedge rst100_n) begin
        if (!rst100_n) begin
            mirror_toggle  <= 1'b0;
            mirror_errors  <= '0;
            mirror_locked  <= 1'b0;
            mirror_restart <= 1'b0;
            mirror_dl      <= 7'd64;
            mirror_dc      <= 4'd8;
        end else if (mirror_ack_sync == mirror_toggle) begin
            mirror_toggle  <= ~mirror_toggle;
            mirror_errors  <= errors;
            mirror_locked  <= (check_state == C_LOCKED);
            mirror_restart <= restart_seen;
            mirror_dl      <= dl;
            mirror_dc      <= dc;
        end
    end

endmodule

// ==============================================================================
// menip_pkg.sv        Shared constants, PPD map and PRBS15
// ==============================================================================

package menip_pkg;

    // --------------------------------------------------------------------------
    // Steps, causes, patterns and receive operations
    // --------------------------------------------------------------------------

    localparam logic [2:0] STEP_NONE      = 3'd0;
    localparam logic [2:0] STEP_IMPEDANCE = 3'd1;
    localparam logic [2:0] STEP_TRIM      = 3'd2;
    localparam logic [2:0] STEP_ALIGN     = 3'd3;
    localparam logic [2:0] STEP_TIMING    = 3'd4;
    localparam logic [2:0] STEP_PRBS      = 3'd5;

    localparam logic [3:0] CAUSE_NONE       = 4'd0;
    localparam logic [3:0] CAUSE_TIMEOUT    = 4'd1;
    localparam logic [3:0] CAUSE_ZQ_VOTE    = 4'd2;
    localparam logic [3:0] CAUSE_TRIM_RAIL  = 4'd3;
    localparam logic [3:0] CAUSE_ALIGN      = 4'd4;
    localparam logic [3:0] CAUSE_EDGE       = 4'd5;
    localparam logic [3:0] CAUSE_DUTY       = 4'd6;
    localparam logic [3:0] CAUSE_ABORT      = 4'd7;
    localparam logic [3:0] CAUSE_PRBS       = 4'd8;
    localparam logic [3:0] CAUSE_TRIM_CHECK = 4'd9;

    localparam logic [2:0] PATTERN_SCHEDULE = 3'd0;
    localparam logic [2:0] PATTERN_ZERO     = 3'd1;
    localparam logic [2:0] PATTERN_MID_H    = 3'd2;
    localparam logic [2:0] PATTERN_MID_L    = 3'd3;
    localparam logic [2:0] PATTERN_ALIGN    = 3'd4;
    localparam logic [2:0] PATTERN_PRBS     = 3'd5;
    localparam logic [2:0] PATTERN_PAYLOAD  = 3'd6;

    localparam logic [1:0] OP_MOVE    = 2'd0;
    localparam logic [1:0] OP_VOTE    = 2'd1;
    localparam logic [1:0] OP_ALIGN   = 2'd2;
    localparam logic [1:0] OP_MEASURE = 2'd3;

    // Any two rotations of the alignment pattern differ in at least 30 of a
    // group's 64 decisions, so a word votes for a rotation below half of that.
    localparam int ALIGN_MAX_DISTANCE = 14;

    // --------------------------------------------------------------------------
    // PPD map
    // --------------------------------------------------------------------------

    // ABC to wires {N_E, P_E, N_O, P_O}
    function automatic logic [3:0] ppd_encode(input logic a, input logic b, input logic c);
        logic p_odd, n_odd, p_even, n_even;
        p_odd  = a & b;
        n_odd  = ~a & (b | ~c);
        p_even = ~a & c;
        n_even = (a | ~b) & ~c;
        return {n_even, p_even, n_odd, p_odd};
    endfunction

    // Decisions to ABC as {C, B, A}; low_odd and low_even are above-L decisions
    function automatic logic [2:0] ppd_decode(input logic high_odd, input logic low_odd,
                                              input logic high_even, input logic low_even);
        logic a, b, c;
        a = low_odd & ~high_even;
        b = (~low_odd & low_even) | high_odd;
        c = (low_odd & low_even) | high_even;
        return {c, b, a};
    endfunction

    // --------------------------------------------------------------------------
    // Alignment pattern
    // --------------------------------------------------------------------------

    // ABC of UI 15 down to 0, A the most significant bit
    localparam logic [47:0] ALIGN_ABC = {3'd1, 3'd6, 3'd6, 3'd3, 3'd6, 3'd3, 3'd6, 3'd0,
                                         3'd3, 3'd7, 3'd0, 3'd6, 3'd1, 3'd3, 3'd0, 3'd3};

    // Group payload of the pattern, 48 bits in tx_payload order
    function automatic logic [47:0] align_group_payload();
        logic [47:0] word;
        for (int u = 0; u < 16; u++) begin
            word[3*u]     = ALIGN_ABC[3*u + 2];
            word[3*u + 1] = ALIGN_ABC[3*u + 1];
            word[3*u + 2] = ALIGN_ABC[3*u];
        end
        return word;
    endfunction

    // Expected slicer outputs of one pair of a group, {below L, above H} by UI
    function automatic logic [31:0] align_decisions(input logic even);
        logic [31:0] decisions;
        logic [3:0]  wires;
        for (int u = 0; u < 16; u++) begin
            wires = ppd_encode(ALIGN_ABC[3*u + 2], ALIGN_ABC[3*u + 1], ALIGN_ABC[3*u]);
            if (even) begin
                decisions[u]      = wires[2] & ~wires[3];
                decisions[16 + u] = wires[3] & ~wires[2];
            end else begin
                decisions[u]      = wires[0] & ~wires[1];
                decisions[16 + u] = wires[1] & ~wires[0];
            end
        end
        return decisions;
    endfunction

    // --------------------------------------------------------------------------
    // PRBS15, x^15 + x^14 + 1
    // --------------------------------------------------------------------------

    // Next 96 bits of the sequence; state bit 0 is the newest bit
    function automatic logic [95:0] prbs_word(input logic [14:0] state);
        logic [95:0] bits;
        logic [14:0] shift;
        logic        feedback;
        shift = state;
        for (int n = 0; n < 96; n++) begin
            feedback = shift[14] ^ shift[13];
            bits[n]  = feedback;
            shift    = {shift[13:0], feedback};
        end
        return bits;
    endfunction

    // State that follows a word of the sequence
    function automatic logic [14:0] prbs_state(input logic [95:0] bits);
        logic [14:0] state;
        for (int i = 0; i < 15; i++)
            state[i] = bits[95 - i];
        return state;
    endfunction

endpackage

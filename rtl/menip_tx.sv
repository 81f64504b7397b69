// ==============================================================================
// menip_tx.sv        Transmit patterns, PPD encoder and 16:8 stage
// ==============================================================================

module menip_tx
    import menip_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  pattern,
    input  logic [95:0] payload,
    input  logic        tx_clk200,
    output logic [63:0] tx_word,
    output logic [7:0]  tx_mid
);

    // --------------------------------------------------------------------------
    // Pattern source
    // --------------------------------------------------------------------------

    logic [14:0] prbs_state_q;
    logic [95:0] prbs_bits;
    logic [95:0] source;

    assign prbs_bits = prbs_word(prbs_state_q);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            prbs_state_q <= 15'h7fff;
        else if (pattern == PATTERN_PRBS)
            prbs_state_q <= prbs_state(prbs_bits);
    end

    always_comb begin
        case (pattern)
            PATTERN_ALIGN:   source = {2{align_group_payload()}};
            PATTERN_PRBS:    source = prbs_bits;
            PATTERN_PAYLOAD: source = payload;
            default:         source = '0;
        endcase
    end

    // --------------------------------------------------------------------------
    // PPD encoder
    // --------------------------------------------------------------------------

    // Zero and mid patterns hold every wire at 0; mid mode is set on the driver
    logic [15:0] wires [8];
    logic        quiet;

    assign quiet = (pattern != PATTERN_ALIGN) && (pattern != PATTERN_PRBS) &&
                   (pattern != PATTERN_PAYLOAD);

    always_comb begin
        logic [3:0] group_wires;
        for (int g = 0; g < 2; g++) begin
            for (int u = 0; u < 16; u++) begin
                group_wires = ppd_encode(source[48*g + 3*u], source[48*g + 3*u + 1],
                                         source[48*g + 3*u + 2]);
                for (int w = 0; w < 4; w++)
                    wires[4*g + w][u] = group_wires[w] & ~quiet;
            end
        end
    end

    logic [127:0] core_word;
    logic         core_phase;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            core_word  <= '0;
            core_phase <= 1'b0;
            tx_mid     <= '0;
        end else begin
            for (int w = 0; w < 8; w++)
                core_word[16*w +: 16] <= wires[w];
            core_phase <= ~core_phase;
            tx_mid     <= (pattern == PATTERN_MID_H) ? 8'h55 :
                          (pattern == PATTERN_MID_L) ? 8'haa : 8'h00;
        end
    end

    // --------------------------------------------------------------------------
    // 16:8 stage
    // --------------------------------------------------------------------------

    // tx_clk200 rises with clk and halfway through its cycle. The first edge
    // that sees core_phase change takes the new word and sends its low byte;
    // the next edge sends the high byte.
    logic        tx_rst_n;
    logic        phase_seen;
    logic [63:0] high_bytes;

    menip_reset_sync tx_reset (.clk(tx_clk200), .rst_n(rst_n), .rst_sync_n(tx_rst_n));

    always_ff @(posedge tx_clk200 or negedge tx_rst_n) begin
        if (!tx_rst_n) begin
            phase_seen <= 1'b0;
            high_bytes <= '0;
            tx_word    <= '0;
        end else begin
            phase_seen <= core_phase;
            if (core_phase != phase_seen) begin
                for (int w = 0; w < 8; w++) begin
                    tx_word[8*w +: 8]    <= core_word[16*w +: 8];
                    high_bytes[8*w +: 8] <= core_word[16*w + 8 +: 8];
                end
            end else begin
                tx_word <= high_bytes;
            end
        end
    end

endmodule

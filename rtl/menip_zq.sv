// ==============================================================================
// menip_zq.sv        Impedance calibration against the external resistor
// ==============================================================================

module menip_zq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       stop,
    input  logic [3:0] votes,
    input  logic [7:0] settle,
    output logic       done,
    output logic       fail,
    output logic [5:0] code_up,
    output logic [5:0] code_down,

    // replica and comparator
    output logic [5:0] zq_zp,
    output logic [5:0] zq_zn,
    output logic       zq_select,
    output logic       zq_clock,
    input  logic       zq_vote
);

    typedef enum logic [2:0] {Z_IDLE, Z_SETTLE, Z_VOTE, Z_DECIDE} zq_state_t;

    zq_state_t  state;
    logic       vote_sync;
    logic       checking;
    logic [2:0] bit_index;
    logic [5:0] code;
    logic [7:0] wait_count;
    logic [1:0] phase;
    logic [3:0] vote_count, ones;
    logic       majority, too_high;
    logic [5:0] search_result;

    menip_sync vote_sync_flops (.clk(clk), .rst_n(rst_n), .d(zq_vote), .q(vote_sync));

    // A pull-up vote of 1 means the leg is too strong; on the pull-down leg at
    // zqmid it means the leg is too weak.
    assign majority = {ones, 1'b0} > {1'b0, votes};
    assign too_high = zq_select ? ~majority : majority;

    // code left by the last bit of the search
    assign search_result = too_high ? {code[5:1], 1'b0} : code;

    // Search code on the replica leg being calibrated
    always_comb begin
        zq_zp = zq_select ? code_up : code;
        zq_zn = zq_select ? code : code_down;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= Z_IDLE;
            done       <= 1'b0;
            fail       <= 1'b0;
            code_up     <= 6'd32;
            code_down   <= 6'd32;
            zq_select  <= 1'b0;
            zq_clock   <= 1'b0;
            checking   <= 1'b0;
            bit_index  <= '0;
            code       <= 6'd32;
            wait_count <= '0;
            phase      <= '0;
            vote_count <= '0;
            ones       <= '0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;

            // A stop (abort or time-out) ends the search where it is, and a
            // start always begins a new one, so a retry never finishes the
            // search of an earlier attempt.
            if (stop) begin
                state    <= Z_IDLE;
                zq_clock <= 1'b0;
            end else if (start) begin
                zq_select  <= 1'b0;
                zq_clock   <= 1'b0;
                checking   <= 1'b0;
                bit_index  <= 3'd5;
                code       <= 6'd32;
                wait_count <= settle;
                state      <= Z_SETTLE;
            end else begin
                case (state)
                    Z_IDLE: ;

                    Z_SETTLE: begin
                        if (wait_count != '0)
                            wait_count <= wait_count - 8'd1;
                        else begin
                            phase      <= '0;
                            vote_count <= '0;
                            ones       <= '0;
                            state      <= Z_VOTE;
                        end
                    end

                    // Clock high for three cycles; the vote is read through
                    // the synchroniser as the clock falls.
                    Z_VOTE: begin
                        phase <= phase + 2'd1;
                        if (phase == 2'd0)
                            zq_clock <= 1'b1;
                        if (phase == 2'd3) begin
                            zq_clock   <= 1'b0;
                            ones       <= ones + 4'(vote_sync);
                            vote_count <= vote_count + 4'd1;
                            if (vote_count + 4'd1 >= votes)
                                state <= Z_DECIDE;
                        end
                    end

                    // A code within the comparator's noise of its decision votes
                    // either way, and two neighbouring codes can both be, so
                    // the check votes two codes below the result and three
                    // above it, clear of both.
                    Z_DECIDE: begin
                        wait_count <= settle;
                        state      <= Z_SETTLE;
                        if (!checking) begin
                            // binary search
                            if (bit_index != 3'd0) begin
                                if (too_high)
                                    code[bit_index] <= 1'b0;
                                bit_index <= bit_index - 3'd1;
                                code[bit_index - 3'd1] <= 1'b1;
                            end else if (search_result < 6'd2 || search_result > 6'd60) begin
                                fail  <= 1'b1;
                                state <= Z_IDLE;
                            end else begin
                                checking <= 1'b1;
                                code     <= search_result - 6'd2;
                            end
                        end else if (bit_index == 3'd0) begin
                            // two codes below must not be too high
                            if (too_high) begin
                                fail  <= 1'b1;
                                state <= Z_IDLE;
                            end else begin
                                bit_index <= 3'd1;
                                code      <= code + 6'd5;
                            end
                        end else begin
                            // and three codes above must be
                            if (!too_high) begin
                                fail  <= 1'b1;
                                state <= Z_IDLE;
                            end else if (!zq_select) begin
                                code_up   <= code - 6'd3;
                                zq_select <= 1'b1;
                                checking  <= 1'b0;
                                bit_index <= 3'd5;
                                code      <= 6'd32;
                            end else begin
                                code_down <= code - 6'd3;
                                done      <= 1'b1;
                                state     <= Z_IDLE;
                            end
                        end
                    end

                    default: state <= Z_IDLE;
                endcase
            end
        end
    end

endmodule

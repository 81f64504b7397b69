// ==============================================================================
// menip_window.sv        Error-free delay window of one phase pair
// ==============================================================================

module menip_window (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       update,
    input  logic       clean,
    input  logic [6:0] code,
    input  logic [3:0] min_width,
    output logic       found,
    output logic [6:0] first,
    output logic [6:0] last,
    output logic       found_gap,
    output logic [6:0] gap_first,
    output logic [6:0] gap_last
);

    // A window counts only with an erroring code on each side, so a run that
    // is already clean at code 0 is skipped.
    typedef enum logic [1:0] {W_NONE, W_CLEAN, W_ERROR, W_OPEN} window_state_t;

    window_state_t state;
    logic [6:0]    open_first;
    logic          long_run;

    // A gap counts only between two runs of at least min_width clean codes.
    // Shorter clean runs are jitter at the edge of the closed part of the UI
    // and are taken into the gap.
    logic       gap_armed;
    logic [6:0] error_first;
    logic [6:0] error_last;
    logic [7:0] run_length;
    logic       gap_complete;

    assign long_run     = (code - open_first >= {3'd0, min_width});
    assign run_length   = (state == W_OPEN) ? {1'b0, code - open_first} + 8'd1 : 8'd1;
    assign gap_complete = clean && gap_armed && !found_gap &&
                          (state == W_ERROR || state == W_OPEN) &&
                          (run_length >= {4'd0, min_width});

    // reset and clear values
    task automatic restart();
        state       <= W_NONE;
        open_first  <= '0;
        found       <= 1'b0;
        first       <= '0;
        last        <= '0;
        gap_armed   <= 1'b0;
        error_first <= '0;
        error_last  <= '0;
        found_gap   <= 1'b0;
        gap_first   <= '0;
        gap_last    <= '0;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart();
        end else if (clear) begin
            restart();
        end else if (update) begin
            if (gap_complete) begin
                found_gap <= 1'b1;
                gap_first <= error_first;
                gap_last  <= (state == W_ERROR) ? code - 7'd1 : error_last;
            end

            case (state)
                W_NONE: begin
                    open_first <= code;
                    if (clean)
                        state <= W_CLEAN;
                    else
                        state <= W_ERROR;
                end
                W_ERROR: begin
                    if (clean) begin
                        open_first <= code;
                        error_last <= code - 7'd1;
                        state      <= W_OPEN;
                    end
                end
                default: begin
                    if (!clean) begin
                        if (state == W_OPEN && long_run) begin
                            found <= 1'b1;
                            first <= open_first;
                            last  <= code - 7'd1;
                        end
                        if (long_run) begin
                            gap_armed   <= 1'b1;
                            error_first <= code;
                        end
                        state <= W_ERROR;
                    end
                end
            endcase
        end
    end

endmodule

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
    output logic [6:0] last
);

    // A window counts only with an erroring code on each side, so a run that
    // is already clean at code 0 is skipped.
    typedef enum logic [1:0] {W_NONE, W_ERROR, W_OPEN} window_state_t;

    window_state_t state;
    logic [6:0]    open_first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= W_NONE;
            open_first <= '0;
            found      <= 1'b0;
            first      <= '0;
            last       <= '0;
        end else if (clear) begin
            state      <= W_NONE;
            open_first <= '0;
            found      <= 1'b0;
            first      <= '0;
            last       <= '0;
        end else if (update) begin
            case (state)
                W_NONE: begin
                    if (!clean)
                        state <= W_ERROR;
                end
                W_ERROR: begin
                    if (clean) begin
                        open_first <= code;
                        state      <= W_OPEN;
                    end
                end
                default: begin
                    if (!clean) begin
                        if (code - open_first >= {3'd0, min_width}) begin
                            found <= 1'b1;
                            first <= open_first;
                            last  <= code - 7'd1;
                        end
                        state <= W_ERROR;
                    end
                end
            endcase
        end
    end

endmodule

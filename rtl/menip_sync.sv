// ==============================================================================
// menip_sync.sv        Two-flop synchroniser and reset synchroniser
// ==============================================================================

// ------------------------------------------------------------------------------
// Level synchroniser
// ------------------------------------------------------------------------------

module menip_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] meta;

    // Each bit is synchronised on its own, so only single-bit levels and
    // toggles may pass here.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end

endmodule

// ------------------------------------------------------------------------------
// Reset, asserted at once and released on the clock
// ------------------------------------------------------------------------------

module menip_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta       <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            meta       <= 1'b1;
            rst_sync_n <= meta;
        end
    end

endmodule

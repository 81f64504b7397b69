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
    output logic [95:0] th,
    output logic [95:0] tl,
    output logic [6:0]  dl,
    output logic [3:0]  dc,
    output logic [95:0] rx_payload,
    output logic        rx_valid
);

    // Port list only; the body follows.
    assign prdata      = '0;
    assign pready      = 1'b1;
    assign pslverr     = 1'b0;
    assign train_ready = 1'b0;
    assign train_fail  = 1'b0;
    assign tx_word     = '0;
    assign tx_mid      = '0;
    assign zp          = 6'd32;
    assign zn          = 6'd32;
    assign rzn         = 6'd32;
    assign zq_zp       = 6'd32;
    assign zq_zn       = 6'd32;
    assign zq_select   = 1'b0;
    assign zq_clock    = 1'b0;
    assign th          = {16{6'd32}};
    assign tl          = {16{6'd32}};
    assign dl          = 7'd64;
    assign dc          = 4'd8;
    assign rx_payload  = '0;
    assign rx_valid    = 1'b0;

endmodule

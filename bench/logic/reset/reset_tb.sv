// ==============================================================================
// reset_tb.sv        Unknown outputs of the logic top after reset
// ==============================================================================

`timescale 1ps/1ps

module reset_tb;

    logic        clk = 1'b0, rst_n = 1'b0, auto_train = 1'b1;
    logic        tx_clk200 = 1'b0, rx_clk200 = 1'b0, rx_clk100 = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [95:0] tx_payload = '0;
    logic [31:0] rx_high = '0, rx_low = '0;
    logic        zq_vote = 1'b0;

    wire  [31:0] prdata;
    wire         pready, pslverr, train_ready, train_fail;
    wire  [63:0] tx_word;
    wire  [7:0]  tx_mid;
    wire  [5:0]  zp, zn, rzn, zq_zp, zq_zn;
    wire         zq_select, zq_clock, rx_valid;
    wire  [111:0] th, tl;
    wire  [95:0] rx_payload;
    wire  [6:0]  dl;
    wire  [3:0]  dc;

    menip_logic dut (.*);

    // --------------------------------------------------------------------------
    // Clocks and inputs
    // --------------------------------------------------------------------------

    // The forwarded clocks run at an offset from the core clock.
    always #5000 clk = ~clk;
    always #2500 tx_clk200 = ~tx_clk200;
    initial begin
        #1370;
        forever begin
            rx_clk200 = 1'b1;
            rx_clk100 = ~rx_clk100;
            #2500 rx_clk200 = 1'b0;
            #2500;
        end
    end

    always @(posedge clk) begin
        tx_payload <= {$urandom, $urandom, $urandom};
        zq_vote    <= $urandom;
        paddr      <= paddr + 8'd4;
    end

    always @(posedge rx_clk200) begin
        rx_high <= $urandom;
        rx_low  <= $urandom;
    end

    // --------------------------------------------------------------------------
    // Check
    // --------------------------------------------------------------------------

    logic [471:0] outputs;
    logic [471:0] unknown = '0;

    assign outputs = {prdata, pready, pslverr, train_ready, train_fail, tx_word, tx_mid, zp, zn, rzn,
                      zq_zp, zq_zn, zq_select, zq_clock, th, tl, dl, dc, rx_payload, rx_valid};

    // Each output bit is checked at every core and receive edge from the
    // second cycle of reset on.
    logic checking = 1'b0;

    always @(negedge clk or negedge rx_clk200)
        if (checking)
            for (int i = 0; i < $bits(outputs); i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                    unknown[i] = 1'b1;

    initial begin
        int count;
        #20000 checking = 1'b1;
        #80000 rst_n = 1'b1;
        #5000000;
        count = 0;
        for (int i = 0; i < $bits(outputs); i++)
            count += unknown[i];
        $display("reset_checked_outputs = %0d", $bits(outputs));
        $display("reset_unknown_outputs = %0d", count);
        $finish;
    end

endmodule

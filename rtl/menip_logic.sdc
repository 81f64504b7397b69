# ==============================================================================
# menip_logic.sdc        Clocks and port timing of the logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# clk and tx_clk200 come from one PLL with their rising edges together
create_clock -name clk       -period 10.0 [get_ports clk]
create_clock -name tx_clk200 -period 5.0  [get_ports tx_clk200]

# rx_divider outputs, rx_clk100 rising with an rx_clk200 edge
create_clock -name rx_clk200 -period 5.0  [get_ports rx_clk200]
create_clock -name rx_clk100 -period 10.0 [get_ports rx_clk100]

# Only toggles through two-flop synchronisers, and the buses that they hold
# steady, cross between the core and the forwarded clock.
set_clock_groups -asynchronous -group {clk tx_clk200} -group {rx_clk200 rx_clk100}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set core_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] tx_payload[*] auto_train}]
set core_outputs [get_ports {prdata[*] pready pslverr train_ready train_fail tx_mid[*]
                             zp[*] zn[*] rzn[*] zq_zp[*] zq_zn[*] zq_select zq_clock th[*] tl[*]}]

set_input_delay  2.0 -clock clk       $core_inputs
set_output_delay 2.0 -clock clk       $core_outputs
set_input_delay  1.0 -clock rx_clk200 [get_ports {rx_high[*] rx_low[*]}]
set_output_delay 1.0 -clock tx_clk200 [get_ports {tx_word[*]}]
set_output_delay 2.0 -clock rx_clk100 [get_ports {dl[*] dc[*] rx_payload[*] rx_valid}]

# The reset is asserted asynchronously and released through reset
# synchronisers; the comparator vote passes a synchroniser.
set_false_path -from [get_ports {rst_n zq_vote}]

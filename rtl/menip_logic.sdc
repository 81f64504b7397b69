# ==============================================================================
# menip_logic.sdc        Clocks, crossings and port timing of the logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# clk and tx_clk200 come from one PLL with their rising edges together
create_clock -name clk       -period 10.0 [get_ports clk]
create_clock -name tx_clk200 -period 5.0  [get_ports tx_clk200]

# rx_clk100 is rx_divider's half of rx_clk200 and rises with one of its
# rising edges, which the 8:16 capture relies on. The divider is outside the
# logic, so the timer finds no path between the two ports (STA-1062) and
# takes rx_clk100's latency from its own tree.
create_clock -name rx_clk200 -period 5.0 [get_ports rx_clk200]
create_generated_clock -name rx_clk100 -source [get_ports rx_clk200] -divide_by 2 \
    [get_ports rx_clk100]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Crossings between the core and the forwarded clock
# ------------------------------------------------------------------------------

set core_clocks    [get_clocks {clk tx_clk200}]
set receive_clocks [get_clocks {rx_clk200 rx_clk100}]

# The two domains are asynchronous, so no hold check applies between them.
set_false_path -hold -from $core_clocks    -to $receive_clocks
set_false_path -hold -from $receive_clocks -to $core_clocks

# Toggles into the two-flop synchronisers, and the operation fields, results
# and mirror words that they hand over, are bounded by one 10 ns period
# without clock latency. Each side takes a bus at least a period after the
# toggle that announces it has passed its synchroniser. OpenSTA has no bus
# skew check, and -ignore_clock_latency is its form of -datapath_only.
set core_launch [get_cells {train.op_* train.prbs_restart_toggle* train.prbs_clear_toggle*
                            train.prbs_check* train.mirror_ack_toggle*}]
set receive_launch [get_cells {rx.done_toggle* rx.vote_high* rx.vote_low* rx.aligned*
                               rx.rotation* rx.align_votes* rx.errors_even* rx.errors_odd*
                               rx.best_errors_even* rx.best_errors_odd* rx.mirror_*}]

set_max_delay 10.0 -ignore_clock_latency -from $core_launch    -to $receive_clocks
set_max_delay 10.0 -ignore_clock_latency -from $receive_launch -to $core_clocks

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

# An APB master holds paddr from the setup phase through the access phase
# and takes prdata at the end of the access phase, so the read multiplexer
# has two cycles from the address.
set_multicycle_path 2 -setup -from [get_ports {paddr[*]}] -to [get_ports {prdata[*]}]
set_multicycle_path 1 -hold  -from [get_ports {paddr[*]}] -to [get_ports {prdata[*]}]

# The reset is asserted asynchronously and released through a reset
# synchroniser in each domain, and the comparator vote passes a two-flop
# synchroniser. Both keep a bound of one core period. The input delay only
# makes the vote's first stage an endpoint, which a bound from an unclocked
# port alone does not.
set asynchronous_inputs [get_ports {rst_n zq_vote}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

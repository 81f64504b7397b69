# ==============================================================================
# antennas.tcl        Antenna diodes after global routing
# ==============================================================================

# The stock repair bridged most nets with jumpers, which the detailed router
# did not keep, so about 30 nets broke the ratio after routing and each
# repair rerouted the core. Diodes at the gates hold whatever layers the
# wires end on. The margin catches most routes that come out longer than
# their guides (a 30% margin left 17 nets, 50% left 8), and the stock
# repair after detailed routing takes the rest.
repair_antennas -diode_only -ratio_margin 50 -iterations 5
check_placement
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas.log

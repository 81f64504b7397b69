Menip lane levels: clock wire 1 and 0 at the receive pad
* ==============================================================================
* lane_levels.spice        Clock wire levels at the corner's codes
* ==============================================================================
* The clock front end averages its pad over tens of ns, longer than the lane's
* start-up window, so the lane starts that node at the mean of these two
* levels. lane.tcl writes the included files as for lane.spice.

.include models.spice
.include cells.spice
.include channel.spice
.include codes.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsupply_tx  vdd_tx    0        {vdd}
vground_tx  vss_tx    0        0
vsupply_rx  vdd_rx    0        {vdd}
vground_rx  vss_rx    0        0

* ------------------------------------------------------------------------------
* Clock driver, channel and terminations
* ------------------------------------------------------------------------------

vdinc     dinc 0 {vdd}
xdriverc  dinc zp_0 zp_1 zp_2 zp_3 zp_4 zp_5 zn_0 zn_1 zn_2 zn_3 zn_4 zn_5 mid_tx pad_txc vdd_tx vss_tx tx_driver

xchannel pad_tx0 pad_tx1 pad_tx2 pad_tx3 pad_tx4 pad_tx5 pad_tx6 pad_tx7 pad_txc
+        pad_rx0 pad_rx1 pad_rx2 pad_rx3 pad_rx4 pad_rx5 pad_rx6 pad_rx7 pad_rxc 0 channel_twisted

xterm0 pad_rx0 tap0 rzn_0 rzn_1 rzn_2 rzn_3 rzn_4 rzn_5 vdd_rx vss_rx rx_term
xterm1 pad_rx1 tap1 rzn_0 rzn_1 rzn_2 rzn_3 rzn_4 rzn_5 vdd_rx vss_rx rx_term
xterm2 pad_rx2 tap2 rzn_0 rzn_1 rzn_2 rzn_3 rzn_4 rzn_5 vdd_rx vss_rx rx_term
xterm3 pad_rx3 tap3 rzn_0 rzn_1 rzn_2 rzn_3 rzn_4 rzn_5 vdd_rx vss_rx rx_term
xterm4 pad_rx4 tap4 rzn_0 rzn_1 rzn_2 rzn_3 rzn_4 rzn_5 vdd_rx vss_rx rx_term
xterm5 pad_rx5 tap5 rzn_0 rzn_1 rzn_2 rzn_3 rzn_4 rzn_5 vdd_rx vss_rx rx_term
xterm6 pad_rx6 tap6 rzn_0 rzn_1 rzn_2 rzn_3 rzn_4 rzn_5 vdd_rx vss_rx rx_term
xterm7 pad_rx7 tap7 rzn_0 rzn_1 rzn_2 rzn_3 rzn_4 rzn_5 vdd_rx vss_rx rx_term
xtermc pad_rxc tapc rzn_0 rzn_1 rzn_2 rzn_3 rzn_4 rzn_5 vdd_rx vss_rx rx_term

* ------------------------------------------------------------------------------
* Operating points
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let level_1 = v(pad_rxc)
set level_1 = "$&level_1"
alter vdinc dc = 0
op
let clock_level_1_v = $level_1
let clock_level_0_v = v(pad_rxc)
let clock_average_v = (clock_level_1_v + clock_level_0_v) / 2
print clock_level_1_v clock_level_0_v clock_average_v
rusage all
.endc

.end

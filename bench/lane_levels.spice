Menip lane levels: clock average start from the lane's own power-up
* ==============================================================================
* lane_levels.spice        Clock wire level and clock average start
* ==============================================================================
* The clock front end averages its pad over about 30 ns, longer than the
* lane's start-up window, so the lane must start that node where the average
* will settle. The supply rise lifts the average through the replica's input
* gate, and the running clock settles it below the midpoint of the wire's
* static levels (40 mV lower at ff), so both are taken from one run of the
* lane's clock path on the lane's own supply rise. lane.tcl writes the
* included files as for lane.spice.

.include models.spice
.include cells.spice
.include channel.spice
.include clock_source.spice
.include codes.spice
.include stimulus.spice

* ------------------------------------------------------------------------------
* Supplies, 400 pH on each die rail, as in the lane
* ------------------------------------------------------------------------------

vsupply_tx    supply_tx 0         exp(0 {vdd} 0 {ramp_tau} 1 1)
l_vdd_tx      supply_tx vdd_tx    400p
l_vss_tx      vss_tx    0         400p
vsupply_rx    supply_rx 0         exp(0 {vdd} 0 {ramp_tau} 1 1)
l_vdd_rx      supply_rx vdd_rx    400p
l_vss_rx      vss_rx    0         400p
vsupply_clock vdd_clock vss_tx    exp(0 {vdd} 0 {ramp_tau} 1 1)

xdecap_tx     vdd_tx vss_tx tx_decap
xdecap_rx     vdd_rx vss_rx tx_decap

* ------------------------------------------------------------------------------
* Clock lane, channel and terminations
* ------------------------------------------------------------------------------

* 1010 on the shifted phase set, as in the lane
xserialc  vdd_tx vss_tx vdd_tx vss_tx pc0_tx pc1_tx pc2_tx pc3_tx dinc vdd_tx vss_tx tx_serializer
xdriverc  dinc zp_0 zp_1 zp_2 zp_3 zp_4 zp_5 zn_0 zn_1 zn_2 zn_3 zn_4 zn_5 mid_tx pad_txc vdd_tx vss_tx tx_driver

cpad_txc  pad_txc vss_tx 150f
cpad_rxc  pad_rxc vss_rx 150f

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
* Clock front end on the clock wire's tap
* ------------------------------------------------------------------------------

xbias     bias vdd_rx vss_rx rx_bias
xclock_fe tapc dc_0 dc_1 dc_2 dc_3 bias ck ckb vdd_rx vss_rx rx_clock_fe
xclock_delay ck ckb cd_0 cd_1 cd_2 cd_3 cd_4 cd_5 cd_6 cko ckob vdd_rx vss_rx rx_clock_delay

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Power-up with the average at zero
* ------------------------------------------------------------------------------

* From 15 ns on the average follows one time constant towards its settled
* value. The means over 15 to 25, 25 to 35 and 35 to 45 ns give that value and
* the time constant, and the average is near linear in its start, so the lane
* starts it where this run's average, pulled back over 20 ns, would have
* reached the settled value. Where the three means already agree within
* 0.5 mV, as at ss, the ratio is noise, so the lane starts the average on their
* mean and the time constant is read from the first 63% crossing instead.
tran 5p 45n 0 10p uic
meas tran clock_level_1_v max v(pad_rxc) from=35n to=45n
meas tran first avg v(xclock_fe.avg) from=15n to=25n
meas tran second avg v(xclock_fe.avg) from=25n to=35n
meas tran third avg v(xclock_fe.avg) from=35n to=45n
let level_63 = 0.632 * third
meas tran rise_63 when v(xclock_fe.avg)=$&level_63 cross=1
let ratio = (third - second) / (second - first)
if (abs(third - second) < 0.5m) & (abs(second - first) < 0.5m)
  let clock_average_v = (first + second + third) / 3
  let clock_average_tau_ns = rise_63 / 1n
  let clock_average_initial_v = clock_average_v
  print clock_average_v clock_average_tau_ns clock_average_initial_v
else
if (ratio > 0) & (ratio < 0.95)
  let clock_average_v = third + (third - second) * ratio / (1 - ratio)
  let clock_average_tau_ns = -10 / ln(ratio)
  let clock_average_initial_v = (clock_average_v - first) * exp(20 / clock_average_tau_ns)
  print clock_average_v clock_average_tau_ns clock_average_initial_v
else
  echo "the clock average does not settle towards one value"
end
end
rusage all
.endc

.end

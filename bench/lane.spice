Menip lane: one transistor pair through the twisted channel with six aggressors
* ==============================================================================
* lane.spice        Transistor pair, channel, aggressors and clock path
* ==============================================================================
* lane.tcl writes the included files into the run folder for the corner:
* models, cells and channel, the bench's aggressor and receive stand-ins, the
* codes, the sources, the clock average's initial value and the slicers' offsets.

.include models.spice
.include cells.spice
.include channel.spice
.include aggressor.spice
.include receive_load.spice
.include clock_source.spice
.include codes.spice
.include stimulus.spice
.include start.spice

* Input-pair offsets of the eight slicers, 10.4 mV sigma from the kit's PMOS
* matching data with seed 12 (bench/slicer_offsets.txt), as delvto shifts of
* the input devices. lane.tcl finds the drawn pair's devices in the extraction.
.include offsets.spice

* ------------------------------------------------------------------------------
* Supplies, 400 pH on each die rail
* ------------------------------------------------------------------------------

* Both dies power up from zero with every node at zero, so no operating point
* is solved. The bench supply rises exponentially with time constant ramp_tau
* and reaches each die through its 400 pH leads. A linear ramp of 5 ns rang
* through the leads and tx_decap to 9 to 12% above VDD, because the lead
* current was still high when the ramp stopped. An exponential rise brings
* that current down with its slope. With a time constant of 1.9 ns or more
* the supply loop alone settles onto VDD from below at tt, ss and ff, so the
* rails follow the supply without overshoot and start-up is proven at the
* corner's own supply. ramp_tau is 2.5 ns. Once data runs, its own supply
* bounce still lifts the rails, by 28 to 30 mV at tt, ss and ff, more than
* anything in the start-up window, where the linear ramp gave 215 mV at ff.
* The lane prints these figures in every run.
vsupply_tx  supply_tx 0        exp(0 {vdd} 0 {ramp_tau} 1 1)
l_vdd_tx    supply_tx vdd_tx   400p
l_vss_tx    vss_tx    0        400p
vsupply_rx  supply_rx 0        exp(0 {vdd} 0 {ramp_tau} 1 1)
l_vdd_rx    supply_rx vdd_rx   400p
l_vss_rx    vss_rx    0        400p

* the bench phase generator's own quiet supply, on the transmit die's ground
vsupply_clock vdd_clock vss_tx exp(0 {vdd} 0 {ramp_tau} 1 1)

xdecap_tx   vdd_tx vss_tx tx_decap
xdecap_rx   vdd_rx vss_rx tx_decap

* ammeters of the built pair's clocked logic and of the receive stand-in, for
* the energy estimate
vmeter_txpair vdd_tx vdd_txpair 0
vmeter_rxpair vdd_rx vdd_rxpair 0
vmeter_rxload vdd_rx vdd_rxload 0

* ------------------------------------------------------------------------------
* Transmit pair, wires 0 and 1
* ------------------------------------------------------------------------------

xretimer0 wd0_0 wd0_1 wd0_2 wd0_3 wd0_4 wd0_5 wd0_6 wd0_7 clk200_tx p0_tx p1_tx p2_tx p3_tx
+         q0_0 q0_1 q0_2 q0_3 vdd_txpair vss_tx tx_retimer
xserial0  q0_0 q0_1 q0_2 q0_3 p0_tx p1_tx p2_tx p3_tx din0 vdd_txpair vss_tx tx_serializer
xdriver0  din0 zp_0 zp_1 zp_2 zp_3 zp_4 zp_5 zn_0 zn_1 zn_2 zn_3 zn_4 zn_5 mid_tx pad_tx0 vdd_tx vss_tx tx_driver

xretimer1 wd1_0 wd1_1 wd1_2 wd1_3 wd1_4 wd1_5 wd1_6 wd1_7 clk200_tx p0_tx p1_tx p2_tx p3_tx
+         q1_0 q1_1 q1_2 q1_3 vdd_txpair vss_tx tx_retimer
xserial1  q1_0 q1_1 q1_2 q1_3 p0_tx p1_tx p2_tx p3_tx din1 vdd_txpair vss_tx tx_serializer
xdriver1  din1 zp_0 zp_1 zp_2 zp_3 zp_4 zp_5 zn_0 zn_1 zn_2 zn_3 zn_4 zn_5 mid_tx pad_tx1 vdd_tx vss_tx tx_driver

* ------------------------------------------------------------------------------
* Forwarded clock, 1010 on the shifted phase set
* ------------------------------------------------------------------------------

xserialc  vdd_tx vss_tx vdd_tx vss_tx pc0_tx pc1_tx pc2_tx pc3_tx dinc vdd_tx vss_tx tx_serializer
xdriverc  dinc zp_0 zp_1 zp_2 zp_3 zp_4 zp_5 zn_0 zn_1 zn_2 zn_3 zn_4 zn_5 mid_tx pad_txc vdd_tx vss_tx tx_driver

* ------------------------------------------------------------------------------
* Aggressors, wires 2 to 7, on the transmit die's supply
* ------------------------------------------------------------------------------

* reduced stand-ins at the pair's codes, a bench part
xdriver2  din2 pad_tx2 vdd_tx vss_tx aggressor zp={code_zp} zn={code_zn}
xdriver3  din3 pad_tx3 vdd_tx vss_tx aggressor zp={code_zp} zn={code_zn}
xdriver4  din4 pad_tx4 vdd_tx vss_tx aggressor zp={code_zp} zn={code_zn}
xdriver5  din5 pad_tx5 vdd_tx vss_tx aggressor zp={code_zp} zn={code_zn}
xdriver6  din6 pad_tx6 vdd_tx vss_tx aggressor zp={code_zp} zn={code_zn}
xdriver7  din7 pad_tx7 vdd_tx vss_tx aggressor zp={code_zp} zn={code_zn}

* ------------------------------------------------------------------------------
* Pads and channel
* ------------------------------------------------------------------------------

cpad_tx0 pad_tx0 vss_tx 150f
cpad_tx1 pad_tx1 vss_tx 150f
cpad_tx2 pad_tx2 vss_tx 150f
cpad_tx3 pad_tx3 vss_tx 150f
cpad_tx4 pad_tx4 vss_tx 150f
cpad_tx5 pad_tx5 vss_tx 150f
cpad_tx6 pad_tx6 vss_tx 150f
cpad_tx7 pad_tx7 vss_tx 150f
cpad_txc pad_txc vss_tx 150f

xchannel pad_tx0 pad_tx1 pad_tx2 pad_tx3 pad_tx4 pad_tx5 pad_tx6 pad_tx7 pad_txc
+        pad_rx0 pad_rx1 pad_rx2 pad_rx3 pad_rx4 pad_rx5 pad_rx6 pad_rx7 pad_rxc 0 channel_twisted

cpad_rx0 pad_rx0 vss_rx 150f
cpad_rx1 pad_rx1 vss_rx 150f
cpad_rx2 pad_rx2 vss_rx 150f
cpad_rx3 pad_rx3 vss_rx 150f
cpad_rx4 pad_rx4 vss_rx 150f
cpad_rx5 pad_rx5 vss_rx 150f
cpad_rx6 pad_rx6 vss_rx 150f
cpad_rx7 pad_rx7 vss_rx 150f
cpad_rxc pad_rxc vss_rx 150f

* ------------------------------------------------------------------------------
* Terminations
* ------------------------------------------------------------------------------

* Wires 0 and 1 end in the drawn front end below.
xterm2 pad_rx2 tap2 rzn_0 rzn_1 rzn_2 rzn_3 rzn_4 rzn_5 vdd_rx vss_rx rx_term
xterm3 pad_rx3 tap3 rzn_0 rzn_1 rzn_2 rzn_3 rzn_4 rzn_5 vdd_rx vss_rx rx_term
xterm4 pad_rx4 tap4 rzn_0 rzn_1 rzn_2 rzn_3 rzn_4 rzn_5 vdd_rx vss_rx rx_term
xterm5 pad_rx5 tap5 rzn_0 rzn_1 rzn_2 rzn_3 rzn_4 rzn_5 vdd_rx vss_rx rx_term
xterm6 pad_rx6 tap6 rzn_0 rzn_1 rzn_2 rzn_3 rzn_4 rzn_5 vdd_rx vss_rx rx_term
xterm7 pad_rx7 tap7 rzn_0 rzn_1 rzn_2 rzn_3 rzn_4 rzn_5 vdd_rx vss_rx rx_term
xtermc pad_rxc tapc rzn_0 rzn_1 rzn_2 rzn_3 rzn_4 rzn_5 vdd_rx vss_rx rx_term

* ------------------------------------------------------------------------------
* Receive pair: summer, slicers, retimer
* ------------------------------------------------------------------------------

xbias    bias vdd_rx vss_rx rx_bias
* The drawn front end holds both terminations of the pair, the summer and the
* phase-0 slicer pair, with their own extracted wiring.
xfront pad_rx0 pad_rx1 rzn_0 rzn_1 rzn_2 rzn_3 rzn_4 rzn_5 bias ph0
+      th0_0 th0_1 th0_2 th0_3 th0_4 th0_5 th0_6 tl0_0 tl0_1 tl0_2 tl0_3 tl0_4 tl0_5 tl0_6
+      h0 l0 sum_p sum_n vdd_rxpair vss_rx rx_front

* estimated route of the summer outputs past the other three slicer pairs
cw_route_p sum_p vss_rx 15f
cw_route_n sum_n vss_rx 15f

xhigh1 sum_p sum_n ph1 th1_0 th1_1 th1_2 th1_3 th1_4 th1_5 th1_6 h1 vdd_rxpair vss_rx rx_slicer
xlow1  sum_n sum_p ph1 tl1_0 tl1_1 tl1_2 tl1_3 tl1_4 tl1_5 tl1_6 l1 vdd_rxpair vss_rx rx_slicer
xhigh2 sum_p sum_n ph2 th2_0 th2_1 th2_2 th2_3 th2_4 th2_5 th2_6 h2 vdd_rxpair vss_rx rx_slicer
xlow2  sum_n sum_p ph2 tl2_0 tl2_1 tl2_2 tl2_3 tl2_4 tl2_5 tl2_6 l2 vdd_rxpair vss_rx rx_slicer
xhigh3 sum_p sum_n ph3 th3_0 th3_1 th3_2 th3_3 th3_4 th3_5 th3_6 h3 vdd_rxpair vss_rx rx_slicer
xlow3  sum_n sum_p ph3 tl3_0 tl3_1 tl3_2 tl3_3 tl3_4 tl3_5 tl3_6 l3 vdd_rxpair vss_rx rx_slicer

* wiring inside the schematic slicers, from the drawn slicer's extraction
cw_drain_p_h1  xhigh1.drain_p     vss_rx 11.5f
cw_drain_n_h1  xhigh1.drain_n     vss_rx 11.1f
cw_clkb_h1     xhigh1.clkb        vss_rx 12.4f
cw_set_h1      xhigh1.latch_set   vss_rx 5.5f
cw_reset_h1    xhigh1.latch_reset vss_rx 5.7f
cw_drain_p_l1  xlow1.drain_p      vss_rx 11.5f
cw_drain_n_l1  xlow1.drain_n      vss_rx 11.1f
cw_clkb_l1     xlow1.clkb         vss_rx 12.4f
cw_set_l1      xlow1.latch_set    vss_rx 5.5f
cw_reset_l1    xlow1.latch_reset  vss_rx 5.7f
cw_drain_p_h2  xhigh2.drain_p     vss_rx 11.5f
cw_drain_n_h2  xhigh2.drain_n     vss_rx 11.1f
cw_clkb_h2     xhigh2.clkb        vss_rx 12.4f
cw_set_h2      xhigh2.latch_set   vss_rx 5.5f
cw_reset_h2    xhigh2.latch_reset vss_rx 5.7f
cw_drain_p_l2  xlow2.drain_p      vss_rx 11.5f
cw_drain_n_l2  xlow2.drain_n      vss_rx 11.1f
cw_clkb_l2     xlow2.clkb         vss_rx 12.4f
cw_set_l2      xlow2.latch_set    vss_rx 5.5f
cw_reset_l2    xlow2.latch_reset  vss_rx 5.7f
cw_drain_p_h3  xhigh3.drain_p     vss_rx 11.5f
cw_drain_n_h3  xhigh3.drain_n     vss_rx 11.1f
cw_clkb_h3     xhigh3.clkb        vss_rx 12.4f
cw_set_h3      xhigh3.latch_set   vss_rx 5.5f
cw_reset_h3    xhigh3.latch_reset vss_rx 5.7f
cw_drain_p_l3  xlow3.drain_p      vss_rx 11.5f
cw_drain_n_l3  xlow3.drain_n      vss_rx 11.1f
cw_clkb_l3     xlow3.clkb         vss_rx 12.4f
cw_set_l3      xlow3.latch_set    vss_rx 5.5f
cw_reset_l3    xlow3.latch_reset  vss_rx 5.7f

xretimer_rx h0 h1 h2 h3 l0 l1 l2 l3 ph0 ph1 ph2 ph3 clk200
+           dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 vdd_rxpair vss_rx rx_retimer

* ------------------------------------------------------------------------------
* Receive clock path
* ------------------------------------------------------------------------------

xclock_fe    tapc dc_0 dc_1 dc_2 dc_3 bias ck ckb vdd_rx vss_rx rx_clock_fe
xclock_delay ck ckb cd_0 cd_1 cd_2 cd_3 cd_4 cd_5 cd_6 cko ckob vdd_rx vss_rx rx_clock_delay
xdivider     cko ckob ph0 ph1 ph2 ph3 clk200 clk100 vdd_rx vss_rx rx_divider

* ------------------------------------------------------------------------------
* Loads of blocks not built in transistors
* ------------------------------------------------------------------------------

* six slicers of the three other pairs on each phase
cload_ph0 ph0 vss_rx 65f
cload_ph1 ph1 vss_rx 65f
cload_ph2 ph2 vss_rx 65f
cload_ph3 ph3 vss_rx 65f

* Clock inputs of the three other pairs' rx_retimers, as kit MIM capacitors
* at 2 fF/um2. One retimer takes 4.85, 6.12, 5.91 and 6.20 fF on p0 to p3 and
* 5.70 fF on clk200 (charge of a rising edge over VDD, block bench rx_load,
* tt). Each line gets three times that and 15 fF of estimated route (three
* 40 um branches of met2), less the 7.6 fF that the receive stand-in's input
* already puts there: 21.9, 25.7, 25.1, 25.9 and 24.5 fF.
xcretimer_ph0    ph0    vss_rx sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xcretimer_ph1    ph1    vss_rx sky130_fd_pr__cap_mim_m3_1 w=3.43 l=3.43
xcretimer_ph2    ph2    vss_rx sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcretimer_ph3    ph3    vss_rx sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
xcretimer_clk200 clk200 vss_rx sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35

* Supply charge of the three other pairs' slicers and retimers, drawn on the
* same edges through the receive rail's 400 pH (bench/receive_load.spice).
* Against three times one pair's eight slicers and retimer in the block bench
* rx_load at tt, it draws 1094.6 fC a UI against 1096.7 fC, and 2444.6,
* 2012.8 and 2285.7 fC against 2447.9, 2014.9 and 2281.5 fC in the two UI
* around a clk200 rise, the two quiet UI after it and the two around its fall.
xload_rx ph0 ph1 ph2 ph3 clk200 vdd_rxload vss_rx receive_load

* the 8:16 logic and word clocks
cload_clk200 clk200 vss_rx 30f
cload_clk100 clk100 vss_rx 30f
cload_dh0 dh0 vss_rx 5f
cload_dh1 dh1 vss_rx 5f
cload_dh2 dh2 vss_rx 5f
cload_dh3 dh3 vss_rx 5f
cload_dh4 dh4 vss_rx 5f
cload_dh5 dh5 vss_rx 5f
cload_dh6 dh6 vss_rx 5f
cload_dh7 dh7 vss_rx 5f
cload_dl0 dl0 vss_rx 5f
cload_dl1 dl1 vss_rx 5f
cload_dl2 dl2 vss_rx 5f
cload_dl3 dl3 vss_rx 5f
cload_dl4 dl4 vss_rx 5f
cload_dl5 dl5 vss_rx 5f
cload_dl6 dl6 vss_rx 5f
cload_dl7 dl7 vss_rx 5f

* the other pairs' summers and the clock replica share the bias line
cload_bias bias vss_rx 50f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* start-up window, then at least 127 symbols and the receive latency
.csparam run_stop={run_stop}

* The blocks' own edges set the step, about 100 timepoints a ns, so the
* maximum step does not bound them. The looser current and voltage tolerances
* cut Newton iterations at the receive blocks' high-impedance nodes, and bypass
* skips the evaluation of devices whose terminal voltages have not moved,
* which cut the iterations by a third and the CPU by close to half. trtol
* sets the accuracy: against a reference run at trtol=3 and a 10 ps maximum
* step, trtol=15 places the received clock about 20 ps late and the pad
* edges within 7 ps. trtol=7 halves those errors for 50% more CPU.
* Trapezoidal integration was cheaper by a quarter but moved the pad edges
* by up to 20 ps.
.options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-4 trtol=15 klu bypass=1

* the waveforms that lane_measure.py reads, and no others
.save v(sum_p) v(sum_n) v(clk200) v(dh0) v(dh1) v(dh2) v(dh3) v(dh4) v(dh5) v(dh6) v(dh7)
+     v(dl0) v(dl1) v(dl2) v(dl3) v(dl4) v(dl5) v(dl6) v(dl7) v(vdd_tx) v(vss_tx) v(vdd_rx) v(vss_rx)
+     i(vsupply_tx) i(vsupply_rx) i(vmeter_txpair) i(vmeter_rxpair) i(vmeter_rxload) v(pad_rx0) v(pad_rx1)
+     v(ph0) v(ph1) v(ph2) v(ph3) v(cko) v(ck) v(bias) v(xclock_fe.avg)
+     v(h0) v(h1) v(h2) v(h3) v(l0) v(l1) v(l2) v(l3) v(xretimer_rx.cw)

.control
set num_threads=1

* in chunks, each reported for the progress line; the count bounds the loop
* if a chunk fails
let chunk = 10n
let next = chunk
stop when time > $&next
tran 20p $&run_stop 0 40p uic
repeat 100
  let now = time[length(time) - 1]
  if now > run_stop * 0.9999
    break
  end
  echo lane: simulated $&now s of $&run_stop s
  rusage tranpoints traniter
  delete all
  let next = next + chunk
  if next < run_stop
    stop when time > $&next
  end
  resume
end
let now = time[length(time) - 1]
echo lane: simulated $&now s of $&run_stop s
rusage all

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lane.dat v(sum_p) v(sum_n) v(clk200) v(dh0) v(dh1) v(dh2) v(dh3) v(dh4) v(dh5) v(dh6) v(dh7) v(dl0) v(dl1) v(dl2) v(dl3) v(dl4) v(dl5) v(dl6) v(dl7) v(vdd_tx) v(vss_tx) v(vdd_rx) v(vss_rx) i(vsupply_tx) i(vsupply_rx) i(vmeter_txpair) i(vmeter_rxpair) i(vmeter_rxload) v(pad_rx0) v(pad_rx1) v(ph0) v(ph1) v(ph2) v(ph3) v(cko) v(ck) v(bias) v(xclock_fe.avg) v(h0) v(h1) v(h2) v(h3) v(l0) v(l1) v(l2) v(l3) v(xretimer_rx.cw)
.endc
.end

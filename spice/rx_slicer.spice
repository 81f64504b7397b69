* ==============================================================================
* rx_slicer.spice        PMOS StrongARM slicer with trim DAC and SR latch
* ==============================================================================

.subckt rx_slicer inp inn clk t0 t1 t2 t3 t4 t5 q vdd vss

* ------------------------------------------------------------------------------
* Clock inverter
* ------------------------------------------------------------------------------

* The core evaluates while clkb is low, so the decision is taken on the rising
* edge of clk. 2:1 ratio, drives the tail and four reset gates within 30 ps.
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire load
cw_clkb clkb vss 1.5f

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------

* tail shared by the input and trim pairs, wide enough that the tail node
* recovers quickly after reset
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Balanced pair. The threshold comes from the trim pair below, so it holds
* over the corners instead of scaling with the pair's overdrive.
* 4.7 um keeps each input under 8 fF, the summer's allowance for each of the
* eight slicers on one output.
xinp drain_p inp tail vdd sky130_fd_pr__pfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98
xinn drain_n inn tail vdd sky130_fd_pr__pfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98

* Trim pair, a copy of the input pair, so it moves the threshold by its own
* gate difference at every corner.
xtrimp drain_p trim_p tail vdd sky130_fd_pr__pfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98
xtrimn drain_n trim_n tail vdd sky130_fd_pr__pfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98

* latch pfets: sources on the integrating nodes, carry the regeneration.
* Twice the first cut, and the nfets too, because the trim pair halves the
* input pair's share of the tail and so doubles the latch's offset at the input.
xlatp latch_reset latch_set drain_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatn latch_set latch_reset drain_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* latch nfets: small, so the outputs rise before the nfet pair engages
xlanp latch_reset latch_set vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlann latch_set latch_reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to vss, minimum size: 1.25 ns of reset is ample
xrstdp drain_p     clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstdn drain_n     clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstlr latch_reset clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstls latch_set   clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire load
cw_latch_set   latch_set   vss 0.5f
cw_latch_reset latch_reset vss 0.5f

* ------------------------------------------------------------------------------
* Trim DAC
* ------------------------------------------------------------------------------

* bit inverters, so the ladder works from the slicer's own supply. Their
* pull-up and pull-down are sized to about the same on-resistance, a few
* kohm against the 400 kohm legs. At minimum size the pull-up was about
* 10 kohm weaker, and the 31 to 32 step came out 0.6 LSB short.
xtinv0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtinv0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtinv1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtinv1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtinv2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtinv2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtinv3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtinv3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtinv4p t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtinv4n t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtinv5p t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtinv5n t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* R-2R ladder, 200 and 400 kohm: vdd (63 - code) / 64 behind 200 kohm
xrl0  ladder0 vss     vss sky130_fd_pr__res_high_po w=0.35 l=401.05
xrb0  ladder0 t0b     vss sky130_fd_pr__res_high_po w=0.35 l=401.05
xrs1  ladder0 ladder1 vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrb1  ladder1 t1b     vss sky130_fd_pr__res_high_po w=0.35 l=401.05
xrs2  ladder1 ladder2 vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrb2  ladder2 t2b     vss sky130_fd_pr__res_high_po w=0.35 l=401.05
xrs3  ladder2 ladder3 vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrb3  ladder3 t3b     vss sky130_fd_pr__res_high_po w=0.35 l=401.05
xrs4  ladder3 ladder4 vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrb4  ladder4 t4b     vss sky130_fd_pr__res_high_po w=0.35 l=401.05
xrs5  ladder4 trim_p  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrb5  trim_p  t5b     vss sky130_fd_pr__res_high_po w=0.35 l=401.05

* The ladder's 200 kohm meets 90.8 and 14.2 kohm on trim_p, so trim_p moves
* by 5.8% of the ladder, 1.6 mV a code at 1.71 V. trim_n is a divider with
* the same 11.6 kohm source, 96 mV above trim_p at code 32, which sets the
* threshold there near 100 mV. Both scale with the supply, so a step moves
* 10% from 1.71 to 1.89 V and not with process or temperature.
xrtpu   trim_p  vdd    vss sky130_fd_pr__res_high_po w=0.35 l=90.31
xrtpd   trim_p  vss    vss sky130_fd_pr__res_high_po w=0.35 l=13.29
xrtnu   trim_n  vdd    vss sky130_fd_pr__res_high_po w=0.35 l=54.03
xrtnd   trim_n  vss    vss sky130_fd_pr__res_high_po w=0.35 l=13.77

* both trim gates held against the core's kickback alike
xctp trim_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xctn trim_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Output buffers and SR latch
* ------------------------------------------------------------------------------

* The latch has no reset, so q is undefined until the first rising edge of clk.

* small, to keep the load on the latch outputs low
xbufsp set_b   latch_set   vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbufsn set_b   latch_set   vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xbufrp reset_b latch_reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbufrn reset_b latch_reset vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* q side: drives the retimer flip-flop and 10 fF of wire
xqp1 q     set_b vdd   vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xqp2 q     qb    vdd   vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xqn1 q     set_b q_mid vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xqn2 q_mid qb    vss   vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* qb side: internal, lighter than the q side
xqbp1 qb     reset_b vdd    vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xqbp2 qb     q       vdd    vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xqbn1 qb     reset_b qb_mid vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xqbn2 qb_mid q       vss    vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

.ends rx_slicer

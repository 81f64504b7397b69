* ==============================================================================
* tx_retimer.spice        8:4 retiming of one wire's word
* ==============================================================================

* ------------------------------------------------------------------------------
* Flip-flop, static master-slave, rising edge
* ------------------------------------------------------------------------------

.subckt tx_retimer_dff d clk q vdd vss

* local clocks
xck1_n   clkb   clk    vss    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xck1_p   clkb   clk    vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xck2_n   clki   clkb   vss    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xck2_p   clki   clkb   vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* master, transparent while clk is low
xtm_n    d      clkb   m1     vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
xtm_p    d      clki   m1     vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
xim_n    m2     m1     vss    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xim_p    m2     m1     vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
* weak long-channel keeper, overridden by the input gate
xfm_n    m3     m2     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfm_p    m3     m2     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkm_n    m3     clki   m1     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkm_p    m3     clkb   m1     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, transparent while clk is high
xts_n    m2     clki   s1     vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
xts_p    m2     clkb   s1     vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
xfs_n    s3     q      vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs_p    s3     q      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xks_n    s3     clkb   s1     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xks_p    s3     clki   s1     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, 2x: one serialiser branch or one flip-flop
xiq_n    q      s1     vss    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xiq_p    q      s1     vdd    vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

.ends tx_retimer_dff

* ------------------------------------------------------------------------------
* Word-half select, a when sel=1 else b
* ------------------------------------------------------------------------------

.subckt tx_retimer_mux a b sel selb y vdd vss

xna_n1   na_x   a      vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna_n2   na     sel    na_x   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna_p1   na     a      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna_p2   na     sel    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xnb_n1   nb_x   b      vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb_n2   nb     selb   nb_x   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb_p1   nb     b      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb_p2   nb     selb   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xny_n1   ny_x   na     vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xny_n2   y      nb     ny_x   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xny_p1   y      na     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xny_p2   y      nb     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends tx_retimer_mux

* ------------------------------------------------------------------------------
* Retimer
* ------------------------------------------------------------------------------

* clk200 is high for the first half of the word, so the p2 edge inside that
* half takes d0..d3 and the next p2 edge takes d4..d7. Both p2 edges sit
* 1.25 ns from any clk200 edge. Lanes 2 and 3 pass one more flip-flop on p0 to
* launch on the edge that opens window 0. d0 goes out in the window that opens
* 2.5 ns (4 UI) after clk200 rises.
.subckt tx_retimer d0 d1 d2 d3 d4 d5 d6 d7 clk200 p0 p1 p2 p3 q0 q1 q2 q3 vdd vss

* half select
xsb_n    selb   clk200 vss    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsb_p    selb   clk200 vdd    vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xsl_n    sel    selb   vss    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsl_p    sel    selb   vdd    vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
* estimated wire load
cw_sel   sel    vss 5f
* estimated wire load
cw_selb  selb   vss 5f

* word halves
xmux0    d0 d4 sel selb word0 vdd vss tx_retimer_mux
xmux1    d1 d5 sel selb word1 vdd vss tx_retimer_mux
xmux2    d2 d6 sel selb word2 vdd vss tx_retimer_mux
xmux3    d3 d7 sel selb word3 vdd vss tx_retimer_mux

* capture on p2
xcap0    word0 p2 q0    vdd vss tx_retimer_dff
xcap1    word1 p2 q1    vdd vss tx_retimer_dff
xcap2    word2 p2 held2 vdd vss tx_retimer_dff
xcap3    word3 p2 held3 vdd vss tx_retimer_dff

* launch of lanes 2 and 3 on p0
xlau2    held2 p0 q2    vdd vss tx_retimer_dff
xlau3    held3 p0 q3    vdd vss tx_retimer_dff

.ends tx_retimer

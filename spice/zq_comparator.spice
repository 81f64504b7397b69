* ==============================================================================
* zq_comparator.spice        StrongARM comparator against half the supply
* ==============================================================================

.subckt zq_comparator inp clk q vdd vss

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* Four 5.73 x 50 um units a side hold the divider's ratio to 0.1% (1 sigma),
* about 0.7 mV at the tap, for 11.4 kohm a side and 79 uA.
xrtop1    vdd      rt1      vss  sky130_fd_pr__res_high_po w=5.73 l=50
xrtop2    rt1      rt2      vss  sky130_fd_pr__res_high_po w=5.73 l=50
xrtop3    rt2      rt3      vss  sky130_fd_pr__res_high_po w=5.73 l=50
xrtop4    rt3      ref      vss  sky130_fd_pr__res_high_po w=5.73 l=50
xrbot1    ref      rb1      vss  sky130_fd_pr__res_high_po w=5.73 l=50
xrbot2    rb1      rb2      vss  sky130_fd_pr__res_high_po w=5.73 l=50
xrbot3    rb2      rb3      vss  sky130_fd_pr__res_high_po w=5.73 l=50
xrbot4    rb3      vss      vss  sky130_fd_pr__res_high_po w=5.73 l=50

* Each evaluation kicks both input gates by a few tens of fC. The gates sit on
* equal 6.4 pF, so the kicks are equal on both sides at the decision, and the
* tap's mean stays at the divider's value. Without the input's own capacitor
* its kick, small behind 100 ohm, nonetheless put the trip point 10 mV high.
xcref1    ref      vss      sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcref2    ref      vss      sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* ------------------------------------------------------------------------------
* Input filter
* ------------------------------------------------------------------------------

* 1.1 kohm slows the gate's recovery from a kick to 7 ns, near the tap's
* 37 ns. The input settles to 0.1 mV within 60 ns of a code change.
xrin      inp      gin      vss  sky130_fd_pr__res_high_po_1p41 l=3.55
xcin1     gin      vss      sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcin2     gin      vss      sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------

* Evaluates while clk is high. q rises when gin is above ref.

* tail
xtail     tail     clk      vss      vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* input pair, 16 um2 each for 1.2 mV (1 sigma) of threshold mismatch; the
* pair sets most of the offset, the latch little
xinp      dp       gin      tail     vss  sky130_fd_pr__nfet_01v8 w=16   l=1    ad=4.64   as=4.64   pd=32.58 ps=32.58
xinn      dn       ref      tail     vss  sky130_fd_pr__nfet_01v8 w=16   l=1    ad=4.64   as=4.64   pd=32.58 ps=32.58

* latch, long devices: their mismatch is divided by the pair's gain
xlatn_p   outn     outp     dp       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
xlatn_n   outp     outn     dn       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
xlatp_p   outn     outp     vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
xlatp_n   outp     outn     vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58

* precharge to vdd while clk is low
xpre_op   outp     clk      vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpre_on   outn     clk      vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpre_dp   dp       clk      vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpre_dn   dn       clk      vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* estimated wire load
cw_outp   outp     vss      2f
* estimated wire load
cw_outn   outn     vss      2f

* ------------------------------------------------------------------------------
* Output buffers and set-reset latch
* ------------------------------------------------------------------------------

* Inverters load the core outputs the same way whatever q holds. With the
* latch gates on the core directly, their load followed the last decision and
* gave 5.6 mV of hysteresis.
xbufs_p   set      outn     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xbufs_n   set      outn     vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xbufr_p   reset    outp     vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xbufr_n   reset    outp     vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* NOR pair, holds q while both buffers are low in precharge
xsq_p1    sq       reset    vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xsq_p2    q        qb       sq       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xsq_n1    q        reset    vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xsq_n2    q        qb       vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xsqb_p1   sqb      set      vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xsqb_p2   qb       q        sqb      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xsqb_n1   qb       set      vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xsqb_n2   qb       q        vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* estimated wire load
cw_q      q        vss      5f

.ends zq_comparator

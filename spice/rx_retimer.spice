* ==============================================================================
* rx_retimer.spice        4:8 retiming of one pair's H and L decisions
* ==============================================================================

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------

.subckt rx_retimer_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends rx_retimer_inv

* ------------------------------------------------------------------------------
* Clocked-inverter latch, transparent while en is high
* ------------------------------------------------------------------------------

* Dynamic C2MOS stage with the clock devices next to the output, so a data
* change while the latch is opaque cannot share charge onto the held node.
* No stage holds its node longer than 2.5 ns. A pair of these latches on
* complementary clocks does not race through during clock overlap, because
* one overlap state turns on only pull-ups and the other only pull-downs.
.subckt rx_retimer_latch d qb en enb vdd vss wn=0.42 wp=0.84
xpd pm d   vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc qb enb pm  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xnc qb en  nm  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnd nm d   vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rx_retimer_latch

* ------------------------------------------------------------------------------
* Flip-flop, rising edge of c
* ------------------------------------------------------------------------------

* The slave is sized up where the flop drives a word line.
.subckt rx_retimer_dff d q c cb vdd vss wno=0.42 wpo=0.84
xm d  mb cb c  vdd vss rx_retimer_latch
xs mb q  c  cb vdd vss rx_retimer_latch wn={wno} wp={wpo}
.ends rx_retimer_dff

* ------------------------------------------------------------------------------
* One decision stream, H or L
* ------------------------------------------------------------------------------

* Seen from the p0 rising edge that leads a clk200 edge (time 0), the word
* holds the decisions of p2 at -6.25 and -3.75 ns, p3 at -5.625 and -3.125,
* p0 at -5 and -2.5, and p1 at -4.375 and -1.875. The newer four reach the
* word flops through latches that are opaque across the clk200 edge. The
* older four are held one more half period by early latches (a), transparent
* while clk200 is high and closed on its falling edge, 2.5 ns before the word
* edge.
*
* Each phase latch closes on the edge that clocks its own slicer, so the
* slicer's clock-to-q is its hold margin. Phase 1 decisions are still valid
* at both clk200 edges and need no phase latch. Every path has an even number
* of inversions.
.subckt rx_retimer_stream s0 s1 s2 s3 p0 p1 p2 p3 cw cwb
+ d0 d1 d2 d3 d4 d5 d6 d7 vdd vss

* phase 0 decisions, held by a p2 latch from each p0 edge for 1.25 ns
xc0   s0  c0b  p2  p0  vdd vss rx_retimer_latch
xi0   c0b c0   vdd vss rx_retimer_inv
xa0   c0b a0   cw  cwb vdd vss rx_retimer_latch
xw2   a0  d2   cw  cwb vdd vss rx_retimer_dff wno=0.6 wpo=1.2
xw6   c0  d6   cw  cwb vdd vss rx_retimer_dff wno=0.6 wpo=1.2

* phase 1 decisions, taken straight from the slicer
xi1   s1  s1b  vdd vss rx_retimer_inv
xa1   s1b a1   cw  cwb vdd vss rx_retimer_latch
xw3   a1  d3   cw  cwb vdd vss rx_retimer_dff wno=0.6 wpo=1.2
xw7   s1  d7   cw  cwb vdd vss rx_retimer_dff wno=0.6 wpo=1.2

* phase 2 decisions, p2 flop
xc2   s2  c2   p2  p0  vdd vss rx_retimer_dff
xi2   c2  c2b  vdd vss rx_retimer_inv
xa2   c2b a2   cw  cwb vdd vss rx_retimer_latch
xw0   a2  d0   cw  cwb vdd vss rx_retimer_dff wno=0.6 wpo=1.2
xw4   c2  d4   cw  cwb vdd vss rx_retimer_dff wno=0.6 wpo=1.2

* phase 3 decisions, p1 latch then p2 latch
xc3m  s3  c3mb p1  p3  vdd vss rx_retimer_latch
xc3s  c3mb c3  p2  p0  vdd vss rx_retimer_latch
xi3   c3  c3b  vdd vss rx_retimer_inv
xa3   c3b a3   cw  cwb vdd vss rx_retimer_latch
xw1   a3  d1   cw  cwb vdd vss rx_retimer_dff wno=0.6 wpo=1.2
xw5   c3  d5   cw  cwb vdd vss rx_retimer_dff wno=0.6 wpo=1.2
.ends rx_retimer_stream

.subckt rx_retimer h0 h1 h2 h3 l0 l1 l2 l3 p0 p1 p2 p3 clk200
+ dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 vdd vss

* ------------------------------------------------------------------------------
* Word clock
* ------------------------------------------------------------------------------

* 40 latches on each line. cw trails cwb by one inverter, which the
* clocked-inverter latches tolerate.
xckb clk200 cwb vdd vss rx_retimer_inv wn=1.5 wp=3
xck  cwb    cw  vdd vss rx_retimer_inv wn=1.5 wp=3

* estimated wire load, word clock lines across both streams
cw_cw  cw  vss 10f
cw_cwb cwb vss 10f

* ------------------------------------------------------------------------------
* Phase loads
* ------------------------------------------------------------------------------

* The latches put 5.9 um of gate on p0, 4.2 on p2, 1.7 on p3 and 0.8 on p1.
* Dummy gates bring every phase to 5.9 um, so the retimer does not skew the
* quarter-rate phases.
xdum1 vdd p1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xdum2 vdd p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xdum3 vdd p3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2  l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* ------------------------------------------------------------------------------
* Streams
* ------------------------------------------------------------------------------

xhigh h0 h1 h2 h3 p0 p1 p2 p3 cw cwb dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 vdd vss rx_retimer_stream
xlow  l0 l1 l2 l3 p0 p1 p2 p3 cw cwb dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 vdd vss rx_retimer_stream

.ends rx_retimer

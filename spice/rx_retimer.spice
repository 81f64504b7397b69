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
* Pass gate, conducting while en is high
* ------------------------------------------------------------------------------

.subckt rx_retimer_pass a y en enb vdd vss
xn a en  y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp a enb y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends rx_retimer_pass

* ------------------------------------------------------------------------------
* Static flip-flop, rising edge of c
* ------------------------------------------------------------------------------

* Minimum devices throughout: the data rate is 400 MHz at most and most flops
* drive one neighbour. The keepers are switched off while their latch is
* transparent, so there is no ratio to hold. The slave's forward inverter is
* the output, sized up where the flop drives a word line.
.subckt rx_retimer_dff d q c cb vdd vss wno=0.42 wpo=0.84

* master, transparent while c is low
xmi  d   m   cb  c   vdd vss rx_retimer_pass
xmf  m   mb  vdd vss rx_retimer_inv
xmk  mb  mk  vdd vss rx_retimer_inv wn=0.42 wp=0.42
xmkp mk  m   c   cb  vdd vss rx_retimer_pass

* slave, transparent while c is high
xsi  mb  s   c   cb  vdd vss rx_retimer_pass
xsf  s   q   vdd vss rx_retimer_inv wn={wno} wp={wpo}
xsk  q   sk  vdd vss rx_retimer_inv wn=0.42 wp=0.42
xskp sk  s   cb  c   vdd vss rx_retimer_pass
.ends rx_retimer_dff

* ------------------------------------------------------------------------------
* Local clock buffer
* ------------------------------------------------------------------------------

* Every phase sees the same first inverter, so the four phase loads match.
.subckt rx_retimer_clock ph c cb vdd vss wn=1 wp=2
xa ph cb vdd vss rx_retimer_inv wn=1 wp=2
xb cb c  vdd vss rx_retimer_inv wn={wn} wp={wp}
.ends rx_retimer_clock

.subckt rx_retimer h0 h1 h2 h3 l0 l1 l2 l3 p0 p1 p2 p3 clk200
+ dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 vdd vss

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------

* p0 is not used for capture because clk200 follows it. Its buffer is a dummy
* that keeps the load on p0 equal to the other phases.
xck0 p0 c0 c0b vdd vss rx_retimer_clock
* 8 capture flops on p1, 4 each on p2 and p3, 16 word flops on clk200
xck1 p1 c1 c1b vdd vss rx_retimer_clock wn=1 wp=2
xck2 p2 c2 c2b vdd vss rx_retimer_clock wn=0.5 wp=1
xck3 p3 c3 c3b vdd vss rx_retimer_clock wn=0.5 wp=1
xckw clk200 cw cwb vdd vss rx_retimer_clock wn=2 wp=4

* estimated wire load, local clock lines across the flops
cw_c1  c1  vss 5f
cw_c1b c1b vss 5f
cw_cw  cw  vss 10f
cw_cwb cwb vss 10f

* ------------------------------------------------------------------------------
* Capture, two decisions deep per input
* ------------------------------------------------------------------------------

* Each decision is taken two phases after its own sampling edge (h2 and l2
* three phases after), far inside its valid window. No capture runs on p0,
* so nothing changes near the clk200 edge.
xh0a h0  h0a c2 c2b vdd vss rx_retimer_dff
xh0b h0a h0b c2 c2b vdd vss rx_retimer_dff
xl0a l0  l0a c2 c2b vdd vss rx_retimer_dff
xl0b l0a l0b c2 c2b vdd vss rx_retimer_dff

xh1a h1  h1a c3 c3b vdd vss rx_retimer_dff
xh1b h1a h1b c3 c3b vdd vss rx_retimer_dff
xl1a l1  l1a c3 c3b vdd vss rx_retimer_dff
xl1b l1a l1b c3 c3b vdd vss rx_retimer_dff

xh2a h2  h2a c1 c1b vdd vss rx_retimer_dff
xh2b h2a h2b c1 c1b vdd vss rx_retimer_dff
xl2a l2  l2a c1 c1b vdd vss rx_retimer_dff
xl2b l2a l2b c1 c1b vdd vss rx_retimer_dff

xh3a h3  h3a c1 c1b vdd vss rx_retimer_dff
xh3b h3a h3b c1 c1b vdd vss rx_retimer_dff
xl3a l3  l3a c1 c1b vdd vss rx_retimer_dff
xl3b l3a l3b c1 c1b vdd vss rx_retimer_dff

* ------------------------------------------------------------------------------
* Word register
* ------------------------------------------------------------------------------

* Seen from a clk200 edge, the older copies (b) of h2, h3, h0, h1 hold the
* first four UIs of the word and the newer copies (a) the last four.
* 2x output inverter: word line to the 200 MHz logic
xdh0 h2b dh0 cw cwb vdd vss rx_retimer_dff wno=0.84 wpo=1.68
xdh1 h3b dh1 cw cwb vdd vss rx_retimer_dff wno=0.84 wpo=1.68
xdh2 h0b dh2 cw cwb vdd vss rx_retimer_dff wno=0.84 wpo=1.68
xdh3 h1b dh3 cw cwb vdd vss rx_retimer_dff wno=0.84 wpo=1.68
xdh4 h2a dh4 cw cwb vdd vss rx_retimer_dff wno=0.84 wpo=1.68
xdh5 h3a dh5 cw cwb vdd vss rx_retimer_dff wno=0.84 wpo=1.68
xdh6 h0a dh6 cw cwb vdd vss rx_retimer_dff wno=0.84 wpo=1.68
xdh7 h1a dh7 cw cwb vdd vss rx_retimer_dff wno=0.84 wpo=1.68

xdl0 l2b dl0 cw cwb vdd vss rx_retimer_dff wno=0.84 wpo=1.68
xdl1 l3b dl1 cw cwb vdd vss rx_retimer_dff wno=0.84 wpo=1.68
xdl2 l0b dl2 cw cwb vdd vss rx_retimer_dff wno=0.84 wpo=1.68
xdl3 l1b dl3 cw cwb vdd vss rx_retimer_dff wno=0.84 wpo=1.68
xdl4 l2a dl4 cw cwb vdd vss rx_retimer_dff wno=0.84 wpo=1.68
xdl5 l3a dl5 cw cwb vdd vss rx_retimer_dff wno=0.84 wpo=1.68
xdl6 l0a dl6 cw cwb vdd vss rx_retimer_dff wno=0.84 wpo=1.68
xdl7 l1a dl7 cw cwb vdd vss rx_retimer_dff wno=0.84 wpo=1.68

.ends rx_retimer

* ==============================================================================
* rx_divider.spice        Quadrature divide-by-two and word clock dividers
* ==============================================================================

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------

.subckt rx_divider_inv a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends rx_divider_inv

* ------------------------------------------------------------------------------
* Differential static latch
* ------------------------------------------------------------------------------

* Transparent while en is high. The keeper is a quarter of the pass gates and
* their drivers, so a transparent latch always overrides it.
.subckt rx_divider_latch d db en enb x xb vdd vss
xtn1 d  en  x  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp1 d  enb x  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn2 db en  xb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp2 db enb xb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1  x  xb  vdd vss rx_divider_inv wn=0.42 wp=0.42
xk2  xb x   vdd vss rx_divider_inv wn=0.42 wp=0.42
.ends rx_divider_latch

* ------------------------------------------------------------------------------
* Master-slave divide-by-two
* ------------------------------------------------------------------------------

* The slave toggles on ck rising, the master follows on ck falling. bsb and bs
* are the slave state and its complement, bm and bmb the master state one UI
* later. The two latches are bistable, so every power-up state divides.
* 1x buffers: next latch pass gates and one phase buffer each
.subckt rx_divider_toggle ck ckb bm bmb bs bsb vdd vss
xmaster bs  bsb ckb ck  mx mxb vdd vss rx_divider_latch
xbm     mx  bm  vdd vss rx_divider_inv wn=1 wp=2
xbmb    mxb bmb vdd vss rx_divider_inv wn=1 wp=2
xslave  bmb bm  ck  ckb sx sxb vdd vss rx_divider_latch
xbs     sx  bs  vdd vss rx_divider_inv wn=1 wp=2
xbsb    sxb bsb vdd vss rx_divider_inv wn=1 wp=2
.ends rx_divider_toggle

.subckt rx_divider ck ckb p0 p1 p2 p3 clk200 clk100 vdd vss

* ------------------------------------------------------------------------------
* Quarter-rate phases
* ------------------------------------------------------------------------------

xq ck ckb bm bmb bs bsb vdd vss rx_divider_toggle

* phase buffers, 2x then 6x: two slicers, retimer, 60 fF of other slicers, wire
xp0a bsb p0i vdd vss rx_divider_inv wn=2 wp=4
xp0b p0i p0  vdd vss rx_divider_inv wn=6 wp=14
xp1a bm  p1i vdd vss rx_divider_inv wn=2 wp=4
xp1b p1i p1  vdd vss rx_divider_inv wn=6 wp=14
xp2a bs  p2i vdd vss rx_divider_inv wn=2 wp=4
xp2b p2i p2  vdd vss rx_divider_inv wn=6 wp=14
xp3a bmb p3i vdd vss rx_divider_inv wn=2 wp=4
xp3b p3i p3  vdd vss rx_divider_inv wn=6 wp=14

* Dummy gates on p1 and p3 match the clk200 stage's pass gates on p0 and p2,
* which would otherwise pull the spacing by about 1.5 ps.
xd1n vss p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xd1p vdd p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xd3n vss p3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xd3p vdd p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2

* estimated wire load, phase lines along the slicer row
cw_p0 p0 vss 20f
cw_p1 p1 vss 20f
cw_p2 p2 vss 20f
cw_p3 p3 vss 20f

* ------------------------------------------------------------------------------
* Word clocks
* ------------------------------------------------------------------------------

* The first stage is clocked by the buffered p0 and p2, so clk200 rises a fixed
* clock-to-output delay after a p0 rising edge.
xw2 p0 p2 b2m b2mb b2s b2sb vdd vss rx_divider_toggle
* 2x then 4x: retimer clock buffer, 30 fF of logic and wire
xc2a b2sb c200i  vdd vss rx_divider_inv wn=2 wp=4
xc2b c200i clk200 vdd vss rx_divider_inv wn=4 wp=9

xw4 b2sb b2s b4m b4mb b4s b4sb vdd vss rx_divider_toggle
* 1x then 3x: 30 fF of logic and wire
xc4a b4sb c100i  vdd vss rx_divider_inv wn=1 wp=2
xc4b c100i clk100 vdd vss rx_divider_inv wn=3 wp=7

* estimated wire load, word clocks to the retimer and logic
cw_clk200 clk200 vss 20f
cw_clk100 clk100 vss 20f

.ends rx_divider

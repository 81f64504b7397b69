* ==============================================================================
* rx_clock_delay.spice        Trained delay line of the received clock
* ==============================================================================

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------

* wp 2.5x wn for equal rise and fall
.subckt rx_clock_delay_inv a y vdd vss wn=1 wp=2.5
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends rx_clock_delay_inv

* ------------------------------------------------------------------------------
* Switched load, scaled in units
* ------------------------------------------------------------------------------

* Whole units are parallel copies of one device pair, because a wider switch
* has a lower narrow-width threshold and would make the upper bits heavier.
* The 1.2 um x 1 um gate sets the unit step, about 13 ps at tt. The switch is
* wide enough that its RC stays well under the node edge.
.subckt rx_clock_delay_load node en vss units=1
xsw  node en cap vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult={units} m={units}
xcap vss cap vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult={units} m={units}
.ends rx_clock_delay_load

* ------------------------------------------------------------------------------
* Stage: inverter and its switched loads
* ------------------------------------------------------------------------------

* Rise and fall see different loads because the NMOS switch passes only
* VDD-Vt. Every bit therefore sits on as many odd as even nodes, so each edge
* of the clock meets the same total load and the duty cycle is kept.
* The delay of a node grows faster than its load below about two units and
* nearly in proportion above. One unit that is always on (xlb) moves every
* code into the straighter part, so the step varies less along the code.
.subckt rx_clock_delay_stage a y e6 e5 ex vdd vss
xinv  a y vdd vss rx_clock_delay_inv wn=1 wp=2.5
xlb   y vdd vss rx_clock_delay_load units=1
xl6   y e6 vss rx_clock_delay_load units=2
xl5   y e5 vss rx_clock_delay_load units=1
xlx   y ex vss rx_clock_delay_load units=1
.ends rx_clock_delay_stage

* Bit 0 is two half units on an odd and an even node, so it weighs the same on
* both clock edges. The half unit keeps the unit switch, because a half-width
* switch loses weight to the narrow-width effect, and carries a quarter of
* the capacitor to make up for the switch's own share.
.subckt rx_clock_delay_stage_half a y e6 e5 ex vdd vss
xinv  a y vdd vss rx_clock_delay_inv wn=1 wp=2.5
xlb   y vdd vss rx_clock_delay_load units=1
xl6   y e6 vss rx_clock_delay_load units=2
xl5   y e5 vss rx_clock_delay_load units=1
xsw   y ex cap vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcap  vss cap vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends rx_clock_delay_stage_half

.subckt rx_clock_delay ck ckb dl0 dl1 dl2 dl3 dl4 dl5 dl6 cko ckob vdd vss

* ------------------------------------------------------------------------------
* Code buffers
* ------------------------------------------------------------------------------

* minimum first stage for the logic, 2x second for up to 64 switch gates
xc0a dl0 c0 vdd vss rx_clock_delay_inv wn=0.42 wp=0.84
xc0b c0  e0 vdd vss rx_clock_delay_inv wn=0.84 wp=1.68
xc1a dl1 c1 vdd vss rx_clock_delay_inv wn=0.42 wp=0.84
xc1b c1  e1 vdd vss rx_clock_delay_inv wn=0.84 wp=1.68
xc2a dl2 c2 vdd vss rx_clock_delay_inv wn=0.42 wp=0.84
xc2b c2  e2 vdd vss rx_clock_delay_inv wn=0.84 wp=1.68
xc3a dl3 c3 vdd vss rx_clock_delay_inv wn=0.42 wp=0.84
xc3b c3  e3 vdd vss rx_clock_delay_inv wn=0.84 wp=1.68
xc4a dl4 c4 vdd vss rx_clock_delay_inv wn=0.42 wp=0.84
xc4b c4  e4 vdd vss rx_clock_delay_inv wn=0.84 wp=1.68
xc5a dl5 c5 vdd vss rx_clock_delay_inv wn=0.42 wp=0.84
xc5b c5  e5 vdd vss rx_clock_delay_inv wn=0.84 wp=1.68
xc6a dl6 c6 vdd vss rx_clock_delay_inv wn=0.42 wp=0.84
xc6b c6  e6 vdd vss rx_clock_delay_inv wn=0.84 wp=1.68

* estimated wire load, code lines along the chain
cw_e0 e0 vss 10f
cw_e1 e1 vss 10f
cw_e2 e2 vss 10f
cw_e3 e3 vss 10f
cw_e4 e4 vss 10f
cw_e5 e5 vss 10f
cw_e6 e6 vss 10f

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

* ckb only sees a matched dummy so the clock front end is loaded evenly.
* The first and last stages carry no code. Every coded node then has a loaded
* node on each side, as in the middle of the chain, which keeps the bits on
* the end nodes at their proper weight.
xs0  ck  n0  vss vss vss vdd vss rx_clock_delay_stage
xdum ckb dum vdd vss rx_clock_delay_inv wn=1 wp=2.5

* ------------------------------------------------------------------------------
* Loaded chain
* ------------------------------------------------------------------------------

* Bit 6 (two units) and bit 5 (one unit) load every node. Bits 4 to 1 share
* one position per node, and bit 0 takes n31 and n32. Spreading every bit along
* the whole chain keeps the load per node even at every major carry, so the
* code stays monotonic.
xs1  n0  n1  e6 e5 e4 vdd vss rx_clock_delay_stage
xs2  n1  n2  e6 e5 e4 vdd vss rx_clock_delay_stage
xs3  n2  n3  e6 e5 e3 vdd vss rx_clock_delay_stage
xs4  n3  n4  e6 e5 e3 vdd vss rx_clock_delay_stage
xs5  n4  n5  e6 e5 e4 vdd vss rx_clock_delay_stage
xs6  n5  n6  e6 e5 e4 vdd vss rx_clock_delay_stage
xs7  n6  n7  e6 e5 e2 vdd vss rx_clock_delay_stage
xs8  n7  n8  e6 e5 e2 vdd vss rx_clock_delay_stage
xs9  n8  n9  e6 e5 e4 vdd vss rx_clock_delay_stage
xs10 n9  n10 e6 e5 e4 vdd vss rx_clock_delay_stage
xs11 n10 n11 e6 e5 e3 vdd vss rx_clock_delay_stage
xs12 n11 n12 e6 e5 e3 vdd vss rx_clock_delay_stage
xs13 n12 n13 e6 e5 e4 vdd vss rx_clock_delay_stage
xs14 n13 n14 e6 e5 e4 vdd vss rx_clock_delay_stage
xs15 n14 n15 e6 e5 e1 vdd vss rx_clock_delay_stage
xs16 n15 n16 e6 e5 e1 vdd vss rx_clock_delay_stage
xs17 n16 n17 e6 e5 e4 vdd vss rx_clock_delay_stage
xs18 n17 n18 e6 e5 e4 vdd vss rx_clock_delay_stage
xs19 n18 n19 e6 e5 e3 vdd vss rx_clock_delay_stage
xs20 n19 n20 e6 e5 e3 vdd vss rx_clock_delay_stage
xs21 n20 n21 e6 e5 e4 vdd vss rx_clock_delay_stage
xs22 n21 n22 e6 e5 e4 vdd vss rx_clock_delay_stage
xs23 n22 n23 e6 e5 e2 vdd vss rx_clock_delay_stage
xs24 n23 n24 e6 e5 e2 vdd vss rx_clock_delay_stage
xs25 n24 n25 e6 e5 e4 vdd vss rx_clock_delay_stage
xs26 n25 n26 e6 e5 e4 vdd vss rx_clock_delay_stage
xs27 n26 n27 e6 e5 e3 vdd vss rx_clock_delay_stage
xs28 n27 n28 e6 e5 e3 vdd vss rx_clock_delay_stage
xs29 n28 n29 e6 e5 e4 vdd vss rx_clock_delay_stage
xs30 n29 n30 e6 e5 e4 vdd vss rx_clock_delay_stage
xs31 n30 n31 e6 e5 e0 vdd vss rx_clock_delay_stage_half
xs32 n31 n32 e6 e5 e0 vdd vss rx_clock_delay_stage_half

* ------------------------------------------------------------------------------
* Phase splitter and drivers
* ------------------------------------------------------------------------------

* An unloaded inverter squares up the slow edges of the last loaded node. The
* edges of those nodes are not symmetric, so its threshold is raised (wp=2.9)
* until the output duty cycle matches the input. The always-on pass gate
* stands in for the first inverter of the true path, and the weak
* cross-coupled pair pulls the two paths into step.
xs33 n32 n33  vss vss vss vdd vss rx_clock_delay_stage
xr1  n33 r1   vdd vss rx_clock_delay_inv wn=1 wp=2.9
xa1  r1  a1   vdd vss rx_clock_delay_inv wn=1 wp=2.5
xa2  a1  a2   vdd vss rx_clock_delay_inv wn=1 wp=2.5
xtgn r1  vdd b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp r1  vss b1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xb2  b1  b2   vdd vss rx_clock_delay_inv wn=1 wp=2.5
xk1  a2  b2   vdd vss rx_clock_delay_inv wn=0.42 wp=1
xk2  b2  a2   vdd vss rx_clock_delay_inv wn=0.42 wp=1
* 2x chain inverter: divider clock gates plus wire
xa3  a2  cko  vdd vss rx_clock_delay_inv wn=2 wp=5
xb3  b2  ckob vdd vss rx_clock_delay_inv wn=2 wp=5

.ends rx_clock_delay

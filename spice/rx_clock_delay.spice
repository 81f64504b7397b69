* ==============================================================================
* rx_clock_delay.spice        Trained delay line of the received clock
* ==============================================================================

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------

.subckt rx_clock_delay_inv a y vdd vss wn=1 wp=2.5
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends rx_clock_delay_inv

* ------------------------------------------------------------------------------
* Switched load
* ------------------------------------------------------------------------------

* One unit is an nfet capacitor of 1 um x 1 um behind a 0.84 um switch, about
* 12 ps at tt on a loaded node. Parallel units share one device pair through m,
* so every unit keeps the same switch and the weights stay binary.
.subckt rx_clock_delay_load node en vss units=1 wc=1 lc=1
xsw  node en cap vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult={units} m={units}
xcap vss cap vss vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} ad={wc*0.29} as={wc*0.29} pd={2*(wc+0.29)} ps={2*(wc+0.29)} mult={units} m={units}
.ends rx_clock_delay_load

* ------------------------------------------------------------------------------
* Loaded stage
* ------------------------------------------------------------------------------

* Bits 6, 5 and 4 load every stage with 4, 2 and 1 units, and each stage takes
* one more unit from one of bits 3 to 0. Every node then carries nearly the same
* load at every code, so the carries stay monotonic without an always-on unit.
* The nfet switch passes only VDD-Vt, so a node's rising edge sees its load and
* its falling edge barely does. Each clock edge is therefore delayed on every
* other node, and both edges see the same stages.
.subckt rx_clock_delay_stage a y e6 e5 e4 ex vdd vss u6=4 u5=2 w4=1 wx=1 lx=1
xinv a y vdd vss rx_clock_delay_inv
xl6  y e6 vss rx_clock_delay_load units={u6} wc=0.99
xl5  y e5 vss rx_clock_delay_load units={u5}
xl4  y e4 vss rx_clock_delay_load wc={w4}
xlx  y ex vss rx_clock_delay_load wc={wx} lc={lx}
.ends rx_clock_delay_stage

.subckt rx_clock_delay ck ckb dl0 dl1 dl2 dl3 dl4 dl5 dl6 cko ckob vdd vss

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

* ckb only sees a matched dummy, so the clock front end is loaded evenly
xs0  ck  n0  vdd vss rx_clock_delay_inv
xdum ckb dum vdd vss rx_clock_delay_inv

* ------------------------------------------------------------------------------
* Loaded chain
* ------------------------------------------------------------------------------

* Bit 3 takes n1, n2, n5, n6, n9, n10, n13 and n14, bit 2 n3, n4, n11 and n12,
* bit 1 n7 and n8, and bit 0 half units on n15 and n16. Each bit so sits on as
* many odd as even nodes.

* A node's delay grows a little faster than its load, so loads added together
* weigh more than apart. Bit 6's capacitors are 1% smaller, bit 3's 5% smaller
* and bit 0's shorter than a half unit, which keeps every step of the code
* between about 0.6 and 1.3 of the mean step at every corner.

* The first loaded node is driven by a fast edge and delays about half as
* much per unit as the others, which would shift the duty cycle with the code.
* It carries 1.5 times the load of every bit instead.
xs1  n0  n1  dl6 dl5 dl4 dl3 vdd vss rx_clock_delay_stage u6=6 u5=3 w4=1.5 wx=1.425
xs2  n1  n2  dl6 dl5 dl4 dl3 vdd vss rx_clock_delay_stage wx=0.95
xs3  n2  n3  dl6 dl5 dl4 dl2 vdd vss rx_clock_delay_stage
xs4  n3  n4  dl6 dl5 dl4 dl2 vdd vss rx_clock_delay_stage
xs5  n4  n5  dl6 dl5 dl4 dl3 vdd vss rx_clock_delay_stage wx=0.95
xs6  n5  n6  dl6 dl5 dl4 dl3 vdd vss rx_clock_delay_stage wx=0.95
xs7  n6  n7  dl6 dl5 dl4 dl1 vdd vss rx_clock_delay_stage
xs8  n7  n8  dl6 dl5 dl4 dl1 vdd vss rx_clock_delay_stage
xs9  n8  n9  dl6 dl5 dl4 dl3 vdd vss rx_clock_delay_stage wx=0.95
xs10 n9  n10 dl6 dl5 dl4 dl3 vdd vss rx_clock_delay_stage wx=0.95
xs11 n10 n11 dl6 dl5 dl4 dl2 vdd vss rx_clock_delay_stage
xs12 n11 n12 dl6 dl5 dl4 dl2 vdd vss rx_clock_delay_stage
xs13 n12 n13 dl6 dl5 dl4 dl3 vdd vss rx_clock_delay_stage wx=0.95
xs14 n13 n14 dl6 dl5 dl4 dl3 vdd vss rx_clock_delay_stage wx=0.95
xs15 n14 n15 dl6 dl5 dl4 dl0 vdd vss rx_clock_delay_stage lx=0.35
xs16 n15 n16 dl6 dl5 dl4 dl0 vdd vss rx_clock_delay_stage lx=0.35

* unloaded, so the splitter sees the same edge at every code
xs17 n16 n17 vdd vss rx_clock_delay_inv

* ------------------------------------------------------------------------------
* Phase splitter and drivers
* ------------------------------------------------------------------------------

* The always-on pass gate stands in for the first inverter of the true path,
* and the weak cross-coupled pair pulls the two paths into step.
xr1  n17 r1   vdd vss rx_clock_delay_inv
xa1  r1  a1   vdd vss rx_clock_delay_inv
xa2  a1  a2   vdd vss rx_clock_delay_inv
xtgn r1  vdd b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp r1  vss b1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xb2  b1  b2   vdd vss rx_clock_delay_inv
xk1  a2  b2   vdd vss rx_clock_delay_inv wn=0.42 wp=1
xk2  b2  a2   vdd vss rx_clock_delay_inv wn=0.42 wp=1

* 2x: divider clock gates plus wire
xa3  a2  cko  vdd vss rx_clock_delay_inv wn=2 wp=5
xb3  b2  ckob vdd vss rx_clock_delay_inv wn=2 wp=5

.ends rx_clock_delay

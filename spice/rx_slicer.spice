* ==============================================================================
* rx_slicer.spice        PMOS StrongARM slicer with trim DAC and SR latch
* ==============================================================================

.subckt rx_slicer inp inn clk t0 t1 t2 t3 t4 t5 t6 q vdd vss

* ------------------------------------------------------------------------------
* Clock inverter
* ------------------------------------------------------------------------------

* The core evaluates while clkb is low, so the decision is taken on the rising
* edge of clk. 2:1 ratio, drives the tail and four reset gates within 30 ps.
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------

* tail at 1.3x the input pair, so the tail node recovers quickly after reset
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* The inp device is 59% wider than the inn device. The built-in threshold and
* the trim range both scale with the pair's overdrive, which at ss, 1.71 V,
* -40 C is 0.6 of tt and at ff, 1.71 V, 105 C is 1.3 of it, while the H/L
* target moves only between 100 and 131 mV. This imbalance puts code 64 at
* +156 mV (inp above inn) at tt and the summer's 0.34 V common mode, so that
* the mid-mode pattern lies 38 to 39 mV inside codes 1 to 126 at both of
* those corners, about 3.7 sigma of the pair's offset.
xinp drain_p inp tail vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
* 5.5 um (inp) and 3.46 um (inn) keep each input under 8 fF, the summer's
* allowance for each of the eight slicers on one output
xinn drain_n inn tail vdd sky130_fd_pr__pfet_01v8 w=3.46 l=0.15 ad=1.0034 as=1.0034 pd=7.5 ps=7.5

* latch pfets: sources on the integrating nodes, carry the regeneration
xlatp latch_reset latch_set drain_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatn latch_set latch_reset drain_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch nfets: small, so the outputs rise before the nfet pair engages
xlanp latch_reset latch_set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlann latch_set latch_reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to vss, minimum size: 1.25 ns of reset is ample
xrstdp drain_p     clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstdn drain_n     clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstlr latch_reset clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstls latch_set   clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Trim DAC on the integrating nodes
* ------------------------------------------------------------------------------

* Each bit swaps a long and a short gate capacitor between drain_n and drain_p,
* so the total load stays the same at every code and only the difference steps.
* A one-sided DAC changes the common-mode load with the code, and its major
* carry then goes the wrong way. A higher code loads drain_n more and raises
* the threshold.

* The long devices add 20, 40, 80, 165, 345, 695 and 1355 nm to the 0.15 um
* length. These are not exact binary multiples because the model bins change
* at L = 0.18, 0.25, 0.5 and 1 um. Bit 5 sits alone in the 0.5 um bin and
* bit 6 alone in the 1 um bin, so each sets its own carry (31 to 32 and 63 to
* 64) by itself. The lengths were set in simulation on the 5 nm grid, with
* the drawn cell's wiring on both drain nodes.

* The major carry does not follow the lower bits over corners. At 1.505 um
* it is -0.32 of the mean step (-0.75 mV) at ff, 1.71 V, 105 C, where the
* trims stay under code 30, and 2.4 at ss, 1.71 V, -40 C. The step at code
* 64 (half the rise from 63 to 65) is then 1.81 mV or less at every corner
* run. A nm of bit 6 moves the carry by about 0.045 of the mean step.
* The carry also rises with the wiring common to both drain nodes, so bit 6
* must be sized again if that wiring moves.

* W = 0.7 um stays in the model's 0.65 to 0.74 um bin. Against 0.5 um it
* widens the range by 18%, which the corner spread of the overdrive and
* the offset need; the rest of the width goes into the common load of both
* nodes. The range is then -115.6/+111.3 mV at tt and -64.5/+61.2 mV at ss,
* 1.71 V, -40 C.

* Bit inverters. The tb gates couple to the drain nodes while they integrate,
* and at minimum size (0.42 um) the inverter let its node follow, which moved
* the major carry by 4.7 steps between corners at W = 0.7 um. At 1 um the
* spread is 2.8 steps.
xtinv0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv4p t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv4n t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv5p t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv5n t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv6p t6b t6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv6n t6b t6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0
xtrim0nl drain_n t0  drain_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.17  ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim0ps drain_p t0  drain_p vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15  ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim0ns drain_n t0b drain_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15  ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim0pl drain_p t0b drain_p vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.17  ad=0.203 as=0.203 pd=1.98 ps=1.98

* bit 1
xtrim1nl drain_n t1  drain_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.19  ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim1ps drain_p t1  drain_p vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15  ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim1ns drain_n t1b drain_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15  ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim1pl drain_p t1b drain_p vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.19  ad=0.203 as=0.203 pd=1.98 ps=1.98

* bit 2
xtrim2nl drain_n t2  drain_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.23  ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim2ps drain_p t2  drain_p vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15  ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim2ns drain_n t2b drain_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15  ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim2pl drain_p t2b drain_p vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.23  ad=0.203 as=0.203 pd=1.98 ps=1.98

* bit 3
xtrim3nl drain_n t3  drain_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.315 ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim3ps drain_p t3  drain_p vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15  ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim3ns drain_n t3b drain_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15  ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim3pl drain_p t3b drain_p vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.315 ad=0.203 as=0.203 pd=1.98 ps=1.98

* bit 4
xtrim4nl drain_n t4  drain_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.495 ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim4ps drain_p t4  drain_p vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15  ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim4ns drain_n t4b drain_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15  ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim4pl drain_p t4b drain_p vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.495 ad=0.203 as=0.203 pd=1.98 ps=1.98

* bit 5
xtrim5nl drain_n t5  drain_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.845 ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim5ps drain_p t5  drain_p vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15  ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim5ns drain_n t5b drain_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15  ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim5pl drain_p t5b drain_p vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.845 ad=0.203 as=0.203 pd=1.98 ps=1.98

* bit 6
xtrim6nl drain_n t6  drain_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=1.505 ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim6ps drain_p t6  drain_p vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15  ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim6ns drain_n t6b drain_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15  ad=0.203 as=0.203 pd=1.98 ps=1.98
xtrim6pl drain_p t6b drain_p vss sky130_fd_pr__nfet_01v8 w=0.7 l=1.505 ad=0.203 as=0.203 pd=1.98 ps=1.98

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

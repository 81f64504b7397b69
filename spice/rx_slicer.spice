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

* The inp device is 41% wider than the inn device. This imbalance places the
* threshold at +112 mV (inp above inn) at code 64 and the summer's 0.34 V
* common mode, near half of L+ for a 0.71 V 1 at the summer's gain of 0.3.
xinp drain_p inp tail vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
* 5.5 um (inp) and 3.9 um (inn): the widest pair that keeps each input under
* 8 fF, the summer's allowance for each of the eight slicers on one output
xinn drain_n inn tail vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38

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

* The long devices add 20, 40, 80, 165, 345, 695 and 1390 nm to the 0.15 um
* length. These are not exact binary multiples because the model bins change
* at L = 0.18, 0.25, 0.5 and 1 um. Bit 5 sits alone in the 0.5 um bin, so its
* length sets the step from code 31 to 32 by itself (about 0.08 mV a nm).
* At 670 nm with 15 nm on bit 0 that step was 0.18 to 0.44 of the mean step.
* The lengths were set in simulation on the 5 nm grid, with the drawn cell's
* wiring on both drain nodes.

* Bit 6 sits alone in the 1 um bin and sets the major carry, from code 63 to
* 64, by itself. The carry does not follow the lower bits over corners: a nm
* of bit 6 moves it by about 0.087 mV at ff, 1.71 V, 105 C and 0.042 mV at
* ss, 1.71 V, -40 C, where the mean step is 1.9 and 0.85 mV. At 1.54 um the
* carry is 2.8 mV at the second corner, where the step at code 64 (half the
* rise from 63 to 65) is 1.81 mV, and falls by 0.3 mV at the first. 5 nm
* longer makes it rise at every corner but puts the step at code 64 at 2 mV.
* The trim range is then -97.3/+93.7 mV at tt and -55.9/+52.6 mV at ss,
* 1.71 V, -40 C.

* The carry also rises by 0.2 to 0.3 mV for every fF of wiring common to both
* drain nodes (3.5 mV between no wiring and the drawn cell's), so bit 6 was
* sized with the drawn wiring in place and must be sized again if it moves.

* W = 0.5 um stays in the model's 0.42 to 0.52 um bin and fits between the
* trim tracks. The range was raised mostly by the longer ladder, because a
* wider DAC adds to the common load of both nodes as well (at W = 0.7 um and
* the old ladder the range grew by only 30%).

* bit inverters, minimum size: static inputs
xtinv0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv4p t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv4n t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv5p t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv5n t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv6p t6b t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv6n t6b t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0
xtrim0nl drain_n t0  drain_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.17  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim0ps drain_p t0  drain_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim0ns drain_n t0b drain_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim0pl drain_p t0b drain_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.17  ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1
xtrim1nl drain_n t1  drain_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.19  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim1ps drain_p t1  drain_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim1ns drain_n t1b drain_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim1pl drain_p t1b drain_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.19  ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 2
xtrim2nl drain_n t2  drain_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.23  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim2ps drain_p t2  drain_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim2ns drain_n t2b drain_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim2pl drain_p t2b drain_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.23  ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 3
xtrim3nl drain_n t3  drain_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.315 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim3ps drain_p t3  drain_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim3ns drain_n t3b drain_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim3pl drain_p t3b drain_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.315 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 4
xtrim4nl drain_n t4  drain_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.495 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim4ps drain_p t4  drain_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim4ns drain_n t4b drain_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim4pl drain_p t4b drain_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.495 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 5
xtrim5nl drain_n t5  drain_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.845 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim5ps drain_p t5  drain_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim5ns drain_n t5b drain_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim5pl drain_p t5b drain_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.845 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 6
xtrim6nl drain_n t6  drain_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.54  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim6ps drain_p t6  drain_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim6ns drain_n t6b drain_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim6pl drain_p t6b drain_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.54  ad=0.145 as=0.145 pd=1.58 ps=1.58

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

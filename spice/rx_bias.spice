* ==============================================================================
* rx_bias.spice        Vgs-over-R reference for receive tail sources
* ==============================================================================

* The bias line is the gate of a four-unit pfet_01v8_lvt diode (w=10 l=0.5
* each) carrying 50 uA a unit at tt. Every tail on the line is a multiple of
* that unit.

.subckt rx_bias bias vdd vss

* ------------------------------------------------------------------------------
* Reference loop
* ------------------------------------------------------------------------------

* Four units on the line: their gm sets how fast the line settles under the
* 2 pF of tail gates that hang on it.
xmp1 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4

* one unit into the sense device
xmp2 nb   bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wide and long: Vgs near 0.69 V at 50 uA with little short-channel spread
xmn1 nb na vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* follower at 200 uA, keeps its Vgs near that of xmn1
xmn2 bias nb na vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* 3.4 kohm sets 200 uA, four of the summer-poly 13.6 kohm units in parallel
xrref na vss vss sky130_fd_pr__res_high_po w=0.69 l=28 mult=4 m=4

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* The line rides up with the supply on its tail gates, and the loop alone can
* pull it down only with about half its own current. A strong kick pulls the
* line down while a one-unit sense device on the line carries less than about
* 15 uA. It is gated by the line itself, never by the loop, so the kick can
* neither hold the line below the loop nor stay on once the line is biased.
xmpd det  bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrdet det vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=12

* minimum inverter
xmpi st det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni st det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* about 1 mA: holds the line through a 2 ns supply ramp
xmk bias st vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* charges the follower gate meanwhile, so the loop is running when the kick ends
xmkb nb det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends rx_bias

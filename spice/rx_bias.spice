* ==============================================================================
* rx_bias.spice        Vgs-over-R reference for receive tail sources
* ==============================================================================

* The bias line is the gate of a pfet_01v8_lvt w=10 l=0.5 diode carrying
* 50 uA at tt. Every tail on the line is a multiple of that unit.

.subckt rx_bias bias vdd vss

* ------------------------------------------------------------------------------
* Reference loop
* ------------------------------------------------------------------------------

* unit tail device, diode and mirror
xmp1 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2 nb   bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wide and long: Vgs near 0.69 V at 50 uA with little short-channel spread
xmn1 nb na vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wide follower, keeps 0.3 V across itself between na and the bias line
xmn2 bias nb na vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* 13.6 kohm sets 50 uA, same poly as the summer loads
xrref na vss vss sky130_fd_pr__res_high_po w=0.69 l=28

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* With no current in the loop, na sits at vss, st is pulled up and xmns draws
* a few uA from the bias line. Once na passes a threshold xmnd holds st low.

* about 1 uA pull-up; l=20 fails the kit's BSIM parameter check at ss
xmps st   vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* minimum device, sinks the pull-up with na at one Vgs
xmnd st   na  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak kick: a strong one holds the bias line below na and the loop never closes
xmns bias st  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Bias line decoupling
* ------------------------------------------------------------------------------

* about 0.9 pF from gate to vdd, so the tails keep their Vsg through supply steps
xmcap vdd bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends rx_bias

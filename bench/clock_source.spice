* ==============================================================================
* clock_source.spice        Bench phase generator: sine into two inverters
* ==============================================================================

* A bench part, not part of the IP. It stands for the transmit die's phase
* generator, which sits on a quiet supply of its own as a clock supply would,
* so supply bounce from the drivers does not move the phases. A sine has no
* corners, so the phases set no solver breakpoints, and the two inverters give
* the edges that the retimer and serialiser inputs see in the product.
.subckt clock_source sine out vdd vss

* first stage squares the sine, second drives the phase line
xn1 mid sine vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid sine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 out mid  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends clock_source

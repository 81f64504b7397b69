* ==============================================================================
* tx_decap.spice        Damped on-die decoupling of the TX die
* ==============================================================================

* The series resistor is 1.35 sqrt(L/C) of the loop formed with 400 pH in each
* supply lead at tt. It is set high because the poly falls by about 18% at the
* low resistor corner and -40 C, which must still leave Q under 1. The
* capacitor is thin-oxide NMOS in inversion, about 7.8 fF/um2.
.subckt tx_decap vdd vss

* 9 x 9.75 ohm in parallel: 1.08 ohm
xdamp    vdd    damp    sky130_fd_pr__res_generic_po w=5 l=1 m=9

* 4000 x 40 um2: 1.27 nF
xcap     vss    damp    vss    vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4000

.ends tx_decap

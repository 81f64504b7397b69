* ==============================================================================
* rx_term.spice        N-type 50 ohm termination leg with summer tap
* ==============================================================================

* Unit segment (weight 1):
*   poly  sky130_fd_pr__res_high_po_1p41  l=4.6          1337 ohm at tt, pad side
*   nmos  sky130_fd_pr__nfet_01v8         w=3.2  l=0.15  vss side
* The unit is 1600 ohm at the 1 level at tt, 84% of it in poly.

* The leg is not the driver's pull-down unit (1095 ohm of poly on a 1.6 um
* switch), although it takes the same code. With 30% of the unit in the
* switch, the incremental resistance rose with the pad voltage, and the two
* wires of a + or - symbol turned common mode into a difference of -17.9 dB
* at ss. The longer poly on a switch twice as wide keeps that near -32 dB.
* This leg varies less over corners than the driver's unit, so at the
* driver's pull-down code it reads 46.5 ohm at ss and 54.6 ohm at ff.

* ------------------------------------------------------------------------------
* Parallel poly units
* ------------------------------------------------------------------------------

* An m on a width-specific poly resistor is lost in ngspice 45. The kit wraps
* the generic model in a subcircuit, and the multiplier reaches only the first
* level because the kit's cards come before the cell. Each weight is therefore
* built from single units.
.subckt rx_term_poly2 a b vss
xr1  a b vss sky130_fd_pr__res_high_po_1p41 l=4.6
xr2  a b vss sky130_fd_pr__res_high_po_1p41 l=4.6
.ends rx_term_poly2

.subckt rx_term_poly4 a b vss
xp1  a b vss rx_term_poly2
xp2  a b vss rx_term_poly2
.ends rx_term_poly4

.subckt rx_term_poly8 a b vss
xp1  a b vss rx_term_poly4
xp2  a b vss rx_term_poly4
.ends rx_term_poly8

.subckt rx_term_poly16 a b vss
xp1  a b vss rx_term_poly8
xp2  a b vss rx_term_poly8
.ends rx_term_poly16

.subckt rx_term_poly32 a b vss
xp1  a b vss rx_term_poly16
xp2  a b vss rx_term_poly16
.ends rx_term_poly32

.subckt rx_term pad tap zn0 zn1 zn2 zn3 zn4 zn5 vdd vss

* ------------------------------------------------------------------------------
* Binary-weighted pull-down segments
* ------------------------------------------------------------------------------

* Poly on the pad side keeps the switch source at vss, so its Vgs is the full
* supply and its share of the resistance barely moves with the pad voltage.

* weight 1
xr0  pad n0 vss sky130_fd_pr__res_high_po_1p41 l=4.6
xm0  n0 zn0 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 mult=1  m=1

* weight 2
xr1  pad n1 vss rx_term_poly2
xm1  n1 zn1 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 mult=2  m=2

* weight 4
xr2  pad n2 vss rx_term_poly4
xm2  n2 zn2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 mult=4  m=4

* weight 8
xr3  pad n3 vss rx_term_poly8
xm3  n3 zn3 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 mult=8  m=8

* weight 16
xr4  pad n4 vss rx_term_poly16
xm4  n4 zn4 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 mult=16 m=16

* weight 32, alone 50.0 ohm at the 1 level and 49.3 ohm near 0 V at tt
xr5  pad n5 vss rx_term_poly32
xm5  n5 zn5 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 mult=32 m=32

* ------------------------------------------------------------------------------
* Summer tap
* ------------------------------------------------------------------------------

* 100 ohm of wide poly keeps the summer gates one resistor away from the pad
* for CDM. Behind it sit about 80 fF of summer input, a pole near 20 GHz.
* At l=0.51, the shortest the rules allow, it is 101.6 ohm at tt.
xrtap pad tap vss sky130_fd_pr__res_high_po_5p73 l=0.51

.ends rx_term

* ==============================================================================
* rx_summer.spice        Degenerated PMOS pair summer with lifted outputs
* ==============================================================================

.subckt rx_summer inp inn outp outn bias vdd vss

* ------------------------------------------------------------------------------
* Tail sources
* ------------------------------------------------------------------------------

* 10x the rx_bias unit, 0.45 to 0.70 mA each side from ss to ff
xmtp sp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=10 m=10
xmtn sn bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=10 m=10

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* The device with its gate at a 0 leaves triode only if its drain sits well
* under the summer's output, so the drains are held near 0.29 V and the
* output is lifted by the divider below. At l=0.45 the lvt threshold is high
* enough for that at ff and 105 C, and low enough that the high side's tail
* keeps its headroom with a 0.83 V 1 at ss, 1.71 V and -40 C.
xmip dn inp sp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.45 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmin dp inn sn vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.45 ad=34.8 as=34.8 pd=240.58 ps=240.58

* 1.84 kohm sets the gain near 0.33 with the 411 ohm load below. With a 1
* on one input and a 0 on the other, the common-mode to differential gain
* has a capacitive and a conductive part of opposite sign at the source
* nodes. A shorter degeneration balances them better at ss on the schematic
* but compresses a full 1 by more than 3% at the crossed corners.
xrdeg sp sn vss sky130_fd_pr__res_high_po_0p69 l=2.8

* ------------------------------------------------------------------------------
* Loads and output lift
* ------------------------------------------------------------------------------

* Resistor lengths sit on the 0.01 um grid that the kit's generators draw
* and the extraction reports.

* 436 ohm drain loads, each as two parallel halves interleaved with its
* twin. Series halves would put 53% of the load in the contact heads, which
* do not follow the body over corners, against 13% here. The halves are
* separate instances, because ngspice drops m on the kit's width-specific
* resistors unless the deck also holds a generic poly resistor with an m.
xrlpa dp vss vss sky130_fd_pr__res_high_po_2p85 l=6.41
xrlpb dp vss vss sky130_fd_pr__res_high_po_2p85 l=6.41
xrlna dn vss vss sky130_fd_pr__res_high_po_2p85 l=6.41
xrlnb dn vss vss sky130_fd_pr__res_high_po_2p85 l=6.41

* 400 ohm from drain to output and 12.2 kohm from output to vdd put the
* output common mode near 0.33 V for the PMOS-input slicers, 43 mV above the
* drains. The lift follows about 6% of the supply.
xrsp dp outp vss sky130_fd_pr__res_high_po_2p85 l=2.26
xrsn dn outn vss sky130_fd_pr__res_high_po_2p85 l=2.26
xrup outp vdd vss sky130_fd_pr__res_high_po_0p69 l=24.8
xrun outn vdd vss sky130_fd_pr__res_high_po_0p69 l=24.8

.ends rx_summer

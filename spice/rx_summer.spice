* ==============================================================================
* rx_summer.spice        Degenerated PMOS pair summer with poly loads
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

* lvt leaves about 0.5 V on the tail with a 1 (0.71 V) on the gate. The width
* keeps the device with its gate at 0 out of triode and 2/gm small against rdeg.
* The tail loses headroom at the top of the level range, which expands the
* gain by about 2.5% at 0.83 V instead of compressing it.
xmip outn inp sp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmin outp inn sn vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58

* About 3.6 kohm sets the gain near 0.29, so a 1 of 0.61 V still gives 170 mV
* at ss. With the source-node capacitance it also gives 1.4 to 2.8 dB of
* peaking near 4 GHz.
xrdeg sp sn vss sky130_fd_pr__res_high_po w=0.69 l=6.6

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* 600 ohm: output common mode near 0.34 V for the PMOS-input slicers
xrlp outp vss vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrln outn vss vss sky130_fd_pr__res_high_po w=2.85 l=4.0

* estimated wire load
cw_outp outp vss 20f
cw_outn outn vss 20f

.ends rx_summer

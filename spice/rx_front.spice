* ==============================================================================
* rx_front.spice        Drawn receive front end of one wire pair
* ==============================================================================

* Both terminations, the summer and the phase-0 H/L slicer pair, as drawn in
* layout/rx_front.tcl. The other three slicer pairs of the lane hang on outp
* and outn outside this cell.

.subckt rx_front pad0 pad1 zn0 zn1 zn2 zn3 zn4 zn5 bias clk
+ th0 th1 th2 th3 th4 th5 th6 tl0 tl1 tl2 tl3 tl4 tl5 tl6 h l outp outn vdd vss

* ------------------------------------------------------------------------------
* Terminations
* ------------------------------------------------------------------------------

xterm0 pad0 tap0 zn0 zn1 zn2 zn3 zn4 zn5 vdd vss rx_term
xterm1 pad1 tap1 zn0 zn1 zn2 zn3 zn4 zn5 vdd vss rx_term

* ------------------------------------------------------------------------------
* Summer and slicer pair
* ------------------------------------------------------------------------------

xsummer tap0 tap1 outp outn bias vdd vss rx_summer

xhigh outp outn clk th0 th1 th2 th3 th4 th5 th6 h vdd vss rx_slicer
xlow  outn outp clk tl0 tl1 tl2 tl3 tl4 tl5 tl6 l vdd vss rx_slicer

.ends rx_front

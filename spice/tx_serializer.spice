* ==============================================================================
* tx_serializer.spice        4:1 serialiser on four quarter-rate phases
* ==============================================================================

* ------------------------------------------------------------------------------
* Branch, clocked inverter open for one window
* ------------------------------------------------------------------------------

* A branch drives the summing node x only in its own window, as en=1 and enb=0.
* While closed, the reset devices put the inner nodes back on their own rails,
* so the charge shared with x at the next opening does not depend on older bits.
.subckt tx_serializer_branch d pa pb pc pd x vdd vss

* window enables, en = pa and pb, enb = not en (pc, pd are the complements)
xnand_n1 nand_x pa      vss    vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xnand_n2 enb    pb      nand_x vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xnand_p1 enb    pa      vdd    vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xnand_p2 enb    pb      vdd    vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xnor_n1  en     pc      vss    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xnor_n2  en     pd      vss    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xnor_p1  nor_x  pc      vdd    vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
xnor_p2  en     pd      nor_x  vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58

* 2-stack, NMOS widened to match rise and fall delay
xn_e     x      en      n1     vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
xn_d     n1     d       vss    vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
xp_e     x      enb     p1     vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
xp_d     p1     d       vdd    vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58

* inner node reset
xn_r     n1     enb     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp_r     p1     en      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends tx_serializer_branch

* ------------------------------------------------------------------------------
* Serialiser
* ------------------------------------------------------------------------------

* Window k runs from p(k) rising to p(k+1) rising, while p(k) and p(k-1) are
* high. Branch k gets p(k), p(k-1) and their complements p(k+2), p(k+1). One
* phase edge pair closes a window and opens the next, so the summing node is
* left floating or fought over only for the skew between NAND and NOR enables.
.subckt tx_serializer d0 d1 d2 d3 p0 p1 p2 p3 out vdd vss

*        d  pa pb pc pd
xbr0     d0 p0 p3 p2 p1 x vdd vss tx_serializer_branch
xbr1     d1 p1 p0 p3 p2 x vdd vss tx_serializer_branch
xbr2     d2 p2 p1 p0 p3 x vdd vss tx_serializer_branch
xbr3     d3 p3 p2 p1 p0 x vdd vss tx_serializer_branch
* estimated wire load
cw_x     x      vss 4f

* output, non-inverting through the branches
xout_n   out    x       vss    vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xout_p   out    x       vdd    vdd sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58

.ends tx_serializer

* ==============================================================================
* receive_load.spice        Supply stand-in for the three pairs not built
* ==============================================================================

* A bench part, not part of the IP. The lane builds one receive pair of four,
* so the other three pairs' slicers and retimers draw their supply charge
* through this circuit instead. On each edge of its clock an inverter charges
* a kit MIM capacitor, crise on the rising edge and cfall on the falling one,
* from about 100 to 550 ps after the edge, as the slicers draw theirs. The
* sizes are in fF at the kit's nominal 2 fF/um2. The kit widens each side of
* a MIM capacitor by 0.15 um, which the drawn width takes off. The input's
* 7.6 fF is counted in the lane's phase loads.
.subckt receive_load_edge clock vdd vss crise=100 cfall=100

* input, falls as the clock rises
xin_n     clock_b  clock    vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xin_p     clock_b  clock    vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* charges crise as the clock rises
xrise_n   rise     clock_b  vss      vss  sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
xrise_p   rise     clock_b  vdd      vdd  sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58
xcrise    rise     vss      sky130_fd_pr__cap_mim_m3_1 w={sqrt(crise/2)-0.15} l={sqrt(crise/2)-0.15}

* charges cfall as the clock falls
xfall_n   fall     rise     vss      vss  sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
xfall_p   fall     rise     vdd      vdd  sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58
xcfall    fall     vss      sky130_fd_pr__cap_mim_m3_1 w={sqrt(cfall/2)-0.15} l={sqrt(cfall/2)-0.15}

.ends receive_load_edge

* Sized at tt against three times one pair's slicers and retimer in the block
* bench rx_load. The word clock stage carries the retimers' clk200 charge.
.subckt receive_load p0 p1 p2 p3 clk200 vdd vss
xphase0   p0       vdd vss receive_load_edge crise=238 cfall=238
xphase1   p1       vdd vss receive_load_edge crise=238 cfall=238
xphase2   p2       vdd vss receive_load_edge crise=238 cfall=238
xphase3   p3       vdd vss receive_load_edge crise=238 cfall=238
xword     clk200   vdd vss receive_load_edge crise=202 cfall=106
.ends receive_load

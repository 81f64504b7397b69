* ==============================================================================
* aggressor.spice        Reduced tx_driver stand-in for the aggressor wires
* ==============================================================================

* A bench part, not part of the IP. It stands for a tx_driver at fixed codes on
* the six aggressor wires of the lane, so that their pad edges and the current
* they draw through the transmit die's 400 pH stay those of the driver, at a
* fifth of its devices. The driver's segments collapse into one enabled half
* for each side at m = code and one idle half at m = 63 - code, which keeps
* the gate load of the disabled segments and the drain load behind their poly.
* The code rails become one sink device per side. mid is held at 0.
* Code 63 leaves one idle unit in place, because m cannot be 0.
*
* Each leg's poly is the driver's unit, the 1.41 um poly at l=3.55. The kit's
* sky130_fd_pr__res_high_po_1p41 is a wrapper that calls the generic
* sky130_fd_pr__res_high_po at w=1.41, and ngspice drops an m on the wrapper,
* so the generic model is called here at that width with m = code. Both give
* the same unit at every resistor corner.
.subckt aggressor din pad vdd vss zp=32 zn=32

* ------------------------------------------------------------------------------
* Input taper and up, as in tx_driver
* ------------------------------------------------------------------------------

xin1_n    dinb     din      vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xin1_p    dinb     din      vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xin2_n    dinbuf   dinb     vss      vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
xin2_p    dinbuf   dinb     vdd      vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58

* upn with mid at 0
xupn_n    upn      dinbuf   vss      vss  sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
xupn_p1   upn_x    vss      vdd      vdd  sky130_fd_pr__pfet_01v8 w=25   l=0.15 ad=7.25   as=7.25   pd=50.58 ps=50.58
xupn_p2   upn      dinbuf   upn_x    vdd  sky130_fd_pr__pfet_01v8 w=25   l=0.15 ad=7.25   as=7.25   pd=50.58 ps=50.58

* upa and upb are the same net with mid at 0, so both drivers share it
xupa_n    up       upn      vss      vss  sky130_fd_pr__nfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58
xupa_p    up       upn      vdd      vdd  sky130_fd_pr__pfet_01v8 w=24   l=0.15 ad=6.96   as=6.96   pd=48.58 ps=48.58
xupb_n    up       upn      vss      vss  sky130_fd_pr__nfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58
xupb_p1   upb_x    vss      vdd      vdd  sky130_fd_pr__pfet_01v8 w=48   l=0.15 ad=13.92  as=13.92  pd=96.58 ps=96.58
xupb_p2   up       upn      upb_x    vdd  sky130_fd_pr__pfet_01v8 w=48   l=0.15 ad=13.92  as=13.92  pd=96.58 ps=96.58
* estimated wire load of upa and upb
cw_up     up       vss      40f

* ------------------------------------------------------------------------------
* Code rails, enabled side only
* ------------------------------------------------------------------------------

xprail_n  prail    vdd      vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  m={zp}
xnrail_p  nrail    vss      vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  m={zn}
* estimated wire load of the rails in use
cw_prail  prail    vss      5f
cw_nrail  nrail    vss      5f

* ------------------------------------------------------------------------------
* Enabled half units
* ------------------------------------------------------------------------------

xpu_p     pgate    up       vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  m={zp}
xpu_n     pgate    up       prail    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  m={zp}
xpd_p     ngate    up       nrail    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  m={zn}
xpd_n     ngate    up       vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  m={zn}

xleg_p    pleg     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58 m={zp}
xleg_n    nleg     ngate    vss      vss  sky130_fd_pr__nfet_01v8 w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78  ps=3.78  m={zn}
xres_p    pleg     pad      vss      sky130_fd_pr__res_high_po w=1.41 l=3.55 m={zp}
xres_n    nleg     pad      vss      sky130_fd_pr__res_high_po w=1.41 l=3.55 m={zn}

* ------------------------------------------------------------------------------
* Idle half units
* ------------------------------------------------------------------------------

* gating inputs of the disabled segments: their outputs sit on their sources
xidle_pu_p vdd     up       vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  m={max(63-zp,1)}
xidle_pu_n vdd     up       vdd      vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  m={max(63-zp,1)}
xidle_pd_p vss     up       vss      vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  m={max(63-zn,1)}
xidle_pd_n vss     up       vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  m={max(63-zn,1)}

* legs held off behind their poly
xidle_leg_p pidle  vdd      vdd      vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58 m={max(63-zp,1)}
xidle_leg_n nidle  vss      vss      vss  sky130_fd_pr__nfet_01v8 w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78  ps=3.78  m={max(63-zn,1)}
xidle_res_p pidle  pad      vss      sky130_fd_pr__res_high_po w=1.41 l=3.55 m={max(63-zp,1)}
xidle_res_n nidle  pad      vss      sky130_fd_pr__res_high_po w=1.41 l=3.55 m={max(63-zn,1)}

.ends aggressor

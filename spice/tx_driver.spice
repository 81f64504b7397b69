* ==============================================================================
* tx_driver.spice        SST driver of binary-weighted unit segments
* ==============================================================================

* ------------------------------------------------------------------------------
* Half segment
* ------------------------------------------------------------------------------

* Each gating inverter has one source on a code rail instead of a supply.
* A disabled leg gate is then held only through the gating device facing the
* rail, and at DC it rests up to 0.2 V inside the rail, well below threshold.
* The weight goes on every device as m, because an m on the instance does not
* reach the kit devices inside it. The leg poly sits outside, in the driver.
.subckt tx_driver_half up dnb prail nrail pleg nleg vdd vss weight=1

* pull-up gate
xpu_p     pgate    up       vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  m={weight}
* in series with the rail NMOS
xpu_n     pgate    up       prail    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  m={weight}

* pull-down gate
* in series with the rail PMOS
xpd_p     ngate    dnb      nrail    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  m={weight}
xpd_n     ngate    dnb      vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  m={weight}

* output legs
* A leg is 1600 ohm at tt, 32 legs in parallel for 50 ohm at code 32. The
* poly carries 1100 ohm of it (68%), the device the rest at its operating point.
xleg_p    pleg     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58 m={weight}
xleg_n    nleg     ngate    vss      vss  sky130_fd_pr__nfet_01v8 w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78  ps=3.78  m={weight}

.ends tx_driver_half

* ------------------------------------------------------------------------------
* Leg poly
* ------------------------------------------------------------------------------

* The unit is the 1.41 um poly at l=3.55, 1095 ohm at tt, 27 C, within 0.1%
* of the 1 um by 2.2 um unit of the first design. The width is the drawable
* one nearest 1 um.
* An m on a width-specific poly resistor is lost in ngspice 45, because the
* kit wraps the generic model in a subcircuit and the multiplier reaches only
* the first level. Each weight is therefore built from single units.
.subckt tx_driver_poly2 a b vss
xr1       a        b        vss      sky130_fd_pr__res_high_po_1p41 l=3.55
xr2       a        b        vss      sky130_fd_pr__res_high_po_1p41 l=3.55
.ends tx_driver_poly2

.subckt tx_driver_poly4 a b vss
xp1       a        b        vss      tx_driver_poly2
xp2       a        b        vss      tx_driver_poly2
.ends tx_driver_poly4

.subckt tx_driver_poly8 a b vss
xp1       a        b        vss      tx_driver_poly4
xp2       a        b        vss      tx_driver_poly4
.ends tx_driver_poly8

.subckt tx_driver_poly16 a b vss
xp1       a        b        vss      tx_driver_poly8
xp2       a        b        vss      tx_driver_poly8
.ends tx_driver_poly16

* ------------------------------------------------------------------------------
* Code rails
* ------------------------------------------------------------------------------

* prail is the source of the pull-up gating NMOS and sits low when zp=1.
* nrail is the source of the pull-down gating PMOS and sits high when zn=1.
.subckt tx_driver_rail zp zn prail nrail vdd vss weight=1

* pull-up rail
* sinks the gate charge of both halves
xprail_n  prail    zp       vss      vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  m={weight}
* holds the rail only
xprail_p  prail    zp       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* pull-down rail
xznb_n    znb      zn       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xznb_p    znb      zn       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* sources the gate charge of both halves
xnrail_p  nrail    znb      vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  m={weight}
* holds the rail only
xnrail_n  nrail    znb      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* estimated wire load
cw_prail  prail    vss      5f
* estimated wire load
cw_nrail  nrail    vss      5f

.ends tx_driver_rail

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------

.subckt tx_driver din zp0 zp1 zp2 zp3 zp4 zp5 zn0 zn1 zn2 zn3 zn4 zn5 mid pad vdd vss

* input taper
* sets the din load
xin1_n    dinb     din      vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xin1_p    dinb     din      vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xin2_n    dinbuf   dinb     vss      vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
xin2_p    dinbuf   dinb     vdd      vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58

* upn = not (din or mid)
xupn_n1   upn      dinbuf   vss      vss  sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
xupn_n2   upn      mid      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* series pair sized for equal rise and fall delay at the pad
xupn_p1   upn_x    mid      vdd      vdd  sky130_fd_pr__pfet_01v8 w=25   l=0.15 ad=7.25   as=7.25   pd=50.58 ps=50.58
xupn_p2   upn      dinbuf   upn_x    vdd  sky130_fd_pr__pfet_01v8 w=25   l=0.15 ad=7.25   as=7.25   pd=50.58 ps=50.58

* upa = din or mid, upb = din and not mid
* 12x: gating inputs of 32 units and wire, about 300 fF
xupa_n    upa      upn      vss      vss  sky130_fd_pr__nfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58
xupa_p    upa      upn      vdd      vdd  sky130_fd_pr__pfet_01v8 w=24   l=0.15 ad=6.96   as=6.96   pd=48.58 ps=48.58
* as upa, series PMOS doubled
xupb_n1   upb      upn      vss      vss  sky130_fd_pr__nfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58
xupb_n2   upb      mid      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xupb_p1   upb_x    mid      vdd      vdd  sky130_fd_pr__pfet_01v8 w=48   l=0.15 ad=13.92  as=13.92  pd=96.58 ps=96.58
xupb_p2   upb      upn      upb_x    vdd  sky130_fd_pr__pfet_01v8 w=48   l=0.15 ad=13.92  as=13.92  pd=96.58 ps=96.58
* estimated wire load
cw_upa    upa      vss      20f
* estimated wire load
cw_upb    upb      vss      20f

* rails, one per code bit
xrail0    zp0      zn0      prail0   nrail0   vdd vss tx_driver_rail weight=1
xrail1    zp1      zn1      prail1   nrail1   vdd vss tx_driver_rail weight=2
xrail2    zp2      zn2      prail2   nrail2   vdd vss tx_driver_rail weight=4
xrail3    zp3      zn3      prail3   nrail3   vdd vss tx_driver_rail weight=8
xrail4    zp4      zn4      prail4   nrail4   vdd vss tx_driver_rail weight=16
xrail5    zp5      zn5      prail5   nrail5   vdd vss tx_driver_rail weight=32

* segments
* In mid mode upa holds the a halves up and upb holds the b halves down.
* Segment 0 cannot be halved, so both of its legs stay on and it adds VDD/2
* behind 800 ohm.
xseg0     upa      upb      prail0   nrail0   pleg0    nleg0    vdd vss tx_driver_half weight=1
xseg1a    upa      upa      prail1   nrail1   pleg1a   nleg1a   vdd vss tx_driver_half weight=1
xseg1b    upb      upb      prail1   nrail1   pleg1b   nleg1b   vdd vss tx_driver_half weight=1
xseg2a    upa      upa      prail2   nrail2   pleg2a   nleg2a   vdd vss tx_driver_half weight=2
xseg2b    upb      upb      prail2   nrail2   pleg2b   nleg2b   vdd vss tx_driver_half weight=2
xseg3a    upa      upa      prail3   nrail3   pleg3a   nleg3a   vdd vss tx_driver_half weight=4
xseg3b    upb      upb      prail3   nrail3   pleg3b   nleg3b   vdd vss tx_driver_half weight=4
xseg4a    upa      upa      prail4   nrail4   pleg4a   nleg4a   vdd vss tx_driver_half weight=8
xseg4b    upb      upb      prail4   nrail4   pleg4b   nleg4b   vdd vss tx_driver_half weight=8
xseg5a    upa      upa      prail5   nrail5   pleg5a   nleg5a   vdd vss tx_driver_half weight=16
xseg5b    upb      upb      prail5   nrail5   pleg5b   nleg5b   vdd vss tx_driver_half weight=16

* leg poly, pull-up and pull-down
xpoly0_p  pleg0    pad      vss      sky130_fd_pr__res_high_po_1p41 l=3.55
xpoly0_n  nleg0    pad      vss      sky130_fd_pr__res_high_po_1p41 l=3.55
xpoly1a_p pleg1a   pad      vss      sky130_fd_pr__res_high_po_1p41 l=3.55
xpoly1a_n nleg1a   pad      vss      sky130_fd_pr__res_high_po_1p41 l=3.55
xpoly1b_p pleg1b   pad      vss      sky130_fd_pr__res_high_po_1p41 l=3.55
xpoly1b_n nleg1b   pad      vss      sky130_fd_pr__res_high_po_1p41 l=3.55
xpoly2a_p pleg2a   pad      vss      tx_driver_poly2
xpoly2a_n nleg2a   pad      vss      tx_driver_poly2
xpoly2b_p pleg2b   pad      vss      tx_driver_poly2
xpoly2b_n nleg2b   pad      vss      tx_driver_poly2
xpoly3a_p pleg3a   pad      vss      tx_driver_poly4
xpoly3a_n nleg3a   pad      vss      tx_driver_poly4
xpoly3b_p pleg3b   pad      vss      tx_driver_poly4
xpoly3b_n nleg3b   pad      vss      tx_driver_poly4
xpoly4a_p pleg4a   pad      vss      tx_driver_poly8
xpoly4a_n nleg4a   pad      vss      tx_driver_poly8
xpoly4b_p pleg4b   pad      vss      tx_driver_poly8
xpoly4b_n nleg4b   pad      vss      tx_driver_poly8
xpoly5a_p pleg5a   pad      vss      tx_driver_poly16
xpoly5a_n nleg5a   pad      vss      tx_driver_poly16
xpoly5b_p pleg5b   pad      vss      tx_driver_poly16
xpoly5b_n nleg5b   pad      vss      tx_driver_poly16

.ends tx_driver

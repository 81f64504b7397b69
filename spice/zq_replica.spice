* ==============================================================================
* zq_replica.spice        Quarter-scale driver legs for impedance calibration
* ==============================================================================

* ------------------------------------------------------------------------------
* Legs
* ------------------------------------------------------------------------------

* The replica is a quarter of the driver at every code. From bit 2 up a bit
* holds a quarter of the driver's unit legs, the same devices and poly. Bit 1
* is half a unit (half the width, two poly in series) and bit 0 a quarter
* (four in series), each drawing that share of the unit's current at the
* same leg voltage. Quarter-width legs alone left the pull-down 5% weak at tt
* and 9% at ss, from the narrow-width shift of a 0.42 um nfet.

* The poly is the driver's unit, the 1.41 um model at l=3.55. An m on it is
* lost in ngspice 45 (the kit wraps the generic model in a subcircuit), so
* bits 3 to 5 are built from single unit legs.

.subckt zq_replica_up1 gate leg vdd vss
* driver's pull-up unit
xdev      nmid     gate     vdd      vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
xres1     nmid     leg      vss      sky130_fd_pr__res_high_po_1p41 l=3.55
.ends zq_replica_up1

.subckt zq_replica_up1x2 gate leg vdd vss
xu1       gate     leg      vdd      vss  zq_replica_up1
xu2       gate     leg      vdd      vss  zq_replica_up1
.ends zq_replica_up1x2

.subckt zq_replica_up1x4 gate leg vdd vss
xu1       gate     leg      vdd      vss  zq_replica_up1x2
xu2       gate     leg      vdd      vss  zq_replica_up1x2
.ends zq_replica_up1x4

.subckt zq_replica_up1x8 gate leg vdd vss
xu1       gate     leg      vdd      vss  zq_replica_up1x4
xu2       gate     leg      vdd      vss  zq_replica_up1x4
.ends zq_replica_up1x8

.subckt zq_replica_up2 gate leg vdd vss
xdev      nmid     gate     vdd      vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xres1     nmid     n1       vss      sky130_fd_pr__res_high_po_1p41 l=3.55
xres2     n1       leg      vss      sky130_fd_pr__res_high_po_1p41 l=3.55
.ends zq_replica_up2

.subckt zq_replica_up4 gate leg vdd vss
xdev      nmid     gate     vdd      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xres1     nmid     n1       vss      sky130_fd_pr__res_high_po_1p41 l=3.55
xres2     n1       n2       vss      sky130_fd_pr__res_high_po_1p41 l=3.55
xres3     n2       n3       vss      sky130_fd_pr__res_high_po_1p41 l=3.55
xres4     n3       leg      vss      sky130_fd_pr__res_high_po_1p41 l=3.55
.ends zq_replica_up4

.subckt zq_replica_down1 gate leg vdd vss
* driver's pull-down unit
xdev      nmid     gate     vss      vss  sky130_fd_pr__nfet_01v8 w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78  ps=3.78
xres1     nmid     leg      vss      sky130_fd_pr__res_high_po_1p41 l=3.55
.ends zq_replica_down1

.subckt zq_replica_down1x2 gate leg vdd vss
xu1       gate     leg      vdd      vss  zq_replica_down1
xu2       gate     leg      vdd      vss  zq_replica_down1
.ends zq_replica_down1x2

.subckt zq_replica_down1x4 gate leg vdd vss
xu1       gate     leg      vdd      vss  zq_replica_down1x2
xu2       gate     leg      vdd      vss  zq_replica_down1x2
.ends zq_replica_down1x4

.subckt zq_replica_down1x8 gate leg vdd vss
xu1       gate     leg      vdd      vss  zq_replica_down1x4
xu2       gate     leg      vdd      vss  zq_replica_down1x4
.ends zq_replica_down1x8

.subckt zq_replica_down2 gate leg vdd vss
xdev      nmid     gate     vss      vss  sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232  as=0.232  pd=2.18  ps=2.18
xres1     nmid     n1       vss      sky130_fd_pr__res_high_po_1p41 l=3.55
xres2     n1       leg      vss      sky130_fd_pr__res_high_po_1p41 l=3.55
.ends zq_replica_down2

.subckt zq_replica_down4 gate leg vdd vss
* a quarter is below the kit's 0.42 um minimum
xdev      nmid     gate     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xres1     nmid     n1       vss      sky130_fd_pr__res_high_po_1p41 l=3.55
xres2     n1       n2       vss      sky130_fd_pr__res_high_po_1p41 l=3.55
xres3     n2       n3       vss      sky130_fd_pr__res_high_po_1p41 l=3.55
xres4     n3       leg      vss      sky130_fd_pr__res_high_po_1p41 l=3.55
.ends zq_replica_down4

* ------------------------------------------------------------------------------
* Code bits
* ------------------------------------------------------------------------------

* The pull-up gate is the inverted code bit, low and at vss when enabled, as
* the driver's gate sits on its code rail. The pull-down gate is the code bit.
.subckt zq_replica_gate zp pgate vdd vss
xinv_p    pgate    zp       vdd      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xinv_n    pgate    zp       vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
.ends zq_replica_gate

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------

.subckt zq_replica zp0 zp1 zp2 zp3 zp4 zp5 zn0 zn1 zn2 zn3 zn4 zn5 zqpad zqmid vdd vss

* zqpad: pull-up against the external 200 ohm to vss
* zqmid: a second pull-up at the same code against the pull-down

xgate0    zp0 pg0 vdd vss zq_replica_gate
xgate1    zp1 pg1 vdd vss zq_replica_gate
xgate2    zp2 pg2 vdd vss zq_replica_gate
xgate3    zp3 pg3 vdd vss zq_replica_gate
xgate4    zp4 pg4 vdd vss zq_replica_gate
xgate5    zp5 pg5 vdd vss zq_replica_gate

xpad0     pg0 zqpad vdd vss zq_replica_up4
xpad1     pg1 zqpad vdd vss zq_replica_up2
xpad2     pg2 zqpad vdd vss zq_replica_up1
xpad3     pg3 zqpad vdd vss zq_replica_up1x2
xpad4     pg4 zqpad vdd vss zq_replica_up1x4
xpad5     pg5 zqpad vdd vss zq_replica_up1x8

xup0      pg0 midup vdd vss zq_replica_up4
xup1      pg1 midup vdd vss zq_replica_up2
xup2      pg2 midup vdd vss zq_replica_up1
xup3      pg3 midup vdd vss zq_replica_up1x2
xup4      pg4 midup vdd vss zq_replica_up1x4
xup5      pg5 midup vdd vss zq_replica_up1x8

xdown0    zn0 middown vdd vss zq_replica_down4
xdown1    zn1 middown vdd vss zq_replica_down2
xdown2    zn2 middown vdd vss zq_replica_down1
xdown3    zn3 middown vdd vss zq_replica_down1x2
xdown4    zn4 middown vdd vss zq_replica_down1x4
xdown5    zn5 middown vdd vss zq_replica_down1x8

* Two matched 300 ohm poly resistors put the legs at zqmid near 0.36 V each at
* balance, about half the 1 level. Across vdd/2 the pull-down leg is 10 to 19%
* above its resistance near 0 V, and the calibrated driver pull-down and
* termination were then low. Balance still needs equal legs, because the two
* resistors match; 2 x 2 units each hold them to 0.4% (1 sigma).
xrmu1     midup    mu1      vss  sky130_fd_pr__res_high_po w=5.73 l=4.1 mult=2 m=2
xrmu2     mu1      zqmid    vss  sky130_fd_pr__res_high_po w=5.73 l=4.1 mult=2 m=2
xrmd1     zqmid    md1      vss  sky130_fd_pr__res_high_po w=5.73 l=4.1 mult=2 m=2
xrmd2     md1      middown  vss  sky130_fd_pr__res_high_po w=5.73 l=4.1 mult=2 m=2

* estimated wire load
cw_zqpad  zqpad    vss      40f
* estimated wire load
cw_zqmid  zqmid    vss      20f

.ends zq_replica

tx_driver block bench at code 32 into the pad and channel load
* ==============================================================================
* tx_driver.spice        Driver levels, impedance and edges at code 32
* ==============================================================================

.include ../../spice/tx_driver.spice

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vsup     vdd   0  {vdd}
vgnd     vss   0  0

* 30 ps 20-80% is a 50 ps linear ramp
vdin     din_s 0  pwl 0 0  2n 0  2.05n {vdd}  6n {vdd}  6.05n 0  10n 0  10.05n {vdd}  10.675n {vdd}  10.725n 0
+                 11.3n 0  11.35n {vdd}
rdin     din_s din 50
vmid     mid_s 0  0
rmid     mid_s mid 50

* code 32
vzp5     zp5   0  {vdd}
vzn5     zn5   0  {vdd}

* ------------------------------------------------------------------------------
* Driver and load
* ------------------------------------------------------------------------------

xdut     din 0 0 0 0 0 zp5 0 0 0 0 0 zn5 mid pad vdd vss tx_driver

cpad     pad   0  150f
rchan    pad   far 26
cfar     far   0  150f
rterm    far   0  50
iprobe   pad   0  0

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
set num_threads=1
let supply = @vsup[dc]
set supply = "$&supply"

* impedance and levels at DC
* The probe current splits between the driver and the 76 ohm load, and the
* load part is taken out. Points 0..2 have din=0, points 3..5 din=1.
dc iprobe -0.5m 0.5m 0.5m vdin 0 $supply $supply
let dv0 = v(pad)[2] - v(pad)[0]
let dv1 = v(pad)[5] - v(pad)[3]
let driver_pulldown_ohm = -dv0 / (dv0 / 76 + 1m)
let driver_pullup_ohm = -dv1 / (dv1 / 76 + 1m)
let far_level_0_v = v(far)[1]
let far_level_1_v = v(far)[4]
set level_0 = "$&far_level_0_v"
set level_1 = "$&far_level_1_v"
print driver_pullup_ohm
print driver_pulldown_ohm
print far_level_1_v
print far_level_0_v

* mid mode, din=0
dc iprobe -0.5m 0.5m 0.5m vmid $supply $supply 1
let dvm = v(pad)[2] - v(pad)[0]
let driver_mid_ohm = -dvm / (dvm / 76 + 1m)
let far_level_mid_v = v(far)[1]
print driver_mid_ohm
print far_level_mid_v

* edges, delay and input charge
* Thresholds at the far end come from the DC levels above.
tran 5p 12n
let v20 = $level_0 + 0.2 * ($level_1 - $level_0)
let v50 = $level_0 + 0.5 * ($level_1 - $level_0)
let v80 = $level_0 + 0.8 * ($level_1 - $level_0)
let half = $supply / 2
let tr = -1
let tf = -1
meas tran tr trig v(far) val=$&v20 rise=1 td=5n targ v(far) val=$&v80 rise=1 td=9n > /dev/null
meas tran tf trig v(far) val=$&v80 fall=1 td=5n targ v(far) val=$&v20 fall=1 td=5n > /dev/null
let tpr = -1
let tpf = -1
meas tran tpr trig v(din) val=$&half rise=1 td=9n targ v(far) val=$&v50 rise=1 td=9n > /dev/null
meas tran tpf trig v(din) val=$&half fall=1 td=5n targ v(far) val=$&v50 fall=1 td=5n > /dev/null
let qdin = 1
meas tran qdin integ vdin#branch from=9.9n to=10.6n > /dev/null
let far_rise_20_80_ps = tr * 1e12
let far_fall_20_80_ps = tf * 1e12
let delay_rise_ps = tpr * 1e12
let delay_fall_ps = tpf * 1e12
let din_cap_ff = -qdin / $supply * 1e15
print far_rise_20_80_ps
print far_fall_20_80_ps
print delay_rise_ps
print delay_fall_ps
print din_cap_ff

* size of the netlist
* ngspice has no instance count, so the figure is a recursive count of the
* MOSFET lines in spice/tx_driver.spice: 11 half segments of 6, 6 code rails of
* 6 and 14 in the input taper and mode logic.
let mosfets = 116
print mosfets
.endc

.end

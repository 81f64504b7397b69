aggressor stand-in against six tx_driver copies on the transmit rails
* ==============================================================================
* tx_aggressor.spice        Stand-in current and rail droop against tx_driver
* ==============================================================================

.include ../../spice/tx_driver.spice
.include ../../spice/tx_decap.spice
.include ../aggressor.spice

* ------------------------------------------------------------------------------
* Two transmit dies, 400 pH in each rail
* ------------------------------------------------------------------------------

* die a carries six tx_driver copies, die b six stand-ins
vsup_a   sup_a   0       pwl 0 0 2n {vdd}
l_vdd_a  sup_a   vdd_a   400p
l_vss_a  vss_a   0       400p
xdecap_a vdd_a   vss_a   tx_decap

vsup_b   sup_b   0       pwl 0 0 2n {vdd}
l_vdd_b  sup_b   vdd_b   400p
l_vss_b  vss_b   0       400p
xdecap_b vdd_b   vss_b   tx_decap

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------

* Once the rails have settled, all six wires step 0 to 1 together at 8 ns and
* run 1 1 0 1 0 0 1 0 1 1 0 0 at 625 ps a UI with 50 ps edges.
vdata    data_s  0       pwl 0 0  8n 0  8.05n {vdd}  9.25n {vdd}  9.30n 0  9.875n 0  9.925n {vdd}
+                10.5n {vdd}  10.55n 0  11.75n 0  11.80n {vdd}  12.375n {vdd}  12.425n 0  13n 0  13.05n {vdd}
+                14.25n {vdd}  14.30n 0
rdata_a  data_s  din_a   50
rdata_b  data_s  din_b   50

* ------------------------------------------------------------------------------
* Drivers and loads
* ------------------------------------------------------------------------------

* pad, channel resistance, far pad and termination
.subckt tx_aggressor_load pad vss
cpad     pad     vss     150f
rchan    pad     far     26
cfar     far     0       150f
rterm    far     0       50
.ends tx_aggressor_load

* code 32, bit 5 on the die's own rail
xfull2   din_a vss_a vss_a vss_a vss_a vss_a vdd_a vss_a vss_a vss_a vss_a vss_a vdd_a vss_a pad_a2 vdd_a vss_a tx_driver
xfull3   din_a vss_a vss_a vss_a vss_a vss_a vdd_a vss_a vss_a vss_a vss_a vss_a vdd_a vss_a pad_a3 vdd_a vss_a tx_driver
xfull4   din_a vss_a vss_a vss_a vss_a vss_a vdd_a vss_a vss_a vss_a vss_a vss_a vdd_a vss_a pad_a4 vdd_a vss_a tx_driver
xfull5   din_a vss_a vss_a vss_a vss_a vss_a vdd_a vss_a vss_a vss_a vss_a vss_a vdd_a vss_a pad_a5 vdd_a vss_a tx_driver
xfull6   din_a vss_a vss_a vss_a vss_a vss_a vdd_a vss_a vss_a vss_a vss_a vss_a vdd_a vss_a pad_a6 vdd_a vss_a tx_driver
xfull7   din_a vss_a vss_a vss_a vss_a vss_a vdd_a vss_a vss_a vss_a vss_a vss_a vdd_a vss_a pad_a7 vdd_a vss_a tx_driver
xload_a2 pad_a2 vss_a tx_aggressor_load
xload_a3 pad_a3 vss_a tx_aggressor_load
xload_a4 pad_a4 vss_a tx_aggressor_load
xload_a5 pad_a5 vss_a tx_aggressor_load
xload_a6 pad_a6 vss_a tx_aggressor_load
xload_a7 pad_a7 vss_a tx_aggressor_load

xstand2  din_b pad_b2 vdd_b vss_b aggressor zp=32 zn=32
xstand3  din_b pad_b3 vdd_b vss_b aggressor zp=32 zn=32
xstand4  din_b pad_b4 vdd_b vss_b aggressor zp=32 zn=32
xstand5  din_b pad_b5 vdd_b vss_b aggressor zp=32 zn=32
xstand6  din_b pad_b6 vdd_b vss_b aggressor zp=32 zn=32
xstand7  din_b pad_b7 vdd_b vss_b aggressor zp=32 zn=32
xload_b2 pad_b2 vss_b tx_aggressor_load
xload_b3 pad_b3 vss_b tx_aggressor_load
xload_b4 pad_b4 vss_b tx_aggressor_load
xload_b5 pad_b5 vss_b tx_aggressor_load
xload_b6 pad_b6 vss_b tx_aggressor_load
xload_b7 pad_b7 vss_b tx_aggressor_load

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The supplies ramp in 2 ns from zero with every node at zero.
.options method=gear reltol=1e-3
.tran 2p 16n 0 10p uic

.control
set num_threads=1
run
let supply = v(vdd_a)[length(time) - 1] - v(vss_a)[length(time) - 1]

* supply current, rail droop and pad edge of each die
let rail_a = v(vdd_a) - v(vss_a)
let rail_b = v(vdd_b) - v(vss_b)
let difference = i(vsup_b) - i(vsup_a)
meas tran driver_ma avg i(vsup_a) from=8n to=16n
meas tran standin_ma avg i(vsup_b) from=8n to=16n
meas tran driver_peak min i(vsup_a) from=8n to=16n
meas tran standin_peak min i(vsup_b) from=8n to=16n
meas tran driver_rail min rail_a from=8n to=16n
meas tran standin_rail min rail_b from=8n to=16n
meas tran driver_rise trig v(pad_a2) val=0.24 rise=1 td=7.5n targ v(pad_a2) val=0.96 rise=1 td=7.5n
meas tran standin_rise trig v(pad_b2) val=0.24 rise=1 td=7.5n targ v(pad_b2) val=0.96 rise=1 td=7.5n
meas tran driver_high avg v(pad_a2) from=8.9n to=9.2n
meas tran standin_high avg v(pad_b2) from=8.9n to=9.2n
meas tran current_difference rms difference from=8n to=16n

let driver_supply_ma = -driver_ma * 1e3
let standin_supply_ma = -standin_ma * 1e3
let driver_peak_ma = -driver_peak * 1e3
let standin_peak_ma = -standin_peak * 1e3
let driver_droop_mv = (supply - driver_rail) * 1e3
let standin_droop_mv = (supply - standin_rail) * 1e3
let driver_pad_rise_ps = driver_rise * 1e12
let standin_pad_rise_ps = standin_rise * 1e12
let driver_pad_high_v = driver_high
let standin_pad_high_v = standin_high
let current_difference_rms_ma = current_difference * 1e3
print driver_supply_ma standin_supply_ma driver_peak_ma standin_peak_ma
print driver_droop_mv standin_droop_mv driver_pad_rise_ps standin_pad_rise_ps
print driver_pad_high_v standin_pad_high_v current_difference_rms_ma
let mosfets_driver = 6 * 116
let mosfets_standin = 6 * 26
print mosfets_driver mosfets_standin
wrdata tx_aggressor.dat i(vsup_a) i(vsup_b) v(vdd_a) v(vss_a) v(vdd_b) v(vss_b) v(pad_a2) v(pad_b2)
.endc

.end

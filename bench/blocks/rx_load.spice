rx_load supply charge of one receive pair against the stand-in of three
* ==============================================================================
* rx_load.spice        Receive pair charge per edge and its stand-in
* ==============================================================================

.include ../../spice/rx_bias.spice
.include ../../spice/rx_summer.spice
.include ../../spice/rx_slicer.spice
.include ../../spice/rx_retimer.spice
.include ../../spice/rx_divider.spice
.include ../receive_load.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* One 2 ns ramp with every node at zero. The pair's slicers and retimer and
* the stand-in each draw through an ammeter of their own.
vsupply   vdd       0        pwl 0 0 2n {vdd}
vmeter_pair vdd     vdd_pair 0
vmeter_load vdd     vdd_load 0

* ------------------------------------------------------------------------------
* Phases from the divider, 800 MHz with 50 ps edges behind 50 ohm
* ------------------------------------------------------------------------------

vck       cksrc     0        pulse(0 {vdd} 0.5n 50p 50p 575p 1250p)
vckb      ckbsrc    0        pulse({vdd} 0 0.5n 50p 50p 575p 1250p)
rck       cksrc     ck       50
rckb      ckbsrc    ckb      50
xdivider  ck ckb p0 p1 p2 p3 clk200 clk100 vdd 0 rx_divider

* the six slicers of the other pairs, the 8:16 logic
cload_p0  p0        0        65f
cload_p1  p1        0        65f
cload_p2  p2        0        65f
cload_p3  p3        0        65f
cload_200 clk200    0        30f
cload_100 clk100    0        30f

* ------------------------------------------------------------------------------
* Summer on PPD symbols at the 1 level of tt
* ------------------------------------------------------------------------------

* PRBS7 in threes through the odd and even columns of the PPD map in turn,
* one symbol a UI, each change half a UI after a phase edge
.param level = {vdd*0.397}
vpadp padp_src 0 pwl(
+ 0 0  3.5000n 0  3.5500n {level}  4.1250n {level}  4.1750n 0  6.0000n 0
+ 6.0500n {level}  6.6250n {level}  6.6750n 0  8.5000n 0  8.5500n {level}  9.7500n {level}
+ 9.8000n 0  13.5000n 0  13.5500n {level}  14.1250n {level}  14.1750n 0  16.0000n 0
+ 16.0500n {level}  16.6250n {level}  16.6750n 0  18.5000n 0  18.5500n {level}  19.7500n {level}
+ 19.8000n 0  22.2500n 0  22.3000n {level}  22.8750n {level}  22.9250n 0  26.0000n 0
+ 26.0500n {level}  26.6250n {level}  26.6750n 0  34.1250n 0  34.1750n {level}  34.7500n {level}
+ 34.8000n 0  35.3750n 0  35.4250n {level}  36.6250n {level}  36.6750n 0  42.8750n 0
+ 42.9250n {level}  43.5000n {level}  43.5500n 0  44.7500n 0  44.8000n {level}  45.3750n {level}
+ 45.4250n 0  46.6250n 0  46.6750n {level}  47.2500n {level}  47.3000n 0  48.5000n 0
+ 48.5500n {level}  49.7500n {level}  49.8000n 0  53.5000n 0  53.5500n {level}  54.1250n {level}
+ 54.1750n 0
+ )
vpadn padn_src 0 pwl(
+ 0 0  1.0000n 0  1.0500n {level}  2.2500n {level}  2.3000n 0  2.8750n 0
+ 2.9250n {level}  3.5000n {level}  3.5500n 0  4.1250n 0  4.1750n {level}  4.7500n {level}
+ 4.8000n 0  5.3750n 0  5.4250n {level}  6.0000n {level}  6.0500n 0  6.6250n 0
+ 6.6750n {level}  7.2500n {level}  7.3000n 0  11.0000n 0  11.0500n {level}  11.6250n {level}
+ 11.6750n 0  12.2500n 0  12.3000n {level}  13.5000n {level}  13.5500n 0  14.1250n 0
+ 14.1750n {level}  14.7500n {level}  14.8000n 0  15.3750n 0  15.4250n {level}  16.0000n {level}
+ 16.0500n 0  16.6250n 0  16.6750n {level}  17.2500n {level}  17.3000n 0  19.7500n 0
+ 19.8000n {level}  21.0000n {level}  21.0500n 0  24.1250n 0  24.1750n {level}  24.7500n {level}
+ 24.8000n 0  27.8750n 0  27.9250n {level}  34.1250n {level}  34.1750n 0  34.7500n 0
+ 34.8000n {level}  35.3750n {level}  35.4250n 0  39.1250n 0  39.1750n {level}  41.6250n {level}
+ 41.6750n 0  42.2500n 0  42.3000n {level}  42.8750n {level}  42.9250n 0  43.5000n 0
+ 43.5500n {level}  44.7500n {level}  44.8000n 0  47.2500n 0  47.3000n {level}  47.8750n {level}
+ 47.9250n 0  50.3750n 0  50.4250n {level}  51.6250n {level}  51.6750n 0  52.2500n 0
+ 52.3000n {level}  52.8750n {level}  52.9250n 0  54.1250n 0  54.1750n {level}  54.7500n {level}
+ 54.8000n 0  55.3750n 0  55.4250n {level}  56.0000n {level}  56.0500n 0  56.6250n 0
+ 56.6750n {level}  57.2500n {level}  57.3000n 0  60.3750n 0  60.4250n {level}
+ )
rpadp     padp_src  padp     50
rpadn     padn_src  padn     50

xbias     bias      vdd      0        rx_bias
xsummer   padp padn sum_p sum_n bias vdd 0 rx_summer
cw_sum_p  sum_p     0        15f
cw_sum_n  sum_n     0        15f

* ------------------------------------------------------------------------------
* One pair's eight slicers and retimer, code 64 on every trim
* ------------------------------------------------------------------------------

xhigh0 sum_p sum_n p0 0 0 0 0 0 0 vdd_pair h0 vdd_pair 0 rx_slicer
xlow0  sum_n sum_p p0 0 0 0 0 0 0 vdd_pair l0 vdd_pair 0 rx_slicer
xhigh1 sum_p sum_n p1 0 0 0 0 0 0 vdd_pair h1 vdd_pair 0 rx_slicer
xlow1  sum_n sum_p p1 0 0 0 0 0 0 vdd_pair l1 vdd_pair 0 rx_slicer
xhigh2 sum_p sum_n p2 0 0 0 0 0 0 vdd_pair h2 vdd_pair 0 rx_slicer
xlow2  sum_n sum_p p2 0 0 0 0 0 0 vdd_pair l2 vdd_pair 0 rx_slicer
xhigh3 sum_p sum_n p3 0 0 0 0 0 0 vdd_pair h3 vdd_pair 0 rx_slicer
xlow3  sum_n sum_p p3 0 0 0 0 0 0 vdd_pair l3 vdd_pair 0 rx_slicer

* the retimer's clock inputs through ammeters, for their charge per edge
vin_p0    p0        rp0      0
vin_p1    p1        rp1      0
vin_p2    p2        rp2      0
vin_p3    p3        rp3      0
vin_200   clk200    rclk200  0
xretimer h0 h1 h2 h3 l0 l1 l2 l3 rp0 rp1 rp2 rp3 rclk200
+        dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 vdd_pair 0 rx_retimer
cdh0 dh0 0 5f
cdh1 dh1 0 5f
cdh2 dh2 0 5f
cdh3 dh3 0 5f
cdh4 dh4 0 5f
cdh5 dh5 0 5f
cdh6 dh6 0 5f
cdh7 dh7 0 5f
cdl0 dl0 0 5f
cdl1 dl1 0 5f
cdl2 dl2 0 5f
cdl3 dl3 0 5f
cdl4 dl4 0 5f
cdl5 dl5 0 5f
cdl6 dl6 0 5f
cdl7 dl7 0 5f

* ------------------------------------------------------------------------------
* Stand-in for three pairs
* ------------------------------------------------------------------------------

vin_load0 p0      lp0      0
vin_load1 p1      lp1      0
vin_load2 p2      lp2      0
vin_load3 p3      lp3      0
vin_load4 clk200  lclk200  0
xload lp0 lp1 lp2 lp3 lclk200 vdd_load 0 receive_load

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-3
.tran 5p 58n 0 20p uic

.control
set num_threads=1
run
let half = v(vdd)[length(time) - 1] / 2
let ui = 625p

* ------------------------------------------------------------------------------
* Supply charge in windows of two UI, over eight word clock periods
* ------------------------------------------------------------------------------

* Each window opens 150 ps before a phase edge. The word edge window holds
* the p0 rise that leads a clk200 rise, the quiet window the two UI after it,
* and the falling window the two UI from p2's rise, where clk200 falls. The
* pair's charge is taken three times, for the three pairs of the stand-in.
meas tran word_edge when v(clk200)=$&half rise=1 td=12n
let period = 0
let pair_rise = 0
let pair_quiet = 0
let pair_fall = 0
let load_rise = 0
let load_quiet = 0
let load_fall = 0
while period < 8
  let search = word_edge + period * 5n - 0.5n
  meas tran edge when v(p0)=$&half rise=1 td=$&search
  let a = edge - 150p
  let b = a + 2 * ui
  let c = a + 4 * ui
  let d = a + 6 * ui
  meas tran q1 integ i(vmeter_pair) from=$&a to=$&b
  meas tran q2 integ i(vmeter_pair) from=$&b to=$&c
  meas tran q3 integ i(vmeter_pair) from=$&c to=$&d
  meas tran q4 integ i(vmeter_load) from=$&a to=$&b
  meas tran q5 integ i(vmeter_load) from=$&b to=$&c
  meas tran q6 integ i(vmeter_load) from=$&c to=$&d
  let pair_rise = pair_rise + q1
  let pair_quiet = pair_quiet + q2
  let pair_fall = pair_fall + q3
  let load_rise = load_rise + q4
  let load_quiet = load_quiet + q5
  let load_fall = load_fall + q6
  let period = period + 1
end
let total_from = edge - 150p - 35n
let total_to = total_from + 40n
meas tran pair_total integ i(vmeter_pair) from=$&total_from to=$&total_to
meas tran load_total integ i(vmeter_load) from=$&total_from to=$&total_to

let pairs_ui_fc = 3 * pair_total / 64 * 1e15
let standin_ui_fc = load_total / 64 * 1e15
let charge_ratio = standin_ui_fc / pairs_ui_fc
let pairs_word_rise_fc = 3 * pair_rise / 8 * 1e15
let standin_word_rise_fc = load_rise / 8 * 1e15
let pairs_quiet_fc = 3 * pair_quiet / 8 * 1e15
let standin_quiet_fc = load_quiet / 8 * 1e15
let pairs_word_fall_fc = 3 * pair_fall / 8 * 1e15
let standin_word_fall_fc = load_fall / 8 * 1e15
print pairs_ui_fc standin_ui_fc charge_ratio
print pairs_word_rise_fc standin_word_rise_fc pairs_quiet_fc standin_quiet_fc
print pairs_word_fall_fc standin_word_fall_fc

* ------------------------------------------------------------------------------
* Clock input capacitance, charge of four rising edges over the swing
* ------------------------------------------------------------------------------

let search = word_edge - 0.5n
meas tran t0 when v(p0)=$&half rise=1 td=$&search
meas tran t1 when v(p1)=$&half rise=1 td=$&search
meas tran t2 when v(p2)=$&half rise=1 td=$&search
meas tran t3 when v(p3)=$&half rise=1 td=$&search
meas tran t4 when v(clk200)=$&half rise=1 td=$&search
let k = 0
let retimer_p = vector(5) * 0
let standin_p0 = 0
let standin_clk200 = 0
while k < 4
  let a = t0 + k * 2.5n - 200p
  let b = a + 600p
  meas tran q integ i(vin_p0) from=$&a to=$&b
  let retimer_p[0] = retimer_p[0] + q
  meas tran q integ i(vin_load0) from=$&a to=$&b
  let standin_p0 = standin_p0 + q
  let a = t1 + k * 2.5n - 200p
  let b = a + 600p
  meas tran q integ i(vin_p1) from=$&a to=$&b
  let retimer_p[1] = retimer_p[1] + q
  let a = t2 + k * 2.5n - 200p
  let b = a + 600p
  meas tran q integ i(vin_p2) from=$&a to=$&b
  let retimer_p[2] = retimer_p[2] + q
  let a = t3 + k * 2.5n - 200p
  let b = a + 600p
  meas tran q integ i(vin_p3) from=$&a to=$&b
  let retimer_p[3] = retimer_p[3] + q
  let a = t4 + k * 5n - 200p
  let b = a + 600p
  meas tran q integ i(vin_200) from=$&a to=$&b
  let retimer_p[4] = retimer_p[4] + q
  meas tran q integ i(vin_load4) from=$&a to=$&b
  let standin_clk200 = standin_clk200 + q
  let k = k + 1
end
let scale = 1e15 / (4 * 2 * half)
let retimer_p0_ff = retimer_p[0] * scale
let retimer_p1_ff = retimer_p[1] * scale
let retimer_p2_ff = retimer_p[2] * scale
let retimer_p3_ff = retimer_p[3] * scale
let retimer_clk200_ff = retimer_p[4] * scale
let standin_p0_ff = standin_p0 * scale
let standin_clk200_ff = standin_clk200 * scale
print retimer_p0_ff retimer_p1_ff retimer_p2_ff retimer_p3_ff retimer_clk200_ff
print standin_p0_ff standin_clk200_ff
wrdata rx_load.dat i(vmeter_pair) i(vmeter_load) i(vin_p0) i(vin_p1) i(vin_p2) i(vin_p3) i(vin_200) v(p0) v(p1) v(p2) v(p3) v(clk200) v(sum_p) v(sum_n) v(h0) v(l0) i(vin_load0) i(vin_load4)
.endc
.end

Calibration comparator trip point on a slow ramp
* ==============================================================================
* comparator.spice        zq_comparator trip point on a slow input ramp
* ==============================================================================

.include models.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supply, clock and input
* ------------------------------------------------------------------------------

vvdd     vdd      0  {vdd}
vvss     vss      0  0

* 100 MHz, 100 ps edges through 50 ohm
vclk     clks     0  pulse 0 {vdd} 10n 0.1n 0.1n 4.9n 10n
rclk     clks     clk 50

* The ramp crosses +/-20 mV around vdd/2 at 0.5 mV a clock, behind the
* replica's 100 ohm (the 200 ohm resistor and a 200 ohm leg) and the pad.
* The comparator's input filter lags the ramp by 0.4 mV.
.param span=20m
vramp    ramp     0  pwl 0 {vdd/2-span} 10n {vdd/2-span} 0.81u {vdd/2+span}
rsource  ramp     inp 100
cpad     inp      0  150f

xdut     inp clk q vdd vss zq_comparator

* next stage, a logic input
cload    q        0  5f

.control
set num_threads=1
tran 50p 0.82u 0 0.5n
let supply = v(vdd)[0]
echo "supply $&supply"
wrdata comparator.dat v(clk) v(ramp) v(q)
rusage all
.endc

.end

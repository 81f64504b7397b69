Slicer clock-to-q at 5 mV overdrive
* ==============================================================================
* slicer_clock.spice        rx_slicer clock-to-q into the retimer, code 64
* ==============================================================================

.include models.spice
.include cells.spice
.include levels.spice
.include rate.spice

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vvdd     vdd      0  {vdd}
vvss     vss      0  0
vlow     low      0  0
vhigh    high     0  {vdd}

* quarter rate, 50 ps edges through 50 ohm, rising at 0.3 ns and every four
* UI after (0.3, 2.8 and 5.3 ns at 1.6 GBd)
.param period={4*ui}
vclk     clks     0  pulse(0 {vdd} 0.3n 50p 50p {period/2-50p} {period})
rclk     clks     clk 50

* ------------------------------------------------------------------------------
* Inputs at the summer's output common mode and source resistance
* ------------------------------------------------------------------------------

* Each side starts 15 mV off, 30 mV below the code 64 threshold, moves by
* 17.5 mV 1 ns before the second clock edge and back to 12.5 mV 1 ns before
* the third: 5 mV above the threshold at the second edge and 5 mV below it
* at the third. 600 ohm is the summer's poly load.
vinp     inpdc    0  dc {cm+threshold/2-0.015}
vinn     inndc    0  dc {cm-threshold/2+0.015}
vstepp   inps     inpdc pwl(0 0 {period-0.7n} 0 {period-0.6n} 17.5m {2*period-0.7n} 17.5m {2*period-0.6n} 12.5m)
vstepn   inndc    inns  pwl(0 0 {period-0.7n} 0 {period-0.6n} 17.5m {2*period-0.7n} 17.5m {2*period-0.6n} 12.5m)
rinp     inps     inp 600
rinn     inns     inn 600

* ------------------------------------------------------------------------------
* Slicer at code 64 and the retimer it drives
* ------------------------------------------------------------------------------

xdut     inp inn clk low low low low low low high q vdd vss rx_slicer

* wiring of the slicer's inner nets, from the drawn cell's extraction
cw_drain_p     xdut.drain_p     vss 11.5f
cw_drain_n     xdut.drain_n     vss 11.1f
cw_clkb        xdut.clkb        vss 12.4f
cw_latch_set   xdut.latch_set   vss 5.5f
cw_latch_reset xdut.latch_reset vss 5.7f

* q is the retimer's h0; the other decisions are held low and its clocks
* stopped with p0 low and clk200 high
xretimer q low low low low low low low low low low low high dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7
+        dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 vdd vss rx_retimer

.control
set num_threads=1
let supply = @vvdd[dc]
echo "supply $&supply"
let stop = 8 * ui + 1.2n
tran 5p $&stop 0 10p
let clock = v(clk)
let output = v(q)
wrdata slicer_clock.dat clock output
rusage all
.endc

.end

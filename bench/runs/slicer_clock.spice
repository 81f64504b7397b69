Slicer clock-to-q at 5 mV overdrive
* ==============================================================================
* slicer_clock.spice        rx_slicer clock-to-q into the retimer, code 32
* ==============================================================================

.include models.spice
.include cells.spice
.include levels.spice

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vvdd     vdd      0  {vdd}
vvss     vss      0  0
vlow     low      0  0
vhigh    high     0  {vdd}

* 400 MHz, 50 ps edges through 50 ohm, rising at 0.3, 2.8 and 5.3 ns
vclk     clks     0  pulse(0 {vdd} 0.3n 50p 50p 1.2n 2.5n)
rclk     clks     clk 50

* ------------------------------------------------------------------------------
* Inputs at the summer's output common mode and source resistance
* ------------------------------------------------------------------------------

* Each side starts 15 mV off, 30 mV below the code 32 threshold, moves by
* 17.5 mV at 1.8 ns and back to 12.5 mV at 4.3 ns: 5 mV above the threshold
* at the second clock edge and 5 mV below it at the third. 600 ohm is the
* summer's poly load.
vinp     inpdc    0  dc {cm+threshold/2-0.015}
vinn     inndc    0  dc {cm-threshold/2+0.015}
vstepp   inps     inpdc pwl(0 0 1.8n 0 1.9n 17.5m 4.3n 17.5m 4.4n 12.5m)
vstepn   inndc    inns  pwl(0 0 1.8n 0 1.9n 17.5m 4.3n 17.5m 4.4n 12.5m)
rinp     inps     inp 600
rinn     inns     inn 600

* ------------------------------------------------------------------------------
* Slicer at code 32 and the retimer it drives
* ------------------------------------------------------------------------------

xdut     inp inn clk low low low low low high q vdd vss rx_slicer

* wiring of the slicer's inner nets, from the drawn cell's extraction
cw_drain_p     xdut.drain_p     vss 10f
cw_drain_n     xdut.drain_n     vss 9.6f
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
tran 5p 6.2n 0 10p
let clock = v(clk)
let output = v(q)
wrdata slicer_clock.dat clock output
rusage all
.endc

.end

Clock path delay and its supply sensitivity
* ==============================================================================
* clock.spice        Clock pad to phases through front end, line and divider
* ==============================================================================

.include models.spice
.include cells.spice
.include rate.spice

* termination.spice holds the pull-down code of the impedance search as
* rzn0..rzn5, written by block_runs.tcl
.include termination.spice

* ------------------------------------------------------------------------------
* Supplies, bias and codes
* ------------------------------------------------------------------------------

* vvdd is the receive supply, stepped for the supply run. Code levels and the
* far driver stay at the corner's supply.
vvdd     vdd      0  {vdd}
vvss     vss      0  0

xbias    bias vdd vss rx_bias

vdc0     dc0      0  0
vdc1     dc1      0  0
vdc2     dc2      0  0
vdc3     dc3      0  {vdd}

vdl0     dl0      0  0
vdl1     dl1      0  0
vdl2     dl2      0  0
vdl3     dl3      0  0
vdl4     dl4      0  0
vdl5     dl5      0  0
vdl6     dl6      0  0

* ------------------------------------------------------------------------------
* Clock wire: far driver and channel (76 ohm), pad, termination at the
* calibrated code
* ------------------------------------------------------------------------------

* The transient's operating point holds the source at half the supply for
* its first 0.4 ns, so the front end's clock average starts near the mean of
* the pad's two levels instead of waiting out its 32 ns time constant.
vclk     srcc     start  pulse(0 {vdd} 0.5n 100p 100p {ui-100p} {2*ui})
vstart   start    0      pwl(0 {vdd/2} 0.4n {vdd/2} 0.45n 0)
rsc      srcc     padc 76
cpadc    padc     0  150f
vrzn0    rzn0     0  {rzn0 * vdd}
vrzn1    rzn1     0  {rzn1 * vdd}
vrzn2    rzn2     0  {rzn2 * vdd}
vrzn3    rzn3     0  {rzn3 * vdd}
vrzn4    rzn4     0  {rzn4 * vdd}
vrzn5    rzn5     0  {rzn5 * vdd}
xtermc   padc tapc rzn0 rzn1 rzn2 rzn3 rzn4 rzn5 vdd vss rx_term

* ------------------------------------------------------------------------------
* Front end, delay line, divider and phase loads
* ------------------------------------------------------------------------------

xfe      tapc dc0 dc1 dc2 dc3 bias ck ckb vdd vss rx_clock_fe
xdl      ck ckb dl0 dl1 dl2 dl3 dl4 dl5 dl6 cko ckob vdd vss rx_clock_delay
xdiv     cko ckob p0 p1 p2 p3 clk200 clk100 vdd vss rx_divider

* each phase: two slicers of this pair (8 fF each), the retimer's clock buffer
* (3 fF) and the six slicers of the other pairs (60 fF)
cl0      p0       0  71f
cl1      p1       0  71f
cl2      p2       0  71f
cl3      p3       0  71f
cl200    clk200   0  33f
cl100    clk100   0  30f

.control
set num_threads=1
let supply = @vvdd[dc]
set supply = "$&supply"
echo "supply $supply"
let code = (@vrzn0[dc] + 2 * @vrzn1[dc] + 4 * @vrzn2[dc] + 8 * @vrzn3[dc] + 16 * @vrzn4[dc] + 32 * @vrzn5[dc]) / $supply
echo "termination code $&code"

* ------------------------------------------------------------------------------
* Path at dl=0 and dc=8, then the receive supply 20 mV low
* ------------------------------------------------------------------------------

foreach run 0 20
  let low = $supply - $run * 1m
  alter vvdd dc = $&low
  tran 5p 11.5n 0 10p
  let pad = v(padc)
  let clock = v(ck)
  let line = v(cko)
  let phase0 = v(p0)
  let phase1 = v(p1)
  wrdata clock_path{$run}.dat pad clock line phase0 phase1
  destroy all
end
alter vvdd dc = $supply

rusage all
.endc

.end

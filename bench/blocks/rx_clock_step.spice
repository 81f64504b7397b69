rx_clock_delay code steps on a running clock, with the divider behind it
* ==============================================================================
* rx_clock_step.spice        Delay code stepped by one on a running clock
* ==============================================================================

.include ../../spice/rx_clock_delay.spice
.include ../../spice/rx_divider.spice

* ------------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------------

* The code toggles between a and b = a + 1 every hold, from tfirst on. A hold
* of 2.5 periods and a sixteenth moves each step by 9/16 of a period against
* ck, so the eight steps up land on every eighth of the period, and the eight
* steps down between them.
.param tck    = 1.25n
.param hold   = {2.5*tck + tck/16}
.param tfirst = 15.3n
.param a0 = 0 a1 = 0 a2 = 0 a3 = 0 a4 = 0 a5 = 0 a6 = 0
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0 b4 = 0 b5 = 0 b6 = 0

* ------------------------------------------------------------------------------
* Supply ramp
* ------------------------------------------------------------------------------

vvdd vdd 0 pwl(0 0 2n {vdd})
vvss vss 0 0

* ------------------------------------------------------------------------------
* Clock front end, 800 MHz with 50 ps edges behind 50 ohm, from 3 ns
* ------------------------------------------------------------------------------

vck  cksrc  0 pulse(0 {vdd} 3n 50p 50p {tck/2-50p} {tck})
vckb ckbsrc 0 pulse({vdd} 0 3n 50p 50p {tck/2-50p} {tck})
rck  cksrc  ck  50
rckb ckbsrc ckb 50

* ------------------------------------------------------------------------------
* Code from the control block, through 1 kohm, every bit at once
* ------------------------------------------------------------------------------

vdl0 dls0 0 pulse({a0*vdd} {b0*vdd} {tfirst} 50p 50p {hold-50p} {2*hold})
vdl1 dls1 0 pulse({a1*vdd} {b1*vdd} {tfirst} 50p 50p {hold-50p} {2*hold})
vdl2 dls2 0 pulse({a2*vdd} {b2*vdd} {tfirst} 50p 50p {hold-50p} {2*hold})
vdl3 dls3 0 pulse({a3*vdd} {b3*vdd} {tfirst} 50p 50p {hold-50p} {2*hold})
vdl4 dls4 0 pulse({a4*vdd} {b4*vdd} {tfirst} 50p 50p {hold-50p} {2*hold})
vdl5 dls5 0 pulse({a5*vdd} {b5*vdd} {tfirst} 50p 50p {hold-50p} {2*hold})
vdl6 dls6 0 pulse({a6*vdd} {b6*vdd} {tfirst} 50p 50p {hold-50p} {2*hold})
rdl0 dls0 dl0 1k
rdl1 dls1 dl1 1k
rdl2 dls2 dl2 1k
rdl3 dls3 dl3 1k
rdl4 dls4 dl4 1k
rdl5 dls5 dl5 1k
rdl6 dls6 dl6 1k

* ------------------------------------------------------------------------------
* Line, divider and the divider's loads
* ------------------------------------------------------------------------------

xdut ck ckb dl0 dl1 dl2 dl3 dl4 dl5 dl6 cko ckob vdd vss rx_clock_delay
xdiv cko ckob p0 p1 p2 p3 clk200 clk100 vdd vss rx_divider

* each phase: two slicers of this pair (8 fF each), the retimer's clock buffer
* (3 fF) and the six slicers of the other pairs (60 fF)
cl0   p0     0 71f
cl1   p1     0 71f
cl2   p2     0 71f
cl3   p3     0 71f
cl200 clk200 0 33f
cl100 clk100 0 30f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* One run for each carry of bit 4 and above
* ------------------------------------------------------------------------------

* Each run writes its waveforms for clock_step.py, which finds the steps from
* the code nets themselves. The run stops 3 ns after the sixteenth step, at
* tfirst + 15 holds.
foreach low 15 31 47 63 79 95 111
  let high = $low + 1
  foreach bit 0 1 2 3 4 5 6
    let level = floor($low / 2 ^ $bit) % 2
    alterparam a$bit = $&level
    let level = floor(high / 2 ^ $bit) % 2
    alterparam b$bit = $&level
  end
  reset
  tran 5p 66.3n 0 10p uic
  wrdata clock_step_{$low}.dat v(vdd) v(ck) v(cko) v(ckob) v(p0) v(p1) v(p2) v(p3) v(clk200) v(clk100) v(dl0) v(dl1) v(dl2) v(dl3) v(dl4) v(dl5) v(dl6)
  echo "carry $low written"
  destroy all
end
rusage totiter
.endc
.end

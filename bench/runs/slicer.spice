Slicer threshold against trim code
* ==============================================================================
* slicer.spice        rx_slicer threshold against trim code by bisection
* ==============================================================================

.include models.spice
.include cells.spice
.include rate.spice
.include levels.spice

* offsets.spice puts the input-pair offset of the slicer under test, if it
* has one, on its input devices (bench/slicer_offsets.txt, 10.4 mV sigma),
* and search.spice lists the codes to search. block_runs.tcl writes both.
.include offsets.spice
.include search.spice

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vvdd     vdd      0  {vdd}
vvss     vss      0  0

* quarter rate, 50 ps edges through 50 ohm, rising at 0.3 ns and every
* four UI after (2.5 ns at 1.6 GBd)
vclk     clks     0  pulse 0 {vdd} 0.3n 50p 50p {2*ui-50p} {4*ui}
rclk     clks     clk 50

* ------------------------------------------------------------------------------
* Inputs at the summer's output common mode and source resistance
* ------------------------------------------------------------------------------

* 600 ohm is the summer's poly load.
vinp     inps     0  dc {cm}
vinn     inns     0  dc {cm}
rinp     inps     inp 600
rinn     inns     inn 600

* ------------------------------------------------------------------------------
* Slicer and its load
* ------------------------------------------------------------------------------

vt0      t0       0  0
vt1      t1       0  0
vt2      t2       0  0
vt3      t3       0  0
vt4      t4       0  0
vt5      t5       0  0
vt6      t6       0  0

xdut     inp inn clk t0 t1 t2 t3 t4 t5 t6 q vdd vss rx_slicer

* wiring of the slicer's inner nets, from the drawn cell's extraction
cw_drain_p     xdut.drain_p     vss 11.5f
cw_drain_n     xdut.drain_n     vss 11.1f
cw_clkb        xdut.clkb        vss 12.4f
cw_latch_set   xdut.latch_set   vss 5.5f
cw_latch_reset xdut.latch_reset vss 5.7f

* The search reads only q's settled level, which its load does not move, so
* the retimer's input stands here as its gate capacitance. The clock-to-q run
* has the retimer itself.
cload    q        0  5f

.control
set num_threads=1

* q is read 0.1 ns before the clock falls (1.45 ns at 1.6 GBd)
let decided = 2 * ui + 0.2n
set decided = "$&decided"

* At the default reltol the integrating nodes are solved to about 0.3 mV, and
* a decision within that of the threshold came out either way, so single
* searches scattered by up to 0.7 mV at ss. 1e-5 makes the decision
* monotonic in the input.
option reltol=1e-5
op
let supply = v(vdd)
set supply = "$&supply"
let common = @vinp[dc]
set common = "$&common"
echo "supply $supply"
echo "common $common"
destroy all

* ------------------------------------------------------------------------------
* Threshold at each code searched
* ------------------------------------------------------------------------------

* search.spice lists the codes. For a curve they are 0 and 127, each single
* bit, then 63; for a check at a trained code, that code alone. One decision
* per run, at the first clock edge. The first $wide codes are searched in
* -100..+450 mV, checked to bracket the threshold, and halved 13 times
* (0.07 mV). The single bits lie between codes 0 and 127, 5 mV either side,
* and are halved 10 times; one ending at its window's edge is caught by the
* reader. Code 63 checks the fit across the major carry.
set window0 = -0.1
set window1 = 0.45
set position = 0
foreach code $codes
  foreach bit 0 1 2 3 4 5 6
    let level = (floor($code / 2 ^ $bit) % 2) * $supply
    alter vt$bit dc = $&level
  end
  set low = $window0
  set high = $window1
  set steps = 10
  if $position < $wide
    set low = -0.1
    set high = 0.45
    set steps = 13
    foreach side $low $high
      let p = $common + $side / 2
      let n = $common - $side / 2
      alter vinp dc = $&p
      alter vinn dc = $&n
      tran 10p $decided
      let qend = v(q)[length(v(q)) - 1]
      echo "bracket $code at $side q $&qend"
      destroy all
    end
  end
  echo "window $code low $low high $high"
  set step = 0
  while $step < $steps
    let middle = ($low + $high) / 2
    let p = $common + middle / 2
    let n = $common - middle / 2
    alter vinp dc = $&p
    alter vinn dc = $&n
    tran 10p $decided
    let qend = v(q)[length(v(q)) - 1]
    if qend > $supply / 2
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    destroy all
    let next = $step + 1
    set step = "$&next"
  end
  let threshold = ($low + $high) / 2
  echo "trim $code threshold $&threshold"
  if $code = 0
    let edge = threshold - 0.005
    set window0 = "$&edge"
  end
  if $code = 127
    let edge = threshold + 0.005
    set window1 = "$&edge"
  end
  destroy all
  let next = $position + 1
  set position = "$&next"
end

rusage all
.endc

.end

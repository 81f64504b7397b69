Drawn front end slicer threshold against trim code
* ==============================================================================
* front_slicer.spice        rx_front slicer threshold against trim code
* ==============================================================================

.include models.spice
.include cells.spice
.include rate.spice
.include levels.spice

* offsets.spice puts the input-pair offset of both drawn slicers on its input
* devices (bench/slicer_offsets.txt, 10.4 mV sigma), and search.spice lists
* the codes to search. block_runs.tcl writes both.
.include offsets.spice
.include search.spice

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vvdd     vdd      0  {vdd}
vvss     vss      0  0
vlow     low      0  0
vhigh    high     0  {vdd}

* quarter rate, 50 ps edges through 50 ohm, rising at 0.3 ns and every
* four UI after (2.5 ns at 1.6 GBd)
vclk     clks     0  pulse 0 {vdd} 0.3n 50p 50p {2*ui-50p} {4*ui}
rclk     clks     clk 50

* ------------------------------------------------------------------------------
* Drawn front end with its summer off
* ------------------------------------------------------------------------------

* The pads sit at a 0 and the summer's tail is off (bias at vdd), so the
* slicers' inputs are set from the bench through the summer's own loads and
* lift divider. 1.2 kohm against those loads gives 430 to 520 ohm from ff
* to ss (the divider's slope times 1.2 kohm), near the 600 ohm that
* slicer.spice takes for the running summer.
vinp     inps     0  dc {cm}
vinn     inns     0  dc {cm}
rinp     inps     outp 1.2k
rinn     inns     outn 1.2k

vth0     th0      0  0
vth1     th1      0  0
vth2     th2      0  0
vth3     th3      0  0
vth4     th4      0  0
vth5     th5      0  0
vth6     th6      0  0
vtl0     tl0      0  0
vtl1     tl1      0  0
vtl2     tl2      0  0
vtl3     tl3      0  0
vtl4     tl4      0  0
vtl5     tl5      0  0
vtl6     tl6      0  0

xfront   vss vss low low low low low high vdd clk
+        th0 th1 th2 th3 th4 th5 th6 tl0 tl1 tl2 tl3 tl4 tl5 tl6 h l outp outn vdd vss rx_front

* estimated route past the other three slicer pairs, as in the lane
cw_route_p outp   vss 15f
cw_route_n outn   vss 15f

* the retimer's inputs
cload_h  h        0  5f
cload_l  l        0  5f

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

* ------------------------------------------------------------------------------
* Input divider
* ------------------------------------------------------------------------------

* Each input is an affine function of its source: slope and offset from the
* sources at the common mode and at 0.
op
let supply = v(vdd)
set supply = "$&supply"
let common = @vinp[dc]
set common = "$&common"
let at_p = v(outp)
let at_n = v(outn)
set at_p = "$&at_p"
set at_n = "$&at_n"
destroy all
alter vinp dc = 0
alter vinn dc = 0
op
let slope_p = ($at_p - v(outp)) / $common
let slope_n = ($at_n - v(outn)) / $common
let lift_p = v(outp)
let lift_n = v(outn)
set slope_p = "$&slope_p"
set slope_n = "$&slope_n"
set lift_p = "$&lift_p"
set lift_n = "$&lift_n"
echo "supply $supply"
echo "common $common"
echo "divider p $lift_p $slope_p n $lift_n $slope_n"
destroy all

* the other slicer of the pair at its code, on the same inputs
foreach bit 0 1 2 3 4 5 6
  let level = (floor($other / 2 ^ $bit) % 2) * $supply
  alter v$idle$bit dc = $&level
end

* ------------------------------------------------------------------------------
* Threshold at each code searched
* ------------------------------------------------------------------------------

* As in slicer.spice, with the difference taken across the searched slicer's
* own inputs: outp - outn for the high slicer, outn - outp for the low one.
set window0 = -0.1
set window1 = 0.45
set position = 0
foreach code $codes
  foreach bit 0 1 2 3 4 5 6
    let level = (floor($code / 2 ^ $bit) % 2) * $supply
    alter v$searched$bit dc = $&level
  end
  set low = $window0
  set high = $window1
  set steps = 10
  if $position < $wide
    set low = -0.1
    set high = 0.45
    set steps = 13
    foreach side $low $high
      let p = ($common + $sign * $side / 2 - $lift_p) / $slope_p
      let n = ($common - $sign * $side / 2 - $lift_n) / $slope_n
      alter vinp dc = $&p
      alter vinn dc = $&n
      tran 10p $decided
      let qend = v($output)[length(v($output)) - 1]
      echo "bracket $code at $side q $&qend"
      destroy all
    end
  end
  echo "window $code low $low high $high"
  set step = 0
  while $step < $steps
    let middle = ($low + $high) / 2
    let p = ($common + $sign * middle / 2 - $lift_p) / $slope_p
    let n = ($common - $sign * middle / 2 - $lift_n) / $slope_n
    alter vinp dc = $&p
    alter vinn dc = $&n
    tran 10p $decided
    let qend = v($output)[length(v($output)) - 1]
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
  set threshold = "$&threshold"
  echo "trim $code threshold $threshold"

  * the inputs at the threshold, read back across the divider
  let p = ($common + $sign * $threshold / 2 - $lift_p) / $slope_p
  let n = ($common - $sign * $threshold / 2 - $lift_n) / $slope_n
  alter vinp dc = $&p
  alter vinn dc = $&n
  op
  let across = $sign * (v(outp) - v(outn))
  let middle = (v(outp) + v(outn)) / 2
  echo "inputs $code across $&across common $&middle"
  destroy all

  if $code = 0
    let edge = $threshold - 0.005
    set window0 = "$&edge"
  end
  if $code = 127
    let edge = $threshold + 0.005
    set window1 = "$&edge"
  end
  let next = $position + 1
  set position = "$&next"
end

rusage all
.endc

.end

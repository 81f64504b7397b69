Clock front end high time against the duty code
* ==============================================================================
* clock_duty.spice        rx_clock_fe high time of ck against dc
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

vvdd     vdd      0  {vdd}
vvss     vss      0  0

xbias    bias vdd vss rx_bias

vdc0     dc0      0  0
vdc1     dc1      0  0
vdc2     dc2      0  0
vdc3     dc3      0  0

* ------------------------------------------------------------------------------
* Clock wire: far driver and channel (76 ohm), pad, termination at the
* calibrated code
* ------------------------------------------------------------------------------

* The transient's operating point holds the source at half the supply for
* its first 0.4 ns, so the front end's clock average starts near the mean of
* the pad's two levels instead of waiting out its 32 ns time constant.
vclk     srcc     start  pulse(0 {vdd} 0.5n 100p 100p {ui-100p} {2*ui})
vstart   start    0  pwl(0 {vdd/2} 0.4n {vdd/2} 0.45n 0)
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
* Front end and the delay line's input
* ------------------------------------------------------------------------------

xfe      tapc dc0 dc1 dc2 dc3 bias ck ckb vdd vss rx_clock_fe

* the delay line's first stage and its dummy, about 20 fF each
cck      ck       0  20f
cckb     ckb      0  20f

.control
set num_threads=1
let supply = @vvdd[dc]
set supply = "$&supply"
echo "supply $supply"
let code = (@vrzn0[dc] + 2 * @vrzn1[dc] + 4 * @vrzn2[dc] + 8 * @vrzn3[dc] + 16 * @vrzn4[dc] + 32 * @vrzn5[dc]) / $supply
echo "termination code $&code"

* code 0, the single bits and 15
foreach code 0 1 2 4 8 15
  foreach bit 0 1 2 3
    let level = (floor($code / 2 ^ $bit) % 2) * $supply
    alter vdc$bit dc = $&level
  end
  tran 5p 6n 0 10p
  let clock = v(ck)
  wrdata clock_duty{$code}.dat clock
  destroy all
end
rusage all
.endc

.end

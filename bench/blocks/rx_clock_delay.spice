rx_clock_delay code sweep at tt
* ==============================================================================
* rx_clock_delay.spice        Delay, step and duty of the clock delay line
* ==============================================================================

.include ../../spice/rx_clock_delay.spice
.include ../../spice/rx_divider.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvdd vdd 0 {vdd}
vvss vss 0 0

* ------------------------------------------------------------------------------
* Clock front end, 800 MHz with 50 ps edges behind 50 ohm
* ------------------------------------------------------------------------------

vck  cksrc  0 pulse(0 {vdd} 0.5n 50p 50p 575p 1250p)
vckb ckbsrc 0 pulse({vdd} 0 0.5n 50p 50p 575p 1250p)
rck  cksrc  ck  50
rckb ckbsrc ckb 50

* ------------------------------------------------------------------------------
* Code, set from the control block
* ------------------------------------------------------------------------------

vdl0 dl0 0 0
vdl1 dl1 0 0
vdl2 dl2 0 0
vdl3 dl3 0 0
vdl4 dl4 0 0
vdl5 dl5 0 0
vdl6 dl6 0 0

* ------------------------------------------------------------------------------
* Line and its load, the divider
* ------------------------------------------------------------------------------

xdut ck ckb dl0 dl1 dl2 dl3 dl4 dl5 dl6 cko ckob vdd vss rx_clock_delay
xdiv cko ckob p0 p1 p2 p3 clk200 clk100 vdd vss rx_divider

.control
set num_threads=1
op
let vdc = v(vdd)
let vmid = vdc/2
let vdrop = vdc - 0.02
set vnom = "$&vdc"
set vhalf = "$&vmid"
set vlow = "$&vdrop"

* The first pulse after the operating point can shrink away inside the line,
* because the switched capacitors start at VDD instead of VDD-Vt. Edges are
* therefore not counted at the output. The first rising edge of ck after 3 ns
* is followed through every fourth node to cko, each hop well under one clock
* period at every corner.

foreach code 0 1 63 64 127 999
  if $code = 999
    alter vvdd dc=$vlow
    let rest = 127
  else
    let rest = $code
  end
  let bit = 0
  while bit < 7
    let half = floor(rest/2)
    let level = (rest - 2*half)*$vnom
    alter vdl$&bit dc=$&level
    let rest = half
    let bit = bit + 1
  end
  tran 5p 8n
  let tin = 0
  let tout = 0
  let tob = 0
  let toff = 0
  let tinf = 0
  let hops = 0
  meas tran tin when v(ck)=$vhalf rise=1 td=3n
  let tnode = tin
  foreach node 4 8 12 16 20 24 28 32
    let tnext = 0
    meas tran tnext when v(xdut.n$node)=$vhalf fall=1 td=$&tnode
    if tnext > tnode
      let hops = hops + 1
    end
    let tnode = tnext
  end
  meas tran tout when v(cko)=$vhalf rise=1 td=$&tnode
  meas tran tob  when v(ckob)=$vhalf fall=1 td=$&tnode
  meas tran toff when v(cko)=$vhalf fall=1 td=$&tout
  meas tran tinf when v(ck)=$vhalf fall=1 td=$&tin
  let delay = (tout - tin)*1e12
  let duty = ((toff - tout) - (tinf - tin))*1e12
  let skew = (tob - tout)*1e12
  set delay$code = failed
  set duty$code = failed
  set skew$code = failed
  if (tin > 0) & (hops = 8) & (tout > tnode) & (tob > tnode) & (toff > tout) & (tinf > tin)
    set delay$code = "$&delay"
    set duty$code = "$&duty"
    set skew$code = "$&skew"
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let range  = $delay127 - $delay0
let step   = range/127
let carry  = $delay64 - $delay63
let supply = ($delay999 - $delay127)/20
echo "delay_code0_ps = $delay0"
echo "delay_code1_ps = $delay1"
echo "delay_code63_ps = $delay63"
echo "delay_code64_ps = $delay64"
echo "delay_code127_ps = $delay127"
echo "range_ps = $&range"
echo "step_mean_ps = $&step"
echo "step_63_64_ps = $&carry"
echo "duty_shift_code0_ps = $duty0"
echo "duty_shift_code127_ps = $duty127"
echo "skew_cko_ckob_code127_ps = $skew127"
echo "supply_code127_ps_per_mv = $&supply"
rusage totiter
.endc
.end

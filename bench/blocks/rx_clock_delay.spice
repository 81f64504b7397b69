rx_clock_delay code sweep, step, duty and supply sensitivity
* ==============================================================================
* rx_clock_delay.spice        Delay against code of the clock delay line
* ==============================================================================

.include ../../spice/rx_clock_delay.spice
.include ../../spice/rx_divider.spice

* ------------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------------

* The sweep counts the code up once, one code every four clock periods. A
* static run holds the code c6..c0 instead.
.param tck   = 1.25n
.param hold  = {4*tck}
.param tcode = 5n
.param vsup  = {vdd}
.param count = 1
.param c0 = 0 c1 = 0 c2 = 0 c3 = 0 c4 = 0 c5 = 0 c6 = 0

* ------------------------------------------------------------------------------
* Supply ramp
* ------------------------------------------------------------------------------

vvdd vdd 0 pwl(0 0 2n {vsup})
vvss vss 0 0

* ------------------------------------------------------------------------------
* Clock front end, 800 MHz with 50 ps edges behind 50 ohm, from 3 ns
* ------------------------------------------------------------------------------

vck  cksrc  0 pulse(0 {vsup} 3n 50p 50p {tck/2-50p} {tck})
vckb ckbsrc 0 pulse({vsup} 0 3n 50p 50p {tck/2-50p} {tck})
rck  cksrc  ck  50
rckb ckbsrc ckb 50

* ------------------------------------------------------------------------------
* Code from the control block, through 1 kohm
* ------------------------------------------------------------------------------

* Bit b of the counter is a square wave of period 2^(b+1) codes. Code k is
* applied at tcode + k*hold + 0.3 ns.
vdl0 dls0 0 pulse({c0*vsup*(1-count)} {(count+c0*(1-count))*vsup} {tcode+hold+0.3n}  50p 50p {hold-50p}  {2*hold})
vdl1 dls1 0 pulse({c1*vsup*(1-count)} {(count+c1*(1-count))*vsup} {tcode+2*hold+0.3n}  50p 50p {2*hold-50p}  {4*hold})
vdl2 dls2 0 pulse({c2*vsup*(1-count)} {(count+c2*(1-count))*vsup} {tcode+4*hold+0.3n}  50p 50p {4*hold-50p}  {8*hold})
vdl3 dls3 0 pulse({c3*vsup*(1-count)} {(count+c3*(1-count))*vsup} {tcode+8*hold+0.3n}  50p 50p {8*hold-50p}  {16*hold})
vdl4 dls4 0 pulse({c4*vsup*(1-count)} {(count+c4*(1-count))*vsup} {tcode+16*hold+0.3n} 50p 50p {16*hold-50p} {32*hold})
vdl5 dls5 0 pulse({c5*vsup*(1-count)} {(count+c5*(1-count))*vsup} {tcode+32*hold+0.3n} 50p 50p {32*hold-50p} {64*hold})
vdl6 dls6 0 pulse({c6*vsup*(1-count)} {(count+c6*(1-count))*vsup} {tcode+64*hold+0.3n} 50p 50p {64*hold-50p} {128*hold})
rdl0 dls0 dl0 1k
rdl1 dls1 dl1 1k
rdl2 dls2 dl2 1k
rdl3 dls3 dl3 1k
rdl4 dls4 dl4 1k
rdl5 dls5 dl5 1k
rdl6 dls6 dl6 1k

* ------------------------------------------------------------------------------
* Line and its load, the divider
* ------------------------------------------------------------------------------

xdut ck ckb dl0 dl1 dl2 dl3 dl4 dl5 dl6 cko ckob vdd vss rx_clock_delay
xdiv cko ckob p0 p1 p2 p3 clk200 clk100 vdd vss rx_divider

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Sweep of every code
* ------------------------------------------------------------------------------

* Clock edge n of ck and of cko are the same edge, because the line starts
* empty and a code change adds no edge. For code k the edge launched one
* period after the change is taken (edge 4k+4), so it leaves the line before
* the next change at every corner.
tran 5p 646n 0 20p uic
let vhalf = vecmax(v(vdd))/2
let delay = vector(128)
let duty = vector(128)
let failed = 0
let k = 0
while k < 128
  let edge = 4*k + 4
  let tin = 0
  let tout = 0
  let tinf = 0
  let toutf = 0
  meas tran tin   when v(ck)=vhalf  rise=$&edge td=2.9n > /dev/null
  meas tran tout  when v(cko)=vhalf rise=$&edge td=2.9n > /dev/null
  meas tran tinf  when v(ck)=vhalf  fall=$&edge td=2.9n > /dev/null
  meas tran toutf when v(cko)=vhalf fall=$&edge td=2.9n > /dev/null
  if (tin = 0) | (tout < tin) | (tinf < tin) | (toutf < tout)
    let failed = failed + 1
  end
  let delay[k] = (tout - tin)*1e12
  let duty[k] = ((toutf - tout) - (tinf - tin))*1e12
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Sweep figures and the added delay against code
* ------------------------------------------------------------------------------

let steps = delay[1,127] - delay[0,126]
let fixed = delay[0]
let range = delay[127] - delay[0]
let stepmean = range/127
let stepmax = vecmax(steps)
let stepmin = vecmin(steps)
let dutymin = vecmin(duty)
let dutymax = vecmax(duty)
echo "failed_measures = $&failed"
echo "fixed_delay_ps = $&fixed"
echo "range_ps = $&range"
echo "step_mean_ps = $&stepmean"
echo "step_max_ps = $&stepmax"
echo "step_min_ps = $&stepmin"
echo "duty_shift_min_ps = $&dutymin"
echo "duty_shift_max_ps = $&dutymax"
let k = 0
while k < 128
  let added = delay[k] - delay[0]
  echo "clock_delay_ps_$&k = $&added"
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Supply sensitivity at codes 0 and 127, static code, 20 mV lower supply
* ------------------------------------------------------------------------------

* Each run is a plot of its own, so its result is kept as a variable.
let vnom = vecmax(v(vdd))
let vlow = vnom - 0.02
set vnom = "$&vnom"
set vlow = "$&vlow"
set bad = 0
alterparam count = 0
foreach code 0 127
  foreach low 0 1
    if $code = 127
      alterparam c0 = 1
      alterparam c1 = 1
      alterparam c2 = 1
      alterparam c3 = 1
      alterparam c4 = 1
      alterparam c5 = 1
      alterparam c6 = 1
    end
    if $low = 1
      alterparam vsup = $vlow
    else
      alterparam vsup = $vnom
    end
    reset
    tran 2p 12n 0 10p uic
    let vh = vecmax(v(vdd))/2
    let sin = 0
    let sout = 0
    meas tran sin  when v(ck)=vh  rise=4 td=2.9n > /dev/null
    meas tran sout when v(cko)=vh rise=4 td=2.9n > /dev/null
    if (sin = 0) | (sout < sin)
      set bad = 1
    end
    let dd = (sout - sin)*1e12
    set st$code$low = "$&dd"
  end
end
let supply0 = ($st01 - $st00)/20
let supply127 = ($st1271 - $st1270)/20
echo "supply_failed = $bad"
echo "supply_code0_ps_per_mv = $&supply0"
echo "supply_code127_ps_per_mv = $&supply127"
rusage totiter
.endc
.end

rx_bias start-up from a supply ramp
* ==============================================================================
* rx_bias.spice        Bias line start-up and tail current
* ==============================================================================

.include ../../spice/rx_term.spice
.include ../../spice/rx_bias.spice
.include ../../spice/rx_summer.spice
.include ../../spice/rx_clock_fe.spice

.param tramp = 2n

* ------------------------------------------------------------------------------
* Supply ramp
* ------------------------------------------------------------------------------

vvdd  vdd  0 pwl(0 0 {tramp} {vdd})
vmeter vdd vdds 0
vvss  vss  0 0

xbias bias vdd vss rx_bias

* ------------------------------------------------------------------------------
* Line loads: summer, clock front end, other pairs' line
* ------------------------------------------------------------------------------

* pads at the 0 level behind 76 ohm of driver and channel, code 32
rsp vss padp 76
rsn vss padn 76
rsc vss padc 76
cpadp padp 0 150f
cpadn padn 0 150f
cpadc padc 0 150f
xtermp padp inp vss vss vss vss vss vdd vdd vss rx_term
xtermn padn inn vss vss vss vss vss vdd vdd vss rx_term
xtermc padc inc vss vss vss vss vss vdd vdd vss rx_term

xsum inp inn outp outn bias vdds vss rx_summer
* eight slicer inputs and the summer's output wiring
cslp outp 0 84f
csln outn 0 84f

xclk inc vss vss vss vdd bias ck ckb vdd vss rx_clock_fe
cck  ck  0 20f
cckb ckb 0 20f

cw_bias bias vss 50f

.control
set num_threads=1

* A 2 ns ramp is timed from 90% of the supply. A 200 ns ramp is timed from
* its end, because the line follows the supply until then.
foreach ramp 2 200
  alterparam tramp = {$ramp*1e-9}
  reset
  let tstop = ($ramp + 40)*1e-9
  let tmax = $ramp*1e-11
  tran 5p $&tstop 0 $&tmax uic
  let last = length(time) - 1
  let vfinal = v(bias)[last]
  let ifinal = i(vmeter)[last]
  let vramp = v(vdd)[last]
  let tref = $ramp*1e-9
  if $ramp = 2
    meas tran t90 when v(vdd)={0.9*vramp} rise=1 > /dev/null
    let tref = t90
  end
  let offline = abs(v(bias) - vfinal) gt 0.02*vfinal
  let offtail = abs(i(vmeter) - ifinal) gt 0.02*ifinal
  let tline = (vecmax(time*offline) - tref)*1e9
  let ttail = (vecmax(time*offtail) - tref)*1e9
  let tline = abs(tline*(tline gt 0))
  let ttail = abs(ttail*(ttail gt 0))
  let tailua = ifinal/2*1e6
  echo "bias_v_ramp$ramp = $&vfinal"
  echo "tail_ua_ramp$ramp = $&tailua"
  echo "line_settle_ns_ramp$ramp = $&tline"
  echo "tail_settle_ns_ramp$ramp = $&ttail"
end
rusage totiter
.endc
.end

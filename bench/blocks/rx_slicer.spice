rx_slicer threshold against code, trim range and clock-to-q
* ==============================================================================
* rx_slicer.spice        Slicer threshold search and clock-to-q
* ==============================================================================

.include ../../spice/rx_bias.spice
.include ../../spice/rx_summer.spice
.include ../../spice/rx_slicer.spice
.include ../../spice/rx_retimer.spice

* summer output resistance, slicer output wire
.param rsum   = 600
.param cwire  = 10f

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vvdd vdd 0 {vdd}
vvss vss 0 0

* 400 MHz, 50 ps edges, rising at 0.3, 2.8 and 5.3 ns
vclk clk_src 0 dc 0 ac 0 pulse(0 {vdd} 0.3n 50p 50p 1.2n 2.5n)
rclk clk_src clk 50

* ------------------------------------------------------------------------------
* Summer at the zero symbol, for its output common mode
* ------------------------------------------------------------------------------

xbias bias vdd vss rx_bias
xsum  vss vss sump sumn bias vdd vss rx_summer

* ------------------------------------------------------------------------------
* Inputs through the summer's source resistance
* ------------------------------------------------------------------------------

* The dc sources set the differential input of a search run, which ends at
* 1.45 ns. For the clock-to-q runs each side then steps by stepa at 1.8 ns
* and back to stepb at 4.3 ns. A base 30 mV below the threshold so becomes
* 5 mV above it for the second edge and 5 mV below it for the third.
.param stepa = 17.5m
.param stepb = 12.5m
vinp inp_dc 0 dc 0.35 ac 0
vinn inn_dc 0 dc 0.35 ac 0
vstepp inp_src inp_dc dc 0 pwl(0 0 1.8n 0 1.9n {stepa} 4.3n {stepa} 4.4n {stepb})
vstepn inn_dc inn_src dc 0 pwl(0 0 1.8n 0 1.9n {stepa} 4.3n {stepa} 4.4n {stepb})
rinp inp_src inp {rsum}
rinn inn_src inn {rsum}

* ------------------------------------------------------------------------------
* Trim code, slicer and its load
* ------------------------------------------------------------------------------

vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 {vdd}

xdut inp inn clk t0 t1 t2 t3 t4 t5 t6 q vdd vss rx_slicer

* wiring of the slicer's inner nets, from the drawn cell's extraction
cw_drain_p     xdut.drain_p     vss 11.5f
cw_drain_n     xdut.drain_n     vss 11.1f
cw_clkb        xdut.clkb        vss 12.4f
cw_latch_set   xdut.latch_set   vss 5.5f
cw_latch_reset xdut.latch_reset vss 5.7f

* the heaviest retimer input, an inverter and a word latch, plus the wire
vloadc  load_c  0 0
vloadcb load_cb 0 {vdd}
xloadi q load_qb vdd vss rx_retimer_inv
xloadl q load_ql load_cb load_c vdd vss rx_retimer_latch
cwire q 0 {cwire}

.control
set num_threads=1

* Every vector that must outlive a run is made before the run, in the const
* plot. let then updates it there, and destroy all leaves it alone.
op
let supply = v(vdd)
let common = (v(sump) + v(sumn))/2
set vlogic = "$&supply"
set vcommon = "$&common"
destroy all
alter vinp dc = $vcommon
alter vinn dc = $vcommon

* ------------------------------------------------------------------------------
* Threshold search, one clock edge per run
* ------------------------------------------------------------------------------

* Each decision is read at the last point of a run (1.45 ns, before clk
* falls) as the sign of latch_set - latch_reset, not from q. At ss, 1.71 V,
* -40 C a decision within about 1 mV of the threshold has not reached q by
* then, and q keeps the value of the operating point, which moved single
* thresholds by up to 1 mV. Reading the last point also avoids meas, which
* keeps a stale value when it fails.
let codes = vector(7)
let codes[0] = 64
let codes[1] = 63
let codes[2] = 65
let codes[3] = 0
let codes[4] = 32
let codes[5] = 96
let codes[6] = 127
let thresholds = vector(7)
let bracketed  = vector(7)
let level  = vector(7)
let low    = 0
let high   = 0
let middle = 0
let qlow   = 0
let qhigh  = 0
let qend   = 0

let index = 0
while index < 7
  let code = codes[index]
  let bit = 0
  while bit < 7
    let level[bit] = $vlogic * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    let bit = bit + 1
  end
  alter vt0 dc = level[0]
  alter vt1 dc = level[1]
  alter vt2 dc = level[2]
  alter vt3 dc = level[3]
  alter vt4 dc = level[4]
  alter vt5 dc = level[5]
  alter vt6 dc = level[6]

  * bracket check at -100 mV and +450 mV
  let low  = -0.1
  let high = 0.45
  alter vinp dc = $vcommon + low / 2
  alter vinn dc = $vcommon - low / 2
  tran 2p 1.45n
  let qlow = v(xdut.latch_set)[length(v(q)) - 1] - v(xdut.latch_reset)[length(v(q)) - 1]
  destroy all
  alter vinp dc = $vcommon + high / 2
  alter vinn dc = $vcommon - high / 2
  tran 2p 1.45n
  let qhigh = v(xdut.latch_set)[length(v(q)) - 1] - v(xdut.latch_reset)[length(v(q)) - 1]
  destroy all
  if qlow < 0
    if qhigh > 0
      let bracketed[index] = 1
    end
  end

  * bisection, 13 steps of the 550 mV window
  let step = 0
  while step < 13
    let middle = (low + high) / 2
    alter vinp dc = $vcommon + middle / 2
    alter vinn dc = $vcommon - middle / 2
    tran 2p 1.45n
    let qend = v(xdut.latch_set)[length(v(q)) - 1] - v(xdut.latch_reset)[length(v(q)) - 1]
    destroy all
    if qend > 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let thresholds[index] = 1000 * (low + high) / 2
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Clock-to-q at 5 mV overdrive, code 64
* ------------------------------------------------------------------------------

* Cycle 1 decides 30 mV below the threshold, cycle 2 5 mV above (q rises) and
* cycle 3 5 mV below (q falls). The runs stop at 6.5 ns, just before clk falls
* again, because the third decision takes up to 0.9 ns at ss and -40 C.
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vt6 dc = $vlogic
let base = thresholds[0] / 1000 - 0.03
alter vinp dc = $vcommon + base / 2
alter vinn dc = $vcommon - base / 2
let half = $vlogic / 2
set vhalf = "$&half"
let tclk2  = -1
let tclk3  = -1
let tqrise = -1
let tqfall = -1
let delayrise = 0
let delayfall = 0
let timed = 0
tran 2p 6.5n
meas tran tclk2 when v(clk)=$vhalf rise=2 > /dev/null
meas tran tclk3 when v(clk)=$vhalf rise=3 > /dev/null
meas tran tqrise when v(q)=$vhalf rise=1 from=2.7n > /dev/null
meas tran tqfall when v(q)=$vhalf fall=1 from=5.2n > /dev/null
let delayrise = 1e12 * (tqrise - tclk2)
let delayfall = 1e12 * (tqfall - tclk3)
if tclk2 > 2.7e-9
  if tqrise > tclk2
    if tclk3 > 5.2e-9
      if tqfall > tclk3
        let timed = 1
      end
    end
  end
end
destroy all

* The same edges at 200 mV overdrive give the fastest decision. alterparam
* and reset drop every alter, so the code and inputs are set again.
let fastrise = 0
let fastfall = 0
let fasttimed = 0
alterparam stepa = 0.2
alterparam stepb = 0
reset
let base = thresholds[0] / 1000 - 0.2
alter vinp dc = $vcommon + base / 2
alter vinn dc = $vcommon - base / 2
tran 2p 6.5n
meas tran tclk2 when v(clk)=$vhalf rise=2 > /dev/null
meas tran tclk3 when v(clk)=$vhalf rise=3 > /dev/null
meas tran tqrise when v(q)=$vhalf rise=1 from=2.7n > /dev/null
meas tran tqfall when v(q)=$vhalf fall=1 from=5.2n > /dev/null
let fastrise = 1e12 * (tqrise - tclk2)
let fastfall = 1e12 * (tqfall - tclk3)
if (tclk2 > 2.7e-9) & (tqrise > tclk2) & (tclk3 > 5.2e-9) & (tqfall > tclk3)
  let fasttimed = 1
end
destroy all
alter vinp dc = $vcommon
alter vinn dc = $vcommon

* ------------------------------------------------------------------------------
* Input and clock capacitance at 100 MHz, in reset and after a decision
* ------------------------------------------------------------------------------

let cinp = vector(2)
let cinn = vector(2)
let cclk = vector(2)
let state = 0
alter vinp dc = $vcommon + thresholds[0] / 2000
alter vinn dc = $vcommon - thresholds[0] / 2000
foreach clklevel 0 1
  alter vclk dc = $clklevel * $vlogic
  alter vinp ac = 1
  ac lin 1 100meg 100meg
  let cinp[state] = 1e15 * imag(-i(vinp)) / (2 * pi * 100e6)
  destroy all
  alter vinp ac = 0
  alter vinn ac = 1
  ac lin 1 100meg 100meg
  let cinn[state] = 1e15 * imag(-i(vinn)) / (2 * pi * 100e6)
  destroy all
  alter vinn ac = 0
  alter vclk ac = 1
  ac lin 1 100meg 100meg
  let cclk[state] = 1e15 * imag(-i(vclk)) / (2 * pi * 100e6)
  destroy all
  alter vclk ac = 0
  let state = state + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let thmid  = thresholds[0]
let th0    = thresholds[3]
let th32   = thresholds[4]
let th96   = thresholds[5]
let th127  = thresholds[6]
let down   = th0 - thmid
let up     = th127 - thmid
let lsbmid = (thresholds[2] - thresholds[1]) / 2
let lsbmean = (th127 - th0) / 127
let cinpmax = vecmax(cinp)
let cinnmax = vecmax(cinn)
let cclkmax = vecmax(cclk)
let delaymax = delayrise
if delayfall > delayrise
  let delaymax = delayfall
end
let nbracketed = mean(bracketed) * length(bracketed)
let fastmax = max(fastrise, fastfall)
let fastmin = min(fastrise, fastfall)
let vcmmv = 1000 * $vcommon

echo "common_mode_mv = $&vcmmv"
if nbracketed eq 7
  echo "threshold_code0_mv = $&th0"
  echo "threshold_code32_mv = $&th32"
  echo "threshold_code64_mv = $&thmid"
  echo "threshold_code96_mv = $&th96"
  echo "threshold_code127_mv = $&th127"
  echo "trim_down_mv = $&down"
  echo "trim_up_mv = $&up"
  echo "lsb_mid_mv = $&lsbmid"
  echo "lsb_mean_mv = $&lsbmean"
else
  echo "error: threshold search not bracketed for some code"
end
if timed eq 1
  echo "clk_to_q_rise_ps = $&delayrise"
  echo "clk_to_q_fall_ps = $&delayfall"
  echo "clk_to_q_ps = $&delaymax"
else
  echo "error: clock-to-q run gave no valid edges"
end
if fasttimed eq 1
  echo "clk_to_q_fast_ps = $&fastmin"
  echo "clk_to_q_fast_max_ps = $&fastmax"
else
  echo "error: fast clock-to-q run gave no valid edges"
end
echo "cin_inp_ff = $&cinpmax"
echo "cin_inn_ff = $&cinnmax"
echo "cin_clk_ff = $&cclkmax"
.endc

.end

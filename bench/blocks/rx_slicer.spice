rx_slicer threshold, trim range and clock-to-q at tt
* ==============================================================================
* rx_slicer.spice        Slicer threshold search and clock-to-q
* ==============================================================================

.include ../../spice/rx_slicer.spice
.include ../../spice/rx_retimer.spice

.param vcm    = 0.45
.param rsum   = 1.5k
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
* Inputs through the summer's source resistance
* ------------------------------------------------------------------------------

* The dc sources set the differential input of a search run, which ends at
* 1.45 ns. For the clock-to-q run each side then steps by 17.5 mV at 1.8 ns
* and back to 12.5 mV at 4.3 ns. A base 30 mV below the threshold so becomes
* 5 mV above it for the second edge and 5 mV below it for the third.
vinp inp_dc 0 dc {vcm} ac 0
vinn inn_dc 0 dc {vcm} ac 0
vstepp inp_src inp_dc dc 0 pwl(0 0 1.8n 0 1.9n 0.0175 4.3n 0.0175 4.4n 0.0125)
vstepn inn_dc inn_src dc 0 pwl(0 0 1.8n 0 1.9n 0.0175 4.3n 0.0175 4.4n 0.0125)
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
vt5 t5 0 {vdd}

xdut inp inn clk t0 t1 t2 t3 t4 t5 q vdd vss rx_slicer

* retimer flip-flop with its master transparent, plus the wire
vloadc  load_c  0 0
vloadcb load_cb 0 {vdd}
xload q load_q load_c load_cb vdd vss rx_retimer_dff
cwire q 0 {cwire}

.control
set num_threads=1

* Every vector that must outlive a run is made before the run, in the const
* plot. let then updates it there, and destroy all leaves it alone.
op
let supply = v(vdd)
let common = v(inp)
set vlogic = "$&supply"
set vcommon = "$&common"
destroy all

* ------------------------------------------------------------------------------
* Threshold search, one clock edge per run
* ------------------------------------------------------------------------------

* q is read from the last point of each run (1.45 ns, before clk falls) rather
* than through meas, which keeps a stale value when it fails.
let codes = vector(5)
let codes[0] = 32
let codes[1] = 31
let codes[2] = 33
let codes[3] = 0
let codes[4] = 63
let thresholds = vector(5)
let bracketed  = vector(5)
let level  = vector(6)
let low    = 0
let high   = 0
let middle = 0
let qlow   = 0
let qhigh  = 0
let qend   = 0

let index = 0
while index < 5
  let code = codes[index]
  let bit = 0
  while bit < 6
    let level[bit] = $vlogic * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    let bit = bit + 1
  end
  alter vt0 dc = level[0]
  alter vt1 dc = level[1]
  alter vt2 dc = level[2]
  alter vt3 dc = level[3]
  alter vt4 dc = level[4]
  alter vt5 dc = level[5]

  * bracket check at -100 mV and +250 mV
  let low  = -0.1
  let high = 0.25
  alter vinp dc = $vcommon + low / 2
  alter vinn dc = $vcommon - low / 2
  tran 2p 1.45n
  let qlow = v(q)[length(v(q)) - 1]
  destroy all
  alter vinp dc = $vcommon + high / 2
  alter vinn dc = $vcommon - high / 2
  tran 2p 1.45n
  let qhigh = v(q)[length(v(q)) - 1]
  destroy all
  if qlow < $vlogic / 2
    if qhigh > $vlogic / 2
      let bracketed[index] = 1
    end
  end

  * bisection, 12 steps of the 350 mV window
  let step = 0
  while step < 12
    let middle = (low + high) / 2
    alter vinp dc = $vcommon + middle / 2
    alter vinn dc = $vcommon - middle / 2
    tran 2p 1.45n
    let qend = v(q)[length(v(q)) - 1]
    destroy all
    if qend > $vlogic / 2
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
* Clock-to-q at 5 mV overdrive, code 32
* ------------------------------------------------------------------------------

* Cycle 1 decides 30 mV below the threshold, cycle 2 5 mV above (q rises) and
* cycle 3 5 mV below (q falls).
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $vlogic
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
tran 2p 6.2n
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
let th63   = thresholds[4]
let down   = th0 - thmid
let up     = th63 - thmid
let lsbmid = (thresholds[2] - thresholds[1]) / 2
let cinpmax = vecmax(cinp)
let cinnmax = vecmax(cinn)
let cclkmax = vecmax(cclk)
let delaymax = delayrise
if delayfall > delayrise
  let delaymax = delayfall
end
let nbracketed = bracketed[0] + bracketed[1] + bracketed[2] + bracketed[3] + bracketed[4]

if nbracketed eq 5
  echo "threshold_mid_mv = $&thmid"
  echo "threshold_code0_mv = $&th0"
  echo "threshold_code63_mv = $&th63"
  echo "trim_down_mv = $&down"
  echo "trim_up_mv = $&up"
  echo "lsb_mid_mv = $&lsbmid"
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
echo "cin_inp_ff = $&cinpmax"
echo "cin_inn_ff = $&cinnmax"
echo "cin_clk_ff = $&cclkmax"
.endc

.end

summer_rejection differential over common-mode-to-differential gain at 800 MHz
* ==============================================================================
* summer_rejection.spice        Summer common-mode rejection with its slicers
* ==============================================================================

.param rsource  = 76.25
.param cpad     = 150f

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vvdd vdd 0 {vdd}
xbias bias vdd 0 rx_bias

* The operating point starts from the bias loop's running state. Without
* these hints every operating point here falls back to gmin stepping, which
* costs half a second each and most of the run's time.
.nodeset v(bias)={vdd-0.71} v(xbias.na)=0.69 v(xbias.nb)={vdd-0.23} v(xbias.st)=0

* ------------------------------------------------------------------------------
* Far drivers and channel, pads, terminations
* ------------------------------------------------------------------------------

* 50 ohm of driver and 26.25 ohm of channel. The operating point is the mean
* of a + symbol, both wires at half a 1.
vinp srcp 0 dc {vdd/2} ac 0
vinn srcn 0 dc {vdd/2} ac 0
rsp srcp chp {rsource}
rsn srcn chn {rsource}
vichp chp rxp 0
vichn chn rxn 0
cpadp rxp 0 {cpad}
cpadn rxn 0 {cpad}

vrz0 rz0 0 0
vrz1 rz1 0 0
vrz2 rz2 0 0
vrz3 rz3 0 0
vrz4 rz4 0 0
vrz5 rz5 0 {vdd}

xtermp rxp tapp rz0 rz1 rz2 rz3 rz4 rz5 vdd 0 rx_term
xtermn rxn tapn rz0 rz1 rz2 rz3 rz4 rz5 vdd 0 rx_term

* ------------------------------------------------------------------------------
* Summer and its eight slicers
* ------------------------------------------------------------------------------

xsum tapp tapn sum_p sum_n bias vdd 0 rx_summer

* Quarter-rate phases through 50 ohm, held where the sampling instant of
* phase 0 finds them: ph0 and ph1 high, so those four slicers have decided
* and hold their latches, and the other four are in reset.
vph0 phsrc0 0 {vdd}
vph1 phsrc1 0 {vdd}
vph2 phsrc2 0 0
vph3 phsrc3 0 0
rph0 phsrc0 ph0 50
rph1 phsrc1 ph1 50
rph2 phsrc2 ph2 50
rph3 phsrc3 ph3 50

vtlo tlo 0 0
vthi thi 0 {vdd}

* code 32 on every slicer
xhigh0 sum_p sum_n ph0 tlo tlo tlo tlo tlo thi h0 vdd 0 rx_slicer
xlow0  sum_n sum_p ph0 tlo tlo tlo tlo tlo thi l0 vdd 0 rx_slicer
xhigh1 sum_p sum_n ph1 tlo tlo tlo tlo tlo thi h1 vdd 0 rx_slicer
xlow1  sum_n sum_p ph1 tlo tlo tlo tlo tlo thi l1 vdd 0 rx_slicer
xhigh2 sum_p sum_n ph2 tlo tlo tlo tlo tlo thi h2 vdd 0 rx_slicer
xlow2  sum_n sum_p ph2 tlo tlo tlo tlo tlo thi l2 vdd 0 rx_slicer
xhigh3 sum_p sum_n ph3 tlo tlo tlo tlo tlo thi h3 vdd 0 rx_slicer
xlow3  sum_n sum_p ph3 tlo tlo tlo tlo tlo thi l3 vdd 0 rx_slicer

.control
set num_threads=1

let supply = 0
let level  = vector(6)
let code   = 0
let trial  = 0
let zvalue = 0
let zlow   = 0
let zhigh  = 0
let coderz = 0
let termohm = 0
let gaindm = 0
let gaincm = 0
let latched = 0

op
let supply = v(vdd)
destroy all

* ------------------------------------------------------------------------------
* Termination code, nearest to 50 ohm with a 1 on wire p
* ------------------------------------------------------------------------------

alter vinp dc = supply
alter vinn dc = 0
let code = 0
foreach weight 32 16 8 4 2 1
  let trial = code + $weight
  foreach index 0 1 2 3 4 5
    let level[$index] = supply * (floor(trial / 2^$index) - 2 * floor(trial / 2^($index + 1)))
    alter vrz$index dc = level[$index]
  end
  op
  let zvalue = v(rxp) / i(vichp)
  destroy all
  if zvalue gt 50
    let code = trial
  end
end
let coderz = code
let trial = code
foreach step 0 1
  foreach index 0 1 2 3 4 5
    let level[$index] = supply * (floor(trial / 2^$index) - 2 * floor(trial / 2^($index + 1)))
    alter vrz$index dc = level[$index]
  end
  op
  let zvalue = v(rxp) / i(vichp)
  destroy all
  if $step eq 0
    let zhigh = zvalue
    let termohm = zvalue
  else
    let zlow = zvalue
  end
  let trial = code + 1
  if trial gt 63
    let trial = 63
  end
end
if abs(zlow - 50) lt abs(zhigh - 50)
  if code lt 63
    let coderz = code + 1
    let termohm = zlow
  end
end
foreach index 0 1 2 3 4 5
  let level[$index] = supply * (floor(coderz / 2^$index) - 2 * floor(coderz / 2^($index + 1)))
  alter vrz$index dc = level[$index]
end
alter vinp dc = supply / 2
alter vinn dc = supply / 2

* ------------------------------------------------------------------------------
* Differential, then common-mode drive at 800 MHz
* ------------------------------------------------------------------------------

* The operating point must hold the four clocked slicers latched: a balanced
* StrongARM is also a DC solution, and its input capacitance is not the
* slicer's.
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac lin 1 800meg 800meg
let gaindm = mag((v(sum_p) - v(sum_n)) / (v(rxp) - v(rxn)))
destroy all

op
let latched = 0
if abs(v(xhigh0.latch_set) - v(xhigh0.latch_reset)) gt 0.8 * supply
  let latched = latched + 1
end
if abs(v(xlow0.latch_set) - v(xlow0.latch_reset)) gt 0.8 * supply
  let latched = latched + 1
end
if abs(v(xhigh1.latch_set) - v(xhigh1.latch_reset)) gt 0.8 * supply
  let latched = latched + 1
end
if abs(v(xlow1.latch_set) - v(xlow1.latch_reset)) gt 0.8 * supply
  let latched = latched + 1
end
destroy all

alter @vinn[acphase] = 0
ac lin 1 800meg 800meg
let gaincm = mag((v(sum_p) - v(sum_n)) / ((v(rxp) + v(rxn)) / 2))
destroy all

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let gaindb = 20 * log10(gaindm)
let rejection = 20 * log10(gaindm / gaincm)
echo "term_code = $&coderz"
echo "term_ohm = $&termohm"
echo "latched_slicers = $&latched"
echo "gain_dm_800m_db = $&gaindb"
if latched eq 4
  echo "rejection_db = $&rejection"
else
  echo "error: the clocked slicers did not latch in the operating point"
end
.endc

.end

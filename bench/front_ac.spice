front_ac differential over common-mode-to-differential gain of the drawn front end at 800 MHz
* ==============================================================================
* front_ac.spice        Drawn front end rejection with its slicer load
* ==============================================================================

.param rsource  = 76.25
.param cpad     = 150f

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vvdd vdd 0 {vdd}
* rx_bias is not drawn, so its schematic is read from the project
.include $ROOT/spice/rx_bias.spice
xbias bias vdd 0 rx_bias

* The bias loop also has a state with no current, so every operating point
* is started from its running state.
.nodeset v(bias)={vdd-0.71} v(xbias.na)=0.69 v(xbias.nb)={vdd-0.23} v(xbias.st)=0

* ------------------------------------------------------------------------------
* Far drivers and channel, pads, terminations
* ------------------------------------------------------------------------------

* 50 ohm of driver and 26.25 ohm of channel. The sources start at a +
* symbol for the termination code and then take the wire levels of the +, 0
* and - symbols in turn.
vinp srcp 0 dc {vdd} ac 0
vinn srcn 0 dc 0 ac 0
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

* ------------------------------------------------------------------------------
* Drawn front end and the other three slicer pairs
* ------------------------------------------------------------------------------

* Quarter-rate phases through 50 ohm, all held low. A clocked StrongARM has
* a balanced DC solution beside its two decided ones, and the operating point
* at ff lands on it even from a nodeset, so every slicer is held in reset and
* loads the summer as it does up to its sampling edge.
vph0 phsrc0 0 0
vph1 phsrc1 0 0
vph2 phsrc2 0 0
vph3 phsrc3 0 0
rph0 phsrc0 ph0 50
rph1 phsrc1 ph1 50
rph2 phsrc2 ph2 50
rph3 phsrc3 ph3 50

vtlo tlo 0 0
vthi thi 0 {vdd}

* code 64 on every slicer
xfront rxp rxn rz0 rz1 rz2 rz3 rz4 rz5 bias ph0
+      tlo tlo tlo tlo tlo tlo thi tlo tlo tlo tlo tlo tlo thi h0 l0 sum_p sum_n vdd 0 rx_front

* The summer outputs leave the drawn cell on its right edge and run on past
* three more slicer pairs, about 60 um of metal3 and their gate stubs.
cw_route_p sum_p 0 15f
cw_route_n sum_n 0 15f

xhigh1 sum_p sum_n ph1 tlo tlo tlo tlo tlo tlo thi h1 vdd 0 rx_slicer
xlow1  sum_n sum_p ph1 tlo tlo tlo tlo tlo tlo thi l1 vdd 0 rx_slicer
xhigh2 sum_p sum_n ph2 tlo tlo tlo tlo tlo tlo thi h2 vdd 0 rx_slicer
xlow2  sum_n sum_p ph2 tlo tlo tlo tlo tlo tlo thi l2 vdd 0 rx_slicer
xhigh3 sum_p sum_n ph3 tlo tlo tlo tlo tlo tlo thi h3 vdd 0 rx_slicer
xlow3  sum_n sum_p ph3 tlo tlo tlo tlo tlo tlo thi l3 vdd 0 rx_slicer

.control
set num_threads=1

* At ff and -40 C plain Newton fails on these operating points and falls back
* to gmin stepping after 100 iterations, so it is started at once.
option noopiter

let supply = 0
let level  = vector(6)
let code   = 0
let trial  = 0
let zvalue = 0
let zcode  = 0
let ztrial = 0
let coderz = 0
let termohm = 0

* ------------------------------------------------------------------------------
* Termination code, nearest to 50 ohm with a 1 on wire p
* ------------------------------------------------------------------------------

* The legs are equal units, so the code read at 32 is scaled to 50 ohm, and
* the nearer of it and its neighbour towards 50 ohm is kept. This code stands
* in for the trained one, which the driver's pull-down calibration sets, and
* lies within three codes of it at tt, ss and ff.
op
let supply = v(vdd)
let zvalue = v(rxp) / i(vichp)
destroy all
let code = floor(32 * zvalue / 50 + 0.5)
let code = code + (code lt 1) * (1 - code) - (code gt 63) * (code - 63)
foreach index 0 1 2 3 4 5
  let level[$index] = supply * (floor(code / 2^$index) - 2 * floor(code / 2^($index + 1)))
  alter vrz$index dc = level[$index]
end
op
let zcode = v(rxp) / i(vichp)
destroy all
let trial = code + 1 - 2 * (zcode lt 50)
let trial = trial + (trial lt 0) - (trial gt 63)
foreach index 0 1 2 3 4 5
  let level[$index] = supply * (floor(trial / 2^$index) - 2 * floor(trial / 2^($index + 1)))
  alter vrz$index dc = level[$index]
end
op
let ztrial = v(rxp) / i(vichp)
destroy all
let coderz = code
let termohm = zcode
if abs(ztrial - 50) lt abs(zcode - 50)
  let coderz = trial
  let termohm = ztrial
end
foreach index 0 1 2 3 4 5
  let level[$index] = supply * (floor(coderz / 2^$index) - 2 * floor(coderz / 2^($index + 1)))
  alter vrz$index dc = level[$index]
end

* ------------------------------------------------------------------------------
* Differential, then common-mode drive at 800 MHz, at each symbol's levels
* ------------------------------------------------------------------------------

* wire levels of the +, 0 and - symbols, (1, 1) never being sent
compose wirep values 1 0 0
compose wiren values 0 0 1
let gaindm = vector(3)
let gaincm = vector(3)

foreach index 0 1 2
  alter vinp dc = supply * wirep[$index]
  alter vinn dc = supply * wiren[$index]
  alter @vinp[acmag] = 0.5
  alter @vinn[acmag] = 0.5
  alter @vinn[acphase] = 180
  ac lin 1 800meg 800meg
  let gaindm[$index] = mag((v(sum_p) - v(sum_n)) / (v(rxp) - v(rxn)))
  destroy all
  alter @vinn[acphase] = 0
  ac lin 1 800meg 800meg
  let gaincm[$index] = mag((v(sum_p) - v(sum_n)) / ((v(rxp) + v(rxn)) / 2))
  destroy all
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let rejection = 20 * log10(gaindm / gaincm)
let worst = vecmin(rejection)
let gaindb = 20 * log10(vecmin(gaindm))
let plus = rejection[0]
let zero = rejection[1]
let minus = rejection[2]
echo "term_code = $&coderz"
echo "term_ohm = $&termohm"
echo "gain_dm_800m_db = $&gaindb"
echo "rejection_plus_db = $&plus"
echo "rejection_zero_db = $&zero"
echo "rejection_minus_db = $&minus"
echo "rejection_db = $&worst"
.endc

.end

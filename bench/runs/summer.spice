Summer gain, compression, bandwidth, common mode and delay
* ==============================================================================
* summer.spice        Drawn front end behind its pads, slicer loads
* ==============================================================================

.include models.spice
.include cells.spice
.include rate.spice

* ------------------------------------------------------------------------------
* Supplies, bias and codes
* ------------------------------------------------------------------------------

vvdd     vdd      0  {vdd}
vvss     vss      0  0
vlow     low      0  0
vhigh    high     0  {vdd}

xbias    bias vdd vss rx_bias

* ------------------------------------------------------------------------------
* Far drivers and channel (76 ohm), pads, termination code 32
* ------------------------------------------------------------------------------

vz0      z0       0  0
vz1      z1       0  0
vz2      z2       0  0
vz3      z3       0  0
vz4      z4       0  0
vz5      z5       0  {vdd}

* The step is a 1 from a 50 ohm driver through the channel's 26 ohm, with a
* 50 ps linear edge (30 ps 20-80%).
vinp     srcp     0  dc 0 ac 0 pwl 0 0 0.5n 0 0.55n {vdd} 1.75n {vdd} 1.8n 0
vinn     srcn     0  dc 0 ac 0
rsp      srcp     padp 76
rsn      srcn     padn 76
cpadp    padp     0  150f
cpadn    padn     0  150f

* ------------------------------------------------------------------------------
* Drawn front end and the other six slicers
* ------------------------------------------------------------------------------

* The drawn block (terminations, summer, phase-0 slicer pair) is the lane's
* own, so its wiring enters the model. With the schematic summer the model's
* width at ff came out 0.003 UI wider than the lane's.
xfront   padp padn z0 z1 z2 z3 z4 z5 bias clk low low low low low low high
+        low low low low low low high qh0 ql0 outp outn vdd vss rx_front

* estimated wire load from the summer to its slicers
cw_outp  outp     vss  20f
cw_outn  outn     vss  20f

* H slicers see the pair as it is, L slicers crossed; clocks held in reset
* and trim at code 64
vclk     clk      0  0
xh1      outp outn clk low low low low low low high qh1 vdd vss rx_slicer
xh2      outp outn clk low low low low low low high qh2 vdd vss rx_slicer
xh3      outp outn clk low low low low low low high qh3 vdd vss rx_slicer
xl1      outn outp clk low low low low low low high ql1 vdd vss rx_slicer
xl2      outn outp clk low low low low low low high ql2 vdd vss rx_slicer
xl3      outn outp clk low low low low low low high ql3 vdd vss rx_slicer

.control
set num_threads=1

* zero symbol: output common mode
op
let supply = v(vdd)
set supply = "$&supply"
echo "supply $supply"
let cm = (v(outp) + v(outn)) / 2
echo "cm $&cm"
destroy all

* a tenth of the 1 level (0.071 V at the pad), then the 0.83 V level on either
* wire, the source scaled from a first try to the termination at this corner
alter vinp dc = 0.179
op
let small_in = v(padp) - v(padn)
let small_out = v(outp) - v(outn)
echo "small_in $&small_in"
echo "small_out $&small_out"
destroy all
alter vinp dc = 1.98
op
let source = 1.98 * 0.83 / v(padp)
set source = "$&source"
destroy all
alter vinp dc = $source
op
let large_in = v(padp) - v(padn)
let large_out = v(outp) - v(outn)
echo "large_in $&large_in"
echo "large_out $&large_out"
destroy all
alter vinp dc = 0
alter vinn dc = $source
op
let minus_in = v(padp) - v(padn)
let minus_out = v(outp) - v(outn)
echo "minus_in $&minus_in"
echo "minus_out $&minus_out"
destroy all

* differential response from the pads at half the 1 level on each
let half = $supply / 2
alter vinp dc = $&half
alter vinn dc = $&half
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac dec 40 1e7 1e11
let gain = mag((v(outp) - v(outn)) / (v(padp) - v(padn)))
wrdata summer_ac.dat gain
destroy all

* pad to output delay, zero symbol to plus and back
alter vinp dc = 0
alter vinn dc = 0
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
tran 1p 2.5n 0 5p
let pad = v(padp) - v(padn)
let out = v(outp) - v(outn)
wrdata summer_step.dat pad out
destroy all

* ------------------------------------------------------------------------------
* Rejection at the symbol levels, Nyquist frequency
* ------------------------------------------------------------------------------

* The termination code is the one nearest 50 ohm with a 1 on padp, read at
* code 32 and scaled, then checked against its neighbour towards 50 ohm.
* It stands in for the trained code, which comes later from the model.
let level = vector(6)
let code = 0
let trial = 0
let zread = 0
let zcode = 0
let ztrial = 0
alter vinp dc = $supply
alter vinn dc = 0
op
let zread = 76 * v(padp) / ($supply - v(padp))
let code = floor(32 * zread / 50 + 0.5)
let code = code + (code lt 1) * (1 - code) - (code gt 63) * (code - 63)
destroy all
foreach bit 0 1 2 3 4 5
  let level[$bit] = $supply * (floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1)))
  alter vz$bit dc = level[$bit]
end
op
let zcode = 76 * v(padp) / ($supply - v(padp))
destroy all
let trial = code + 1 - 2 * (zcode lt 50)
let trial = trial + (trial lt 0) - (trial gt 63)
foreach bit 0 1 2 3 4 5
  let level[$bit] = $supply * (floor(trial / 2^$bit) - 2 * floor(trial / 2^($bit + 1)))
  alter vz$bit dc = level[$bit]
end
op
let ztrial = 76 * v(padp) / ($supply - v(padp))
destroy all
if abs(ztrial - 50) lt abs(zcode - 50)
  let code = trial
  let zcode = ztrial
end
foreach bit 0 1 2 3 4 5
  let level[$bit] = $supply * (floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1)))
  alter vz$bit dc = level[$bit]
end
echo "rejection_code $&code"
echo "rejection_term $&zcode"

* at the line rate's Nyquist frequency
let nyquist = 0.5 / ui
set nyquist = "$&nyquist"

* +, 0 and - symbols, the pad pair never at (1, 1)
compose wirep values 1 0 0
compose wiren values 0 0 1
let gaindm = 0
let gaincm = 0
foreach index 0 1 2
  alter vinp dc = $supply * wirep[$index]
  alter vinn dc = $supply * wiren[$index]
  alter @vinp[acmag] = 0.5
  alter @vinn[acmag] = 0.5
  alter @vinn[acphase] = 180
  ac lin 1 $nyquist $nyquist
  let gaindm = mag((v(outp) - v(outn)) / (v(padp) - v(padn)))
  destroy all
  alter @vinn[acphase] = 0
  ac lin 1 $nyquist $nyquist
  let gaincm = mag((v(outp) - v(outn)) / ((v(padp) + v(padn)) / 2))
  destroy all
  echo "rejection $index dm $&gaindm cm $&gaincm"
end
rusage all
.endc

.end

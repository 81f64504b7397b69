rx_summer gain, compression, bandwidth and output common mode
* ==============================================================================
* rx_summer.spice        Summer figures behind pads, terminations and slicers
* ==============================================================================

.include ../../spice/rx_term.spice
.include ../../spice/rx_bias.spice
.include ../../spice/rx_summer.spice
.include ../../spice/rx_slicer.spice

.param vpadload = 150f

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vvdd  vdd  0 {vdd}
vvdds vdds 0 {vdd}
vvss  vss  0 0

xbias bias vdd vss rx_bias

* ------------------------------------------------------------------------------
* Far drivers and channel (76 ohm), pads, terminations at code 32
* ------------------------------------------------------------------------------

vzero zlo 0 0
vone  zhi 0 {vdd}

vinp srcp 0 dc 0 ac 0
vinn srcn 0 dc 0 ac 0
rsp srcp padp 76
rsn srcn padn 76
cpadp padp 0 {vpadload}
cpadn padn 0 {vpadload}

xtermp padp inp zlo zlo zlo zlo zlo zhi vdd vss rx_term
xtermn padn inn zlo zlo zlo zlo zlo zhi vdd vss rx_term

* ------------------------------------------------------------------------------
* Summer and its load, the pair's eight slicers
* ------------------------------------------------------------------------------

xsum inp inn outp outn bias vdds vss rx_summer

* Two phases high and two low, as at any instant in operation. H slicers
* take outp on inp, L slicers outn.
vph0 ph0 0 {vdd}
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vph3 ph3 0 0
xhigh0 outp outn ph0 zlo zlo zlo zlo zlo zlo zhi qh0 vdd vss rx_slicer
xlow0  outn outp ph0 zlo zlo zlo zlo zlo zlo zhi ql0 vdd vss rx_slicer
xhigh1 outp outn ph1 zlo zlo zlo zlo zlo zlo zhi qh1 vdd vss rx_slicer
xlow1  outn outp ph1 zlo zlo zlo zlo zlo zlo zhi ql1 vdd vss rx_slicer
xhigh2 outp outn ph2 zlo zlo zlo zlo zlo zlo zhi qh2 vdd vss rx_slicer
xlow2  outn outp ph2 zlo zlo zlo zlo zlo zlo zhi ql2 vdd vss rx_slicer
xhigh3 outp outn ph3 zlo zlo zlo zlo zlo zlo zhi qh3 vdd vss rx_slicer
xlow3  outn outp ph3 zlo zlo zlo zlo zlo zlo zhi ql3 vdd vss rx_slicer

* estimated wire loads, summer to its slicers and along the slicer row
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_rowp outp vss 20f
cw_rown outn vss 20f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Zero symbol: common mode and currents
* ------------------------------------------------------------------------------

op
let supply = v(vdd)
let vcm = 1000*(v(outp)+v(outn))/2
let isum = 1000*(-i(vvdds))
set vfull = "$&supply"
echo "vcm_out_mv = $&vcm"
echo "isum_ma = $&isum"
destroy all

* ------------------------------------------------------------------------------
* Plus symbol at pad levels of 0.083, 0.61, 0.71 and 0.83 V, and the
* corner's own top level (VDD 55/126)
* ------------------------------------------------------------------------------

* The source is scaled twice by the ratio of wanted to reached pad level,
* because the termination is slightly nonlinear. Figures are taken against
* the pad difference, which the summer gate sees at DC.
let hdc = vector(1)
let levels = vector(5)
let levels[0] = 0.083
let levels[1] = 0.61
let levels[2] = 0.71
let levels[3] = 0.83
let levels[4] = $vfull*55/126
let lplus  = vector(5)
let vreach = vector(5)
let index = 0
let source = 0
let reached = 0
while index < 5
  let source = levels[index]*126/50
  let pass = 0
  while pass < 3
    alter vinp dc = source
    op
    let reached = v(padp) - v(padn)
    let source = source*levels[index]/reached
    let lplus[index] = v(outp) - v(outn)
    let vreach[index] = reached
    destroy all
    let pass = pass + 1
  end
  let index = index + 1
end
* The summer can expand as well as compress near the top of the range, so
* compression_pct is the size of the gain change either way and
* gain_change_pct keeps its sign (negative for expansion).
let gsmall = lplus[0]/vreach[0]
let gain = lplus[2]/vreach[2]
let change = 100*(1 - (lplus[3]/vreach[3])/gsmall)
let comp = abs(change)
let changetop = 100*(1 - (lplus[4]/vreach[4])/gsmall)
let l061 = 1000*lplus[1]
let l071 = 1000*lplus[2]
let l083 = 1000*lplus[3]
echo "gain_small = $&gsmall"
echo "gain = $&gain"
echo "lplus_061_mv = $&l061"
echo "lplus_071_mv = $&l071"
echo "lplus_083_mv = $&l083"
echo "compression_pct = $&comp"
echo "gain_change_pct = $&change"
echo "gain_change_top_pct = $&changetop"

* minus symbol at 0.71 V, the mirror of plus
let source = 0.71*126/50
alter vinp dc = 0
alter vinn dc = source
op
let lminus = 1000*(v(outp) - v(outn))/((v(padn) - v(padp))/0.71)
echo "lminus_071_mv = $&lminus"
destroy all

* ------------------------------------------------------------------------------
* Differential AC at the plus symbol's mean, 0.355 V on each pad
* ------------------------------------------------------------------------------

* from the pads, so the tap resistor and the summer's own input load count

let source = 0.355*126/50
alter vinp dc = source
alter vinn dc = source
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac dec 40 1e7 2e10
let hdm = mag((v(outp)-v(outn))/(v(padp)-v(padn)))
let hdc[0] = hdm[0]
let peak = 20*log10(vecmax(hdm)/hdc)
let f3db = 0
let point = 1
while point < length(hdm)
  if f3db = 0
    if hdm[point] < hdc/sqrt(2)
      let above = hdm[point - 1] - hdc/sqrt(2)
      let below = hdc/sqrt(2) - hdm[point]
      let fa = real(frequency[point - 1])
      let fb = real(frequency[point])
      let f3db = fa*(fb/fa)^(above/(above + below))
    end
  end
  let point = point + 1
end
let f3dbghz = f3db/1e9
echo "peaking_db = $&peak"
if f3db > 0
  echo "f3db_ghz = $&f3dbghz"
else
  echo "error: no -3 dB point below 20 GHz"
end
destroy all
ac lin 1 1.6e9 1.6e9
let g16 = 20*log10(mag((v(outp)-v(outn))/(v(padp)-v(padn)))/hdc)
echo "gain_1g6_rel_db = $&g16"
destroy all

* Differential gain at 800 MHz. The rejection under mismatch is measured by
* the summer_rejection bench.
ac lin 1 800e6 800e6
let gdm = mag((v(outp)-v(outn))/(v(padp)-v(padn)))
echo "gain_800m = $&gdm"
.endc
.end

slicer_trim mid-mode trim search and threshold error of one slicer pair
* ==============================================================================
* slicer_trim.spice        Slicer pair trim from mid mode, threshold error
* ==============================================================================

* rx_retimer_dff, a part of the listed rx_retimer
.include ../spice/rx_retimer.spice

.param rchannel = 26.25
.param cpad     = 150f
.param cpairs   = 38f

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* Each transmit driver has its own supply source, so that the threshold search
* can move one wire's mid-mode level a few millivolts at the slicer input.
vvdd  vdd  0 {vdd}
vtxp  vtxp 0 {vdd}
vtxn  vtxn 0 {vdd}

* ------------------------------------------------------------------------------
* Codes, set by the searches in the control block
* ------------------------------------------------------------------------------

vzp0 zp0 0 0
vzp1 zp1 0 0
vzp2 zp2 0 0
vzp3 zp3 0 0
vzp4 zp4 0 0
vzp5 zp5 0 {vdd}

vzn0 zn0 0 0
vzn1 zn1 0 0
vzn2 zn2 0 0
vzn3 zn3 0 0
vzn4 zn4 0 0
vzn5 zn5 0 {vdd}

vrz0 rz0 0 0
vrz1 rz1 0 0
vrz2 rz2 0 0
vrz3 rz3 0 0
vrz4 rz4 0 0
vrz5 rz5 0 {vdd}

vth0 th0 0 0
vth1 th1 0 0
vth2 th2 0 0
vth3 th3 0 0
vth4 th4 0 0
vth5 th5 0 0
vth6 th6 0 {vdd}

vtl0 tl0 0 0
vtl1 tl1 0 0
vtl2 tl2 0 0
vtl3 tl3 0 0
vtl4 tl4 0 0
vtl5 tl5 0 0
vtl6 tl6 0 {vdd}

* ------------------------------------------------------------------------------
* Transmit pair, data and mid mode per wire
* ------------------------------------------------------------------------------

* wire p starts at 1 for the pull-up calibration
vdinp dinp 0 {vdd}
vdinn dinn 0 0
vmidp midp 0 0
vmidn midn 0 0

xdrvp dinp zp0 zp1 zp2 zp3 zp4 zp5 zn0 zn1 zn2 zn3 zn4 zn5 midp txp vtxp 0 tx_driver
xdrvn dinn zp0 zp1 zp2 zp3 zp4 zp5 zn0 zn1 zn2 zn3 zn4 zn5 midn txn vtxn 0 tx_driver
ctxp txp 0 {cpad}
ctxn txn 0 {cpad}

* impedance calibration load, open except while the pull-down code is set
vcal  cal  0 {vdd}
rcal  cal  calp 1e12
vical calp txp 0

* ------------------------------------------------------------------------------
* Channel resistance and receive terminations
* ------------------------------------------------------------------------------

rchp txp  chp {rchannel}
rchn txn  chn {rchannel}
vichp chp rxp 0
vichn chn rxn 0
crxp rxp 0 {cpad}
crxn rxn 0 {cpad}

xtermp rxp tapp rz0 rz1 rz2 rz3 rz4 rz5 vdd 0 rx_term
xtermn rxn tapn rz0 rz1 rz2 rz3 rz4 rz5 vdd 0 rx_term

* ------------------------------------------------------------------------------
* Summer, slicer pair and the other three pairs
* ------------------------------------------------------------------------------

xbias bias vdd 0 rx_bias

* The bias loop also has a state with no current, so every operating point
* is started from its running state.
.nodeset v(bias)={vdd-0.71} v(xbias.na)=0.69 v(xbias.nb)={vdd-0.23} v(xbias.st)=0

xsum tapp tapn sum_p sum_n bias vdd 0 rx_summer

* summer output wiring, estimated
cw_sump sum_p 0 20f
cw_sumn sum_n 0 20f

* quarter-rate phase, 50 ps edges through 50 ohm, rising at 0.1 ns
vclk clksrc 0 pulse(0 {vdd} 100p 50p 50p 1.2n 2.5n)
rclk clksrc clk 50

xhigh sum_p sum_n clk th0 th1 th2 th3 th4 th5 th6 qh vdd 0 rx_slicer
xlow  sum_n sum_p clk tl0 tl1 tl2 tl3 tl4 tl5 tl6 ql vdd 0 rx_slicer

* wiring of the slicers' inner nets, from the drawn cell's extraction
cw_drain_p_h       xhigh.drain_p        0 11.5f
cw_drain_n_h       xhigh.drain_n        0 11.1f
cw_clkb_h          xhigh.clkb           0 12.4f
cw_latch_set_h     xhigh.latch_set      0 5.5f
cw_latch_reset_h   xhigh.latch_reset    0 5.7f
cw_drain_p_l       xlow.drain_p         0 11.5f
cw_drain_n_l       xlow.drain_n         0 11.1f
cw_clkb_l          xlow.clkb            0 12.4f
cw_latch_set_l     xlow.latch_set       0 5.5f
cw_latch_reset_l   xlow.latch_reset     0 5.7f

* Inputs of the other six slicers, 7.3 fF on inp and 5.3 fF on inn each
* (rx_slicer bench, tt), so each output carries 12.6 fF per pair.
cpairp sum_p 0 {cpairs}
cpairn sum_n 0 {cpairs}

* slicer outputs into the retimer flip-flops, masters transparent
vloadc  loadc  0 0
vloadcb loadcb 0 {vdd}
xloadh qh loadqh loadc loadcb vdd 0 rx_retimer_dff
xloadl ql loadql loadc loadcb vdd 0 rx_retimer_dff

.control
set num_threads=1

* At ff and -40 C plain Newton fails on every operating point of this deck and
* falls back to gmin stepping after 100 iterations. Going to gmin stepping at
* once halves the cost there and adds little at the other corners.
option noopiter

* A near-balanced StrongARM needs a tight truncation error, or coarse steps
* decide it: at 20 ps and the default trtol the threshold reads 0.6 mV off a
* 1 ps run, at trtol=1 0.2 mV off, for a third more time.
option trtol=1

* Vectors that outlive a run are made here, in the const plot, so destroy
* all after each run leaves them alone.
let supply  = 0
let level   = vector(7)
let code    = 0
let trial   = 0
let zvalue  = 0
let ztrial  = 0
let zcode   = 0
let codezp  = 0
let codezn  = 0
let coderz  = 0
let ohm     = vector(3)
let lzero   = 0
let lplus   = 0
let lminus  = 0
let midh    = 0
let midl    = 0
let targeth = 0
let targetl = 0
let codeh   = 0
let codel   = 0
let qend    = 0
let delta   = 0
let low     = 0
let high    = 0
let inlow   = 0
let inhigh  = 0
let inmid   = 0
let found   = vector(2)
let thresh  = vector(2)
let errors  = vector(2)
let worst   = 0
let zeros   = 0
let undecided = 0

* ==============================================================================
* Impedance calibration, nearest code to 50 ohm
* ==============================================================================

* The legs are equal units in binary weights, so the conductance is close to
* proportional to the code. Each impedance is read at code 32, the code is
* scaled to 50 ohm, and the nearer of it and its neighbour towards 50 ohm is
* kept. Three operating points each, against eight for a binary search, matter
* at ff, where every operating point needs gmin stepping.

* ------------------------------------------------------------------------------
* Pull-up, wire p at 1 into channel and termination
* ------------------------------------------------------------------------------

op
let supply = v(vdd)
let zvalue = (v(vtxp) - v(txp)) / i(vichp)
destroy all
let code = floor(32 * zvalue / 50 + 0.5)
let code = code + (code lt 1) * (1 - code) - (code gt 63) * (code - 63)
foreach index 0 1 2 3 4 5
  let level[$index] = supply * (floor(code / 2^$index) - 2 * floor(code / 2^($index + 1)))
  alter vzp$index dc = level[$index]
end
op
let zcode = (v(vtxp) - v(txp)) / i(vichp)
destroy all
let trial = code + 1 - 2 * (zcode lt 50)
let trial = trial + (trial lt 0) - (trial gt 63)
foreach index 0 1 2 3 4 5
  let level[$index] = supply * (floor(trial / 2^$index) - 2 * floor(trial / 2^($index + 1)))
  alter vzp$index dc = level[$index]
end
op
let ztrial = (v(vtxp) - v(txp)) / i(vichp)
destroy all
let codezp = code
let ohm[0] = zcode
if abs(ztrial - 50) lt abs(zcode - 50)
  let codezp = trial
  let ohm[0] = ztrial
end
foreach index 0 1 2 3 4 5
  let level[$index] = supply * (floor(codezp / 2^$index) - 2 * floor(codezp / 2^($index + 1)))
  alter vzp$index dc = level[$index]
end

* ------------------------------------------------------------------------------
* Termination, at the 1 level behind the calibrated pull-up
* ------------------------------------------------------------------------------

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
let ohm[2] = zcode
if abs(ztrial - 50) lt abs(zcode - 50)
  let coderz = trial
  let ohm[2] = ztrial
end
foreach index 0 1 2 3 4 5
  let level[$index] = supply * (floor(coderz / 2^$index) - 2 * floor(coderz / 2^($index + 1)))
  alter vrz$index dc = level[$index]
end

* ------------------------------------------------------------------------------
* Pull-down, wire p at 0 pulled up through 76 ohm to the same drop
* ------------------------------------------------------------------------------

alter vdinp dc = 0
alter rcal resistance = 76
op
let supply = v(vdd)
let zvalue = v(txp) / (i(vical) - i(vichp))
destroy all
let code = floor(32 * zvalue / 50 + 0.5)
let code = code + (code lt 1) * (1 - code) - (code gt 63) * (code - 63)
foreach index 0 1 2 3 4 5
  let level[$index] = supply * (floor(code / 2^$index) - 2 * floor(code / 2^($index + 1)))
  alter vzn$index dc = level[$index]
end
op
let zcode = v(txp) / (i(vical) - i(vichp))
destroy all
let trial = code + 1 - 2 * (zcode lt 50)
let trial = trial + (trial lt 0) - (trial gt 63)
foreach index 0 1 2 3 4 5
  let level[$index] = supply * (floor(trial / 2^$index) - 2 * floor(trial / 2^($index + 1)))
  alter vzn$index dc = level[$index]
end
op
let ztrial = v(txp) / (i(vical) - i(vichp))
destroy all
let codezn = code
let ohm[1] = zcode
if abs(ztrial - 50) lt abs(zcode - 50)
  let codezn = trial
  let ohm[1] = ztrial
end
foreach index 0 1 2 3 4 5
  let level[$index] = supply * (floor(codezn / 2^$index) - 2 * floor(codezn / 2^($index + 1)))
  alter vzn$index dc = level[$index]
end
alter rcal resistance = 1e12

* ==============================================================================
* Levels and mid-mode inputs at the slicer input
* ==============================================================================

op
let lzero = v(sum_p) - v(sum_n)
destroy all
alter vdinp dc = supply
op
let lplus = v(sum_p) - v(sum_n)
destroy all
alter vdinp dc = 0
alter vdinn dc = supply
op
let lminus = v(sum_p) - v(sum_n)
destroy all
alter vdinn dc = 0

* Targets in each slicer's own input sense: H sees sum_p - sum_n, L the reverse.
let targeth = (lzero + lplus) / 2
let targetl = -(lzero + lminus) / 2

* ==============================================================================
* Trim search, one decision a run
* ==============================================================================

* A search keeps the last code whose slicer still decides 1 on the mid-mode
* input, so its threshold lies within one step below the input. The decision
* is the sign of the StrongARM's latch nodes at 0.6 ns, 0.5 ns after the
* clock edge, which q follows through the SR latch some 100 ps later. A run
* whose latch nodes are still within a fifth of the supply of each other is
* counted as undecided; its sign is kept, because with no noise a slow
* regeneration still ends on the side that it started on.

* ------------------------------------------------------------------------------
* H slicer, wire p in mid mode
* ------------------------------------------------------------------------------

alter vmidp dc = supply
let code = 0
foreach weight 64 32 16 8 4 2 1
  let trial = code + $weight
  foreach index 0 1 2 3 4 5 6
    let level[$index] = supply * (floor(trial / 2^$index) - 2 * floor(trial / 2^($index + 1)))
    alter vth$index dc = level[$index]
  end
  tran 20p 0.6n 0 20p
  let midh = v(sum_p)[0] - v(sum_n)[0]
  let qend = v(xhigh.latch_set)[length(v(qh)) - 1] - v(xhigh.latch_reset)[length(v(qh)) - 1]
  destroy all
  if abs(qend) lt 0.2 * supply
    let undecided = undecided + 1
  end
  if qend gt 0
    let code = trial
  end
end
let codeh = code
foreach index 0 1 2 3 4 5 6
  let level[$index] = supply * (floor(codeh / 2^$index) - 2 * floor(codeh / 2^($index + 1)))
  alter vth$index dc = level[$index]
end
alter vmidp dc = 0

* ------------------------------------------------------------------------------
* L slicer, wire n in mid mode
* ------------------------------------------------------------------------------

alter vmidn dc = supply
let code = 0
foreach weight 64 32 16 8 4 2 1
  let trial = code + $weight
  foreach index 0 1 2 3 4 5 6
    let level[$index] = supply * (floor(trial / 2^$index) - 2 * floor(trial / 2^($index + 1)))
    alter vtl$index dc = level[$index]
  end
  tran 20p 0.6n 0 20p
  let midl = v(sum_n)[0] - v(sum_p)[0]
  let qend = v(xlow.latch_set)[length(v(ql)) - 1] - v(xlow.latch_reset)[length(v(ql)) - 1]
  destroy all
  if abs(qend) lt 0.2 * supply
    let undecided = undecided + 1
  end
  if qend gt 0
    let code = trial
  end
end
let codel = code
foreach index 0 1 2 3 4 5 6
  let level[$index] = supply * (floor(codel / 2^$index) - 2 * floor(codel / 2^($index + 1)))
  alter vtl$index dc = level[$index]
end
alter vmidn dc = 0

* ==============================================================================
* Threshold at the trimmed code
* ==============================================================================

* The mid-mode wire's driver supply is lowered by up to 0.15 V, about 7 mV at
* the slicer input, and the crossing is bisected in five steps. The search has
* already seen the trimmed code decide 1 on the mid-mode input, so only a 0
* below it is needed for a bracket. The slicer input is read from each run's
* operating point, before the clock edge.
foreach side 0 1
  if $side eq 0
    alter vmidp dc = supply
    let inhigh = midh
    let found[0] = codeh gt 0
  else
    alter vmidn dc = supply
    let inhigh = midl
    let found[1] = codel gt 0
  end
  let low    = -0.15
  let high   = 0
  let inlow  = 0
  let zeros  = 0
  foreach step 1 2 3 4 5
    let delta = (low + high) / 2
    if $side eq 0
      alter vtxp dc = supply + delta
    else
      alter vtxn dc = supply + delta
    end
    tran 20p 0.6n 0 20p
    if $side eq 0
      let inmid = v(sum_p)[0] - v(sum_n)[0]
      let qend = v(xhigh.latch_set)[length(v(qh)) - 1] - v(xhigh.latch_reset)[length(v(qh)) - 1]
    else
      let inmid = v(sum_n)[0] - v(sum_p)[0]
      let qend = v(xlow.latch_set)[length(v(ql)) - 1] - v(xlow.latch_reset)[length(v(ql)) - 1]
    end
    destroy all
    if abs(qend) lt 0.2 * supply
      let undecided = undecided + 1
    end
    if qend gt 0
      let high = delta
      let inhigh = inmid
    else
      let low = delta
      let inlow = inmid
      let zeros = zeros + 1
    end
  end
  if zeros eq 0
    let found[$side] = 0
  end
  let thresh[$side] = (inlow + inhigh) / 2

  alter vtxp dc = supply
  alter vtxn dc = supply
  alter vmidp dc = 0
  alter vmidn dc = 0
end

* ==============================================================================
* Figures
* ==============================================================================

let errors[0] = 1000 * (thresh[0] - targeth)
let errors[1] = 1000 * (thresh[1] - targetl)
let worst = abs(errors[0])
if abs(errors[1]) gt worst
  let worst = abs(errors[1])
end
let zpohm = ohm[0]
let znohm = ohm[1]
let rzohm = ohm[2]
let lzeromv  = 1000 * lzero
let lplusmv  = 1000 * lplus
let lminusmv = 1000 * lminus
let targethmv = 1000 * targeth
let targetlmv = 1000 * targetl
let midhmv = 1000 * (midh - targeth)
let midlmv = 1000 * (midl - targetl)
let errorh = errors[0]
let errorl = errors[1]

echo "driver_pullup_code = $&codezp"
echo "driver_pullup_ohm = $&zpohm"
echo "driver_pulldown_code = $&codezn"
echo "driver_pulldown_ohm = $&znohm"
echo "term_code = $&coderz"
echo "term_ohm = $&rzohm"
echo "level_zero_mv = $&lzeromv"
echo "level_plus_mv = $&lplusmv"
echo "level_minus_mv = $&lminusmv"
echo "target_h_mv = $&targethmv"
echo "target_l_mv = $&targetlmv"
echo "mid_error_h_mv = $&midhmv"
echo "mid_error_l_mv = $&midlmv"
echo "trim_h_code = $&codeh"
echo "trim_l_code = $&codel"
echo "undecided_runs = $&undecided"
if found[0] eq 1
  if found[1] eq 1
    echo "threshold_error_h_mv = $&errorh"
    echo "threshold_error_l_mv = $&errorl"
    echo "threshold_error_mv = $&worst"
  else
    echo "error: L threshold not bracketed at its trimmed code"
  end
else
  echo "error: H threshold not bracketed at its trimmed code"
end
.endc

.end

Summer gain, compression, bandwidth, common mode and delay
* ==============================================================================
* summer.spice        rx_summer behind pads and terminations, slicer loads
* ==============================================================================

.include models.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supplies, bias and codes
* ------------------------------------------------------------------------------

vvdd     vdd      0  {vdd}
vvss     vss      0  0
vlow     low      0  0
vhigh    high     0  {vdd}

xbias    bias vdd vss rx_bias

* ------------------------------------------------------------------------------
* Far drivers and channel (76 ohm), pads, terminations at code 32
* ------------------------------------------------------------------------------

* The step is a 1 from a 50 ohm driver through the channel's 26 ohm, with a
* 50 ps linear edge (30 ps 20-80%).
vinp     srcp     0  dc 0 ac 0 pwl 0 0 0.5n 0 0.55n {vdd} 1.75n {vdd} 1.8n 0
vinn     srcn     0  dc 0 ac 0
rsp      srcp     padp 76
rsn      srcn     padn 76
cpadp    padp     0  150f
cpadn    padn     0  150f

xtermp   padp tapp low low low low low high vdd vss rx_term
xtermn   padn tapn low low low low low high vdd vss rx_term

* ------------------------------------------------------------------------------
* Summer and its eight slicers
* ------------------------------------------------------------------------------

xsum     tapp tapn outp outn bias vdd vss rx_summer

* estimated wire load from the summer to its slicers
cw_outp  outp     vss  20f
cw_outn  outn     vss  20f

* H slicers see the pair as it is, L slicers crossed; clocks held in reset
* and trim at code 32
vclk     clk      0  0
xh0      outp outn clk low low low low low high qh0 vdd vss rx_slicer
xh1      outp outn clk low low low low low high qh1 vdd vss rx_slicer
xh2      outp outn clk low low low low low high qh2 vdd vss rx_slicer
xh3      outp outn clk low low low low low high qh3 vdd vss rx_slicer
xl0      outn outp clk low low low low low high ql0 vdd vss rx_slicer
xl1      outn outp clk low low low low low high ql1 vdd vss rx_slicer
xl2      outn outp clk low low low low low high ql2 vdd vss rx_slicer
xl3      outn outp clk low low low low low high ql3 vdd vss rx_slicer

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
rusage all
.endc

.end

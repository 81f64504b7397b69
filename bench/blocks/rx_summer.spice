rx_summer gain, compression, bandwidth and rejection at tt
* ==============================================================================
* rx_summer.spice        Summer figures behind pads and terminations
* ==============================================================================

.include ../../spice/rx_term.spice
.include ../../spice/rx_bias.spice
.include ../../spice/rx_summer.spice

.param vpadload = 150f
.param vslicer  = 64f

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

vinp srcp 0 dc {vdd/2} ac 0
vinn srcn 0 dc {vdd/2} ac 0
rsp srcp padp 76
rsn srcn padn 76
cpadp padp 0 {vpadload}
cpadn padn 0 {vpadload}

xtermp padp inp zlo zlo zlo zlo zlo zhi vdd vss rx_term
xtermn padn inn zlo zlo zlo zlo zlo zhi vdd vss rx_term

* ------------------------------------------------------------------------------
* Summer and its load
* ------------------------------------------------------------------------------

xsum inp inn outp outn bias vdds vss rx_summer

* eight slicer inputs at 8 fF each
cslp outp 0 {vslicer}
csln outn 0 {vslicer}

.control
set num_threads=1

* zero symbol: common mode and currents
alter vinp dc=0
alter vinn dc=0
op
let vsupply = v(vdd)
let vsupplytenth = v(vdd)/10
let vsupplyhalf = v(vdd)/2
set vfull = $&vsupply
set vtenth = $&vsupplytenth
set vhalf = $&vsupplyhalf
let vcmzero = 1000*(v(outp)+v(outn))/2
let isum = 1000*(-i(vvdds))
let ibias = 1e6*(-i(vvdd))
echo "vcm_out_mv = $&vcmzero"
echo "isum_ma = $&isum"
echo "ibias_ua = $&ibias"

* plus symbol at the full level
alter vinp dc=$vfull
op
let vinfull = 1000*(v(inp)-v(inn))
let lplus = 1000*(v(outp)-v(outn))
let gfull = lplus/vinfull
let vcmplus = 1000*(v(outp)+v(outn))/2
set gainfull = $&gfull
echo "vin_full_mv = $&vinfull"
echo "lplus_mv = $&lplus"
echo "gain = $&gfull"
echo "vcm_plus_mv = $&vcmplus"

* minus symbol
alter vinp dc=0
alter vinn dc=$vfull
op
let lminus = 1000*(v(outp)-v(outn))
echo "lminus_mv = $&lminus"

* plus symbol at a tenth, negative compression is expansion
alter vinn dc=0
alter vinp dc=$vtenth
op
let gsmall = (v(outp)-v(outn))/(v(inp)-v(inn))
let comp = 100*(1-$gainfull/gsmall)
echo "compression_pct = $&comp"

* differential AC at the plus symbol's mean
alter vinp dc=$vhalf
alter vinn dc=$vhalf
alter @vinp[acmag]=0.5
alter @vinn[acmag]=0.5
alter @vinn[acphase]=180
ac dec 20 1e7 2e10
let hdm = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
let peak = 20*log10(vecmax(hdm)/hdm[0])
let hdc = hdm[0]
set gaindc = $&hdc
echo "peaking_db = $&peak"

* Peaking keeps the response above its DC value to well past 10 GHz, so
* f-3dB is held by the gain at 1.6 GHz against DC, which must exceed -3 dB.
ac lin 1 1.6e9 1.6e9
let g16 = 20*log10(mag((v(outp)-v(outn))/(v(inp)-v(inn)))/$gaindc)
echo "gain_1g6_rel_db = $&g16"
ac lin 1 800e6 800e6
let gdm = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
set gaindm = $&gdm

* common mode to differential at 800 MHz, bounded only by numerical
* precision while the halves match
alter @vinn[acphase]=0
ac lin 1 800e6 800e6
let gcm = mag((v(outp)-v(outn))/((v(inp)+v(inn))/2))
let rej = 20*log10($gaindm/gcm)
echo "rejection_db = $&rej"
.endc
.end

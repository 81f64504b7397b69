rx_clock_fe duty, delay and replica match at tt
* ==============================================================================
* rx_clock_fe.spice        Clock front end against the data summer
* ==============================================================================

.include ../../spice/rx_term.spice
.include ../../spice/rx_bias.spice
.include ../../spice/rx_summer.spice
.include ../../spice/rx_clock_fe.spice

.param vpadload = 150f
.param vslicer  = 64f
.param vckload  = 20f
.param tedge    = 100p
.param tper     = 1.25n

* ------------------------------------------------------------------------------
* Supplies, bias, codes
* ------------------------------------------------------------------------------

vvdd vdd 0 {vdd}
vvss vss 0 0
xbias bias vdd vss rx_bias

vzero zlo 0 0
vone  zhi 0 {vdd}

* duty code 8, no trim
vdc0 dc0 0 0
vdc1 dc1 0 0
vdc2 dc2 0 0
vdc3 dc3 0 {vdd}

* ------------------------------------------------------------------------------
* Clock wire: far driver and channel (76 ohm), pad, termination
* ------------------------------------------------------------------------------

vclk srcc 0 pulse(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
rsc srcc padc 76
cpadc padc 0 {vpadload}
xtermc padc tapc zlo zlo zlo zlo zlo zhi vdd vss rx_term

xclk tapc dc0 dc1 dc2 dc3 bias ck ckb vdd vss rx_clock_fe

* clock delay line inputs
cck  ck  0 {vckload}
cckb ckb 0 {vckload}

* settled average of the 0 to 0.714 V pad clock at tt
.ic v(xclk.avg)=0.357

* ------------------------------------------------------------------------------
* Data summer on the same waveform, other wire at 0
* ------------------------------------------------------------------------------

vdat srcd 0 pulse(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
rsd srcd padd 76
cpadd padd 0 {vpadload}
xtermd padd tapd zlo zlo zlo zlo zlo zhi vdd vss rx_term

rsz zlo padz 76
cpadz padz 0 {vpadload}
xtermz padz tapz zlo zlo zlo zlo zlo zhi vdd vss rx_term

xsum tapd tapz outp outn bias vdd vss rx_summer

* eight slicer inputs at 8 fF each
cslp outp 0 {vslicer}
csln outn 0 {vslicer}

.control
set num_threads=1

* code 8
tran 1p 12.5n
let vsupply = v(vdd)[0]
let vsupplyhalf = v(vdd)[0]/2
set vddval = $&vsupply
set ckmid = $&vsupplyhalf
let dpadc = v(padc)-v(xclk.avg)
let dpadd = v(padd)-v(xclk.avg)
let drep = v(xclk.rp)-v(xclk.rn)
let dsum = v(outp)-v(outn)
set tranplot = $curplot

* duty, pad mean and summer midpoint over two periods (10 to 12.5 ns)
linearize v(ck) v(padc) v(outp) v(outn) v(xclk.avg)
let win = (time ge 10n) & (time lt 12.5n)
let duty = 100*mean(v(ck)*win)/mean(win)/$vddval
let padmid = 1000*mean(v(padc)*win)/mean(win)
let summid = mean((v(outp)-v(outn))*win)/mean(win)
let avgmean = 1000*mean(v(xclk.avg)*win)/mean(win)
set summerthr = $&summid
set dutyref = $&duty
echo "ck_duty_pct = $&duty"
echo "pad_mean_mv = $&padmid"
echo "avg_mean_mv = $&avgmean"
setplot $tranplot

* delays from the pad crossing its own average
meas tran tck trig dpadc val=0 td=10n rise=1 targ v(ck) val=$ckmid td=10n rise=1 > /dev/null
meas tran trep trig dpadc val=0 td=10n rise=1 targ drep val=0 td=10n rise=1 > /dev/null
meas tran tsum trig dpadd val=0 td=10n rise=1 targ dsum val=$summerthr td=10n rise=1 > /dev/null
meas tran tskew trig v(ck) val=$ckmid td=10n rise=1 targ v(ckb) val=$ckmid td=10n fall=1 > /dev/null
let ckdelay = 1e12*tck
let repdelay = 1e12*trep
let sumdelay = 1e12*tsum
let mism = repdelay-sumdelay
let skew = 1e12*tskew
echo "ck_delay_ps = $&ckdelay"
echo "replica_delay_ps = $&repdelay"
echo "summer_delay_ps = $&sumdelay"
echo "replica_mismatch_ps = $&mism"
echo "ck_ckb_skew_ps = $&skew"

* code 0: change of the high time (period 1250 ps)
alter vdc3 dc=0
tran 1p 12.5n
linearize v(ck)
let win = (time ge 10n) & (time lt 12.5n)
let dlow = 1250*(mean(v(ck)*win)/mean(win)/$vddval - $dutyref/100)
echo "trim_code0_ps = $&dlow"

* code 15
alter vdc0 dc=$vddval
alter vdc1 dc=$vddval
alter vdc2 dc=$vddval
alter vdc3 dc=$vddval
tran 1p 12.5n
linearize v(ck)
let win = (time ge 10n) & (time lt 12.5n)
let dhigh = 1250*(mean(v(ck)*win)/mean(win)/$vddval - $dutyref/100)
echo "trim_code15_ps = $&dhigh"
.endc
.end

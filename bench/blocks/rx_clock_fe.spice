rx_clock_fe start-up, duty trim, delay and replica match
* ==============================================================================
* rx_clock_fe.spice        Clock front end against the data summer
* ==============================================================================

.include ../../spice/rx_term.spice
.include ../../spice/rx_bias.spice
.include ../../spice/rx_summer.spice
.include ../../spice/rx_clock_fe.spice
.include ../../spice/rx_clock_delay.spice

.param vpadload = 150f
.param vslicer  = 64f
.param tedge    = 100p
.param tper     = 1.25n
.param avg0     = 0.05

* ------------------------------------------------------------------------------
* Supply ramp, bias, codes
* ------------------------------------------------------------------------------

vvdd vdd 0 pwl(0 0 2n {vdd})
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
xlinep ck  linep vdd vss rx_clock_delay_inv
xlinen ckb linen vdd vss rx_clock_delay_inv

* Every other node starts at zero. The average is set by the first run so
* that it lands on the pad's own mean when the supply has ramped.
.ic v(xclk.avg)={avg0}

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

* estimated wire load to the slicers, and eight slicer inputs at 8 fF each
cw_outp outp vss 20f
cw_outn outn vss 20f
cslp outp 0 {vslicer}
csln outn 0 {vslicer}

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Start value of the clock average
* ------------------------------------------------------------------------------

* The ramp lifts the average through the replica's input gate. The kick is
* read after the ramp and the average restarted at the pad mean less it.
tran 1p 6n uic
let vsupply = vecmax(v(vdd))
set vddval = "$&vsupply"
linearize v(padc) v(xclk.avg)
let win = (time ge 3.5n) & (time lt 6n)
let padmean = mean(v(padc)*win)/mean(win)
let padhigh = vecmax(v(padc)*win)
let early = mean(v(xclk.avg)*((time ge 2.5n) & (time lt 3.5n)))/mean((time ge 2.5n) & (time lt 3.5n))
let kick = early - v(xclk.avg)[0]
let start = padmean - kick
let kickmv = 1000*kick
let startmv = 1000*start
let highmv = 1000*padhigh
let kickfrac = kick/$vddval
echo "pad_high_mv = $&highmv"
echo "avg_kick_mv = $&kickmv"
echo "avg_kick_per_vdd = $&kickfrac"
echo "avg_start_mv = $&startmv"
set startval = "$&start"
alterparam avg0 = $startval
reset

* ------------------------------------------------------------------------------
* Code 8
* ------------------------------------------------------------------------------

tran 1p 12.5n uic
let vsupply = vecmax(v(vdd))
let vsupplyhalf = vsupply/2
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

* ------------------------------------------------------------------------------
* Codes 0 and 15: change of the high time (period 1250 ps)
* ------------------------------------------------------------------------------

alter vdc3 dc=0
tran 1p 12.5n uic
linearize v(ck)
let win = (time ge 10n) & (time lt 12.5n)
let dlow = 1250*(mean(v(ck)*win)/mean(win)/$vddval - $dutyref/100)
echo "trim_code0_ps = $&dlow"
set trim0 = "$&dlow"

alter vdc0 dc=$vddval
alter vdc1 dc=$vddval
alter vdc2 dc=$vddval
alter vdc3 dc=$vddval
tran 1p 12.5n uic
linearize v(ck)
let win = (time ge 10n) & (time lt 12.5n)
let dhigh = 1250*(mean(v(ck)*win)/mean(win)/$vddval - $dutyref/100)
echo "trim_code15_ps = $&dhigh"
set trim15 = "$&dhigh"

* ------------------------------------------------------------------------------
* Codes 7 and 9: the steps beside code 8, across the largest carry
* ------------------------------------------------------------------------------

alter vdc3 dc=0
tran 1p 12.5n uic
linearize v(ck)
let win = (time ge 10n) & (time lt 12.5n)
let dbelow = 1250*(mean(v(ck)*win)/mean(win)/$vddval - $dutyref/100)
echo "trim_code7_ps = $&dbelow"
set trim7 = "$&dbelow"

alter vdc1 dc=0
alter vdc2 dc=0
alter vdc3 dc=$vddval
tran 1p 12.5n uic
linearize v(ck)
let win = (time ge 10n) & (time lt 12.5n)
let dabove = 1250*(mean(v(ck)*win)/mean(win)/$vddval - $dutyref/100)
echo "trim_code9_ps = $&dabove"

* Each run is a plot of its own, so the codes are kept as variables.
let stepmean = (($trim15) - ($trim0))/15
let stepmid = dabove
if -($trim7) > dabove
  let stepmid = -($trim7)
end
echo "trim_step_mean_ps = $&stepmean"
echo "trim_step_mid_ps = $&stepmid"
rusage totiter
.endc
.end

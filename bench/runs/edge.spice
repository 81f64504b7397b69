Transmit edge of tx_serializer and tx_driver into the channel
* ==============================================================================
* edge.spice        Serialiser and driver pulses at the pad, calibrated codes
* ==============================================================================

.include models.spice
.include cells.spice
.include load.spice
.include rate.spice

.param period={4*ui} word={8*ui} launch={4*ui+0.26n}

* ------------------------------------------------------------------------------
* Supplies and codes
* ------------------------------------------------------------------------------

* The phase generator has its own quiet supply, as in the lane, so that the
* supply step of the second run moves the serialiser and driver alone.
vsup     vdd      0  {vdd}
vgnd     vss      0  0
vclock   vdd_clk  0  {vdd}

vzp0     zp0      0  {zp0*vdd}
vzp1     zp1      0  {zp1*vdd}
vzp2     zp2      0  {zp2*vdd}
vzp3     zp3      0  {zp3*vdd}
vzp4     zp4      0  {zp4*vdd}
vzp5     zp5      0  {zp5*vdd}
vzn0     zn0      0  {zn0*vdd}
vzn1     zn1      0  {zn1*vdd}
vzn2     zn2      0  {zn2*vdd}
vzn3     zn3      0  {zn3*vdd}
vzn4     zn4      0  {zn4*vdd}
vzn5     zn5      0  {zn5*vdd}

* ------------------------------------------------------------------------------
* Phases, as the lane's bench generator gives them
* ------------------------------------------------------------------------------

* p(k) rises near k ui and every period after, the word clock half a word
* in and every word after. Each is a sine through 50 ohm into clock_source.
vp0      p0_sine  0  sin({vdd/2} {vdd/2} {1/period} 0 0 0)
vp1      p1_sine  0  sin({vdd/2} {vdd/2} {1/period} 0 0 -90)
vp2      p2_sine  0  sin({vdd/2} {vdd/2} {1/period} 0 0 -180)
vp3      p3_sine  0  sin({vdd/2} {vdd/2} {1/period} 0 0 -270)
vclk200  clk_sine 0  sin({vdd/2} {vdd/2} {1/word} 0 0 -180)
rp0      p0_sine  p0_in   50
rp1      p1_sine  p1_in   50
rp2      p2_sine  p2_in   50
rp3      p3_sine  p3_in   50
rclk200  clk_sine clk_in  50
xp0      p0_in    p0      vdd_clk vss clock_source
xp1      p1_in    p1      vdd_clk vss clock_source
xp2      p2_in    p2      vdd_clk vss clock_source
xp3      p3_in    p3      vdd_clk vss clock_source
xclk200  clk_in   clk200  vdd_clk vss clock_source

* ------------------------------------------------------------------------------
* Words
* ------------------------------------------------------------------------------

* A word changes 0.26 ns after the word clock rises, with 50 ps edges through 50 ohm.
* Words 0 and 1 hold four lone 1s, one in each serialiser window, words 2 to
* 4 a run of sixteen 1s. The retimer and serialiser start in no known state,
* so the pad is read from 4 ns on.
vd0      d0_s     0  pwl 0 0 {launch} 0 {launch+50p} {vdd} {launch+1*word} {vdd} {launch+1*word+50p} 0 {launch+3*word} 0 {launch+3*word+50p} {vdd} {launch+5*word} {vdd} {launch+5*word+50p} 0
vd1      d1_s     0  pwl 0 0 {launch+3*word} 0 {launch+3*word+50p} {vdd} {launch+5*word} {vdd} {launch+5*word+50p} 0
vd2      d2_s     0  pwl 0 0 {launch+1*word} 0 {launch+1*word+50p} {vdd} {launch+2*word} {vdd} {launch+2*word+50p} 0 {launch+3*word} 0 {launch+3*word+50p} {vdd} {launch+5*word} {vdd} {launch+5*word+50p} 0
vd3      d3_s     0  pwl 0 0 {launch+3*word} 0 {launch+3*word+50p} {vdd} {launch+5*word} {vdd} {launch+5*word+50p} 0
vd4      d4_s     0  pwl 0 0 {launch+2*word} 0 {launch+2*word+50p} {vdd} {launch+4*word} {vdd} {launch+4*word+50p} 0
vd5      d5_s     0  pwl 0 0 {launch} 0 {launch+50p} {vdd} {launch+1*word} {vdd} {launch+1*word+50p} 0 {launch+2*word} 0 {launch+2*word+50p} {vdd} {launch+4*word} {vdd} {launch+4*word+50p} 0
vd6      d6_s     0  pwl 0 0 {launch+2*word} 0 {launch+2*word+50p} {vdd} {launch+4*word} {vdd} {launch+4*word+50p} 0
vd7      d7_s     0  pwl 0 0 {launch+1*word} 0 {launch+1*word+50p} {vdd} {launch+4*word} {vdd} {launch+4*word+50p} 0
rd0      d0_s     d0  50
rd1      d1_s     d1  50
rd2      d2_s     d2  50
rd3      d3_s     d3  50
rd4      d4_s     d4  50
rd5      d5_s     d5  50
rd6      d6_s     d6  50
rd7      d7_s     d7  50

* ------------------------------------------------------------------------------
* Retimer, serialiser, driver and channel
* ------------------------------------------------------------------------------

xret     d0 d1 d2 d3 d4 d5 d6 d7 clk200 p0 p1 p2 p3 q0 q1 q2 q3 vdd vss tx_retimer
xser     q0 q1 q2 q3 p0 p1 p2 p3 din vdd vss tx_serializer
xdrv     din zp0 zp1 zp2 zp3 zp4 zp5 zn0 zn1 zn2 zn3 zn4 zn5 vss drv vdd vss tx_driver

* the driver's output current, for the source that stands for it in the
* model; the rest of the supply's current is the blocks' own switching
vmeter   drv      t0  0

* The channel is loaded as in the model's pulse decks: every far end at the
* termination and its pad, every other near end at the pull-down and its pad.
xchannel t0 t1 t2 t3 t4 t5 t6 t7 tc r0 r1 r2 r3 r4 r5 r6 r7 rc 0 channel_twisted
cpadt0   t0  0  150f
cpadt1   t1  0  150f
cpadt2   t2  0  150f
cpadt3   t3  0  150f
cpadt4   t4  0  150f
cpadt5   t5  0  150f
cpadt6   t6  0  150f
cpadt7   t7  0  150f
cpadtc   tc  0  150f
rpullt1  t1  0  {rpull}
rpullt2  t2  0  {rpull}
rpullt3  t3  0  {rpull}
rpullt4  t4  0  {rpull}
rpullt5  t5  0  {rpull}
rpullt6  t6  0  {rpull}
rpullt7  t7  0  {rpull}
rpulltc  tc  0  {rpull}
cpadr0   r0  0  150f
cpadr1   r1  0  150f
cpadr2   r2  0  150f
cpadr3   r3  0  150f
cpadr4   r4  0  150f
cpadr5   r5  0  150f
cpadr6   r6  0  150f
cpadr7   r7  0  150f
cpadrc   rc  0  150f
rtermr0  r0  0  {rterm}
rtermr1  r1  0  {rterm}
rtermr2  r2  0  {rterm}
rtermr3  r3  0  {rterm}
rtermr4  r4  0  {rterm}
rtermr5  r5  0  {rterm}
rtermr6  r6  0  {rterm}
rtermr7  r7  0  {rterm}
rtermrc  rc  0  {rterm}

* ------------------------------------------------------------------------------
* Runs at the supply and, for the lone 1s, 20 mV below it
* ------------------------------------------------------------------------------

* With a 4 ps maximum step the step collapsed to 5e-24 s at the word edge
* near 12.75 ns under either integration method, and the run aborted. At
* 2 ps both runs take about 85 CPU s at tt.
.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vsup[dc]
echo "supply $&supply"
let stop = 49.6 * ui
tran 2p $&stop 0 2p
wrdata edge0.dat v(t0) i(vmeter) i(vsup) v(p0) v(p1) v(p2) v(p3)
destroy all
let low = supply - 0.02
alter vsup dc = $&low
let stop = 26.4 * ui
tran 2p $&stop 0 2p
wrdata edge20.dat v(t0) i(vmeter) i(vsup) v(p0) v(p1) v(p2) v(p3)
rusage all
.endc

.end

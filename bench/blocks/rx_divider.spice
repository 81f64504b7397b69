rx_divider phases and start from a supply ramp
* ==============================================================================
* rx_divider.spice        Phase spacing, edges and start-up of the divider
* ==============================================================================

.include ../../spice/rx_divider.spice

* ------------------------------------------------------------------------------
* Supply ramp
* ------------------------------------------------------------------------------

vvdd vdd 0 pwl(0 0 2n {vdd})
vvss vss 0 0

* ------------------------------------------------------------------------------
* Delayed clock, 800 MHz with 50 ps edges behind 50 ohm, from 3 ns
* ------------------------------------------------------------------------------

vck  cksrc  0 pulse(0 {vdd} 3n 50p 50p 575p 1250p)
vckb ckbsrc 0 pulse({vdd} 0 3n 50p 50p 575p 1250p)

* ------------------------------------------------------------------------------
* Five dividers, one per start state
* ------------------------------------------------------------------------------

* Per phase: two slicers (8 fF), the retimer clock buffer (3 fF) and the six
* slicers of the other pairs (60 fF). clk200 carries the retimer buffer and
* 30 fF of logic, clk100 30 fF.
.subckt bench_copy cksrc ckbsrc p0 p1 p2 p3 clk200 clk100 vdd vss
rck  cksrc  ck  50
rckb ckbsrc ckb 50
xdiv ck ckb p0 p1 p2 p3 clk200 clk100 vdd vss rx_divider
cl0 p0 vss 71f
cl1 p1 vss 71f
cl2 p2 vss 71f
cl3 p3 vss 71f
cl200 clk200 vss 33f
cl100 clk100 vss 30f
.ends bench_copy

xa cksrc ckbsrc a0 a1 a2 a3 a200 a100 vdd vss bench_copy
xb cksrc ckbsrc b0 b1 b2 b3 b200 b100 vdd vss bench_copy
xc cksrc ckbsrc c0 c1 c2 c3 c200 c100 vdd vss bench_copy
xd cksrc ckbsrc d0 d1 d2 d3 d200 d100 vdd vss bench_copy
xe cksrc ckbsrc e0 e1 e2 e3 e200 e100 vdd vss bench_copy

* ------------------------------------------------------------------------------
* Start states (master, slave) of the phase, 200 MHz and 100 MHz stages
* ------------------------------------------------------------------------------

* Every node starts at zero and the supply ramps (uic). Copies a to d also get
* a small preset on their latch nodes, so that each resolves into another
* state: a 00 00 00, b 10 10 01, c 01 01 11, d 11 11 10. Copy e has none.
.param vp=0.2
.ic v(xa.xdiv.xq.mx)=0     v(xa.xdiv.xq.mxb)={vp} v(xa.xdiv.xq.sx)=0     v(xa.xdiv.xq.sxb)={vp}
.ic v(xa.xdiv.xw2.mx)=0    v(xa.xdiv.xw2.mxb)={vp} v(xa.xdiv.xw2.sx)=0    v(xa.xdiv.xw2.sxb)={vp}
.ic v(xa.xdiv.xw4.mx)=0    v(xa.xdiv.xw4.mxb)={vp} v(xa.xdiv.xw4.sx)=0    v(xa.xdiv.xw4.sxb)={vp}
.ic v(xb.xdiv.xq.mx)={vp}  v(xb.xdiv.xq.mxb)=0     v(xb.xdiv.xq.sx)=0     v(xb.xdiv.xq.sxb)={vp}
.ic v(xb.xdiv.xw2.mx)={vp} v(xb.xdiv.xw2.mxb)=0    v(xb.xdiv.xw2.sx)=0    v(xb.xdiv.xw2.sxb)={vp}
.ic v(xb.xdiv.xw4.mx)=0    v(xb.xdiv.xw4.mxb)={vp} v(xb.xdiv.xw4.sx)={vp} v(xb.xdiv.xw4.sxb)=0
.ic v(xc.xdiv.xq.mx)=0     v(xc.xdiv.xq.mxb)={vp} v(xc.xdiv.xq.sx)={vp}  v(xc.xdiv.xq.sxb)=0
.ic v(xc.xdiv.xw2.mx)=0    v(xc.xdiv.xw2.mxb)={vp} v(xc.xdiv.xw2.sx)={vp} v(xc.xdiv.xw2.sxb)=0
.ic v(xc.xdiv.xw4.mx)={vp} v(xc.xdiv.xw4.mxb)=0    v(xc.xdiv.xw4.sx)={vp} v(xc.xdiv.xw4.sxb)=0
.ic v(xd.xdiv.xq.mx)={vp}  v(xd.xdiv.xq.mxb)=0     v(xd.xdiv.xq.sx)={vp}  v(xd.xdiv.xq.sxb)=0
.ic v(xd.xdiv.xw2.mx)={vp} v(xd.xdiv.xw2.mxb)=0    v(xd.xdiv.xw2.sx)={vp} v(xd.xdiv.xw2.sxb)=0
.ic v(xd.xdiv.xw4.mx)={vp} v(xd.xdiv.xw4.mxb)=0    v(xd.xdiv.xw4.sx)=0    v(xd.xdiv.xw4.sxb)={vp}

.control
set num_threads=1
tran 5p 30n uic
let vmid = vecmax(v(vdd))/2
set vhalf = "$&vmid"

* ------------------------------------------------------------------------------
* Every copy must divide: periods and spacing after 20 ns
* ------------------------------------------------------------------------------

let dividing = 0
foreach copy a b c d e
  let r0 = 0
  let r0n = 0
  let r1 = 0
  let r2 = 0
  let r3 = 0
  let s2a = 0
  let s2b = 0
  let s1a = 0
  let s1b = 0
  meas tran r0  when v({$copy}0)=$vhalf rise=1 td=20n > /dev/null
  meas tran r0n when v({$copy}0)=$vhalf rise=1 td=$&r0 > /dev/null
  meas tran r1  when v({$copy}1)=$vhalf rise=1 td=$&r0 > /dev/null
  meas tran r2  when v({$copy}2)=$vhalf rise=1 td=$&r0 > /dev/null
  meas tran r3  when v({$copy}3)=$vhalf rise=1 td=$&r0 > /dev/null
  meas tran s2a when v({$copy}200)=$vhalf rise=1 td=15n > /dev/null
  meas tran s2b when v({$copy}200)=$vhalf rise=1 td=$&s2a > /dev/null
  meas tran s1a when v({$copy}100)=$vhalf rise=1 td=10n > /dev/null
  meas tran s1b when v({$copy}100)=$vhalf rise=1 td=$&s1a > /dev/null
  let good = 1
  if abs(r0n - r0 - 2.5e-9) > 20e-12
    let good = 0
  end
  if abs(r1 - r0 - 625e-12) > 50e-12
    let good = 0
  end
  if abs(r2 - r0 - 1250e-12) > 50e-12
    let good = 0
  end
  if abs(r3 - r0 - 1875e-12) > 50e-12
    let good = 0
  end
  if abs(s2b - s2a - 5e-9) > 20e-12
    let good = 0
  end
  if abs(s1b - s1a - 10e-9) > 20e-12
    let good = 0
  end
  let dividing = dividing + good
end

* ------------------------------------------------------------------------------
* Spacing, edges and word clock delay of copy a
* ------------------------------------------------------------------------------

meas tran t0  when v(a0)=$vhalf rise=1 td=20n > /dev/null
meas tran t1  when v(a1)=$vhalf rise=1 td=$&t0 > /dev/null
meas tran t2  when v(a2)=$vhalf rise=1 td=$&t1 > /dev/null
meas tran t3  when v(a3)=$vhalf rise=1 td=$&t2 > /dev/null
meas tran t4  when v(a0)=$vhalf rise=1 td=$&t3 > /dev/null
let early = t0 - 1e-9
meas tran tck when v(xa.ck)=$vhalf rise=1 td=$&early > /dev/null
meas tran tw  when v(a200)=$vhalf rise=1 td=$&t0 > /dev/null
let early = tw - 1e-9
meas tran tw0 when v(a0)=$vhalf rise=1 td=$&early > /dev/null
let lo = 0.2*2*vmid
let hi = 0.8*2*vmid
meas tran rise0 trig v(a0) val=$&lo rise=1 td=20n targ v(a0) val=$&hi rise=1 td=20n > /dev/null
meas tran fall0 trig v(a0) val=$&hi fall=1 td=20n targ v(a0) val=$&lo fall=1 td=20n > /dev/null
meas tran rise1 trig v(a1) val=$&lo rise=1 td=20n targ v(a1) val=$&hi rise=1 td=20n > /dev/null
meas tran fall1 trig v(a1) val=$&hi fall=1 td=20n targ v(a1) val=$&lo fall=1 td=20n > /dev/null

let p01 = (t1 - t0)*1e12
let p12 = (t2 - t1)*1e12
let p23 = (t3 - t2)*1e12
let p30 = (t4 - t3)*1e12
let ckq = (t0 - tck)*1e12
let w200 = (tw - tw0)*1e12
let er0 = rise0*1e12
let ef0 = fall0*1e12
let er1 = rise1*1e12
let ef1 = fall1*1e12
meas tran first0   when v(e0)=$vhalf rise=1 td=3n > /dev/null
meas tran first100 when v(e100)=$vhalf rise=1 td=3n > /dev/null
let startp0 = (first0 - 3e-9)*1e9
let start100 = (first100 - 3e-9)*1e9
echo "dividing_start_states = $&dividing"
echo "start_p0_ns = $&startp0"
echo "start_clk100_ns = $&start100"
echo "spacing_p0_p1_ps = $&p01"
echo "spacing_p1_p2_ps = $&p12"
echo "spacing_p2_p3_ps = $&p23"
echo "spacing_p3_p0_ps = $&p30"
echo "delay_ck_p0_ps = $&ckq"
echo "delay_p0_clk200_ps = $&w200"
echo "rise_p0_ps = $&er0"
echo "fall_p0_ps = $&ef0"
echo "rise_p1_ps = $&er1"
echo "fall_p1_ps = $&ef1"
rusage totiter
.endc
.end

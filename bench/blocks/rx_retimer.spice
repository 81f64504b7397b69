rx_retimer word check behind the divider at tt
* ==============================================================================
* rx_retimer.spice        Word order, latency and margins of the retimer
* ==============================================================================

.include ../../spice/rx_divider.spice
.include ../../spice/rx_retimer.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvdd vdd 0 {vdd}
vvss vss 0 0

* ------------------------------------------------------------------------------
* Delayed clock, 800 MHz with 50 ps edges behind 50 ohm, and the divider
* ------------------------------------------------------------------------------

vck  cksrc  0 pulse(0 {vdd} 0.5n 50p 50p 575p 1250p)
vckb ckbsrc 0 pulse({vdd} 0 0.5n 50p 50p 575p 1250p)
rck  cksrc  ck  50
rckb ckbsrc ckb 50
xdiv ck ckb p0 p1 p2 p3 clk200 clk100 vdd vss rx_divider

* two slicers of this pair (8 fF) and the six of the other pairs (60 fF)
cl0 p0 vss 68f
cl1 p1 vss 68f
cl2 p2 vss 68f
cl3 p3 vss 68f
cl200 clk200 vss 30f
cl100 clk100 vss 30f

* ------------------------------------------------------------------------------
* Line data, PRBS7 on H and the same sequence 63 UI later on L
* ------------------------------------------------------------------------------

* Every edge of ck gives one phase edge about 190 ps later, so the data changes
* half a UI after that, whatever state the divider starts in.
vdatah datah 0 pwl(
+ 0.0000n {vdd}  1.0165n {vdd}  1.0365n 0  4.7665n 0  4.7865n {vdd}  5.3915n {vdd}
+ 5.4115n 0  8.5165n 0  8.5365n {vdd}  9.7665n {vdd}  9.7865n 0  12.2665n 0
+ 12.2865n {vdd}  12.8915n {vdd}  12.9115n 0  13.5165n 0  13.5365n {vdd}  14.1415n {vdd}
+ 14.1615n 0  16.0165n 0  16.0365n {vdd}  18.5165n {vdd}  18.5365n 0  19.7665n 0
+ 19.7865n {vdd}  20.3915n {vdd}  20.4115n 0  22.2665n 0  22.2865n {vdd}  22.8915n {vdd}
+ 22.9115n 0  23.5165n 0  23.5365n {vdd}  24.7665n {vdd}  24.7865n 0  26.0165n 0
+ 26.0365n {vdd}  27.8915n {vdd}  27.9115n 0  28.5165n 0  28.5365n {vdd}  29.1415n {vdd}
+ 29.1615n 0  29.7665n 0  29.7865n {vdd}  30.3915n {vdd}  30.4115n 0  31.6415n 0
+ 31.6615n {vdd}  34.7665n {vdd}  34.7865n 0  35.3915n 0  35.4115n {vdd}  36.0165n {vdd}
+ 36.0365n 0  38.5165n 0  38.5365n {vdd}  40.3915n {vdd}  40.4115n 0  42.2665n 0
+ 42.2865n {vdd}  42.8915n {vdd}  42.9115n 0  44.1415n 0  44.1615n {vdd}  44.7665n {vdd}
+ 44.7865n 0  46.0165n 0  46.0365n {vdd}  47.2665n {vdd}  47.2865n 0  47.8915n 0
+ 47.9115n {vdd}  49.1415n {vdd}  49.1615n 0  49.7665n 0  49.7865n {vdd}  50.3915n {vdd}
+ 50.4115n 0  51.0165n 0  51.0365n {vdd}  52.2665n {vdd}  52.2865n 0  52.8915n 0
+ 52.9115n {vdd}  55.3915n {vdd}  55.4115n 0  56.0165n 0  56.0365n {vdd}  57.2665n {vdd}
+ 57.2865n 0  59.1415n 0  59.1615n {vdd}  60.3915n {vdd}  60.4115n 0  61.0165n 0
+ 61.0365n {vdd}  61.6415n {vdd}  61.6615n 0  62.8915n 0  62.9115n {vdd}  63.5165n {vdd}
+ 63.5365n 0  64.1415n 0  64.1615n {vdd}  66.0165n {vdd}  66.0365n 0  66.6415n 0
+ 66.6615n {vdd}  68.5165n {vdd}  68.5365n 0  69.7665n 0  69.7865n {vdd}
+ )

vdatal datal 0 pwl(
+ 0.0000n {vdd}  1.0165n {vdd}  1.0365n 0  2.8915n 0  2.9115n {vdd}  3.5165n {vdd}
+ 3.5365n 0  4.7665n 0  4.7865n {vdd}  5.3915n {vdd}  5.4115n 0  6.6415n 0
+ 6.6615n {vdd}  7.8915n {vdd}  7.9115n 0  8.5165n 0  8.5365n {vdd}  9.7665n {vdd}
+ 9.7865n 0  10.3915n 0  10.4115n {vdd}  11.0165n {vdd}  11.0365n 0  11.6415n 0
+ 11.6615n {vdd}  12.8915n {vdd}  12.9115n 0  13.5165n 0  13.5365n {vdd}  16.0165n {vdd}
+ 16.0365n 0  16.6415n 0  16.6615n {vdd}  17.8915n {vdd}  17.9115n 0  19.7665n 0
+ 19.7865n {vdd}  21.0165n {vdd}  21.0365n 0  21.6415n 0  21.6615n {vdd}  22.2665n {vdd}
+ 22.2865n 0  23.5165n 0  23.5365n {vdd}  24.1415n {vdd}  24.1615n 0  24.7665n 0
+ 24.7865n {vdd}  26.6415n {vdd}  26.6615n 0  27.2665n 0  27.2865n {vdd}  29.1415n {vdd}
+ 29.1615n 0  30.3915n 0  30.4115n {vdd}  31.6415n {vdd}  31.6615n 0  32.8915n 0
+ 32.9115n {vdd}  33.5165n {vdd}  33.5365n 0  34.1415n 0  34.1615n {vdd}  34.7665n {vdd}
+ 34.7865n 0  35.3915n 0  35.4115n {vdd}  36.0165n {vdd}  36.0365n 0  36.6415n 0
+ 36.6615n {vdd}  41.0165n {vdd}  41.0365n 0  44.7665n 0  44.7865n {vdd}  45.3915n {vdd}
+ 45.4115n 0  48.5165n 0  48.5365n {vdd}  49.7665n {vdd}  49.7865n 0  52.2665n 0
+ 52.2865n {vdd}  52.8915n {vdd}  52.9115n 0  53.5165n 0  53.5365n {vdd}  54.1415n {vdd}
+ 54.1615n 0  56.0165n 0  56.0365n {vdd}  58.5165n {vdd}  58.5365n 0  59.7665n 0
+ 59.7865n {vdd}  60.3915n {vdd}  60.4115n 0  62.2665n 0  62.2865n {vdd}  62.8915n {vdd}
+ 62.9115n 0  63.5165n 0  63.5365n {vdd}  64.7665n {vdd}  64.7865n 0  66.0165n 0
+ 66.0365n {vdd}  67.8915n {vdd}  67.9115n 0  68.5165n 0  68.5365n {vdd}  69.1415n {vdd}
+ 69.1615n 0  69.7665n 0  69.7865n {vdd}
+ )

* ------------------------------------------------------------------------------
* Slicer-like sources through 1 kohm
* ------------------------------------------------------------------------------

* Each output changes from 100 ps to 350 ps after its phase edge, the edges of
* the window that a slicer guarantees.
.model bench_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model bench_dff d_dff(clk_delay=100p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model bench_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=250p t_fall=250p)

adh  [datah datal p0 p1 p2 p3] [dgh dgl dp0 dp1 dp2 dp3] bench_adc
ash0 dgh dp0 NULL NULL qh0 NULL bench_dff
ash1 dgh dp1 NULL NULL qh1 NULL bench_dff
ash2 dgh dp2 NULL NULL qh2 NULL bench_dff
ash3 dgh dp3 NULL NULL qh3 NULL bench_dff
asl0 dgl dp0 NULL NULL ql0 NULL bench_dff
asl1 dgl dp1 NULL NULL ql1 NULL bench_dff
asl2 dgl dp2 NULL NULL ql2 NULL bench_dff
asl3 dgl dp3 NULL NULL ql3 NULL bench_dff
ada  [qh0 qh1 qh2 qh3 ql0 ql1 ql2 ql3] [sh0 sh1 sh2 sh3 sl0 sl1 sl2 sl3] bench_dac
rh0 sh0 h0 1k
rh1 sh1 h1 1k
rh2 sh2 h2 1k
rh3 sh3 h3 1k
rl0 sl0 l0 1k
rl1 sl1 l1 1k
rl2 sl2 l2 1k
rl3 sl3 l3 1k

* ------------------------------------------------------------------------------
* Retimer, words to 5 fF of logic input each
* ------------------------------------------------------------------------------

xdut h0 h1 h2 h3 l0 l1 l2 l3 p0 p1 p2 p3 clk200
+ dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 vdd vss rx_retimer

cdh0 dh0 vss 5f
cdh1 dh1 vss 5f
cdh2 dh2 vss 5f
cdh3 dh3 vss 5f
cdh4 dh4 vss 5f
cdh5 dh5 vss 5f
cdh6 dh6 vss 5f
cdh7 dh7 vss 5f
cdl0 dl0 vss 5f
cdl1 dl1 vss 5f
cdl2 dl2 vss 5f
cdl3 dl3 vss 5f
cdl4 dl4 vss 5f
cdl5 dl5 vss 5f
cdl6 dl6 vss 5f
cdl7 dl7 vss 5f

.control
set num_threads=1
tran 20p 40n
let vmid = v(vdd)[0]/2
set vhalf = "$&vmid"

* ------------------------------------------------------------------------------
* Word check
* ------------------------------------------------------------------------------

* A word launched at a clk200 edge must hold the UIs sampled from 6.25 ns
* before the p0 edge that made it, dh0 first. Each bit is read at mid-word and
* compared with the line data at its sampling instant, and must read the same
* from 1 ns to 4.8 ns after its clk200 edge.
let mismatches = 0
let compared = 0
let unstable = 0
let tco = 0
let tword = 9e-9
while tword < 33e-9
  let tw = 0
  let t0 = 0
  meas tran tw when v(clk200)=$vhalf rise=1 td=$&tword
  let early = tw - 1e-9
  meas tran t0 when v(p0)=$vhalf rise=1 td=$&early
  if (tw - t0 > 0) & (tw - t0 < 1e-9)
    let bit = 0
    let tr = tw + 2.5e-9
    let tp = tw - 0.2e-9
    let tb = tw + 1e-9
    let ta = tw + 2.5e-9
    let tc = tw + 4.8e-9
    while bit < 8
      let ts = t0 - 6.25e-9 + bit*0.625e-9
      meas tran sh find v(datah) at=$&ts
      meas tran sl find v(datal) at=$&ts
      meas tran oh find v(dh$&bit) at=$&tr
      meas tran ol find v(dl$&bit) at=$&tr
      if (sh > vmid) ne (oh > vmid)
        let mismatches = mismatches + 1
      end
      if (sl > vmid) ne (ol > vmid)
        let mismatches = mismatches + 1
      end
      let compared = compared + 2
      foreach word dh dl
        meas tran va find v({$word}$&bit) at=$&tb
        meas tran vb find v({$word}$&bit) at=$&ta
        meas tran vc find v({$word}$&bit) at=$&tc
        if ((va > vmid) ne (vb > vmid)) | ((vb > vmid) ne (vc > vmid))
          let unstable = unstable + 1
        end
        meas tran vp find v({$word}$&bit) at=$&tp
        if (vp > vmid) ne (va > vmid)
          meas tran tx when v({$word}$&bit)=$vhalf cross=1 td=$&tw
          let tco = max(tco, tx - tw)
        end
      end
      let bit = bit + 1
    end
  else
    let mismatches = mismatches + 16
  end
  let tword = tw + 1e-9
end
let latency0 = (tw - t0 + 6.25e-9 + tco)*1e12
let latency7 = latency0 - 7*625
let tcops = tco*1e12

* ------------------------------------------------------------------------------
* Margins at one late word
* ------------------------------------------------------------------------------

* Capture margins are taken from the local capture clock to the decision
* window (350 ps after its phase edge to 100 ps after the next one). Word
* margins are the spacing from the last capture clock before the local clk200
* edge and to the first one after it. The flops' own clock-to-output, setup
* and hold are not subtracted.
meas tran q0 when v(p0)=$vhalf rise=1 td=30n
meas tran q1 when v(p1)=$vhalf rise=1 td=$&q0
meas tran q2 when v(p2)=$vhalf rise=1 td=$&q0
meas tran q3 when v(p3)=$vhalf rise=1 td=$&q0
meas tran k0 when v(xdut.c2)=$vhalf rise=1 td=$&q0
meas tran k1 when v(xdut.c3)=$vhalf rise=1 td=$&q1
meas tran k2 when v(xdut.c1)=$vhalf rise=1 td=$&q2
meas tran k3 when v(xdut.c1)=$vhalf rise=1 td=$&q3
let setup = min(min(k0 - q0, k1 - q1), min(k2 - q2, k3 - q3)) - 350e-12
let hold = 2600e-12 - max(max(k0 - q0, k1 - q1), max(k2 - q2, k3 - q3))
meas tran wc when v(xdut.cw)=$vhalf rise=1 td=30n
let early = wc - 1.5e-9
meas tran wl when v(xdut.c3)=$vhalf rise=1 td=$&early
meas tran wn when v(xdut.c1)=$vhalf rise=1 td=$&wc
let wsetup = (wc - wl)*1e12
let whold = (wn - wc)*1e12
let csetup = setup*1e12
let chold = hold*1e12

echo "bit_mismatches = $&mismatches"
echo "bits_compared = $&compared"
echo "word_changes_mid_period = $&unstable"
echo "latency_dh0_ps = $&latency0"
echo "latency_dh7_ps = $&latency7"
echo "clk200_to_word_ps = $&tcops"
echo "capture_setup_margin_ps = $&csetup"
echo "capture_hold_margin_ps = $&chold"
echo "word_setup_margin_ps = $&wsetup"
echo "word_hold_margin_ps = $&whold"
rusage totiter
.endc
.end

rx_retimer word check and timing window behind the divider
* ==============================================================================
* rx_retimer.spice        Word order, latency and timing window of the retimer
* ==============================================================================

.include ../../spice/rx_divider.spice
.include ../../spice/rx_retimer.spice

* clock-to-q of the slicer-like sources, set by the runs below
.param tdata = 400p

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

* Each source takes the line data at its phase edge and changes tdata later,
* with a 100 ps ramp, like a slicer's SR latch output.
.model bench_adc adc_bridge(in_low={vdd/2-0.05} in_high={vdd/2+0.05} rise_delay=1p fall_delay=1p)
.model bench_dff d_dff(clk_delay={tdata} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model bench_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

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

* slicer output wire
cwh0 h0 vss 10f
cwh1 h1 vss 10f
cwh2 h2 vss 10f
cwh3 h3 vss 10f
cwl0 l0 vss 10f
cwl1 l1 vss 10f
cwl2 l2 vss 10f
cwl3 l3 vss 10f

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

* ------------------------------------------------------------------------------
* Runs: nominal, then bisection of the slowest and fastest passing source
* ------------------------------------------------------------------------------

* A run passes when every bit of every word matches the line data and no word
* bit changes between 1 ns and 4.8 ns after its clk200 edge. Run 0 is at the
* nominal tdata over 40 ns, runs 1 to 5 bisect the slow limit and runs 6 to
* 10 the fast one, over 30 ns each. The margins are stated against the fastest and slowest slicer
* clock-to-q (tqfast, tqslow) over the corners and from 5 mV overdrive to full
* swing. Vectors that outlive a run live in the const plot.
let runs     = 11
let tqfast   = 150e-12
let tqslow   = 800e-12
let run      = 0
let slowok   = 0.4e-9
let slowbad  = 2.5e-9
let fastbad  = 0
let fastok   = 0.4e-9
let delay    = 0
let nominal  = vector(7)
let delayok  = vector(2)
let passing  = 0
let tdrive   = 0.4e-9
let mismatches = 0
let compared = 0
let unstable = 0
let tco      = 0
let vmid     = 0
let tword    = 0
let tw       = 0
let t0       = 0
let tch      = 0
let tph      = 0
let tmeas    = 0
while run < runs
  if run > 0
    if run < 6
      let tdrive = (slowok + slowbad)/2
    else
      let tdrive = (fastok + fastbad)/2
    end
  end
  alterparam tdata = $&tdrive
  reset
  if run = 0
    tran 20p 40n
  else
    tran 20p 30n
  end
  let vmid = v(vdd)[0]/2
  set vhalf = "$&vmid"

  * word check
  let mismatches = 0
  let compared = 0
  let unstable = 0
  let tco = 0
  let tword = 9e-9
  while tword < time[length(time) - 1] - 7e-9
    meas tran tw when v(clk200)=$vhalf rise=1 td=$&tword > /dev/null
    let early = tw - 1e-9
    meas tran t0 when v(p0)=$vhalf rise=1 td=$&early > /dev/null
    if (tw - t0 > 0) & (tw - t0 < 1e-9)
      let bit = 0
      let tr = tw + 2.5e-9
      let tp = tw - 0.2e-9
      let tb = tw + 1e-9
      let ta = tw + 2.5e-9
      let tc = tw + 4.8e-9
      while bit < 8
        let ts = t0 - 6.25e-9 + bit*0.625e-9
        meas tran sh find v(datah) at=$&ts > /dev/null
        meas tran sl find v(datal) at=$&ts > /dev/null
        meas tran oh find v(dh$&bit) at=$&tr > /dev/null
        meas tran ol find v(dl$&bit) at=$&tr > /dev/null
        if (sh > vmid) ne (oh > vmid)
          let mismatches = mismatches + 1
        end
        if (sl > vmid) ne (ol > vmid)
          let mismatches = mismatches + 1
        end
        let compared = compared + 2
        foreach word dh dl
          meas tran va find v({$word}$&bit) at=$&tb > /dev/null
          meas tran vb find v({$word}$&bit) at=$&ta > /dev/null
          meas tran vc find v({$word}$&bit) at=$&tc > /dev/null
          if ((va > vmid) ne (vb > vmid)) | ((vb > vmid) ne (vc > vmid))
            let unstable = unstable + 1
          end
          meas tran vp find v({$word}$&bit) at=$&tp > /dev/null
          if (vp > vmid) ne (va > vmid)
            meas tran tx when v({$word}$&bit)=$vhalf cross=1 td=$&tw > /dev/null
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

  * source clock-to-q as seen at the retimer input, phase 1 to h1
  meas tran tch when v(h1)=$vhalf cross=1 td=20n > /dev/null
  let early = tch - 2.5e-9
  meas tran tph when v(p1)=$vhalf rise=1 td=$&early > /dev/null
  let tmeas = tch - tph

  let passing = (mismatches = 0) & (unstable = 0) & (compared >= 48)
  if run = 0
    let nominal[0] = mismatches
    let nominal[1] = compared
    let nominal[2] = unstable
    let nominal[3] = (tw - t0 + 6.25e-9 + tco)*1e12
    let nominal[4] = tco*1e12
    let nominal[5] = tmeas*1e12
    let nominal[6] = tmeas - tdrive
  end
  if run > 0
    if run < 6
      if passing
        let slowok = tdrive
      else
        let slowbad = tdrive
      end
    else
      if passing
        let fastok = tdrive
      else
        let fastbad = tdrive
      end
    end
  end
  destroy all
  let run = run + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* The window is the range of source clock-to-q, as seen at the retimer input,
* over which every word is right. A fast limit at the smallest delay tried is
* printed as that delay, so its margin is a lower bound.
let latency0 = nominal[3]
let latency7 = latency0 - 7*625
let tcops = nominal[4]
let tnom = nominal[5]
let window_slow = (slowok + nominal[6])*1e12
let window_fast = (fastok + nominal[6])*1e12
let setup = window_slow - tqslow*1e12
let hold = tqfast*1e12 - window_fast
let nmis = nominal[0]
let ncomp = nominal[1]
let nunst = nominal[2]
echo "bit_mismatches = $&nmis"
echo "bits_compared = $&ncomp"
echo "word_changes_mid_period = $&nunst"
echo "latency_dh0_ps = $&latency0"
echo "latency_dh7_ps = $&latency7"
echo "clk200_to_word_ps = $&tcops"
echo "source_clk_to_q_ps = $&tnom"
* The bisection starts from a passing nominal run. The divider's start
* state sets how many words fall in the run, so at least 80 bits count.
if (nmis = 0) & (nunst = 0) & (ncomp >= 80)
  echo "window_slow_ps = $&window_slow"
  echo "window_fast_ps = $&window_fast"
  echo "capture_setup_margin_ps = $&setup"
  echo "capture_hold_margin_ps = $&hold"
else
  echo "error: nominal run failed, no timing window"
end
rusage totiter
.endc
.end

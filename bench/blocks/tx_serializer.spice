tx_serializer block bench fed by tx_retimer and driving tx_driver
* ==============================================================================
* tx_serializer.spice        Retimer margins, serialiser edges and bit check
* ==============================================================================

.include ../../spice/tx_retimer.spice
.include ../../spice/tx_serializer.spice
.include ../../spice/tx_driver.spice

.param t0=2.5n ui=625p

* ------------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------------

vsup     vdd    0  {vdd}
vgnd     vss    0  0

* p(k) rises at t0 + k*ui. A 50 ps ramp gives 30 ps 20-80%. p2 and p3 start
* high so that the phases are in their steady state from t=0.
vp0      p0_s   0  pulse(0     {vdd} {t0-25p}        50p 50p 1.2n 2.5n)
vp1      p1_s   0  pulse(0     {vdd} {t0+ui-25p}     50p 50p 1.2n 2.5n)
vp2      p2_s   0  pulse({vdd} 0     {t0-25p}        50p 50p 1.2n 2.5n)
vp3      p3_s   0  pulse({vdd} 0     {t0+ui-25p}     50p 50p 1.2n 2.5n)
vclk200  clk_s  0  pulse(0     {vdd} {t0-25p}        50p 50p 2.45n 5n)
rp0      p0_s   p0     50
rp1      p1_s   p1     50
rp2      p2_s   p2     50
rp3      p3_s   p3     50
rclk200  clk_s  clk200 50

* ------------------------------------------------------------------------------
* Word source
* ------------------------------------------------------------------------------

* PRBS7 from all ones, six words, d0 first. Each word changes 0.4 ns after
* clk200 rises, the latest the logic allows.
vd0      d0_s   0  pwl 0 {vdd} 7.875n {vdd} 7.925n 0     22.875n 0     22.925n {vdd} 27.875n {vdd} 27.925n 0
vd1      d1_s   0  pwl 0 {vdd} 7.875n {vdd} 7.925n 0     17.875n 0     17.925n {vdd}
vd2      d2_s   0  pwl 0 {vdd} 7.875n {vdd} 7.925n 0     22.875n 0     22.925n {vdd} 27.875n {vdd} 27.925n 0
vd3      d3_s   0  pwl 0 {vdd} 7.875n {vdd} 7.925n 0     12.875n 0     12.925n {vdd} 22.875n {vdd} 22.925n 0     27.875n 0     27.925n {vdd}
vd4      d4_s   0  pwl 0 {vdd} 7.875n {vdd} 7.925n 0     12.875n 0     12.925n {vdd} 17.875n {vdd} 17.925n 0     27.875n 0     27.925n {vdd}
vd5      d5_s   0  pwl 0 {vdd} 12.875n {vdd} 12.925n 0     22.875n 0     22.925n {vdd} 27.875n {vdd} 27.925n 0
vd6      d6_s   0  pwl 0 {vdd} 7.875n {vdd} 7.925n 0
vd7      d7_s   0  pwl 0 0     17.875n 0     17.925n {vdd} 22.875n {vdd} 22.925n 0     27.875n 0     27.925n {vdd}
rd0      d0_s   d0     50
rd1      d1_s   d1     50
rd2      d2_s   d2     50
rd3      d3_s   d3     50
rd4      d4_s   d4     50
rd5      d5_s   d5     50
rd6      d6_s   d6     50
rd7      d7_s   d7     50

* ------------------------------------------------------------------------------
* Retimer, serialiser, driver at code 32 and load
* ------------------------------------------------------------------------------

xret     d0 d1 d2 d3 d4 d5 d6 d7 clk200 p0 p1 p2 p3 q0 q1 q2 q3 vdd vss tx_retimer
xser     q0 q1 q2 q3 p0 p1 p2 p3 out vdd vss tx_serializer
xdrv     out 0 0 0 0 0 vdd 0 0 0 0 0 vdd 0 pad vdd vss tx_driver

cpad     pad    0  150f
rchan    pad    far 26
cfar     far    0  150f
rterm    far    0  50

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 10p 36n
let supply = @vsup[dc]
let half = supply / 2
let low_20 = 0.2 * supply
let high_80 = 0.8 * supply
let low_limit = supply / 3
let high_limit = 2 * supply / 3

* bits of words 0..5, in wire order
compose bits values 1 1 1 1 1 1 1 0  0 0 0 0 0 1 0 0  0 0 0 1 1 0 0 0  0 1 0 1 0 0 0 1  1 1 1 0 0 1 0 0  0 1 0 1 1 0 0 1

* retimer margins
* Window k of serialiser cycle c opens at rise c of p(k) and closes at the next
* rise of p(k+1). Cycle 2 carries the first half of word 0. A margin that finds
* no transition of q stays at -1. A transition of q inside the window is a
* negative margin against the nearer window edge.
foreach k 0 1 2 3
  if $k = 3
    set kn = 0
  else
    let kk = $k + 1
    set kn = "$&kk"
  end
  let setup_min = 1
  let hold_min = 1
  let c = 2
  while c <= 13
    let start = -1
    meas tran start when v(p$k)=$&half rise=$&c > /dev/null
    let stop = -1
    meas tran stop when v(p$kn)=$&half rise=1 td=$&start > /dev/null
    let look = start - 2.4n
    let before = -1
    meas tran before when v(q$k)=$&half cross=1 td=$&look > /dev/null
    if before > 0
      if before < start
        let margin = start - before
        if margin < setup_min
          let setup_min = margin
        end
      end
    end
    let after = -1
    meas tran after when v(q$k)=$&half cross=1 td=$&start > /dev/null
    if after > start
      if after < stop
        if after - start < stop - after
          let margin = start - after
          if margin < setup_min
            let setup_min = margin
          end
        else
          let margin = after - stop
          if margin < hold_min
            let hold_min = margin
          end
        end
      else
        if after < stop + 2.4n
          let margin = after - stop
          if margin < hold_min
            let hold_min = margin
          end
        end
      end
    end
    let c = c + 1
  end
  if setup_min = 1
    let setup_min = -1p
  end
  if hold_min = 1
    let hold_min = -1p
  end
  let retimer_setup_ps_q$k = setup_min * 1e12
  let retimer_hold_ps_q$k = hold_min * 1e12
  print retimer_setup_ps_q$k
  print retimer_hold_ps_q$k
end

* bit check, glitch and phase-to-out delay
* Bit i of word j goes out in the window that opens at t0 + 5 ns*j + 2.5 ns +
* ui*i, and is sampled at the middle of the output bit, 150 ps later than the
* middle of the window. Between two equal bits the output must hold its rail
* across the window boundary.
let bit_errors = 0
let glitch_max = 0
let rise_count = 0
let fall_count = 0
let delay_rise_max = 0
let delay_rise_min = 1
let delay_fall_max = 0
let delay_fall_min = 1
let n = 0
while n < 48
  let start = 2.5n + 2.5n + 625p * n
  let stop = start + 400p
  let sample = start + 0.5 * 625p + 150p
  let bit = bits[n]
  let level = -1
  meas tran level find v(out) at=$&sample > /dev/null
  if bit = 1
    if level < high_limit
      let bit_errors = bit_errors + 1
    end
  else
    if level > low_limit
      let bit_errors = bit_errors + 1
    end
    if level < -0.5
      let bit_errors = bit_errors + 1
    end
  end
  if n > 0
    if bit = bits[n-1]
      let extreme = -1
      if bit = 1
        meas tran extreme min v(out) from=$&start to=$&stop > /dev/null
        let dip = supply - extreme
      else
        meas tran extreme max v(out) from=$&start to=$&stop > /dev/null
        let dip = extreme
      end
      if extreme < -0.5
        let dip = supply
      end
      if dip > glitch_max
        let glitch_max = dip
      end
    else
      let edge = -1
      meas tran edge when v(out)=$&half cross=1 td=$&start > /dev/null
      let delay = edge - start
      if edge < start
        let bit_errors = bit_errors + 1
      end
      if edge > stop
        let bit_errors = bit_errors + 1
      end
      if bit = 1
        let rise_count = rise_count + 1
        let delay_rise_max = max(delay_rise_max, delay)
        let delay_rise_min = min(delay_rise_min, delay)
      else
        let fall_count = fall_count + 1
        let delay_fall_max = max(delay_fall_max, delay)
        let delay_fall_min = min(delay_fall_min, delay)
      end
    end
  end
  let n = n + 1
end

* serialiser output edges, worst of the run
let rise_max = -1
let fall_max = -1
let m = 1
while m < 40
  let edge = -1
  meas tran edge trig v(out) val=$&low_20 rise=$&m targ v(out) val=$&high_80 rise=$&m > /dev/null
  let rise_max = max(rise_max, edge)
  let edge = -1
  meas tran edge trig v(out) val=$&high_80 fall=$&m targ v(out) val=$&low_20 fall=$&m > /dev/null
  let fall_max = max(fall_max, edge)
  let m = m + 1
end

let serializer_bit_errors = bit_errors
let serializer_bits_checked = n
let serializer_glitch_mv = glitch_max * 1e3
let serializer_rise_20_80_ps = rise_max * 1e12
let serializer_fall_20_80_ps = fall_max * 1e12
let serializer_delay_rise_ps = delay_rise_max * 1e12
let serializer_delay_fall_ps = delay_fall_max * 1e12
let serializer_delay_spread_ps = (max(delay_rise_max, delay_fall_max) - min(delay_rise_min, delay_fall_min)) * 1e12
if rise_count * fall_count = 0
  let serializer_delay_spread_ps = -1
end
print serializer_bit_errors
print serializer_bits_checked
print serializer_glitch_mv
print serializer_rise_20_80_ps
print serializer_fall_20_80_ps
print serializer_delay_rise_ps
print serializer_delay_fall_ps
print serializer_delay_spread_ps
.endc

.end

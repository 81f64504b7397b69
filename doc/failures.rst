.. ==============================================================================
.. failures.rst        Design failures met, with cause and fix
.. ==============================================================================

=====================
Menip design failures
=====================

1 Lane and benches
==================

Each entry gives what failed, its cause and the fix.

Behavioural retimer swapped the word halves
   The first behavioural lane decoded with 27% symbol errors at every lag.
   The half-select flop and the q0/q1 flops were clocked by the same p2 edge,
   so the multiplexer used the select's old value and sent d4..d7 ahead of
   d0..d3. The select now samples clk200 on p1, one UI earlier.

Repeated time points in the lane waveform
   ngspice writes a time point twice at breakpoints of the digital stand-ins,
   and the waveform reader refused the file as not increasing in time. The
   reader now keeps the last value of a repeated point and still refuses time
   that runs backwards.

Lane net names clashed
   The delay code of rx_clock_delay and the L word of rx_retimer were both
   named dl0 to dl6 in the lane, so the L decisions would have driven the
   delay code. The code nets are now cd0 to cd6.

A lane deck took 0.5 s a time point
   The first lane with the transmit blocks in transistors ran at about 30 s
   of CPU a nanosecond. ngspice spent 3 minutes expanding the kit's MOSFET
   subcircuits, whose binned models are copied for every instance, and each
   Newton iteration cost about 5 us a device. The driver was rebuilt with 116
   MOSFETs a copy instead of 230, because nine copies sit in the lane.

2 Transmit blocks
=================

Kit resistor ignored the slice multiplier
   The m of a slice instance scaled its MOSFETs but not the res_high_po
   inside, so the code-32 pull-up read about 1300 ohm. The slice now takes a
   weight parameter that is applied as m on every device line.

Serialiser delay depended on data
   Three-high clocked inverters left inner nodes floating on the idle side,
   and their shared charge gave 37 ps of data-dependent delay. Window
   enables from a NAND and a NOR, two-high branches with the enable next to
   the summing node, and a reset of the inner nodes while closed bring the
   spread to 0.8 ps.

Pull-up leg too weak
   A 4.2 um PMOS leg gave 77 ohm, because it leaves deep triode at about
   0.4 V of drop. The leg was widened to 8 um.

Forwarded clock duty error
   The serialiser rose in 157 ps and fell in 139 ps, an 18 ps duty error on
   the forwarded clock. A wider NMOS stack and output PMOS brought the
   difference to 0.5 ps.

Driver rise and fall delays differ
   In the rebuilt driver the rise/fall delay difference moved from -7 to
   +9.5 ps as the series PMOS of the upb NOR went from 24 to 28 um. It was
   set to 25 um (0.9 ps), and must be checked at each corner.

Disabled pull-up rail floated
   A pull-up code rail with only an NMOS footer floats when its bit is off,
   and in mid mode leakage would slowly turn disabled PMOS legs on. Each
   rail has a minimum keeper.

3 Receive front end
===================

Bias could not start
   The standard pfet_01v8 at l=0.5 has a threshold near 1.0 V, so the bias
   line sat below the loop node and rx_bias could not start. The mirror and
   the tails use lvt devices, and a weak start-up device (w=0.42 l=10)
   replaces a strong one that held the line low. At l=20 the start-up device
   failed the kit model's parameter check at ss.

Summer expanded instead of compressing
   The lvt tails' output conductance and the input device going into triode
   gave -13% compression. A wider input pair with its body on vdd and a
   lower output common mode (0.34 V) bring it to -2.8%, close to the 3%
   limit.

Summer peaking
   Larger tails raised the capacitance at the degenerated source node and
   gave about 10 dB of peaking near 2 GHz. The tails were kept at ten units,
   which leaves 3.8 dB.

Limiter gain too low
   The limiter's lvt input pair sat in triode with its gates near 0.3 V and
   gave a gain of 1.5. A standard-threshold pair at l=0.15 gives about 5.

Clock duty error and trim range
   The limiter chain had about -4% duty error. A weak cross-coupled pair and
   a 1.75:1 first inverter bring it to 49.6%. Trim units of 6.9 uA saturated
   at +-600 ps, so they were cut to 1.6 uA for -45/+40 ps.

4 Slicer
========

Trim step went the wrong way at mid code
   A one-sided trim DAC changed the common-mode load with the code, so the
   31 to 32 step reversed. Each bit now swaps a long and a short gate
   capacitor between the two integrating nodes, so the load is constant.

Trim LSB too coarse, then the slicer too slow
   Minimum switched MOS capacitors gave a 3.5 to 5.5 mV LSB. Width-difference
   pairs fixed the LSB but slowed clock-to-q to 600 ps. Length differences at
   W = 0.42 um, tuned per model bin, give a 1.7 mV LSB.

Slow SR latch
   A NOR SR latch with stacked PMOS driving 10 fF added 170 ps. A NAND latch
   with small buffers replaced it. Clock-to-q is still 432 ps at 5 mV
   overdrive against the 300 ps aimed for.

5 Receive clocking and retimer
==============================

Delay line step grew with code
   The step went from 10 ps to 19 ps across the code, because the per-node
   delay grows faster than its load at light load, and the end nodes and bit
   0 were mis-weighted. Uncoded end stages, one always-on unit per node and
   bit 0 as two half units bring the largest step to 14.9 ps at tt. An MSB
   built from a wider switch gave a 50 ps step, because a wider device has a
   lower narrow-width threshold, so whole units are parallel copies.

Delay line swallowed its first pulse
   At the operating point the switched capacitors sit at VDD, so the first
   clock pulse shrank away inside the chain and the bench read one period too
   long. The bench follows one steady edge through the line.

Clock outputs skewed
   Feeding the splitter from the last loaded node gave 14 ps of cko/ckob
   skew. An unloaded squaring inverter before the splitter gives 1.1 ps.

Divider phase spacing alternated
   The clk200 stage loaded only p0 and p2, so the spacing alternated between
   623.5 and 626.5 ps. Dummy gates on p1 and p3 balance it to 0.4 ps.

6 Channel
=========

Twist search stalled
   A sequence in which every two wires are neighbours exactly twice left the
   inductive coupling spread at 49%, and an anneal from it never moved away.
   Annealing from random starts on the full capacitive and inductive cost
   brings it to 32%.

7 Sign-off runs
===============

KLU could not find the lane's operating point at ff
   At ff, -40 C, dynamic and true gmin stepping and source stepping all
   failed under ngspice's KLU solver, and the transient operating point ran
   for over 25 minutes without ending. The default solver converges there,
   and a larger gmin (1e-10, 1e-9) did not help KLU. ngspice's operating
   point by transient runs 10 us in 100 ns steps by default (optran 1 1 1
   100n 10u), which at the lane's size would take hours. A 2 ns optran
   (optran 1 1 1 100p 2n 0) ended in about 7 minutes but left the bias line
   at vdd, with the tail sources off and the summer outputs below ground, so
   it is no operating point. A .nodeset of the bias line and the clock
   front end's average, or a start from the default solver's operating
   point, are the next things to try.

The default solver made the lane too slow
   With the default solver a 12 ns lane took 556 s against 414 s with KLU,
   and the clean-clone CI run of the three corners hit the bench's 90 minute
   limit before any corner finished. The lane is back on KLU, so the ff run
   gives no figures until its operating point is found another way.

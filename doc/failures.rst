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

Retimer bench found no window at ff
   The rx_retimer block bench at ff compared 96 bits in its nominal run,
   with no mismatch, because the divider's start state let one more word
   into the run, and the bench took anything but exactly 80 bits for a
   failed run. It now needs at least 80.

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

Delay line bench gave no figures at slow_rc_low
   The run at that crossed corner used the older line, which lost the clock
   at code 127 at ss and 105 C, and the sweep bench did not print the mean
   step that the crossed row reads. The bench prints step_mean_ps, and the
   sixteen-stage line gives a 1762 ps range and a 13.9 ps mean step there.
   The line holds no kit resistor or capacitor, so slow_rc_low equals ss.

Duty trim short at the cold corners
   Units of 2.3 uA steered into the limiter gave -29/+26 ps at slow_cold,
   because the limiter's edges are steepest at -40 C. Units of 4.4 uA
   reached about +-50 ps cold, but at ff, 1.71 V and 105 C the limiter does
   not reach the rails, and code 0 took 609 ps off the high time and lost
   the clock. The trim now steers 1.7 uA units into the replica outputs:
   -52/+46 ps at worst cold and -178/+153 ps at fast_hot. Its mean step
   spans 6.5 to 22 ps over the corners, over 20 ps at fast_hot only.

Duty step over 20 ps at fast_hot
   After the summer's rebuild the mean duty step was 27.6 ps at fast_hot
   (-225.9/+188.2 ps at codes 0 and 15) and 6.4 to 15.3 ps at the other
   crossed corners (hand runs of ``bench/crossed.toml``, schematic). At
   code 0 the units move the replica's crossing by 18 ps at fast_hot, but
   the limiter's gain there is 1.8 (+-162 mV out, +-283 mV at
   fast_rc_high) and the mirror amplifier's output swings only 0.40 to
   1.04 V, so the inverters behind it turn that into 147 ps on the rising
   edge of ck and 79 ps on the falling one (scratch runs with the inner
   nodes written out). A smaller unit alone cannot meet both ends: code
   15 is seven codes above code 8 and must add 40 ps at fast_rc_high,
   while fifteen codes may span 300 ps at fast_hot, so the step may spread
   by at most 3.5 times over the corners, and it spread by 4.3 times.
   Three changes to the chain were tried, each judged by code 0 at
   fast_hot and fast_rc_high in scratch runs:

   - limiter loads of 1.6 kohm (l=2.5 um), to keep the pair further from
     triode: the swing fell to +-147 mV and ck lost its edge at code 0;
   - six units in each mirror amplifier's tail instead of four: -198.6
     and -49.8 ps, a spread of 3.99 against 4.34;
   - a limiter pair of 40 um instead of 20 um, whose gates replace the
     replica's dummy load: -156.5 and -43.2 ps, a spread of 3.62.

   With the wider pair, the spread of the mean step fell to 3.55, 3.42
   and 3.41 with six, eight and ten amplifier units (``bench/crossed.toml``
   at fast_hot and fast_rc_high), and a larger unit raises it a little,
   because the step at fast_hot grows faster than the unit. The 40 um
   pair, ten units in each amplifier's tail (0.5 mA) and a trim unit of
   W = 1.41 um instead of 1.1 um met every crossed corner: the mean step
   was 19.72 ps at fast_hot (-159.1/+136.7 ps), code 15 added 40.10 ps at
   fast_rc_high (-46.0 ps at code 0), and the step was 7.11 and 14.27 ps
   at slow_cold and slow_rc_low and 8.70, 10.54 and 7.46 ps at tt, ss and
   ff, with under 2% of margin at both ends. The lane at tt compared 136
   symbols with no error on it, but the budget bench at ff (hand run)
   failed opening_1e12 with a clock term of 4320 ps. The stronger front
   end passes the pad's first edge, 0.5 ns into the clock block run, and
   in the run with the supply 20 mV low the line swallowed that first ck
   pulse, so the path read one period long and the sensitivity
   -63.3 ps/mV. A scratch copy of the block run showed the same with the
   line as built, and none with the old front end. The change was taken
   back (commit d43d9f0), and the row stays pending at 27.6 ps.
   The same front end on the merged design, whose path run leaves a
   start-up runt out of its pairing (section 17), stopped the budget bench
   at ff again with the line's first pulse lost (hand run of the circuits
   and budget bench of commit fe6e1e7 with 3baae3e applied).

Replica fell behind the rebuilt summer
   The clock front end's replica still copied the summer before its
   crossed-corner rebuild, and led it by 38.5 ps at fast_rc_high and
   43.9 ps at slow_cold. It copies the rebuilt summer and leads by 2.9 to
   9.7 ps at every corner run.

Serialiser bench blind to a late retimer output
   The hold measure started at the window's close, so a transition 147 ps
   before the close read as 2350 ps of margin. A transition inside the
   window now gives a negative margin against the nearer edge, which a
   scratch run with the retimer clocks 300 ps early confirmed (-147 ps).

Two symbols lost at ss were the slicer's, not the capture's
   The lane at ss with the summer block run on the drawn front end,
   trained to delay code 51 and duty code 11, read two + symbols as 0
   (section 8). A hand run of the same change at ss found the same codes
   and the same 2 errors in 136 symbols, with every slicer output saved.
   Both errors were wrong decisions of the phase-0 H slicer itself. The
   summer output was 207 mV at the phase-0 edge against the 103 mV
   threshold but fell through the threshold 210 to 225 ps after the edge,
   and the slicer took the later level. The symbols sit at places 2 and 6
   of their words, which the retimer fills from phase 0. Over the eight
   slicers, threshold crossings 220 to 225 ps after the phase edge went
   either way, and none from 230 ps on set a decision. The 4:8 capture
   held at least 1818 ps of setup and 479 ps of hold on every phase in
   that run, so it was not the cause.

   The slicer decides on its input about 180 to 220 ps after its phase
   line crosses (clock inverter and integration of the StrongARM at ss),
   but the stand-in's sampling instant was the phase-0 crossing itself,
   from the clock block run's pad-to-p0 delay. Training therefore centred
   the phase edge and left the slicer sampling that much later. Earlier
   lanes sat at a sampling offset near 0 UI and survived. At delay code 51
   the offset was +0.087 UI, and the slicer sampled past the sub-eye's
   edge. A block run (``bench/runs/slicer_aperture.spice``) now finds the
   latest input crossing after the phase edge that still decides, with
   the divider's phase buffers and the lane's phase load, and the
   stand-in's sampling instant adds it (149, 182 and 119 ps at tt, ss and
   ff). Training at ss then set the delay code to 38 and the duty code to
   12, and the lane compared 136 symbols with no error. Its phase edge sat
   0.223 UI ahead of the sub-eyes' centre, and every threshold crossing
   fell at least 125 ps before a phase edge or 395 ps after it. The lane
   bench prints each phase's setup and hold at the retimer's first capture
   edges (row lane_capture_margin). The delay code moves those edges with
   the slicers' own clocks. The duty code moves phases 1 and 3 against the
   word clock, and over its whole range it could take at most 130 ps from
   phase 1's hold at ss (block runs' duty table), which leaves more than
   the 292 ps that phase 2 holds at ff.

6 Channel
=========

Twist search stalled
   A sequence in which every two wires are neighbours exactly twice left the
   inductive coupling spread at 49%, and an anneal from it never moved away.
   Annealing from random starts on the full capacitive and inductive cost
   brings it to 32%.

The channel's twist sequence changed with the host
   A clean-clone CI run regenerated a different twist sequence from the
   same seeds on a host whose numpy dispatches AVX2 at most, and the make
   target refused the committed netlist as stale. The annealing accepts a step on the
   difference of two float costs, and the vector unit's order of addition
   moved those costs enough to change accepted steps. The search now runs
   on integer copies of the couplings, whose sums are exact in any order,
   and the sequence was regenerated: the twisted pair crosstalk is -71.0 dB
   against -75.6 dB before. The same sequence came out with numpy limited
   to SSE.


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

Lane start-up from a supply ramp (replaces the operating point)
   Every lane now starts from a 5 ns supply ramp with every node at zero, so
   no operating point is solved at any corner. The first such run at ff left
   the receiver dead: rx_bias's kick of about 1 uA into the bias line's
   0.9 pF needed the order of a microsecond, because the tail gates drag the
   line up with the supply and the loop pulls it down with only half its
   current. A kick gated by the line itself, a charge path on the follower's
   gate, a four-unit diode and no line capacitor settle the line within
   0.5 to 0.8 ns of the supply reaching 90% (block bench, tt, ss and ff).

Clock average lifted by the supply ramp
   The ramp lifts the clock front end's average by 0.24 to 0.30 V through
   the replica's input gate, and the average relaxes with its 32 ns time
   constant, so the received clock's high time drifted by about 90 ps
   across the compared window (tt 528 to 618 ps). A copy of the front end on
   the lane's ramp (bench/lane_kick.spice) measures the lift at the corner,
   and the lane starts the average at the pad mean less that lift.

Lane cost, first attempt of the second lane
   The landed lane took 2360 s of CPU at tt. A reduced transistor stand-in
   for the six aggressor drivers (26 MOSFETs at m = code, within 0.2 mA rms
   of the driver's current and 1 mV of its rail droop), the retimer on
   clocked-inverter latches (223 MOSFETs from 532), the delay line at 184
   MOSFETs from 388, trtol 15 with abstol 1e-10 and vntol 1e-4, and a 40 ps
   maximum step brought the deck to 2140 MOSFETs and the tt lane to 1900 s
   (61 s of set-up, 15,349 timepoints, 87,776 Newton iterations), still over
   three times the 10 minute aim. Raising the maximum step from 10 to 40 ps
   did not cut the timepoints, about half of which fall within 50 ps of a
   corner of a bench PWL source. trtol 30 halved the iterations but moved
   pad edges by up to 12 ps and was not kept. Next: smooth bench clocks
   (sine through bench inverters gave 15 to 31% fewer timepoints), fewer
   slicer and transmit retimer devices.

Lane cost, second attempt
   Short runs (0 to 30 or 50 ns at tt, one change at a time, scratch runs
   outside the sign-off) showed where the time goes. Stopping the aggressor
   data cut a third of the Newton iterations but no timepoints, and so did
   removing the slicers, the receive retimer or the delay line: about 80
   timepoints a ns stay whatever block is quiet, set by the edges of the
   blocks that remain. Options that leave the circuit alone were then
   weighed against a reference run (gear, trtol 3, 10 ps maximum step,
   default tolerances), which a second reference at trtol 1 and 5 ps
   matched within 7 ps on the received clock and 2 ps on the pads:

   - bypass, which skips devices whose terminals have not moved, cut CPU
     by 44% and iterations by a third, and moved edges by 1 to 2 ps;
   - trapezoidal integration cut CPU by a quarter but moved pad edges by
     up to 20 ps against gear's 7 ps, so gear stays;
   - trtol 7 in place of 15 halved the clock error (from about 20 to
     10 ps) for 50% more CPU, and trtol 40 doubled it;
   - the maximum step, the iteration limit and a channel of eight cells
     in place of sixteen changed nothing.

   The lane now runs with bypass, takes its transmit phases from a sine
   through two bench inverters on a quiet supply of their own (no source
   corners), saves only the waveforms it reads, and has a start-up window
   of 20 ns in place of 30 ns, which still compares 136 symbols. Scratch
   runs of the full lane, four to seven at a time on the machine, took
   922 CPU s at tt and 1101 CPU s at ff, against 1628 and 2296 s in the
   clean-clone CI run before. This is still over the 10 minute aim. The
   same runs place the received clock 16 to 22 ps late and the pad edges
   6.5 ps late against the reference, which the datasheet states as the
   lane's accuracy. In the clean-clone CI run that followed, the lane took
   802, 668 and 950 CPU s at tt, ss and ff, so the aim is missed at every
   corner.
   The clocked blocks' own edges now set the cost. A shorter fixed delay in
   rx_clock_delay (replacing the line by a wire in a scratch run took a
   fifth off a 10 ns chunk) and fewer devices in the clocked blocks remain.

Lane cost, third attempt
   Damped trapezoidal integration (xmu below 0.5) was weighed on the
   current deck at tt and ff, 0 to 25 ns on the trained codes of the CI
   run, against a reference of the same deck at each corner (gear, trtol 3,
   10 ps maximum step). At tt, xmu 0.45 cut the CPU of a 10 ns chunk by 31%
   (44 s against 64 s) and xmu 0.4 by 37%, with 35 to 40% fewer
   timepoints. At ff neither cut anything (73 and 76 s against 74 s): the
   timepoints fell by 37%, but the Newton iterations a timepoint rose from
   4.8 to 8.3 as the steps lengthened. The clock error against the
   reference was -18 ps at tt and +2 ps at ff for xmu 0.45, -16 ps at both
   for xmu 0.4 (with one clock edge more than the reference at ff), against
   +16 to +22 ps for gear; xmu 0.3 put the clock 63 ps early. Damped
   trapezoidal integration was not kept, because it leaves the worst
   corner's cost as it is and makes the sign of the error depend on the
   corner.

   After three attempts the lane stays over the 10 minute aim at every
   corner: 764, 619 and 889 CPU s at tt, ss and ff in the last clean-clone
   CI run.
   The cost is the product of about 100 timepoints a ns, set by the blocks'
   own edges (removing any one block's activity left it unchanged), 4 to 5
   Newton iterations a timepoint, and about 16 ms an iteration for 2176 kit
   MOSFETs, each with its body resistor network (13,200 equations), over
   105 ns. The tolerances are held by the accuracy against the reference.
   The remaining lever is a redesign of the clocked blocks with fewer edges
   and devices, such as a shorter fixed delay in rx_clock_delay, which the
   clock path's jitter also asks for. The lane cost stands in the pending
   list with its best figures.

New clock delay moved the sampling point
   With the new delay line and front end, the hand-set code dl = 64 moved
   the sampling point by about 0.45 UI and the tt lane gave 5 errors in 152
   symbols; at ss the tt codes gave no lag that fits. The lane now runs on
   the codes that training finds at its corner.

Light low bits broke the new line's monotonicity
   In a trial of the shorter delay line each bit sat on its own lightly
   loaded nodes. A node's delay grows faster than its load, so the low bits
   weighed less than their binary share and one carry stepped by 52 ps.
   Every one of the sixteen stages now carries bits 6, 5 and 4 plus one unit
   of a lower bit. Heavier nodes side by side lost the clock at ss (codes 96
   and up), so no node carries more than eight units. The first loaded
   stage, driven by a fast edge, shifted the duty by 30 ps over the code and
   carries 1.5 times the load.

Block-run clock path failed at ss
   With the supply 20 mV low the divider took two line periods to start,
   and the reader timed p0 from the line's first edge ("a hop's delay has
   not settled"). p0 is timed from the line's second edge and p1 from its
   third. The delay table came from separate runs at codes 0, 64 and 127
   that guessed whole periods to subtract, which was fragile at ss where
   code 0 alone is 1222 ps. One sweep of ten codes, with edges matched from
   a widened marker pulse and the code read from the bit waveforms, replaces
   them.

8 Calibration and model
=======================

Comparator trip point and hysteresis
   zq_comparator tripped 10 mV high because its input sat behind 100 ohm
   with little capacitance while the reference sat on 6.4 pF, so the
   kickback was unequal. Equal 6.4 pF on both gates left 0.75 mV. A NAND
   latch loading the core unequally gave +-5.6 mV of hysteresis; buffers in
   front of a NOR latch removed it. An 8 um2 input pair gave 2.85 mV sigma,
   a 16 um2 pair 2.0 mV (8 seeds, each corner).

Replica pull-down weak
   A quarter-width 0.42 um nfet in zq_replica was 5% weak at tt and 9% at
   ss from the narrow-width shift. The replica uses the driver's own unit
   legs at a quarter of the count.

Calibrated pull-down below 45 ohm
   Balancing the pull-down across vdd/2 set the driver's pull-down to 43 ohm
   at tt and 39.4 ohm at ss, because the nfet leg is 10 to 19% stronger near
   0 V than at vdd/2. Matched 300 ohm poly on both zqmid branches put the
   balance near 0.36 V, and the calibrated pull-down at 49.8, 51.5 and
   48.9 ohm (block runs, tt, ss, ff).

Termination code above its range at ss
   rx_term at the 1 level sits about 6% above the driver's pull-down at the
   same code, so rzn = zn left the termination at 56.3 ohm at ss (model,
   block-run parameters). Not mended yet: an offset of about two codes, or a
   termination unit resized to match at the 1 level.

Clock path supply jitter over budget
   Every termination's current returns through the receive die's 400 pH, and
   the decap's series resistance gives 33 to 38 mV of rail collapse over the
   coded pattern. At the old line's 1.8 to 2.6 ps/mV this is 127 to 171 ps
   peak to peak in the model, 0.20 to 0.27 UI against 0.06 UI planned. The
   new line halves the sensitivity (0.8 to 1.6 ps/mV). Not mended further
   yet: a filtered supply for the clock path, or a decap with less series
   resistance at Q of 1 or less.

The filtered line supply does not show in the model
   The model's term is the rail's pattern bound times the static supply
   sensitivity that the clock block run reads with the whole receive
   supply 20 mV low, 57 to 118 ps in the clean-clone CI run. As a first
   attempt the delay line ran from its own node behind 19.5 ohm of poly
   and 250 pF of thin-oxide nfet (tau 4.9 ns), at 8 mV less supply. A
   copy of the clock block run (schematic, the front end as before) gave
   a path sensitivity of -1.207, -1.765 and -0.786 ps/mV at tt, ss and
   ff, against -1.202, -1.750 and -0.777 ps/mV without the filter, so
   the model's term did not move. A 20 mV step on the supply at tt moved
   p0 by 5.1 and 23.2 ps 0.3 and 2.8 ns later without the filter, and by
   3.2 and 12.0 ps with it, reaching 21.9 ps after 12.8 ns, which puts
   about 85% of the path's sensitivity in the line. The model's own rail
   response to a UI of termination current gives a pattern bound 0.12 of
   itself behind one more pole at tau 4.9 ns, and 0.24 at tau 2 ns
   (scratch runs of its rail functions, not a model run).

   The lane at tt with that filter (hand run, on the wider-pair front end
   of section 5) read 9 of 136 symbols wrong, all among the first 27. The
   filtered node was still 54 mV low 20 ns into the run, where the
   comparison starts, and the line's delay was 185 ps longer there than
   at the end. The same lane without the filter compared 136 symbols with
   no error. The second attempt was 100 pF (tau 2 ns), which is
   2.6 mV low at 20 ns. On the same front end its block run read
   -1.197 ps/mV at tt against -1.168 ps/mV without it, the model's term
   was 80.2 against 78.3 ps, and the lane compared 128 symbols with no
   error while its cko jitter fell from 15.4 / 64.8 to 13.2 / 52.1 ps rms
   / peak to peak (hand runs of the lane at tt, schematic). On the front
   end as built the block run reads -1.229 ps/mV at tt and the model's
   term is 82.4 ps, and the lane compared 128 symbols with no error, with
   cko jitter of 16.8 / 74.5 ps (hand run). No lane without the filter was
   run on that front end here, and an earlier hand run gave 16.0 /
   70.0 ps ("Menip datasheet", section 7.4), so the filter shows no gain
   in cko there. By the step run's split the path would see about a third
   of the model's term. The clock block run would need the
   delay's response to a supply step, rather than to a steady offset, for
   the model to take the filter. The front end and divider still sit on
   the receive rail, and lower-resistance decoupling was not tried,
   because the damping resistor holds the loop's Q under 1.

   The line's block bench started its clock 1 ns after the supply ramp,
   and with the filter the first edges came through a line on a rising
   supply, so the sweep lost its edge count. With the clock started 16 ns
   after the ramp, The range and mean step are then 1692.8 and 13.33 ps at
   slow_cold, 1562.3 and 12.30 ps at fast_hot, 1404.2 and 11.06 ps at
   fast_rc_high and 1844.6 and 14.52 ps at slow_rc_low (hand runs of
   ``bench/crossed.toml``), against 1605.9 and 12.65, 1498.2 and 11.80,
   1336.5 and 10.52 and 1762.4 and 13.88 ps before ("Menip datasheet",
   section 10), and the line is monotonic at each. The line was not rerun
   at tt, ss and ff with the filter.

   The filter was not kept (commit ec47e00). It moved neither the model's
   term nor cko's jitter on the front end as built, and its settling at
   start-up was not run in the lane at ss or ff. The line and its bench
   are as before.

Model eye wider than the lane's
   The pulse decks drove the channel from a 50 ps linear ramp behind the
   pull-up, and the model's peak-distortion sub-eye at tt was 0.949 UI
   against the lane's 0.856 UI on 136 symbols, so it bounded nothing. The
   lane's receive pads showed rising edges 35 to 52 ps after the falling
   ones and 14 to 31 ps of spread within each kind, where the ramp has
   neither. The pulse source is now the corner's transistor pulse, a block
   run of tx_retimer, tx_serializer and tx_driver into the channel ("Menip
   datasheet", section 5.1), and the model takes up the terms below. Each
   was found by comparing the model with the lane's waveforms at tt.

Transmit edges spread beyond the mean pulse
   The edge run puts the rising edges of the four serialiser windows and
   of a long run 508 to 518 ps after their phase at tt, and the falling
   ones 466 to 468 ps. The mean pulse holds the 47 ps between the two
   kinds but not the spread within each, which the model now takes from
   every sub-eye's width (5.0 ps at tt).

Transmit supply moves the edges
   The serialiser and driver sit on the transmit die's 400 pH rails, whose
   collapse the model bounded at 61 mV peak to peak from the terminated
   wires' current alone, while the lane's rail spanned 82 to 89 mV in each
   part of its data window. The edge run's supply current beyond the pull-up's pad current
   (the blocks' own switching) now adds to the transmit rails, which gives
   a 77 mV bound, and the edge delay's supply sensitivity from a second run
   20 mV lower (0.41 ps/mV at tt) turns it into 31.6 ps of closure. The
   bound is still under the lane's span. The aggressor stand-ins' own
   switching and the ramp's ringing were not separated here.

Receive pad edges slower than the model's
   The model's receive pads rose in 33 ps and fell in 38 ps, the lane's in
   43 to 46 and 50 to 55 ps. The pulse decks ended each wire in 150 fF and
   a resistor, while the termination and summer add their own input
   capacitance. It is now fitted to the pad's step in the summer block run
   (294 fF at tt, schematic) and added at every far-end pad.

Summer's step slower than its pole
   The summer's pole from its AC run is at 11.4 GHz at tt, but its output
   in the step run rises in 59.5 ps from a 33 ps pad edge, as a 4.6 GHz
   pole would give. The model's pole is now the slower of the two.

Model level low on the transistor pulse
   With the transistor pulse the model's 1 level read 0.683 V instead of
   0.737 V, because it was the mean over phase of the cursor sum, and a
   pulse whose fall leads its rise dips between the UIs of a run of 1s. The
   level is now the median over phase.

Edge delays wrapped at ss
   At ss the pad edges come 597 to 617 ps after the phase that opens their
   window, and in the run 20 mV lower two rising edges fell past the next
   phase. The supply sensitivity then read -7.2 ps/mV and the model's
   sub-eyes shut. The delays are now taken within half a UI of their
   circular mean, which gives 0.65 ps/mV at ss.

Edge run stalled at a word edge
   The edge block run aborted at the word edge near 12.75 ns with a time
   step of 5e-24 s whenever its maximum step was 4 ps, under trapezoidal and
   gear integration alike. It runs at a 2 ps step, about 100 CPU s at tt.

The model's width over the lane's at ff
   In the clean-clone CI run of commit b86cfeb, with the drawn front end
   rebuilt for rejection at the symbol levels, the model's peak-distortion
   width at ff was 0.839 UI against the lane's 0.836 UI (model_width
   +0.003 UI), while tt and ss held (-0.018 and -0.074 UI). This was the
   first attempt, the transistor pulse with its four terms. The summer
   block run takes the schematic terminations and summer, whose input
   capacitance (312 fF at ff) and step pole (6.5 GHz) are lighter than the
   drawn block's that the lane simulates.

   As a second attempt the summer block run instantiated the drawn front
   end's extraction. In the clean-clone CI run of commit 47d1431 the
   excess was then -0.048, -0.124 and -0.008 UI at tt, ss and ff, but the
   stand-in's window moved with the model, training at ss set the delay
   code to 51 and the duty code to 11 (48 and 12 before), and the lane at
   ss read two + symbols as 0, both on phase 2, although the summer output
   held at least 199 mV at every phase edge against a 103 mV threshold.
   The decisions were therefore lost after the slicer, in the 4:8 capture,
   which that delay and duty leave too little margin at ss. The change was
   taken back, so the row stands pending at +0.003 UI at ff, and the
   capture margin is open.

   The third attempt brings the summer block run on the drawn front end
   back, together with the slicer's sampling instant in the stand-in
   (section 5, "Two symbols lost at ss were the slicer's, not the
   capture's"). The two lost symbols were phase-0 decisions, not phase 2,
   and the slicer took them wrongly. With both changes, hand runs of the
   lane bench at ss, ff and tt, in that order (extracted front end, other
   blocks schematic), compared 136 symbols with no error at each corner
   and gave the figures below. The row is met at every corner in these
   runs.

   ============================  ========  ========  ========
   Figure                        tt        ss        ff
   ============================  ========  ========  ========
   delay dl, duty dc             30, 9     38, 12    65, 7
   model width (UI)              0.800     0.727     0.826
   lane width (UI)               0.851     0.846     0.835
   model_width (UI)              -0.051    -0.119    -0.009
   capture margin (ps)           373       462       292
   ============================  ========  ========  ========

   The model now takes the drawn front end's step pole (2.55, 1.77 and
   3.83 GHz at tt, ss and ff) and input capacitance (436, 458 and 415 fF)
   from the summer block run on its extraction. It still models the
   summer as one pole, so the drawn summer's peaking in the same run
   (1.17, 1.29 and 0.98 dB) is not reproduced.

9 Slicer and summer, second pass
================================

Slicer threshold at the wrong common mode
   The slicer bench used 0.45 V common mode while the summer's output sits
   at 0.31 to 0.35 V, where the built-in threshold reads 99 mV instead of
   79 mV. The bench takes its common mode from the summer's operating point.

Trim range and step at the corners
   The trim DAC's gain is 1.21 times higher at ff than at ss, and the 5 nm
   length grid moves the upper bits in steps of about 0.7 mV, so the range
   above code 32 is 49.3 mV at ss (50 asked) and the steps into bits 3 and 4
   are 2.25 mV at ff (2 asked). At ss and -40 C the range falls to +-31 mV
   and the trim ends at code 63. Not mended, see the next note.

Trim range out of reach at the crossed corners
   The trim step is the capacitive imbalance times I/gm of the input pair,
   and the built-in threshold scales the same way, so both follow the
   pair's overdrive. Over the crossed corners the step runs from 0.975 mV
   (slow_cold) to 2.22 mV (fast_hot) and the code-32 threshold from 65 to
   137 mV, a spread of 2.27 times. Six bits that reach +-50 mV need at least
   1.61 mV a step, and the step may not pass 2 mV, which leaves room for a
   spread of 1.24 times. No split of the range changes this, because every
   segment scales alike. The crossed-corner target stays listed.

Trim pair on a resistor ladder doubled the offset
   A balanced input pair with a copy of itself as trim pair, its gates on a
   supply-referenced R-2R ladder, held the trim range (+-52 to +-60 mV) and
   step (1.6 to 1.9 mV) at every crossed corner. The trim pair takes half
   of the tail from the input pair, so latch and trim-pair mismatch double
   at the input: the code-32 threshold spread by 28 mV sigma at ss (8
   seeds) against 11.5 mV, and still 21.9 mV with the latch devices
   doubled. It also leaves the slicer that the specification describes (an
   input-pair imbalance with a capacitive trim DAC). The slicer went back
   to that design.

A seventh trim bit reaches the crossed corners at block level
   With six bits the trim range at slow_cold is -29.3/+29.8 mV, and
   slicer_trim there ends at code 63 with a 22.4 mV error against 15 mV
   (hand runs of ``bench/crossed.toml``, schematic). A seventh bit gives
   127 steps, so a step of 0.79 mV reaches +-50 mV and the step may spread
   by 2.5 times under 2 mV, against the 2.27 times that the crossed
   corners need. Bit 6 is a long and a short device like the other bits,
   and the first six bits were left as they are. Its carry from code 63
   to 64 does not scale like the lower bits over corners, so three forms
   were tried (hand runs of the block bench at slow_cold and fast_hot):

   - a long device at l=1.49 um: -56.0/+53.4 mV at slow_cold, but at
     fast_hot the carry fell about 2.3 mV short and the step at code 64
     read -0.20 mV;
   - l=1.535 um: 1.76 mV at fast_hot, but 2.29 mV at slow_cold, where the
     carry was about 3.7 mV;
   - two copies of bit 5: the carry fell about 5.7 mV short at fast_hot
     (-1.95 mV), and at slow_cold the clock-to-q run found no edge inside
     its window.

   A long device at l=1.515 um splits the carry's spread. The step at
   code 64 is then at most 1.86 mV and the range at least -56.7/+53.4 mV
   at every crossed corner and at tt, ss and ff, and slicer_trim's worst
   error is 2.60, 5.14 and 4.78 mV at tt, ss and ff (8 seeds) and
   4.02 mV at slow_cold, against 2.75, 4.98 and 5.52 mV and 22.4 mV with
   six bits. Clock-to-q at 5 mV overdrive rises from 860 to 890 ps at
   slow_cold and from 500 to 516 ps at fast_hot. The slicer and its two
   benches take the seventh bit in commit 393ef08 alone, which the
   design does not include yet: the trim registers, training, the block
   runs' tables, the lane and the drawn slicer and front end still take
   six bits, so the row stays pending until they are changed together.

Summer still expands
   The high side's tail loses headroom at the full level (its source sits
   0.28 V below vdd at ss against a 0.29 V Vdsat), so the gain at 0.83 V is
   2.4 to 3.4% above the small-signal gain, and 5 to 14.5% at the crossed
   corners. Stacked tails (-3.7%) and a source-tied body (-14.7%) were tried
   and rejected. The same expansion puts the mid-mode input 4 to 8 mV below
   the true midpoint at the slicer.

Summer expansion at the crossed corners
   Two effects of the input common mode, which rises by half the level,
   set the expansion. At fast_hot the device whose gate sits at a 0 is in
   triode with its drain at the 0.33 V output (Vds 0.25 V against a Vdsat
   of 0.30 V), which holds the small-signal gain down to 0.227 until the
   other side leaves triode. At slow_cold the high side's tail loses
   headroom at 0.83 V. Sizing alone traded one corner for the other (l=0.5
   gave 5.9% and 11.9%, w=240 gave 19.1% and 3.7% at fast_hot and
   slow_cold), because the pair's Vsg moves by 0.3 V between them. The
   drains now sit near 0.29 V on 436 ohm loads, the output is lifted by
   43 mV through 400 ohm and 12.2 kohm to vdd so its common mode stays near
   0.33 V, the pair moved to l=0.45 and the degeneration to 2.25 kohm. The
   gain change at 0.83 V is within 2.1% at every crossed and signed-off
   corner, and the small-signal gain is 0.289 at tt.

Removing the retimer's flip-flop broke the trim bench
   slicer_trim loads its slicers with the retimer's flip-flop by name. The
   retimer keeps a real flop under that name.

10 Logic and training
=====================

Impedance check failed on a working comparator
   The step required the final code and its neighbour to vote opposite, but
   one of them always sits next to the decision and can be inside the
   comparator noise (4 of 20 seeded runs failed all three attempts; at ss the
   flip points sit 0.5 and 0.6 mV from their references). The check codes
   are two below and three above the result, which stay clear even with two
   codes on the decision (0 retries in 200 runs a corner). More votes were
   rejected: a code exactly on the decision never settles.

Automatic schedule aligned before timing
   At the reset delay code a phase can sample the closed part of the UI,
   where no rotation wins, so the schedule failed at alignment. Timing now
   runs first; its scan realigns at every code, and alignment follows.

Timing windows cut to their overlap
   A scan code counted clean only when the realignment vote passed, so both
   windows shrank to their intersection and the duty offset always read
   zero. Errors are counted at the last winning rotation and each phase pair
   is judged on its own. A second fault paired windows one UI apart; only
   overlapping windows are paired now.

PRBS counter counted the payload, and an H trim failure was hidden
   The counter kept counting after its step (106,622 errors in a loopback),
   and the L search cleared the H bits of TRIM_FAIL. The counter counts only
   during its step or when monitoring is set, and each half writes its own
   bits.

Logic too slow at ss
   The first mapping was 15 ns short at ss: a saturating add after a 96-bit
   popcount, ripple popcounts, an 8 x 9 multiplier and APB inputs wired into
   the sequencer. Tree popcounts, pipelined miss counts, a split PRBS
   counter, a shift-and-add duty step and registered APB writes fixed it
   (pre-layout estimate, no flow run).

The duty step ran at its rail on the corner tables
   On the model's ss and ff tables, duty_beyond passed with dc at its rail.
   Both phase pairs were counted at the last winning rotation, so between
   the two pairs' gaps p1/p3 sampled the next UI and counted as erroring
   until p0/p2 crossed too. The p1/p3 window's lower edge was taken at the
   p0/p2 gap (code 25 for about 19 at ss), and the duty code needed came
   out at 0 for -4. The receive side now counts each pair at the winning
   rotation and one UI either side, and the scan takes the fewest errors of
   the three. After the duty move both pairs are counted two codes inside
   each end of the p0/p2 window, and errors there fail the step.

The schedule from reset doubled the duty correction
   The schedule used DUTY_RATIO's reset value of 3.0, the hand table's
   figure, where the corner tables give 1.22 to 1.51, so at ss the duty
   code needed fell below 0 and at ff p1/p3 ended 37 ps off centre. The
   library now writes the corner's ratio before it starts the schedule
   (menip_start_schedule), and the reset value is the tt ratio, 1.375, for
   auto_train alone.

A late far die was trimmed against the wrong pattern
   With both dies on the schedule and die A released 1 us late, both
   reported ready with die B's worst threshold 63.5, 50.3 and 70.5 mV from
   target at tt, ss and ff, because the first search bits were voted while
   the far die still sent the zero pattern or the other half's pattern.
   Each search now first votes codes 0 and 63 until every slicer flips
   between them, and fails if some flip and others do not twice in a row.
   After the search the codes two below and three above each result must
   vote 1 and 0. The exact neighbour was not used: with 2 mV of noise and
   32 decisions a vote it fails about 30% of working slicers.

The timing scan took a late far pattern for a window edge
   Codes scanned before the alignment pattern arrived counted as errors and
   formed a false lower edge, and training passed 246, 157 and 73 ps off
   centre at tt, ss and ff (timing_pattern_late on the logic without the
   fix). When the first winning rotation comes above code 0, the scan now
   starts again from code 0, and windows count only after a win.

An impedance retry took a stale result
   After a time-out the search in menip_zq kept running and ignored the
   retry's start, so the retry took the old search's result and failed. A
   time-out or an abort now stops the search, and every start begins a new
   one.

The fast timing sweep had no window at ff
   timing_sweep scales the clock delay table by 0.8 for its fast setting.
   On the ff tables that gives 1075 ps of range (1.72 UI), and with the
   sample at 78 ps the only gap fell at codes 67 to 70, so no window had
   both edges in range and the timing step failed with cause 5. The scan
   needed a whole window of each pair, which from a start inside the eye
   takes about 1 UI plus a window of line, up to about 1.95 UI. When no
   windows overlap by code 127, the step now centres half a UI (HALF_UI,
   written by the library from the corner's tables) from the p0/p2 gap,
   and checks both pairs two codes inside the clean runs on each side of
   that gap. The case passes on the hand-set, tt, ss and ff tables.

   HALF_UI first had a register of its own. Its extra write moved die A's
   schedule start by 30 ns, and at ff schedule_both_dies and
   schedule_sample_outside_window then failed in the trim step (cause 9)
   on the H slicer of pair 3, phase 3. The ff trim table rises only
   0.08 mV from code 31 to 32, so the code two below that slicer's result
   lay within the vote noise. Without the change die A fails the same way
   when it is released 175 or 180 ns late. HALF_UI now shares
   TIMING_CONFIG's write with DUTY_RATIO, and the trim check has not been
   changed.

Counters built as ripple chains in the flow
   With the platform's full-adder map the flow's synthesis built the error
   counters as chains of fa_1, about 0.9 ns a bit at the slow corner, and
   one path missed by 2.4 ns. The map is switched off (ADDER_MAP_FILE
   empty), so ABC maps the adders; the logic grew from 16,056 to 20,444
   cells at that point.

The detailed router could not clear its shorts
   At 40% utilisation and the platform's placement density of 0.60 the
   detailed router was left with about 9,500 violations, mostly met1
   shorts, after three passes of about ten minutes each. The cells are
   placed at 35% and a density of 0.45, and routing then ends clean after
   eight passes and two antenna repairs.

The flow bench took 34 minutes, most of it in the detailed router
   In the clean-clone CI run of commit 8c6313a the flow bench took 2059 s
   of wall time and 8333 CPU s on six threads beside the lanes. The
   detailed router took 1218 s and global placement 323 s. The router's
   first run took 723 s, of which pin access took 68 s and each of the
   four passes over the whole core about 150 s, with 18,007, 11,039,
   10,293 and 1,399 violations left. Four short passes cleared the rest.
   The antenna check then found 62 nets, and each of the three repairs
   that followed (77, 5 and 1 diodes) ran pin access again and rerouted,
   495 s in all. Global placement ended its routability loop at its limit
   of 26 inflations, short of its target congestion.

   The shorts come from no single cell or place. Every cell pin had an
   access point. Of the 4,837 shorts left after the second pass of a hand
   run, 100 touched VDD or VSS, and they were spread over the whole core,
   from 1 to 223 in each 100 um square. The tie cells already keep a free
   site on each side. Global routing had loaded met1 and met2 to 49% and
   53% and met3 to 9%, and met1 also carries the rails and the pins'
   access. A hierarchical synthesis of the RTL (scratch run, tt library,
   ABC's default script) put 114,154 of its 189,325 um2 in the receive
   domain, and 48,388 um2 of that in the alignment correlator, which
   scores 16 rotations over 64 decisions in every word.

First attempt, met1 derated in global routing
   With met1's capacity derated by 0.5 instead of the platform's 0.2, on
   the placement of that CI run (hand run, two threads), global routing
   moved met1's demand from 64,694 to 51,280 and met3's from 8,239 to
   21,062. The router's first pass ended with 12,807 violations
   (6,351 met1 shorts against 10,787) and the second with 6,281, in 352
   and 335 s on two threads. The run was stopped after the second pass.

Second attempt, a shorter routability loop and antenna repair with margin
   The routability loop of global placement was set to stop at a
   congestion of 1.10, which it reached at its fourth inflation (84 s on
   two threads, final congestion 1.075 against 1.052), and a second
   antenna repair with a 20% margin after global routing added 54 diodes
   in 54 s. In the full run (``signoff sim signoff/menip.toml flow``, two
   threads, with met1 derated) the router's first run took 2052 s and
   59.6 CPU minutes, against 53.9 in the CI run, with 12,829, 6,698,
   5,983, 843, 111, 32, 19, 18 and 18 violations left after its passes.
   The tenth pass cleared them in 399 s. The antenna check still found 46
   nets, so the margin did not spare the repairs and was dropped. The run
   was stopped at the first repair.

Third attempt, a smaller correlator
   A rotation's distance is the word's ones plus the pattern's ones, less
   twice the ones that they share, so the word's ones are now counted once
   for all rotations, and each rotation counts only the 29 decisions where
   its pattern is 1. The hits are the same: an Icarus comparison with the
   previous module over 16,667 words of rotated patterns with flips and of
   random words (16,678 hits) differed only in the reset state, when all
   counts are zero and no alignment runs. The logic bench passed. The
   flow's synthesis gave 23,560 cells and 204,122 um2, against 24,635
   and 210,862 um2, because it had already shared most of the old
   correlator's adders between rotations. With the
   correlator, met1 derated and the shorter routability loop, the full run
   (``signoff sim signoff/menip.toml flow``, two threads) took 3496 s of
   wall time and 6529 CPU s and met every flow row: setup +0.252 ns, hold
   +0.093 ns, 5% derate, no route violations and 238,434 um2 of cells.
   Global placement took 84 s and global routing 317 s, of which pin
   access took 213 s. The router took 2772 s. Its first run took 1724 s
   and 49.4 CPU minutes, with 12,677, 5,972, 5,598, 1,013, 110, 22, 1, 1
   and 0 violations left, and two antenna repairs (32 nets with 39 diodes,
   then 2 nets with 3) took the other 1048 s. Scaled by the CPU seconds of
   the CI run, the bench would take about 27 minutes on six threads, so
   the 15 minutes aimed at for it are not reached. The router's four whole
   passes and its repeated pin access are still most of the time, and they
   follow the logic's wiring.

Setup missed on the APB read path after extraction
   The first complete flow run missed setup by 52 ps at the slow corner on
   paddr[6] to prdata[5], through the read multiplexer. The flow's last
   repair left +69 ps on global-route estimates, and extraction after
   routing came out 0.12 ns worse. The read path now has two cycles from
   paddr, since an APB master holds the address through the access phase,
   and the repairs keep 0.25 ns of setup margin. A later run reached
   -0.23 ns in global routing on the duty step's 17-bit add and subtract,
   so the multiplicand now takes the offset's sign and each cycle only
   adds. The flow then closed with setup and hold met at both corners.

11 Planted faults
=================

A replica twice off failed the trim step, not the impedance row
   A first slip for the model fault drew the replica's pull-down legs at
   twice their count. Calibration then set the drivers and terminations near
   twice their impedance, the levels moved out of the trim range and every
   slicer's trim failed, so the budget bench stopped instead of printing an
   impedance figure. The planted slip is a half-length poly in the replica's
   pull-down unit, which sets the driver's pull-down to 61.3 ohm at tt with
   training still passing.

The half-length replica poly failed the trim step at ff
   In the clean-clone CI run of commit b86cfeb the fault set the driver's
   pull-down to 63.8 ohm at tt and 61.2 ohm at ss, but at ff the
   termination, which takes the same code, rose with it, the H target at
   the summer output came to 163.9 mV against 134.5 mV without the fault,
   and the L slicers' trim range ends near 167 mV. The trim step failed
   there, as it must, and the budget bench stopped with no impedance
   figure, so the fault check found no pass turned to fail. The budget
   bench now judges the driver at the impedance step's codes when a later
   step fails, and leaves out training_us, so the training row fails for a
   missing figure.

12 Layout
=========

The termination's poly unit could not be drawn
   The unit was the generic high-resistance poly at 1 um wide, and only the
   kit's fixed widths pass DRC. The unit is now the 1.41 um model at
   l=3.55 um, the length Magic extracts for the drawn unit, in the
   termination, the driver, the replica and the comparator's input, so the
   replica still copies the legs. It is 0.1% above the old unit at tt, 0.8%
   above at ss and 0.6% below at ff.

A multiplier on the width-specific resistors was lost
   With the unit on the 1.41 um model, the termination read 1110 ohm at code
   32 in its block bench, one unit instead of 32. The kit wraps the generic
   resistor inside each width-specific model, and ngspice 45 passes an
   instance's m down one level only, unless the same deck also holds a
   generic resistor with an m. Every weight is now built from single units,
   and no resistor of the drawn cells carries an m.

The shortest tap resistor is 0.51 um
   A 0.5 um body of the 5.73 um model fails DRC, so the summer tap is
   101.6 ohm at tt instead of 100 ohm.

The first slicer draft moved its threshold by 50 mV
   clkb ran beside latch_set only, and the extracted threshold at code 32
   came out at 145.6 mV against about 96 mV. The latch tracks now run
   between two clkb tracks, which couple 0.87 and 0.90 fF into the two latch
   nodes.

The kit's generator rounds odd device sizes
   W=2.775 um was drawn as 2.78 um, L=0.175 and 0.255 um as 0.18 and
   0.26 um, and W=0.425 um as 0.43 um. These devices are drawn 5 nm small,
   flattened in place and widened by a 5 nm strip, so they extract at the
   schematic's sizes.

The drawn summer peaks
   The summer's source nodes carry about 62 fF of wiring, much of it between
   the fingers of the tails and the input pair. Across the 2.25 kohm
   degeneration it adds a zero, so the drawn summer peaks by 1.5 to 1.9 dB
   near 1.6 GHz against 0.2 to 0.5 dB on the schematic. Its DC gain and
   common mode are unchanged. Removing the source-node capacitance from the
   extracted netlist took the peaking back to 0.04 dB, and rearranging the
   fingers would remove little of it, so the layout was kept. The model
   still takes the schematic summer's response.

The drawn slicer's wiring cut its trim range
   The first drawn slicer put about 10 fF of wiring on each integrating
   node. With those values as estimates in the schematic benches, the trim
   range at tt fell to -34.6/+32.8 mV and slicer_trim at ss found one seed
   whose H threshold it could not bracket at the trimmed code. Widening
   every trim capacitor alone was not enough, because it also loads both
   nodes (-45.2/+42.2 mV at W = 0.7 um). The DAC is now W = 0.5 um with a
   longer length ladder, and the input pair's imbalance was re-set to
   5.5 um: the range is -55.3/+54.0, -52.7/+51.4 and -61.0/+60.1 mV at tt,
   ss and ff with mean steps of 1.73, 1.65 and 1.92 mV, and slicer_trim's
   worst error is 5.72, 7.48 and 7.77 mV with every seed trimmed (hand runs
   of 8 seeds). Clock-to-q at 5 mV overdrive rose to 570 ps at tt. The
   range and step notes of section 9 describe the slicer before this
   change.

An ngspice note landed inside a printed record
   In the clean-clone CI run of the replica fault, the impedance run at ff
   needed gmin stepping, and its note on stderr was written into the middle
   of a 'mid' record in the run's log, where stdout is buffered. The reader
   refused the line, so the budget bench stopped at ff instead of printing
   the pull-down figure, and the fault counted as not caught. Each block
   run now writes stderr to its own file, which is still searched for
   errors. The fault then failed the pull-down row at every corner
   (61.2 to 66.7 ohm, hand run).

13 Slicer offsets in the lane
=============================

The slicer's block run read q before a slow decision had settled
   With each of the lane's slicers run on its own curve, the drawn front
   end's H slicer with no offset gave 77 mV at code 32 when the search
   began at code 0 and 118 mV when it began at code 32 (ss, hand runs). The
   search read q 0.7 ns after the clock edge. At ss the StrongARM takes
   longer than that to resolve an input within about 10 mV of its
   threshold, so q could still hold the SR latch's state from the operating
   point, which depended on the run before. Read 1.15 ns
   after the edge, just before the clock falls, q has settled at every
   input, and both orders give 106.0 mV. The design's own curve moved from
   109.3 to 105.2 mV at code 32 at ss with the same change, so the tables
   before it sat about 4 mV high there.

The first offsets moved the thresholds the wrong way
   The first alter block lowered the inp device's delvto for a positive
   offset, and h1's threshold fell by 9.2 mV for an offset of +10.5 mV
   (budget bench at ss, hand run). A raised PMOS delvto strengthens the
   device, and a stronger inp device raises the threshold. The signs were
   reversed, and a unit test now pins which device gains which half. The
   thresholds move by 0.87 to 0.89 of the offset at ss.

An alter in an included control block was cut off
   ngspice reported "no assignment found" for ``alter ... = $&value`` in a
   control block read through ``.include``, and the kit's delvto was left
   unchanged, while the same line worked in the deck's own control block.
   The alter now takes the expression ``kit_delvto + shift`` with no
   variable substitution, and each device's delvto is read back and printed
   after the change.

14 Rejection at the symbol levels
=================================

The rejection decks measure at the wire levels of the +, 0 and - symbols
and report the worst. Without mismatch the + and - levels read alike, and
the 0 level, with both wires at ground, reads 190 to 260 dB. The figures
below are hand runs of ``signoff sim bench/blocks.toml summer_rejection``
(schematic) and of the drawn front end's sign-off (extracted layout), each
at the deck's own termination code. The split into the terminations' and
the summer's share comes from scratch copies of the deck that also solve
for the summer's own gains from its taps.

The terminations turned common mode into a difference
   At a + symbol the first design gave 18.1, 14.4 and 21.3 dB at tt, ss
   and ff without mismatch, against the specification's 20 dB. Each leg
   held 30% of its resistance in the NMOS switch at the 1 level, and a
   switch in triode gains incremental resistance as its Vds rises, so the
   wire at the 1 level took more of a common-mode step than the wire at 0.
   The two terminations alone converted -20.3, -17.9 and -22.6 dB, and the
   summer measured from its taps gave 29.7, 24.2 and 29.0 dB. The two add
   nearly in phase.

First attempt, a termination leg with 10% in its switch
   A poly unit of l=4.7 um on a 4.8 um switch cut the terminations'
   conversion to -40.8, -38.2 and -44.4 dB, and the rejection rose to
   27.9, 23.0 and 28.2 dB. The leg no longer follows the driver's
   pull-down unit over corners, though, and it takes the driver's code. At
   the pull-down codes of the earlier calibration runs (34, 44 and 27) it
   read 44.9, 41.6 and 46.2 ohm at the 1 level, 17% low at ss. The leg was
   not kept.

Summer sizing moved the rejection the wrong way
   With that leg, the summer from its taps at ss gave 19.7 dB with a
   degeneration of l=5.5 um, 13.5 dB with 1.5 times the tail, 22.7 dB with
   a 200 um pair, 14.7 dB with l=1 um tails and 11.4 dB with the pair's
   body on its source, against 24.5 dB as built. The conversion has a part
   set by the capacitance at the source nodes and a part set by the tails'
   output conductance, of opposite sign, and the built sizes sat near their
   balance. At 50 MHz the first summer gave 28.3 dB at ss, so most of the
   conversion at 800 MHz is capacitive. A shorter degeneration steers more
   of the tail at a 1 and lowers the high side's source, which gives its
   tail back headroom. At l=2.5 um (1.70 kohm) the summer gave 39.9, 29.5
   and 33.0 dB from its taps.

Second attempt, a 15% switch share and a shorter degeneration
   A leg of 1429 ohm of poly (l=5.0 um) on a 3.2 um switch with the
   degeneration at l=2.5 um gave 38.4, 25.7 and 35.5 dB without mismatch
   and 34.1, 24.7 and 32.9 dB at the worst of 8 seeds. At the trained
   codes of the budget bench (hand runs) the termination read 52.8 ohm at
   tt (code 32), 49.0 ohm at ss (42) and 57.8 ohm at ff (24), 15.5% high
   at ff. The calibration leaves the driver's pull-down 5.6% high at ff
   (52.8 ohm), and this leg falls less than the driver's unit from tt to
   ff, so the two add. The leg was shortened.

Third attempt, the same leg at l=4.6 um
   A leg of 1337 ohm of poly (l=4.6 um) on the 3.2 um switch, 1600 ohm at
   the 1 level at tt with 84% in poly, brings the termination at the
   trained codes to 50.0, 46.5 and 54.6 ohm at tt, ss and ff. With the
   degeneration at l=2.5 um the worst of the 8 seeds was 33.1, 24.3 and
   33.6 dB, and the drawn front end gave 24.6, 20.1 and 30.6 dB. The
   summer then compressed a full 1 by 3.1% at tt, and by 4.0% at
   slow_cold and 3.2% at fast_rc_high, over the 3% that the crossed
   corners ask (``signoff sim bench/crossed.toml rx_summer``), because the
   shorter degeneration steers more of the tail at a 1.

Fourth attempt, the degeneration at l=2.8 um
   The degeneration is now 1.84 kohm (l=2.8 um) on the third attempt's
   leg. The terminations convert -34.7, -31.7 and -37.3 dB and the summer
   from its taps gives 47.3, 28.5 and 33.2 dB. The rejection without
   mismatch is 33.4, 24.3 and 33.7 dB, and the worst of the 8 seeds is
   29.7, 23.0 and 30.8 dB. At the trained codes (32, 42 and 24) the
   termination reads 50.0 / 49.3, 46.5 / 45.5 and 54.6 / 54.1 ohm at the
   1 level and near 0 V, inside the 45 to 55 ohm that it must hold, and
   the rejection there is 33.4, 24.9 and 35.4 dB. The deck's own code for
   50 ohm is 32, 39 and 26. The summer's small-signal gain is 0.332, 0.321
   and 0.343 (0.289, 0.279 and 0.299 before), a full 1 compresses by 2.5,
   2.2 and 2.3%, and at most 2.7% at the crossed corners. The lane at ss
   on this attempt's drawn front end (hand run) compared 128 symbols with
   no error, and its smallest sub-eye is 195.9 mV and 0.845 UI, against
   182.9 mV and 0.857 UI before, and slicer_trim's worst error is 2.75,
   4.98 and 5.52 mV at tt, ss and ff. This attempt was kept.

The drawn summer loses rejection at its source nodes
   The drawn front end gives 25.6, 20.4 and 34.6 dB (sign-off of
   ``signoff/front.toml``, extracted layout, no mismatch), against 33.4,
   24.3 and 33.7 dB on the schematic. Its summer from the taps gives 26.0,
   21.6 and 31.7 dB, and its terminations convert -34.9, -31.8 and
   -37.5 dB. The source nodes carry the wiring of the tail and pair
   fingers, and 25 fF added to each source node of the schematic took it
   from 25.7 to 22.7 dB at ss. On the extraction of the second attempt,
   degeneration lengths of 2.0 to 3.66 um gave 18.9 to 20.6 dB at ss,
   tails 10% weaker or stronger gave 17.3 and 21.6 dB, and 6 to 14 fF from
   each source node to the other side's drain lowered it further. The row
   is met at ss by 0.4 dB, and the layout was kept.

The duty run refused a start-up glitch
   With the third attempt's leg at code 32, the clock block runs'
   termination is 61.1 ohm at ss, against 64.5 ohm with the second
   attempt's leg, which ran clean. On duty code 2 the clock front end then
   dropped one 167 ps low pulse before its first rise.
   The high-time measurement checked every period, so the block runs
   stopped at ss. The first interval is no longer checked there, since its
   high time was never used, and any later runt still stops the run.

15 Lane loads, rails and aggressors
===================================

The supply ramp overshot the corner's supply
   Both lane rails rang through 400 pH and tx_decap to 1.97, 1.85 and
   2.11 V at tt, ss and ff at the end of the 5 ns linear ramp, so start-up
   was proven above the corner's supply. The supply loop alone (tx_decap,
   400 pH in each lead, 30 ohm of load; scratch runs on the sign-off's
   corner headers) gave 157, 122 and 195 mV. The lead current is still
   C dV/dt when a ramp stops, and tx_decap's series resistor puts the
   slope's derivatives on the rail, so shapes that only round the ramp's
   end did not help:

   - a raised cosine of 5 to 15 ns overshot by 186 to 37 mV at tt and 236
     to 40 mV at ff, falling only as the square of its length;
   - cycloidal and fifth-order smooth steps, whose curvature is zero at
     both ends, overshot by 40 to 270 mV over 5 to 15 ns, and steps whose
     slope is a sine to the fourth or sixth power were worse;
   - a rise that is fast at first and slow at the end, 1 - (1 - t/T)^3,
     left 27.6 mV at 10 ns and 14.7 mV at 12 ns at tt.

   An exponential rise settles the supply loop onto VDD without overshoot
   at tt, ss and ff for time constants from 1.9 ns up (1.75 ns left 1.4 to
   11.6 mV, 1.5 ns 19 to 59 mV). The lane, lane_kick.spice and the bench
   sources now rise with a 2.5 ns time constant, and the lane prints the
   worst rail overshoot of the run. In hand runs of the lane the rails rose at most
   30.0, 29.7 and 28.4 mV above VDD at tt, ss and ff, each time from the
   data's own supply bounce after the start-up window, against 215.5 mV at
   ff in a hand run of the lane as it was.

The clock average started high after the supply's new rise
   lane_kick.spice took the lift of the clock average 0.8 ns after the
   supply was up, which with the linear ramp was near its peak. With the
   exponential rise that point fell at 13.3 ns, where the lift at ff had
   decayed from 0.343 V to 0.295 V, so the average started 48 mV higher
   than its peak lift allows, ck's high time drifted by 47 ps across the
   compared window against 30 ps before, and the sampling offset from the
   sub-eyes' centre grew from -0.001 to 0.021 UI (hand runs at ff). The
   lift is now taken at its peak, 6.7 ns into the rise at ff, and the same
   run drifted by 33 ps with a 0.015 UI offset.

The aggressor stand-in's poly did not track the driver at ss
   The stand-in used the generic 1 um poly at l=2.2, within 0.1% of the
   driver's 1.41 um unit at tt. Its head and body shares and its parasitic
   capacitance differ, so at ss its pad edge was 134.6 ps (20 to 80%)
   against the driver's 153.4 ps and its 1 level 0.9711 V against 0.9689 V.
   The stand-in now calls the kit's generic model at w=1.41 and l=3.55,
   which is exactly what sky130_fd_pr__res_high_po_1p41 wraps, with m =
   code, because ngspice drops an m on the wrapper. Its edges are then
   within 1.2 ps of the driver at ss and 0.1 ps at ff, its 1 level within
   0.1 mV and its supply current within 0.19 mA rms at tt, ss and ff.

The lane left out three receive pairs' clock load and supply charge
   The lane's phases carried the other pairs' slicer clock inputs but not
   their retimers', and the receive rail behind 400 pH carried the current
   of one pair's slicers and retimer of four. The other retimers' clock
   inputs are now kit MIM capacitors sized from a block run of one retimer,
   and a stand-in (bench/receive_load.spice) draws the other pairs' slicer
   and retimer charge on the same phase and word clock edges. Hand runs at
   tt, ss and ff with both still compared 136 symbols without error.

The first receive stand-in drew a steady current
   Its output inverters (1 and 2 um NMOS) charged their 200 fF capacitors
   over most of a UI, so at tt it drew a nearly steady 1.0 to 1.25 mA,
   where one pair's slicers and retimer draw 1.5 to 1.8 mA from 50 ps after
   each phase edge and almost nothing in the last 100 ps of the UI. Output
   inverters of 6 um NMOS and 12 um PMOS behind a 2 and 4 um input bring its
   charge into 100 to 550 ps after each edge, as the slicers', and the
   capacitors were resized to the block run's charge.

16 Line rate and compared window
================================

The model refused the transmit edge delays at 2.0 GBd
   The first run of the lane bench at 2.0 GBd (bench lane_2g0, tt, hand
   run) stopped in the model, because the edge block run's rise delays
   read 500 to 514 ps against a check that each lies inside one UI
   (500 ps). The edge reader takes every delay within half a UI of the
   edges' circular mean, and at 2.0 GBd the serialiser and driver take
   close to one UI from the phase edge to the pad, so the rises fell just
   past it while the falls read 464 ps. The check now asks that the mean
   lies inside one UI and that every delay lies within half a UI of it,
   which still refuses a delay in the wrong unit or one edge far from the
   others. The second run trained and compared 136 symbols without error.

The delay line swallowed the 1 GHz clock at ss
   The stretch row asks for 2.0 GBd at tt only, where lane_2g0 runs. A
   hand run of the same bench at ss stopped in its block runs, because
   the delay line sweep at 1 GHz found codes 0 to 96 and not 112 or 127.
   In the clock_line run rx_clock_delay passed all ten input periods up
   to code 96, where it delays the clock by 2504 ps, but only 2 of them at
   code 112 and 1 at code 127. Each stage of the line narrows a 500 ps
   high phase at ss until the pulse dies, where the 625 ps phase of
   1.6 GBd still passes every code. The slicer's clock-to-q at 5 mV
   overdrive in the same run was 688 ps, 34% of the 2 ns quarter-rate
   period, against 557 ps at tt. No circuit was changed for 2.0 GBd, so
   the lane at that rate has no figure at ss or ff.

One word fewer was compared at ss and ff
   The lane compared 136 symbols at tt and 128 at ss and ff in hand runs
   of the lane bench on the drawn front end. The measure read every word
   between the end of the start-up window and half a word before the
   run's end, a fixed span of 82.5 ns that holds 16 or 17 receive word
   clock edges, depending on where the divider started. The same start
   sets the lag between sent and received symbols (10 UI at tt, 11 and
   14 UI at ss and ff). The run now ends 17.5 words after the start-up
   window (108 ns at 1.6 GBd in place of 105 ns, 90.5 ns at 2.0 GBd), so
   17 words fit at any divider start, and the measure compares exactly
   136 symbols from the first one received, which is sent[lag]. The
   window thus moves along the sent record with the lag, and a window
   that runs past either record fails the run. Hand runs of the lane
   bench at tt, ss and ff after the change compared 136 symbols without
   error, at lags of 10, 9 and 10 UI, so none of them started the divider
   in the state that had cost a word. Their smallest sub-eyes (227.5 mV
   and 0.850 UI, 195.8 mV and 0.844 UI, 260.0 mV and 0.836 UI) match the
   clean-clone CI run of commit 8c6313a within 1.1 mV and 0.006 UI, and the
   energy moved by at most 0.06 pJ/b over the longer run.

17 Trim linearity and clock path checks
=======================================

The trim DAC's major carry was short
   In the logic bench a far die released 175 or 180 ns late failed the
   trim step at ff on the H slicer of pair 3, phase 3 (section 10),
   because that slicer's table rose only 0.08 mV from code 31 to 32.
   Codes 31 and 32 of the schematic slicer were then searched on their own
   (scratch runs of the block runs' slicer deck at reltol 1e-5). The step
   between them was 0.77, 0.60 and 0.34 mV at tt, ss and ff, 0.44, 0.36
   and 0.18 of the mean step. Bit 5 is the only trim capacitor in the
   0.5 um model bin, whose capacitance per nm of length differs from the
   shorter bins' by corner, and its 670 nm fell short of bits 0 to 4
   together plus one step at every corner, most at ff. Bit 0 was light as
   well (0.71 to 0.84 of the mean step in the fitted tables). Bit 0's long
   device now adds 20 nm and bit 5's 695 nm. Searched
   code by code, every step lies between 0.87 and 1.30, 0.61 and 1.32, and
   0.74 and 1.09 of the mean step at tt, ss and ff. The mean step is 1.77,
   1.69 and 1.96 mV and the range -57.3/+54.3, -54.6/+51.7 and
   -63.2/+60.4 mV. The drawn slicer follows, with the same cell size, and
   the front end's sign-off still passes. On the budget bench's ff tables
   after the change the logic cases passed with the check unchanged, and a
   scratch copy of the logic bench passed with the far die released 150
   to 250 ns late in 5 and 10 ns steps.

The slicer tables assumed that the bits add
   Each table was built from codes 0 and 63 and the single bits, scaled to
   code 63. Across the major carry the bits do not add: the fit missed the
   measured code 31 by 0.2 to 0.5 mV, and on the drawn front end's H
   slicer at ff the table's step from 31 to 32 came out at 0.43 of the mean
   against 0.73 searched. Each half of the table is now scaled between its
   own measured ends (codes 0 and 31, 32 and 63), which the block runs
   already searched. The block runs print the smallest step over the mean
   for the design's curve and for each of the lane's eight slicers.

Slicer searches scattered with the solver's tolerance
   At ss, code 23 searched in a wide and in a narrow window differed by
   1.4 mV, and a sweep of the input in 0.2 mV steps at code 24 gave
   decisions that flipped back and forth over 0.4 mV. At ngspice's default
   reltol of 1e-3 the integrating nodes are solved to about 0.3 mV. With
   reltol 1e-5 in the slicer decks of the block runs the decision is
   monotonic in the input, and each search takes about 4 s more.

The clock block runs terminated the clock wire at code 32
   The clock path and duty runs that feed the model's clock tables held
   the clock wire's termination at code 32, which reads 61.1 ohm at
   ss and 40.9 ohm at ff against 46.5 and 54.6 ohm at the trained codes.
   The path and duty runs now take the pull-down code of the impedance
   search, which training also lands on, and the measurement fails when
   the code that a run read back from its own sources differs from it. The
   line run drives the line directly and has no termination. At ss the
   trained code (42) gives the front end a smaller pad swing, and the duty
   trim's span from code 0 to 15 grew from 164 to 222 ps (ck high time 474
   to 696 ps against 503 to 667 ps at code 32, hand rerun of the budget
   bench's duty run), with code 8 unchanged at 592 ps. The logic cases
   still passed on the ss tables.

The path run paired the line with a start-up runt
   With the clock wire at code 24 at ff, the budget bench stopped with "the
   path run's line delay is off the sweep's by a period". After the deck's
   held start the clock front end gave an 85 ps low pulse before its first
   full one, the line swallowed it, and the measurement paired every line
   edge with the clock edge one period earlier. A first low pulse shorter
   than a quarter period is now left out of the pairing, and a runt later
   in the run still fails.

The clock average started from the static levels' midpoint
   The lane started the clock front end's average at the midpoint of the
   clock wire's static 1 and 0 levels less the lift that lane_kick.spice
   measured with the pad at rest. At ff that midpoint is 0.393 V while the
   pad's mean with the clock running is 0.353 V, and in the lane the supply
   rise lifted the average by 0.378 V against the 0.343 V of the pad at
   rest. With the running mean in place of the midpoint the average still
   fell from 0.387 V to about 0.34 V through the run, and ck's high time
   moved by 20 ps across the compared window, against 33 ps before (hand
   runs of the lane at ff).
   lane_levels.spice now powers up the lane's clock path alone on the
   lane's supply rise with the average at zero, finds the settled value
   and time constant from three 10 ns means, and gives the start that puts
   the average on its settled value 20 ns in. The lane at ff started the
   average at -0.063 V, its 10 ns means stayed between 0.344 and 0.348 V
   from 10 to 100 ns, and ck's high time moved by -2.0 ps (575.8 to
   573.8 ps), with 128 symbols compared and no error. The run costs 69 CPU s
   against 22 s for the two runs it replaces.

The power-up start of the clock average failed at ss
   With that start the lane at ss on the merged design (hand run of
   commit a9f4c70, after the levels deck was made to accept three means
   within 0.5 mV) read 104 symbols wrong and found no lag. The power-up
   run at ss gave an average flat at 0.3197 V from 15 ns on, while in the
   lane the average rose from that start to 0.359 V and ck's first edge
   came 26.1 ns into the run, after the compared window opens, against
   6.2 ns with the earlier start. The lane at tt of the same commit ran
   clean (136 symbols, no error). The power-up start was taken back, and
   the lane again starts the average from the static levels and the kick
   run, whose drift at ff (about 33 ps of ck high time) stays open.

The planted pull-down fault lost its ff figure in the clock path run
   In the clean-clone CI run of commit eb5654a the fault zq_pulldown_poly
   was not counted as caught: its budget bench at ff stopped in the block
   runs with "the line lost its first pulse", so driver_pulldown had no
   value there, although tt and ss read 61.2 and 63.8 ohm. The fault moves
   calibration to termination code 19, the clock wire then swings further,
   and the front end passes a first pulse that the line swallows. The
   path run pairs the line's edges with the front end's from the start,
   so its line delay came out one period long, and the check against the
   marked sweep stopped the run, while the run with the supply 20 mV low
   had no such check. Both runs now resolve whole periods against the
   sweep's delay at code 0 and fail beyond one period or a quarter period
   off. The stopped ff runs of that fault then read a path of 1116.8 ps
   and -0.768 ps/mV, against 1125.1 ps and -0.749 ps/mV in the same CI
   run's budget bench without the fault.

A carry of the delay code moves a clock edge for a period
   A step of one code at a carry changes the line's static delay by about
   12 ps, but the code-step bench (rx_clock_step, schematic, every bit
   switching at once through 1 kohm) found periods up to 252, 270 and
   231 ps off the clock period at the 63/64 carry at tt, ss and ff, 90 to
   119 ps at 31/32 and 95/96, and 35 to 60 ps at the carries of bit 4. The
   narrowest pulse was 384 ps, and no runt, lost edge or divider slip was
   found. At the 63/64 carry every stage swaps 4 units for 4 others, and
   each newly switched unit shares its stored charge with a node that may
   be carrying an edge. Scratch runs at tt showed that this charge sets
   the disturbance: code edges of 500 ps made it 331 ps, and discharging
   each unit while it is off brought four runts, two lost edges and two
   divider slips. The line was not changed. The timing step measures each code
   only after its move is handed to the forwarded-clock domain, several
   word clocks later, which was not simulated with the transistor line.

.. ==============================================================================
.. failures.rst        Design failures met, with cause and fix
.. ==============================================================================

=====================
Menip design failures
=====================

1 Lane and benches
==================

Each note gives what failed, its cause and the fix.

Behavioural retimer swapped the word halves
   The first behavioural lane decoded with 27% symbol errors at every lag. The half-select flop
   and the q0/q1 flops were clocked by the same p2 edge, so d4..d7 went out ahead of d0..d3. The
   select now samples clk200 on p1, one UI earlier.
Repeated time points in the lane waveform
   ngspice writes a time point twice at breakpoints of the digital stand-ins, and the reader
   refused the file. It now keeps the last value of a repeated point and still refuses time that
   runs backwards.
Lane net names clashed
   The delay code of rx_clock_delay and the L word of rx_retimer were both named dl0 to dl6, so
   the L decisions would have driven the delay code. The code nets are now cd0 to cd6.
A lane deck took 0.5 s a time point
   ngspice copies the kit's binned models for every MOSFET instance, and each Newton iteration
   cost about 5 us a device. Nine drivers sit in the lane, so the driver was rebuilt with 116
   MOSFETs a copy instead of 230.
Retimer bench found no window at ff
   At ff the divider's start state let one more word into the run, so the bench compared 96 bits
   where it took anything but exactly 80 for a failure. It now needs at least 80.

2 Transmit blocks
=================

Kit resistor ignored the slice multiplier
   The m of a slice instance scaled its MOSFETs but not the res_high_po inside, so the code-32
   pull-up read about 1300 ohm. A weight parameter is now applied as m on every device line.
Serialiser delay depended on data
   Three-high clocked inverters left inner nodes floating, and their shared charge gave 37 ps of
   data-dependent delay. NAND/NOR window enables, two-high branches with the enable next to the
   summing node and a reset of the inner nodes while closed bring the spread to 0.8 ps.
Pull-up leg too weak
   A 4.2 um PMOS leg gave 77 ohm, because it leaves deep triode at about 0.4 V of drop. The leg
   was widened to 8 um.
Forwarded clock duty error
   The serialiser rose in 157 ps and fell in 139 ps, an 18 ps duty error on the forwarded clock. A
   wider NMOS stack and output PMOS bring the difference to 0.5 ps.
Driver rise and fall delays differ
   The rise/fall delay difference moved from -7 to +9.5 ps as the series PMOS of the upb NOR went
   from 24 to 28 um. It was set to 25 um (0.9 ps), and must be checked at each corner.
Disabled pull-up rail floated
   A code rail with only an NMOS footer floats when its bit is off, and in mid mode leakage would
   slowly turn disabled PMOS legs on. Each rail has a minimum keeper.

3 Receive front end
===================

Bias could not start
   The standard pfet_01v8 at l=0.5 has a threshold near 1.0 V, so the bias line sat below the loop
   node. The mirror and tails use lvt devices, and a weak start-up device (w=0.42 l=10) replaces a
   strong one that held the line low. At l=20 it failed the kit model's parameter check at ss.
Summer expanded instead of compressing
   The lvt tails' output conductance and the input device going into triode gave -13% compression.
   A wider input pair with its body on vdd and a lower output common mode (0.34 V) bring it to
   -2.8%.
Summer peaking
   Larger tails raised the capacitance at the degenerated source node and gave about 10 dB of
   peaking near 2 GHz. The tails were kept at ten units, which leaves 3.8 dB.
Limiter gain too low
   The limiter's lvt pair sat in triode with its gates near 0.3 V and gave a gain of 1.5. A
   standard-threshold pair at l=0.15 gives about 5.
Clock duty error and trim range
   The limiter chain had about -4% duty error. A weak cross-coupled pair and a 1.75:1 first
   inverter bring it to 49.6%. Trim units of 6.9 uA saturated at +-600 ps and were cut to 1.6 uA
   for -45/+40 ps.

4 Slicer
========

Trim step went the wrong way at mid code
   A one-sided trim DAC changed the common-mode load with the code, so the 31 to 32 step reversed.
   Each bit now swaps a long and a short gate capacitor between the two integrating nodes, so the
   load is constant.
Trim LSB too coarse, then the slicer too slow
   Minimum switched MOS capacitors gave a 3.5 to 5.5 mV LSB, and width-difference pairs slowed
   clock-to-q to 600 ps. Length differences at W = 0.42 um, tuned per model bin, give a 1.7 mV
   LSB.
Slow SR latch
   A NOR SR latch with stacked PMOS driving 10 fF added 170 ps. A NAND latch with small buffers
   replaced it, and clock-to-q was still 432 ps at 5 mV overdrive against the 300 ps aimed for.

5 Receive clocking and retimer
==============================

Delay line step grew with code
   The step went from 10 to 19 ps across the code, because a node's delay grows faster than its
   load at light load, and the end nodes and bit 0 were mis-weighted. Uncoded end stages, one
   always-on unit per node and bit 0 as two half units bring the largest step to 14.9 ps at tt. A
   wider-switch MSB gave a 50 ps step through its lower narrow-width threshold, so whole units are
   parallel copies.
Delay line swallowed its first pulse
   At the operating point the switched capacitors sit at VDD, so the first clock pulse shrank away
   inside the chain and the bench read one period too long. The bench follows one steady edge
   through the line.
Clock outputs skewed
   Feeding the splitter from the last loaded node gave 14 ps of cko/ckob skew. An unloaded
   squaring inverter before the splitter gives 1.1 ps.
Divider phase spacing alternated
   The clk200 stage loaded only p0 and p2, so the spacing alternated between 623.5 and 626.5 ps.
   Dummy gates on p1 and p3 balance it to 0.4 ps.
Delay line bench gave no figures at slow_rc_low
   The run used the older line, which lost the clock at code 127 at ss and 105 C, and the bench
   did not print the mean step that the crossed row reads. The bench prints step_mean_ps, and the
   sixteen-stage line gives 1762 ps and 13.9 ps there.
Duty trim short at the cold corners
   Units of 2.3 uA steered into the limiter gave -29/+26 ps at slow_cold, where the limiter's
   edges are steepest. Units of 4.4 uA reached about +-50 ps cold but lost the clock at code 0 at
   fast_hot. The trim now steers 1.7 uA units into the replica outputs: -52/+46 ps at worst cold
   and -178/+153 ps at fast_hot.
Duty step over 20 ps at fast_hot
   After the summer's rebuild the mean duty step was 27.6 ps at fast_hot (-225.9/+188.2 ps at
   codes 0 and 15) and 6.4 to 15.3 ps at the other crossed corners (hand runs of
   ``bench/crossed.toml``, schematic). The limiter's gain there is 1.8 and the mirror amplifier
   swings only 0.40 to 1.04 V, so an 18 ps move of the replica's crossing becomes 147 ps on ck's
   rising edge. Code 15 must add 40 ps at fast_rc_high while fifteen codes may span 300 ps at
   fast_hot, so the step may spread by at most 3.5 times over the corners, and it spread by 4.3.
   Three changes were tried in scratch runs: 1.6 kohm limiter loads lost ck's edge at code 0, six
   amplifier units gave a spread of 3.99, and a 40 um limiter pair 3.62. The 40 um pair with ten
   amplifier units (0.5 mA) and a 1.41 um trim unit met every crossed corner (19.72 ps at
   fast_hot, 40.10 ps at code 15 at fast_rc_high), but the budget bench at ff failed opening_1e12
   with a 4320 ps clock term: the stronger front end passes a first edge that the line swallows in
   the run 20 mV low. It failed the same way on the merged design, so it was taken back, and the
   row stays pending at 27.6 ps.
Replica fell behind the rebuilt summer
   The clock front end's replica still copied the summer before its crossed-corner rebuild and led
   it by up to 43.9 ps. It copies the rebuilt summer and leads by 2.9 to 9.7 ps at every corner
   run.
Serialiser bench blind to a late retimer output
   The hold measure started at the window's close, so a transition 147 ps before the close read as
   2350 ps of margin. A transition inside the window now gives a negative margin, which a scratch
   run with the clocks 300 ps early confirmed (-147 ps).
Two symbols lost at ss were the slicer's, not the capture's
   The lane at ss with the summer block run on the drawn front end read two + symbols as 0 in 136.
   With every slicer output saved, both were wrong decisions of the phase-0 H slicer: the summer
   output fell through the threshold 210 to 225 ps after the phase edge, and the slicer took the
   later level. The capture held at least 1818 ps of setup and 479 ps of hold. The slicer decides
   about 180 to 220 ps after its phase line crosses, but the stand-in sampled at the crossing
   itself, so training centred the edge and the slicer sampled past the sub-eye. A block run
   (``bench/runs/slicer_aperture.spice``) now gives the stand-in's sampling instant (149, 182 and
   119 ps at tt, ss and ff), and the lane at ss then compared 136 symbols without error. The lane
   bench prints each phase's capture margin (row lane_capture_margin).

6 Channel
=========

Twist search stalled
   A sequence in which every two wires are neighbours exactly twice left the inductive coupling
   spread at 49%, and an anneal from it never moved away. Annealing from random starts on the full
   capacitive and inductive cost brings it to 32%.
The channel's twist sequence changed with the host
   A clean-clone CI run on a host whose numpy dispatches AVX2 at most regenerated a different
   sequence from the same seeds, and the make target refused the committed netlist as stale. The
   anneal accepts a step on the difference of two float costs, whose order of addition follows the
   vector unit. The search now runs on integer copies of the couplings, and the regenerated
   sequence gives -71.0 dB of twisted pair crosstalk against -75.6 dB before. The same sequence
   came out with numpy limited to SSE.

7 Sign-off runs
===============

The lane's operating point could not be found at ff
   At ff, -40 C, gmin and source stepping failed under ngspice's KLU solver, the transient
   operating point ran for over 25 minutes, and a 2 ns optran left the bias line at vdd with the
   tails off. The default solver converges but took 556 s for a 12 ns lane against 414 s with KLU,
   and a clean-clone CI run hit the bench's 90 minute limit. The lane stays on KLU and no longer
   solves an operating point (next note).
Lane start-up from a supply ramp
   Every lane now starts from a supply ramp with every node at zero. The first such run at ff left
   the receiver dead, because rx_bias's kick of about 1 uA into the bias line's 0.9 pF needed the
   order of a microsecond. A kick gated by the line itself, a charge path on the follower's gate,
   a four-unit diode and no line capacitor settle the line within 0.5 to 0.8 ns of the supply
   reaching 90% (block bench, tt, ss and ff).
Clock average lifted by the supply ramp
   The ramp lifts the clock front end's average by 0.24 to 0.30 V through the replica's input
   gate, and with its 32 ns time constant ck's high time drifted by about 90 ps across the
   compared window. ``bench/lane_kick.spice`` measures the lift at the corner, and the lane starts
   the average at the pad mean less that lift.
The lane over its CPU aim
   The first transistor lane took 2360 CPU s at tt against the 10 minute aim. First, a 26-MOSFET
   aggressor stand-in, a clocked-inverter retimer (223 MOSFETs from 532), a 184-MOSFET delay line
   and looser tolerances brought it to 1900 s. Second, short scratch runs showed about 80
   timepoints a ns whatever block is quiet, and against a reference run (gear, trtol 3, 10 ps
   maximum step) bypass cut CPU by 44% and moved edges by 1 to 2 ps, so the lane runs with bypass,
   a sine-driven bench phase generator, only the waveforms it reads saved and a 20 ns start-up
   window (802, 668 and 950 CPU s in the next clean-clone CI run). Third, damped trapezoidal
   integration cut tt by 31% but nothing at ff, where the Newton iterations a timepoint rose from
   4.8 to 8.3, and was not kept. The cost is about 100 timepoints a ns set by the blocks' own
   edges, 4 to 5 iterations a timepoint and about 16 ms an iteration. A redesign of the clocked
   blocks with fewer edges and devices, such as a shorter fixed delay in rx_clock_delay, remains,
   and the row stays pending.
New clock delay moved the sampling point
   With the new delay line and front end, the hand-set code dl = 64 moved the sampling point by
   about 0.45 UI, the tt lane gave 5 errors in 152 symbols and at ss no lag fitted. The lane now
   runs on the codes that training finds at its corner.
Light low bits broke the new line's monotonicity
   With each bit on its own lightly loaded nodes, the low bits weighed less than their binary
   share and one carry stepped by 52 ps. Every one of the sixteen stages now carries bits 6, 5 and
   4 plus one unit of a lower bit, and no node carries more than eight units, because heavier
   nodes lost the clock at ss. The first loaded stage carries 1.5 times the load, because it
   shifted the duty by 30 ps over the code.
Block-run clock path failed at ss
   With the supply 20 mV low the divider took two line periods to start, and the reader timed p0
   from the line's first edge. p0 is now timed from the line's second edge and p1 from its third,
   and one sweep of ten codes, with edges matched from a widened marker pulse, replaces separate
   runs that guessed whole periods.
The edge run waited for every other block run
   The edge run's load was written from the block runs' parameter file, so the longest run (110 CPU
   s at tt) started last, and the concurrent block runs could take no less than about 115 s after
   the others. The load needs only the calibration runs, from which it is now written, and the
   edge run starts about 5 s into the block runs with every figure unchanged.
The lane's trims ran the summer deck a second time
   The lane bench's trim step ran the summer block run again for the output common mode, on the
   same deck, corner and netlist as the block runs (8.5 CPU s at tt). It now reads the common mode
   from the block runs' summer log.
The faults check runs the whole clean specification first
   ``signoff run signoff/menip.toml --only faults`` starts with every row of the unpatched project,
   the lanes and the flow included. The faults were timed instead by a run of each fault's row on a
   patched copy (``--only =spec --items=ROW -j 1``), as the faults check runs them.

8 Calibration and model
=======================

Comparator trip point and hysteresis
   zq_comparator tripped 10 mV high because its input sat behind 100 ohm while the reference sat
   on 6.4 pF, so the kickback was unequal. Equal 6.4 pF on both gates left 0.75 mV. A NAND latch
   gave +-5.6 mV of hysteresis, and buffers in front of a NOR latch removed it. A 16 um2 input
   pair gives 2.0 mV sigma against 2.85 mV for 8 um2.
Replica pull-down weak
   A quarter-width 0.42 um nfet in zq_replica was 5% weak at tt and 9% at ss from the narrow-width
   shift. The replica uses the driver's own unit legs at a quarter of the count.
Calibrated pull-down below 45 ohm
   Balancing the pull-down across vdd/2 set it to 43 ohm at tt and 39.4 ohm at ss, because the
   nfet leg is 10 to 19% stronger near 0 V. Matched 300 ohm poly on both zqmid branches puts the
   balance near 0.36 V, and the pull-down at 49.8, 51.5 and 48.9 ohm at tt, ss and ff (block
   runs).
Termination code above its range at ss
   The first termination unit sat about 6% above the driver's pull-down at the same code, so rzn =
   zn left it at 56.3 ohm at ss (model, block-run parameters). The unit was replaced by the leg of
   section 14, which reads 45.5 to 46.4 ohm at ss at the trained code.
Clock path supply jitter over budget
   Every termination's current returns through the receive die's 400 pH, and the decap's series
   resistance gives 33 to 38 mV of rail collapse over the coded pattern, 127 to 171 ps peak to
   peak at the old line's 1.8 to 2.6 ps/mV against 0.06 UI planned. The new line halves the
   sensitivity. A filtered supply for the line (19.5 ohm and 250 pF, then 100 pF) did not move the
   model's term, which takes the static sensitivity (-1.197 against -1.168 ps/mV at tt). With 250
   pF the lane at tt read 9 of 136 symbols wrong while the node was still 54 mV low, and with 100
   pF cko jitter was 16.8 / 74.5 ps rms / peak to peak against 16.0 / 70.0 ps in an earlier run
   without it. The filter was taken back, and the term stays open.
Model eye wider than the lane's
   On a 50 ps linear ramp behind the pull-up, the model's peak-distortion sub-eye at tt was 0.949
   UI against the lane's 0.856 UI, so it bounded nothing. The pulse source is now the corner's
   transistor pulse ("Menip datasheet", section 5.1), and the model takes the terms of the next
   five notes, each found against the lane's waveforms at tt.
Transmit edges spread beyond the mean pulse
   Rising edges came 508 to 518 ps after their phase at tt and falling ones 466 to 468 ps. The
   mean pulse holds the 47 ps between the kinds but not the spread within each, which the model
   now takes from every sub-eye's width (5.0 ps at tt).
Transmit supply moves the edges
   The model bounded the transmit rail's collapse at 61 mV from the wires' current alone, while
   the lane's rail spanned 82 to 89 mV. The blocks' own switching current now adds to the rails
   (77 mV), and the edge delay's supply sensitivity (0.41 ps/mV at tt) turns it into 31.6 ps of
   closure. The bound is still under the lane's span.
Receive pad edges slower than the model's
   The model's pads rose in 33 ps and fell in 38 ps, the lane's in 43 to 46 and 50 to 55 ps,
   because the termination and summer add input capacitance. It is now fitted to the pad's step in
   the summer block run and added at every far-end pad.
Summer's step slower than its pole
   The AC pole was at 11.4 GHz at tt, but the step rose in 59.5 ps from a 33 ps pad edge, as a 4.6
   GHz pole would. The model's pole is now the slower of the two.
Model level low on the transistor pulse
   The model's 1 level read 0.683 V instead of 0.737 V, because it was the mean over phase of the
   cursor sum, and a pulse whose fall leads its rise dips between the UIs of a run of 1s. The
   level is now the median over phase.
Edge delays wrapped at ss
   At ss two rising edges of the run 20 mV lower fell past the next phase, the supply sensitivity
   read -7.2 ps/mV and the sub-eyes shut. The delays are taken within half a UI of their circular
   mean, which gives 0.65 ps/mV at ss.
Edge run stalled at a word edge
   The edge block run aborted near 12.75 ns with a time step of 5e-24 s whenever its maximum step
   was 4 ps, under trapezoidal and gear integration alike. It runs at a 2 ps step, about 100 CPU s
   at tt.
The model's width over the lane's at ff
   In the clean-clone CI run of commit b86cfeb the model's width at ff was 0.839 UI against the
   lane's 0.836 UI (model_width +0.003 UI), because the summer block run took the schematic front
   end, lighter than the drawn one that the lane simulates. Running the summer block run on the
   drawn front end's extraction fixed the width, but alone it moved training at ss to codes at
   which the lane lost two symbols (section 5). With the slicer's sampling instant added as well,
   the model takes the drawn front end's step pole (2.55, 1.77 and 3.83 GHz) and input capacitance
   (436, 458 and 415 fF), and the row is met at every corner (-0.051, -0.123 and -0.007 UI in the
   clean-clone CI run of commit d5d83a0).

9 Slicer and summer, second pass
================================

Slicer threshold at the wrong common mode
   The slicer bench used 0.45 V common mode while the summer's output sits at 0.31 to 0.35 V,
   where the built-in threshold reads 99 mV instead of 79 mV. The bench takes its common mode from
   the summer's operating point.
Trim range out of reach at the crossed corners
   The range above code 32 was 49.3 mV at ss and fell to +-31 mV at ss and -40 C. The trim step is
   the capacitive imbalance times I/gm of the input pair, and the built-in threshold scales the
   same way, so both follow the pair's overdrive, by 2.27 times over the crossed corners (step
   0.975 to 2.22 mV, code-32 threshold 65 to 137 mV). Six bits that reach +-50 mV need at least
   1.61 mV a step, and the step may not pass 2 mV, which leaves room for 1.24 times. No split of
   the range changes this, and a seventh bit was added (below).
Trim pair on a resistor ladder doubled the offset
   A copy of the input pair as trim pair, its gates on an R-2R ladder, held the range and step at
   every crossed corner, but it takes half the tail from the input pair, so the code-32 threshold
   spread by 28 mV sigma at ss against 11.5 mV. It also leaves the slicer that the specification
   describes, and the slicer went back to that design.
A seventh trim bit reaches the crossed corners
   A seventh bit (127 steps) lets the step spread by 2.5 times under 2 mV. Its carry from code 63
   to 64 does not scale like the lower bits, because bit 6's long device sits alone in its model
   bin. Two copies of bit 5 fell 5.7 mV short, l=1.49 um fell 2.3 mV short at fast_hot, and
   l=1.515 um, once bits 0 and 5 had been lengthened, fell 2.6 mV at fast_hot. The carry moves by
   0.087 mV a nm at fast_hot and 0.042 mV a nm at slow_cold. l=1.545 um made it rise at every
   corner but left the step at code 64 at 1.99 mV against 2 mV at slow_cold, so l=1.54 um was
   kept. Its carry is 2.82 mV at slow_cold and falls
   by 0.32 mV at fast_hot alone (hand runs on commit 2d3b7e3, schematic). The range is at least
   -55.9/+52.6 mV at every crossed corner, and slicer_trim's error is 4.02 mV at slow_cold, so the
   crossed slicer row left the pending list.
Clock-to-q at slow_cold ran past the block bench's window
   With bit 6's drawn wiring (1.1 fF more on each drain node) the 5 mV falling decision at
   slow_cold did not end before the run's 6.2 ns stop, and the bench reported no valid edge. The
   runs stop at 6.5 ns, just before the clock falls, and time the fall at 905 ps.
Summer expanded at the full level
   The high side's tail lost headroom at 0.83 V (its source 0.28 V below vdd at ss against a 0.29
   V Vdsat), and at fast_hot the device whose gate sits at a 0 was in triode, so the gain at a
   full 1 rose 2.4 to 3.4% above the small-signal gain and 5 to 14.5% at the crossed corners.
   Stacked tails, a source-tied body and sizing alone traded one corner for the other. The drains
   now sit near 0.29 V on 436 ohm loads, the output is lifted by 43 mV through 400 ohm and 12.2
   kohm to vdd, and the pair moved to l=0.45, for a gain change within 2.1% at every corner.
Removing the retimer's flip-flop broke the trim bench
   slicer_trim loads its slicers with the retimer's flip-flop by name. The retimer keeps a real
   flop under that name.

10 Logic and training
=====================

Impedance check failed on a working comparator
   The check required the final code and its neighbour to vote opposite, but one of them always
   sits next to the decision and within the comparator noise (4 of 20 seeded runs failed). The
   check codes are two below and three above the result (0 retries in 200 runs a corner).
Automatic schedule aligned before timing
   At the reset delay code a phase can sample the closed part of the UI, where no rotation wins.
   Timing now runs first, realigning at every code, and alignment follows.
Timing windows cut to their overlap
   A code counted clean only when the realignment vote passed, so both windows shrank to their
   intersection and the duty offset read zero. Errors are counted at the last winning rotation,
   each phase pair is judged on its own, and only overlapping windows are paired.
PRBS counter counted the payload, and an H trim failure was hidden
   The counter kept counting after its step (106,622 errors in a loopback), and the L search
   cleared the H bits of TRIM_FAIL. The counter counts only during its step or when monitoring is
   set, and each half writes its own bits.
Logic too slow at ss
   The first mapping was 15 ns short at ss, through a saturating add after a 96-bit popcount,
   ripple popcounts, an 8 x 9 multiplier and APB inputs wired into the sequencer. Tree popcounts,
   pipelined miss counts, a split PRBS counter, a shift-and-add duty step and registered APB
   writes fixed it (pre-layout estimate).
The duty step ran at its rail on the corner tables
   Both phase pairs were counted at the last winning rotation, so p1/p3 counted as erroring
   between the two pairs' gaps and the duty code came out at 0 for -4. The receive side counts
   each pair at the winning rotation and one UI either side, and after the duty move both pairs
   are checked two codes inside each end of the p0/p2 window.
The schedule from reset doubled the duty correction
   The schedule used DUTY_RATIO's reset value of 3.0 where the corner tables give 1.22 to 1.51.
   The library now writes the corner's ratio before it starts the schedule, and the reset value is
   the tt ratio, 1.375, for auto_train alone.
A late far die was trimmed against the wrong pattern
   With die A released 1 us late, die B's worst threshold ended 50 to 70 mV from target, because
   the first search bits were voted while the far die still sent another pattern. Each search now
   first votes the lowest and highest codes (0 and 127 with seven bits) until every slicer flips
   between them, and after the search the codes two below and three above must vote 1 and 0.
The timing scan took a late far pattern for a window edge
   Codes scanned before the pattern arrived formed a false lower edge, and training passed 246,
   157 and 73 ps off centre at tt, ss and ff. When the first winning rotation comes above code 0,
   the scan starts again from code 0.
An impedance retry took a stale result
   After a time-out the search in menip_zq kept running and ignored the retry's start. A time-out
   or an abort now stops the search, and every start begins a new one.
The fast timing sweep had no window at ff
   timing_sweep's fast setting scales the ff delay line to 1075 ps (1.72 UI), and with the sample
   at 78 ps no window had both edges in range (cause 5). When no windows overlap by code 127, the
   step now centres HALF_UI from the p0/p2 gap and checks both pairs two codes inside the clean
   runs. HALF_UI shares TIMING_CONFIG's write with DUTY_RATIO, because a register of its own moved
   die A's schedule by 30 ns and exposed the short major carry of section 17.
Counters built as ripple chains in the flow
   With the platform's full-adder map the error counters became chains of fa_1, about 0.9 ns a bit
   at the slow corner, and one path missed by 2.4 ns. The map is switched off (ADDER_MAP_FILE
   empty), so ABC maps the adders.
Met1 shorts at the pins of abutting narrow gates
   At 40% utilisation and a density of 0.60 the detailed router was left with about 9,500
   violations. At 35% and 0.45 its first pass still left 12,677, 6,068 of them met1 shorts, and it
   needed nine passes. After the second pass 3,151 of the 4,009 met1 shorts lay over cell pins, on
   the middle met1 tracks of rows of abutting narrow gates whose pins are one site apart (nand2_1,
   o21ai_0, a21oi_1, nor2_1), in every 100 um square of the core. Every cell now keeps two free
   sites on each side in global and detailed placement, at a density of 0.65. The router's first run
   is then clean after six passes instead of nine, and its pin access takes about 100 CPU s instead
   of 411. One free site at 0.55 needed eight passes. The 1,453 met1 shorts still over pins after
   the second pass sit at the same narrow gates, between pins of one cell, which padding cannot
   separate. On the six-bit logic the padding leaves 0.106 ns less setup slack after extraction
   (+0.146 ns against +0.252 ns).
The flow bench took 34 minutes, most of it in the detailed router
   In the clean-clone CI run of commit 8c6313a the flow bench took 2059 s and 8333 CPU s on six
   threads, 1218 s in the router's whole passes and antenna repairs, each repeating pin access.
   The shorts came from no single cell, met1 also carries the rails and pin access, and the
   alignment correlator held 48,388 um2 of the receive domain. Three changes were made: met1
   derated by 0.5 in global routing, a routability loop that stops at a congestion of 1.10, and a
   correlator that counts the word's ones once and each rotation's 29 pattern ones (same hits over
   16,667 words except in the reset state). A second antenna repair with a 20% margin after the
   stock one still left 46 nets over the ratio after routing and was dropped. The flow alone on two
   threads then took 3496 s and 6529 CPU s and met every flow row, about 27 minutes on six threads
   if scaled by CPU seconds against the 15 aimed at. With two free sites beside every cell and diode
   repair after global routing it took 3328 CPU s on three threads on the six-bit logic (hand run of
   commit d6ce615), about 14 minutes on six threads when scaled the same way, and the CI time stays
   pending.
The flow waited behind the lane benches
   In the clean-clone CI run of commit 2ab4c52 the flow bench was listed last, and the eight places
   were full, so it started 12 minutes after the other benches. It then took 1107 s on six threads
   and ended the spec stage at 1844 s, and CI took 2325 s against the 30 minutes aimed at. Listing
   the flow first changed nothing (CI 7527ae4, 2185 s), because the sign-off starts its runs in the
   order of the rows, one a place, and the flow's rows stand last in the locked limits. ``make
   test`` now gives the sign-off 32 places, so the flow started 3 minutes in, and CI e85ba15 took
   1949 s (benches 1626 s, faults 254 s). The benches need about 11,300 CPU s, 23.5 minutes of the
   eight cores at best, so CI stays over 30 minutes.
The router did not keep the antenna repair's jumpers
   The stock repair after global routing bridged 89 nets with 104 jumpers and left no violation, but
   the detailed router did not keep the jumpers' layer changes. Its antenna check then found about
   30 nets, and each of the two repairs that followed ran pin access again and rerouted the core.
   The stock repair after global routing is switched off (SKIP_ANTENNA_REPAIR), and
   ``flow/antennas.tcl`` places diodes only, with a 50% ratio margin.
Antenna margins of 30% and 70%
   With one free site beside every cell and a 30% margin (426 diodes), 17 nets still broke the ratio
   after routing, 15 of them without a diode from global routing, mostly buffer and flip-flop nets
   of 8 to 22 sinks. With two free sites a 70% margin found 868 nets and still left 66 over it after
   five rounds and 4,143 diodes, so the run was stopped. At 50% (1,161 diodes) 8 nets are left after
   routing, 7 of them without a diode from global routing, and the stock repair with a second router
   run takes them (189 s on three threads in all).
Setup missed on the APB read path after extraction
   The first complete flow run missed setup by 52 ps at the slow corner on paddr[6] to prdata[5],
   where extraction came out 0.12 ns worse than global-route estimates. The read path has two
   cycles from paddr, the repairs keep 0.25 ns of setup margin, and the duty step's 17-bit add and
   subtract became an add of a signed multiplicand.
A zero pattern passed the seven-bit trim's pattern check
   With seven bits code 0 can lie below 0 mV at the slicer input (15.2 mV at tt in the block bench,
   -0.3 to -15.3 mV on the hand tables), so the votes at codes 0 and 127 also flip on a zero
   pattern. A far die 1 us late sent zero from its impedance slot into die B's H trim, some slicers
   flipped and die B failed with cause 3. The schedule's impedance slot now sends mid L, on which
   the H slicers never flip, and both dies train at 1 us late. A far die still in reset during the
   trim still sends zero, which the trim step cannot catch if every slicer flips through the whole
   search.

11 Planted faults
=================

A replica twice off failed the trim step, not the impedance row
   A first model fault drew the replica's pull-down legs at twice their count. The levels then
   moved out of the trim range, every trim failed and the budget bench printed no impedance
   figure. The planted fault is a half-length poly in the replica's pull-down unit, which sets the
   driver's pull-down to 61.3 ohm at tt with training still passing.
The half-length replica poly failed the trim step at ff
   In the clean-clone CI run of commit b86cfeb the termination rose with the driver at ff, the H
   target came to 163.9 mV against 134.5 mV, beyond the L slicers' range, and the budget bench
   stopped with no impedance figure, so the fault check found no pass turned to fail. The budget
   bench now judges the driver at the impedance step's codes when a later step fails, and leaves
   out training_us so that the training row fails.

12 Layout
=========

The termination's poly unit could not be drawn
   The unit was the generic high-resistance poly at 1 um wide, and only the kit's fixed widths
   pass DRC. The unit is now the 1.41 um model at l=3.55 um in the termination, the driver, the
   replica and the comparator's input, so the replica still copies the legs.
A multiplier on the width-specific resistors was lost
   The termination read 1110 ohm at code 32, one unit instead of 32, because the kit wraps the
   generic resistor inside each width-specific model and ngspice 45 passes an instance's m down
   one level only. Every weight is now built from single units, and no resistor of the drawn cells
   carries an m.
The shortest tap resistor is 0.51 um
   A 0.5 um body of the 5.73 um model fails DRC, so the summer tap is 101.6 ohm at tt instead of
   100 ohm.
The first slicer draft moved its threshold by 50 mV
   clkb ran beside latch_set only, and the extracted threshold at code 32 came out at 145.6 mV
   against about 96 mV. The latch tracks now run between two clkb tracks.
The kit's generator rounds odd device sizes
   W=2.775 um was drawn as 2.78 um, and L=0.175 and 0.255 um and W=0.425 um were rounded up too.
   These devices are drawn 5 nm small, flattened and widened by a 5 nm strip, so they extract at
   the schematic's sizes.
The drawn summer peaks
   The summer's source nodes carry about 62 fF of wiring between the fingers of the tails and the
   pair, which adds a zero across the degeneration. The drawn summer peaked by 1.5 to 1.9 dB near
   1.6 GHz against 0.2 to 0.5 dB on the schematic. Removing that capacitance from the extracted
   netlist took the peaking to 0.04 dB, and rearranging the fingers would remove little of it, so
   the layout was kept. The model takes the drawn summer's poles but not its peaking.
The drawn slicer's wiring cut its trim range
   About 10 fF of wiring on each integrating node cut the trim range at tt to -34.6/+32.8 mV, and
   widening every trim capacitor also loaded both nodes. The DAC is now W = 0.5 um with a longer
   length ladder and the input pair's imbalance was re-set to 5.5 um, for -55.3/+54.0 mV at tt,
   with clock-to-q at 570 ps. The trim DAC was adjusted again in section 17 and given a seventh
   bit in section 9.
An ngspice note landed inside a printed record
   In a clean-clone CI run of the replica fault, a gmin stepping note on stderr landed inside a
   record of the impedance run's log, the reader refused the line and the fault counted as not
   caught. Each block run now writes stderr to its own file, which is still searched for errors.

13 Slicer offsets in the lane
=============================

The slicer's block run read q before a slow decision had settled
   At ss the drawn H slicer gave 77 mV at code 32 when the search began at code 0 and 118 mV when
   it began at code 32, because q was read 0.7 ns after the clock edge, before a decision near
   threshold had resolved. Read 1.15 ns after the edge, both orders give 106.0 mV.
The first offsets moved the thresholds the wrong way
   The first alter block lowered the inp device's delvto for a positive offset, and h1's threshold
   fell by 9.2 mV for +10.5 mV. A raised PMOS delvto strengthens the device and raises the
   threshold, so the signs were reversed, and a unit test pins which device gains which half.
An alter in an included control block was cut off
   ngspice reported "no assignment found" for ``alter ... = $&value`` in a control block read
   through ``.include``, and left the kit's delvto unchanged. The alter now takes the expression
   ``kit_delvto + shift``, and each delvto is read back and printed.

14 Rejection at the symbol levels
=================================

The rejection decks measure at the wire levels of the +, 0 and - symbols and report the worst. The
figures below are hand runs of ``summer_rejection`` (schematic) and of the drawn front end's
sign-off (extracted layout), at the deck's own termination code.

The terminations turned common mode into a difference
   At a + symbol the first design gave 18.1, 14.4 and 21.3 dB at tt, ss and ff without mismatch,
   against 20 dB. Each leg held 30% of its resistance in the NMOS switch, whose incremental
   resistance rises with Vds, so the wire at the 1 level took more of a common-mode step. A leg
   with 10% in its switch no longer tracked the driver's code (41.6 ohm at ss), and a 1429 ohm leg
   read 57.8 ohm at ff. The summer's own conversion has a capacitive and a conductive part of
   opposite sign near balance, so resizing it made ss worse. A 1337 ohm leg (l=4.6 um, 84% poly)
   with a 1.70 kohm degeneration compressed a full 1 by 4.0% at slow_cold. The kept design has
   that leg and a 1.84 kohm degeneration, for 33.4, 24.3 and 33.7 dB without mismatch, 29.7, 23.0
   and 30.8 dB at the worst of 8 seeds, and at most 2.7% compression at the crossed corners.
The drawn summer loses rejection at its source nodes
   The drawn front end gives 25.6, 20.4 and 34.6 dB against 33.4, 24.3 and 33.7 dB on the
   schematic, because the tail and pair fingers put wiring on the source nodes (25 fF added to
   each on the schematic took ss from 25.7 to 22.7 dB). Other degeneration lengths and tail
   strengths on the extraction did no better at ss. The row is met at ss by 0.4 dB, and the layout
   was kept.
The duty run refused a start-up glitch
   With the third leg at code 32 the clock front end dropped one 167 ps low pulse before its first
   rise at ss, and the high-time measurement stopped the block runs. The first interval is no
   longer checked, and any later runt still stops the run.

15 Lane loads, rails and aggressors
===================================

The supply ramp overshot the corner's supply
   Both lane rails rang through 400 pH and tx_decap to 1.97, 1.85 and 2.11 V at tt, ss and ff at
   the end of the 5 ns linear ramp. The lead current is still C dV/dt when a ramp stops, and
   shapes that only round the ramp's end (raised cosine, smooth steps) still overshot by 37 to 270
   mV over 5 to 15 ns. An exponential rise settles the supply loop onto VDD without overshoot for
   time constants from 1.9 ns up, and the lane and its sources now rise with 2.5 ns. The rails
   then rose at most 30.0, 29.7 and 28.4 mV above VDD, from the data's own bounce, against 215.5
   mV at ff before (hand runs).
The clock average started high after the supply's new rise
   lane_kick.spice took the lift of the clock average 0.8 ns after the supply was up, which fell
   at 13.3 ns with the exponential rise, after the lift had decayed, so ck's high time drifted by
   47 ps across the compared window at ff. The lift is now taken at its peak, and the drift was 33
   ps.
The aggressor stand-in's poly did not track the driver at ss
   The stand-in used the generic 1 um poly, so at ss its pad edge was 134.6 ps against the
   driver's 153.4 ps. It now calls the kit's generic model at w=1.41 and l=3.55 with m = code,
   which is what the driver's unit wraps, and its edges are within 1.2 ps of the driver.
The lane left out three receive pairs' clock load and supply charge
   The phases carried the other pairs' slicer clock inputs but not their retimers', and the
   receive rail carried one pair's current of four. Kit MIM capacitors now stand for the other
   retimers' clock inputs, and a stand-in (``bench/receive_load.spice``) draws the other pairs'
   charge on the same edges.
The first receive stand-in drew a steady current
   Its weak output inverters charged their capacitors over most of a UI, where the slicers draw
   1.5 to 1.8 mA from 50 ps after each phase edge. Larger inverters bring its charge into 100 to
   550 ps after each edge, and the capacitors were resized to the block run's charge.

16 Line rate and compared window
================================

The model refused the transmit edge delays at 2.0 GBd
   At 2.0 GBd the serialiser and driver take close to one UI from the phase edge to the pad, so
   rise delays of 500 to 514 ps failed a check that each lies inside one UI. The check now asks
   that the mean lies inside one UI and that every delay lies within half a UI of it.
The delay line swallowed the 1 GHz clock at ss
   A hand run of lane_2g0 at ss stopped in its block runs. rx_clock_delay passed all ten periods
   up to code 96 (2504 ps) but 2 at code 112 and 1 at code 127, because each stage narrows a 500
   ps high phase at ss until the pulse dies. No circuit was changed for 2.0 GBd, whose row names
   tt only.
One word fewer was compared at ss and ff
   The measure read a fixed span of 82.5 ns, which holds 16 or 17 receive words depending on the
   divider's start, so ss and ff compared 128 symbols. The run now ends 17.5 words after the
   start-up window (108 ns at 1.6 GBd) and compares exactly 136 symbols from sent[lag], and a
   window that runs past either record fails the run.

17 Trim linearity and clock path checks
=======================================

The trim DAC's major carry was short
   A far die released 175 or 180 ns late failed the trim step at ff on one H slicer, whose table
   rose only 0.08 mV from code 31 to 32. Searched on its own, that step was 0.44, 0.36 and 0.18 of
   the mean step at tt, ss and ff, because bit 5 alone lies in the 0.5 um model bin. Bit 5's long
   device is now 695 nm and bit 0's 20 nm longer, and every step of the six-bit DAC lay between
   0.61 and 1.32 of the mean step.
The slicer tables assumed that the bits add
   Each table was built from codes 0 and 63 and the single bits, and across the major carry the
   fit missed code 31 by 0.2 to 0.5 mV. Each half of the table is now scaled between its own
   measured ends (codes 0 and 63, 64 and 127 with seven bits).
Slicer searches scattered with the solver's tolerance
   At ngspice's default reltol of 1e-3 the integrating nodes are solved to about 0.3 mV, and
   decisions flipped back and forth over 0.4 mV of input. With reltol 1e-5 in the slicer decks the
   decision is monotonic in the input, for about 4 s more a search.
The clock block runs terminated the clock wire at code 32
   That reads 61.1 ohm at ss and 40.9 ohm at ff, against 46.5 and 54.6 ohm at the trained codes.
   The path and duty runs now take the pull-down code of the impedance search, and fail when the
   code read back from their own sources differs. At ss the duty trim's span grew from 164 to 222
   ps.
The path run paired the line with a start-up runt
   With the clock wire at code 24 at ff, the front end gave an 85 ps low pulse before its first
   full one, the line swallowed it, and every line edge was paired with the clock edge one period
   earlier. A first low pulse shorter than a quarter period is now left out of the pairing, and a
   later runt still fails.
The clock average drifts at ff
   The lane starts the clock average at the midpoint of the static levels less the kick run's
   lift. At ff that midpoint is 0.393 V while the pad's running mean is 0.353 V, so ck's high time
   moves by 33 ps across the compared window. A start from a power-up run of the clock path held
   ck's high time within 2.0 ps at ff, but at ss ck's first edge then came 26.1 ns into the run,
   after the compared window opens, and the lane read 104 symbols wrong. That start was taken
   back, and the drift at ff stays open.
The planted pull-down fault lost its ff figure in the clock path run
   In the clean-clone CI run of commit eb5654a, zq_pulldown_poly moved the clock wire's
   termination to code 19 at ff, the front end passed a first pulse that the line swallowed, and
   the path run's line delay came out one period long, so driver_pulldown gave no value there and
   the fault was not counted as caught. Both clock path runs now resolve whole periods against the
   sweep's delay at code 0 and fail beyond one period or a quarter period off.
A carry of the delay code moves a clock edge for a period
   A code step at a carry changes the static delay by about 12 ps, but the code-step bench
   (rx_clock_step, schematic) found periods up to 252, 270 and 231 ps off at the 63/64 carry at
   tt, ss and ff, with no runt, lost edge or divider slip. Every stage swaps units at once, and
   each newly switched unit shares its stored charge with a node that may carry an edge. The line
   was not changed, and the hand-over of a code move to the forwarded-clock domain was not
   simulated with the transistor line.
The slicer block bench read undecided searches from q at slow_cold
   At slow_cold a decision within about 1 mV of the threshold had not reached q when the search
   read it at 1.45 ns, and q kept its operating-point value. Thresholds moved by up to 1 mV, and a
   search of every code gave steps from -1.06 to 2.94 mV around a 0.84 mV mean. The block bench
   now reads each decision as the sign of latch_set - latch_reset, as slicer_trim does, and the
   steps came out even (0.81 to 0.85 mV over codes 0 to 20). Read from q the search was smooth at
   tt and fast_hot (every code) and at ss (codes 0 to 50), so the block runs' slicer decks were
   left as they are.

18 Slicer trim under mismatch at the cold corners
=================================================

The trim ran out of range at slow_cold
   On the 8 mismatch samples of slicer_trim at slow_cold, 6 of the 16 slicers trimmed to code
   127, one H slicer was not bracketed at its code, and one error was 16.67 mV. The logic votes
   every slicer at codes 0 and 127 first, so such a die fails training. The built-in threshold and
   the trim step both scale with the input pair's overdrive, which at slow_cold is 0.6 of tt and at
   fast_hot 1.3 of it, while the H/L target hardly moves. Code 64 sat at the tt target, so slow_cold
   needed 45 mV of its 52.6 mV upward range, against a 10 mV sigma of offset. By estimate from the
   corner curves, the corner spread and 4 sigma either side need about 1.18 times the old span,
   centred about 40 mV higher at tt, and trim capacitors 0.62 um wide (13% more span) would leave
   about 3.3 sigma at both ends. The inn device went from 3.9 to 3.46 um (code 64 at +156 mV at tt)
   and the trim capacitors from 0.5 to 0.7 um wide (-115.6/+111.3 mV at tt).
A wider DAC spread the major carry over corners
   At W = 0.7 um the carry from code 63 to 64 ran from -1.07 to +3.66 steps over tt, slow_cold and
   fast_hot. Bit 6 built from two copies of bit 5 gave -2.55 to +2.29 steps. Bit inverters of 1
   um in place of the minimum 0.42 um narrowed the spread to 2.8 steps and 2 um to 1.9 steps,
   which points at the tb nodes following the drain nodes through their gate capacitance while
   the nodes integrate. The inverters are 1 um, which fits the n row. Bit 6's long device went
   from 1.54 to 1.505 um, where the step at code 64 is at most 1.81 mV at every corner run and
   the carry falls by 0.32 steps at fast_hot alone. At 1.52 um that step was 2.01 to 2.42 mV at
   slow_cold, fast_rc_high and slow_rc_low, and at 1.51 um 2.01 mV at ss and slow_rc_low.

.. ==============================================================================
.. design_review.rst        Plan review findings and their cover
.. ==============================================================================

==================
Menip plan review
==================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. The table below keeps each finding with its failing
case, severity, the fix made in the plan, and the test or run that covers it.
A cover marked pending names the part still to be built, and that part stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A 1 at the receive pad left out the channel's 26 ohm, so L+ fell to
       about 126 mV and the slow-corner sub-eye under 80 mV.
     - critical
     - Levels are VDD*Rt/(Rd+Rch+Rt), summer gain about 0.23, rx_term takes
       the pull-down code.
     - Channel generator test (DC resistance and loss at 800 MHz); lane
       level and sub-eye figures at tt. The slow-corner sub-eye row is
       pending.
   * - DR-2
     - TX supply bounce is differential for PPD, and 200 pF against 400 pH
       rang with Q near 20.
     - major
     - tx_decap of at least 1 nF damped to Q of 1 or less; aggressors are
       tx_driver copies on the TX die's inductive supply, terminated by
       rx_term copies; the clock reference is the clock's own average.
     - Lane run: aggressor drivers on the 400 pH TX rail, a 0 to 4 ones step
       inside the compared window, and the TX rail's peak droop printed
       (tx_droop_mv). bench/blocks/tx_decap.spice gives Q = 0.73 at tt.
       The model's supply term is pending.
   * - DR-3
     - The sampling point drifted out of the eye at ss and ff with no timing
       step in training.
     - critical
     - rx_clock_delay trained by a two-edge window scan; DDJ budget 0.31 UI;
       sampling error after training at most 0.06 UI.
     - Logic bench: timing_sweep (16 sampling phases trained and centred),
       duty_inside and duty_beyond on the stand-in tables. Lane bench at
       tt, ss and ff on the codes that training found at that corner.
   * - DR-4
     - The received clock could not drive the divider, and its reference set
       the phase spacing.
     - critical
     - rx_clock_fe is a replica summer against the pad's own RC average, a
       limiter to CMOS and a duty trim.
     - Lane bench at tt, ss and ff with the clock front end in transistors.
       Block runs give the duty shift against code at each corner
       (duty_shift_ps of the budget bench), and bench/blocks/rx_divider.spice
       gives the phase spacing (625 +- 0.5 ps at tt, ss and ff).
   * - DR-5
     - The RX word crossed into the core clock with no synchroniser.
     - major
     - Alignment, votes, decoding and checking run on the forwarded clk100;
       only quasi-static controls cross.
     - Logic bench: divider_start_0 to divider_start_7 and
       schedule_both_dies. The flow's clock groups are pending with the
       flow.
   * - DR-6
     - tx_retimer launched all four serialiser inputs on one edge.
     - major
     - q0 and q1 launch on p2, q2 and q3 on p0.
     - bench/blocks/tx_serializer.spice (retimer, serialiser and driver,
       schematic) at tt, ss and ff, printing each input's setup and hold
       margin to its window and the bit errors: no errors, smallest hold
       margin 123 ps (q1 and q3 at ff), smallest setup margin 1010 ps.
   * - DR-7
     - Word alignment ran on untrimmed slicers.
     - major
     - Trim before alignment; alignment votes over several words.
     - Logic bench: untrimmed_edge (untrimmed thresholds at the edge of
       their range before alignment). The stand-in has no ISI, so the
       DR-7 errors from ISI are not modelled.
   * - DR-8
     - The impedance search could not report failure.
     - major
     - Codes two below and three above the result must vote apart (the
       final code and its neighbour proved a coin flip near the decision);
       reset code mid-range.
     - Logic bench: comparator_stuck_low, comparator_stuck_high (impedance
       step reported, drivers left at 32) and impedance_at_threshold.
   * - DR-9
     - The lane run was too short to compare 127 symbols.
     - minor
     - 30 ns of start-up, 127 symbols and three words.
     - Rows prbs_typical_count and prbs_count; the lane prints the count
       compared (152 at tt).
   * - DR-10
     - CI would have overrun its time.
     - minor
     - A CPU tally, a lane of about 6 CPU minutes, faults on short benches.
     - The lane's ngspice time is printed by every run and recorded in the
       datasheet. It is far above the plan's tally (section 5 of the
       datasheet).

2 Second review of the plan
===========================

A second reading of the plan and the requirements raised the cases below.
Nothing had been simulated for them. Each was checked against the design as
built, by the shortest run where a block exists. The table gives the case,
what was found, and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Case
     - Failing case
     - Finding
     - Status
   * - SR-1
     - Word alignment precedes the delay scan, and a code change on the
       live 800 MHz clock can give a runt edge that slips the divider by
       2 UI.
     - Holds for the plan. rx_clock_delay switches capacitors on a running
       line, and a binary carry passes through intermediate codes that can
       move an edge by up to 1.7 ns. No code change on a live clock has
       been simulated.
     - Logic: the delay code moves one step at a time in step with ck and
       alignment reruns after every delay or duty change. Logic bench:
       divider_slip_in_scan (a 2 UI slip at delay code 12). No code change
       on a live clock has been simulated in transistors.
   * - SR-2
     - The slicer_trim bench feeds the summer from ideal half levels, so
       a mid-mode level that falls short of half a 1 at ss goes unseen.
     - Does not hold for the built driver. bench/blocks/tx_driver_mid.spice
       (schematic, ss, driver at code 42, rx_term at code 32) gives 0.8674 V
       for a 1 and 0.4321 V in mid mode, 1.65 mV below half a 1 at the pad,
       about 0.4 mV at the summer output. The pull-up keeps 68% of its leg
       in poly.
     - slicer_trim drives the summer from calibrated tx_driver copies in
       mid mode through the channel resistance and rx_term. Largest
       threshold error 11.9 mV over 8 seeds at tt, ss and ff (schematic).
   * - SR-3
     - Training steps are started by software, while the far die sends
       calibration patterns on a fixed schedule from reset, so a late
       start meets coded data and every search ends at a rail.
     - Holds for the plan.
     - Logic: the transmit pattern is selected by register and held. Logic
       bench: late_start_retry and schedule_both_dies, two instances.
   * - SR-4
     - A 0.6 UI delay range is shorter than the error-free window whose
       two edges the timing step must find.
     - Holds for the plan. rx_clock_delay was built with a 7-bit code and
       1700 ps of range at tt (schematic, bench/blocks/rx_clock_delay.spice),
       about 1360 ps at ff by the kit's FO4 ratio, against 1250 ps needed.
       The largest step is 14.9 ps at tt and about 19 ps at ss by the same
       ratio, against 20 ps.
     - The rebuilt line gives 1514, 1763 and 1341 ps of range and a
       largest step of 16.4, 17.9 and 17.4 ps at tt, ss and ff
       (bench/blocks/rx_clock_delay.spice, schematic). The timing step
       fails unless all four edges are found (logic bench, duty_beyond).
   * - SR-5
     - No configuration checks DRC and LVS of the drawn block.
     - Holds for the plan.
     - signoff/front.toml (kind analog) checks DRC and LVS of the four drawn
       cells and runs front_ac on the extraction. The planted layout fault,
       the L slicer wired like the H slicer, fails LVS.

3 Review of the first transistor lane
=====================================

The first lane was read as built, and the plan was reviewed once more. The
table gives each finding, its severity, the fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - The lane cost 2360 CPU seconds at tt, seven times the plan.
     - critical
     - Aggressor stand-in, smaller retimer and delay line, solver
       tolerances and device bypass, a bench phase generator with no
       source corners, a 20 ns start-up window; progress and CPU printed by
       the lane.
     - Open: the lane takes 577, 486 and 729 CPU seconds at tt, ss and ff
       in the clean-clone CI run with the drawn front end (lane figures
       lane_cpu_s, timepoints, iterations), over 600 s at tt and ff, and
       stands in the pending list (lane_cost). Three attempts are recorded in the failure notes: a
       reduced deck with looser tolerances; device bypass, a phase
       generator with no source corners and a shorter start-up window;
       damped trapezoidal integration, not kept. The CI run took 22
       minutes.
   * - LR-2
     - No operating point at ff, and the receiver dead after a ramp.
     - critical
     - Every lane starts from a 5 ns supply ramp with uic; rx_bias starts
       within a ns; the clock average starts at the corner's own levels
       less the ramp's lift.
     - Rows prbs and prbs_count at ff; the lane prints bias_settled_ns and
       the clocks' first edges.
   * - LR-3
     - Sub-eye width taken where any threshold would separate the levels.
     - major
     - Width at the slicer's own threshold.
     - Known-answer test in tests/test_measure.py (0.871 UI); row
       subeye_width at ss.
   * - LR-4
     - Clock path jitter above the model's assumption.
     - major
     - Shorter line (912 ps fixed at tt against 1774 ps, 0.8 to 1.1 ps/mV);
       the lane prints cko jitter; the model carries the clock path's
       supply jitter as its own term.
     - Lane figures cko_jitter_rms_ps and cko_jitter_pp_ps; row
       opening_1e12 with the model's clock term.
   * - LR-5
     - Hand runs used their own corner header.
     - minor
     - Block benches in bench/blocks.toml outside signoff/, run by make
       targets through signoff sim; the own header is removed.
     - make block, make lane, make mismatch, make crossed.
   * - DR-11
     - Impedance calibration never passed through zq_replica and
       zq_comparator.
     - critical
     - Block runs of both at the corner feed the stand-in; the driver is
       measured at the code found through them.
     - Rows driver_pullup and driver_pulldown (budget bench).
   * - DR-12
     - The pad level range was too narrow.
     - major
     - Level range 0.61 to 0.83 V; summer gain 0.29.
     - The budget bench prints the model's sub-eye at both impedance
       extremes (extreme_low_subeye_mv, extreme_high_subeye_mv); row
       subeye_height at ss.
   * - DR-13
     - The duty trim could not see either edge of the p1/p3 window.
     - major
     - The scan finds both windows; duty from the offset of their centres;
       failure beyond the trim range.
     - Logic bench: duty_inside and duty_beyond.
   * - DR-14
     - The drawn block's wiring never reaches the lane, and front_ac
       underloads the summer.
     - major
     - Top cell listed with its layout and instantiated in the lane.
     - The lane rows run on rx_front's extraction; front_ac loads the
       summer with the other three slicer pairs and 15 fF of route.
   * - DR-15
     - The CI target and tally were looser than the specification.
     - major
     - CI aims at 30 minutes; block benches outside signoff/.
     - CI's own time, stated in the datasheet.

4 Review of the built lane, logic and model
===========================================

The landed netlists, decks, RTL, training library and model were read, and
short runs checked what was found: the rejection deck at three symbol
levels, and the logic bench on the tables that a clean-clone sign-off
exported at ss and ff. The lane itself was not rerun for these findings.
The table gives each finding, its severity, the fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR-1
     - summer_rejection and front_ac bias both wires at half a 1, a point
       no PPD symbol makes, so the 45 to 49 dB reported is mismatch alone.
       At a + symbol with no mismatch the rejection is 18.1, 14.5 and
       21.1 dB at tt, ss and ff.
     - critical
     - Both decks measure at the 0, + and - levels with the mismatch seeds
       and print the worst; the model takes that worst; the termination
       leg and the summer are made linear over the pad's 0 to 1 range.
     - summer_rejection (8 seeds, schematic) and front_rejection
       (extracted layout), both at the 0, + and - levels. The termination
       leg holds 84% of its resistance in poly on a switch twice as wide,
       and the summer's degeneration is 1.84 kohm. The worst seed gives
       29.7, 23.0 and 30.8 dB at tt, ss and ff, and the drawn front end
       25.6, 20.4 and 34.6 dB ("Menip design failures", section 14).
   * - BR-2
     - The lane's slicers are trimmed against seeded stand-in offsets that
       they do not have, so the lane runs with thresholds -13.9 to
       +10.7 mV from target.
     - major
     - The lane's slicers carry fixed-seed input-pair offsets of 10.4 mV
       sigma from the kit's matching data, block runs of those instances
       (the phase-0 pair on the drawn extraction) give the tables that
       training uses, and the lane prints the worst threshold error at the
       trained codes.
     - lane_threshold, the lane bench's worst error of its eight slicers at
       their trained codes: 2.12, 1.12 and 1.39 mV at tt, ss and ff in hand
       runs of the lane bench.
   * - BR-3
     - The signed-off logic bench ran on the hand-set tt table only. On the
       model's ss tables duty_beyond, schedule_both_dies and
       schedule_sample_outside_window failed, and at ff timing_sweep too.
     - critical
     - The budget bench runs the logic cases on the tables it has just
       exported at its corner and prints logic_failures; the hand-set table
       stays the logic bench's fixture; the logic was mended (failure notes,
       section 10).
     - Row logic_corners (budget bench): 0 failures in 33 cases at tt
       and ss, 1 at ff (timing_sweep's fast setting) in the CI run before
       the timing step's gap rule; with it, 0 on every corner's tables in
       a logic bench run outside CI.
   * - BR-4
     - A duty error beyond the trim range passed, and the schedule from
       reset started with a delay-to-duty step ratio of 3.0 against 1.2
       to 1.5 in the corner tables.
     - major
     - Windows per phase pair at the best of three rotations; a needed
       duty code outside 0 to 15 fails the step; both pairs are counted two
       codes inside each end of the p0/p2 window after the move; the
       library writes the corner's ratio before it starts the schedule.
     - Logic cases duty_beyond, duty_trim_stuck and the schedule cases
       on the hand-set table and on each corner's tables.
   * - BR-5
     - With die A released 0.5 us late on the schedule, both dies reported
       ready and die B's worst threshold error was 15.6 mV (57.6 mV at
       1 us).
     - major
     - Votes at codes 0 and 63 until every slicer flips, then votes two
       codes below and three above each result; the timing scan restarts
       at its first win.
     - Logic cases late_far_die_200_ns to late_far_die_2000_ns and
       timing_pattern_late, on the hand-set table and each corner's
       tables.
   * - BR-6
     - The model's pulses come from a 50 ps linear ramp, so its
       peak-distortion width of 0.95 UI exceeds the lane's measured 0.84
       to 0.86 UI and bounds nothing.
     - major
     - The pulse source is the corner's transistor pulse from a block run
       of tx_retimer, tx_serializer and tx_driver into the pad and channel
       at the calibrated codes. The model adds the edges' spread and supply
       jitter, the front end's input capacitance and the summer's
       large-signal pole, each from a block run, and the lane prints the
       model's width beside its own.
     - Row model_width (lane bench): the model's width less the lane's is
       -0.022, -0.077 and -0.005 UI at tt, ss and ff in hand runs of the
       lane on commits dd5857e and c20470f.

The review's lesser findings are listed below with where each stands.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Finding
     - Status
   * - The SDC bounds no handshake bus between asynchronous clocks and
       relates clk100 to clk200 by no generated clock.
     - Mended in the SDC. The toggles and the buses that they hand over
       between the core and the forwarded clock are bounded by one 10 ns
       period with -ignore_clock_latency, OpenSTA's form of -datapath_only
       (it has no bus skew check), and rx_clk100 is a divide-by-2 generated
       clock of rx_clk200. The flow bench times both at slow and fast. The
       launch register lists follow the RTL by name, and no check fails
       when a new crossing is left out of them.
   * - A timed-out impedance step left its search running.
     - Mended: a time-out or abort stops the search. Logic case
       impedance_retry_after_timeout.
   * - The lane's phases miss the other three receive retimers' load, and
       its receive rail misses the other three pairs' slicer current.
     - Mended. The other retimers' clock inputs are kit MIM capacitors
       sized from one retimer's input charge in the block bench rx_load,
       and a stand-in on the receive rail draws three pairs' slicer and
       retimer charge on the same edges, within 0.2% of the block run at
       tt and 7% at ss and ff. Covered by rx_load and the lane at every
       corner.
   * - The aggressor stand-ins use a generic poly resistor, not the
       driver's unit.
     - Mended: the driver's 1.41 um unit at l=3.55. Against six drivers
       the pad edge is within 1.2 ps and the 1 level within 0.1 mV at tt,
       ss and ff (block bench tx_aggressor).
   * - The energy per bit leaves out the bench's transmit phase
       generation.
     - Stated in the datasheet's energy figure and in a line that the lane
       bench prints beside it.
   * - One slicer comment gives 3.9 um for the 5.5 um input pair.
     - Mended: the comment on the input pair names both devices, 5.5 um
       (inp) and 3.46 um (inn).
   * - The lane's supply ramp rings to 1.97 V at tt and 2.11 V at ff
       through the 400 pH, where the deck says the rails follow it.
     - Mended: the supplies rise exponentially with a 2.5 ns time
       constant, which settles the supply loop onto VDD from below at tt,
       ss and ff. The lane prints its worst rail overshoot
       (rail_overshoot_mv): 30.0, 29.7 and 28.4 mV at tt, ss and ff in
       hand runs, all of it the data's own bounce after start-up.
   * - At slow_cold under mismatch 6 of 16 slicers trimmed to code 127,
       so training would fail.
     - Mended: code 64 raised, trim capacitors widened. Crossed rows
       slicer_code_h and slicer_code_l, three corners, 8 samples.

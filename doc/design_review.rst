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
     - Pending: training in the logic bench and the lane at ss and ff.
   * - DR-4
     - The received clock could not drive the divider, and its reference set
       the phase spacing.
     - critical
     - rx_clock_fe is a replica summer against the pad's own RC average, a
       limiter to CMOS and a duty trim.
     - Lane run at tt with the clock front end in transistors. Phase
       spacing at every corner is pending.
   * - DR-5
     - The RX word crossed into the core clock with no synchroniser.
     - major
     - Alignment, votes, decoding and checking run on the forwarded clk100;
       only quasi-static controls cross.
     - Pending: logic bench and flow.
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
     - Pending: logic bench.
   * - DR-8
     - The impedance search could not report failure.
     - major
     - Final code and its neighbour must vote apart; reset code mid-range.
     - Pending: logic bench. The driver's reset code is 32, mid-range.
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
     - Not built yet (training). Rule for the logic: change the delay code
       one step at a time, synchronised to ck, and rerun word alignment
       after every delay or duty change; the logic bench adds a mid-scan
       divider slip.
   * - SR-2
     - The slicer_trim bench feeds the summer from ideal half levels, so
       a mid-mode level that falls short of half a 1 at ss goes unseen.
     - Does not hold for the built driver. bench/blocks/tx_driver_mid.spice
       (schematic, ss, driver at code 42, rx_term at code 32) gives 0.8674 V
       for a 1 and 0.4321 V in mid mode, 1.65 mV below half a 1 at the pad,
       about 0.4 mV at the summer output. The pull-up keeps 68% of its leg
       in poly.
     - The slicer_trim bench is not built yet. Its pending row carries the
       rule: drive the summer from calibrated tx_driver copies in mid mode
       through the channel resistance and rx_term.
   * - SR-3
     - Training steps are started by software, while the far die sends
       calibration patterns on a fixed schedule from reset, so a late
       start meets coded data and every search ends at a rail.
     - Holds for the plan.
     - Not built yet (logic). Rule: the transmit pattern is selected by
       register and held until the next write; the library orders steps
       across both dies; the logic bench tests a late start and a retry
       with two instances.
   * - SR-4
     - A 0.6 UI delay range is shorter than the error-free window whose
       two edges the timing step must find.
     - Holds for the plan. rx_clock_delay was built with a 7-bit code and
       1700 ps of range at tt (schematic, bench/blocks/rx_clock_delay.spice),
       about 1360 ps at ff by the kit's FO4 ratio, against 1250 ps needed.
       The largest step is 14.9 ps at tt and about 19 ps at ss by the same
       ratio, against 20 ps.
     - Range fixed in the block; ss and ff runs pending. Rule for the
       logic: the timing step fails unless both edges of one window are
       found.
   * - SR-5
     - No configuration checks DRC and LVS of the drawn block.
     - Holds for the plan.
     - Not built yet (layout). A configuration of kind analog for the drawn
       block, with DRC, LVS and its extracted netlist in the lane, comes
       with the layout; it stands in the pending list.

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
       inside the compared window, and the TX rail's peak droop printed.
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
     - Serialiser bench at tt printing each input's margin to its window.
       The runs at ss and ff are pending.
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
       compared.
   * - DR-10
     - CI would have overrun its time.
     - minor
     - A CPU tally, a lane of about 6 CPU minutes, faults on short benches.
     - The CI log's time per bench, recorded in the datasheet.

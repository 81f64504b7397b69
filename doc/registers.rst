.. ==============================================================================
.. registers.rst        Menip logic: ports, register map, training
.. ==============================================================================

=====================
Menip logic registers
=====================

1 Design
========

The logic (``rtl/menip_logic.sv``) runs at 100 MHz on 16-bit words per wire.
It holds the PPD encoder and decoder, the 16:8 transmit and 8:16 receive
stages at 200 MHz, an APB register block, the training sequencer with its
calibrations, and PRBS generation and checking. Software reaches it only
through the registers below.

Two clock domains meet in the logic. The core domain (``clk``) holds the
registers, the sequencer, the impedance search and the transmit path. The
receive domain (``rx_clk100`` and ``rx_clk200`` from the forwarded clock)
holds the 8:16 stage, the slicer vote counters, word alignment, decoding,
the PRBS checker and the delay and duty codes. Every domain's reset is
asserted with ``rst_n`` and released on its own clock. Only requests,
results and status cross between the domains, through two-flop
synchronisers and toggle handshakes, so the two 100 MHz clocks are
asynchronous to each other. ``rtl/menip_logic.sdc`` declares them so.

Impedance codes lower the impedance as they rise, and a slicer's threshold
rises with its trim code.

2 Ports
=======

The top module's ports are listed below. Vectors are packed by wire, pair or
group with the lowest index in the lowest bits.

.. list-table::
   :header-rows: 1
   :widths: 14 6 8 72

   * - Port
     - Dir
     - Clock
     - Meaning
   * - ``clk``
     - in
     -
     - core clock, 100 MHz
   * - ``rst_n``
     - in
     - async
     - reset of both domains, active low
   * - ``auto_train``
     - in
     - static
     - run the whole training on the schedule after reset
   * - ``psel`` ``penable`` ``pwrite`` ``paddr[7:0]`` ``pwdata[31:0]``
     - in
     - ``clk``
     - APB slave, byte address, 32-bit registers
   * - ``prdata[31:0]`` ``pready`` ``pslverr``
     - out
     - ``clk``
     - APB read data, always ready, no error
   * - ``train_ready`` ``train_fail``
     - out
     - ``clk``
     - copies of STATUS.READY and of a failed step
   * - ``tx_payload[95:0]``
     - in
     - ``clk``
     - transmit data, group g and UI u at bits 48g+3u (A), +1 (B), +2 (C)
   * - ``tx_clk200``
     - in
     -
     - transmit word clock, 200 MHz, its rising edges on those of ``clk``
   * - ``tx_word[63:0]``
     - out
     - ``tx_clk200``
     - tx_retimer inputs, wire w at bits 8w+7..8w, bit 8w (d0) sent first
   * - ``tx_mid[7:0]``
     - out
     - static
     - tx_driver mid input of each wire
   * - ``zp[5:0]`` ``zn[5:0]``
     - out
     - static
     - driver pull-up and pull-down codes, also the clock driver's
   * - ``rzn[5:0]``
     - out
     - static
     - rx_term code
   * - ``zq_zp[5:0]`` ``zq_zn[5:0]``
     - out
     - static
     - zq_replica codes during the search
   * - ``zq_select``
     - out
     - static
     - comparator input, 0 for zqpad, 1 for zqmid
   * - ``zq_clock``
     - out
     - ``clk``
     - zq_comparator clock, two cycles high for each vote
   * - ``zq_vote``
     - in
     - async
     - zq_comparator output, 1 when its input is above vdd/2
   * - ``rx_clk200`` ``rx_clk100``
     - in
     -
     - rx_divider word clocks, ``rx_clk100`` rising with a ``rx_clk200`` edge
   * - ``rx_high[31:0]`` ``rx_low[31:0]``
     - in
     - ``rx_clk200``
     - rx_retimer dh0..dh7 and dl0..dl7 of pair p at bits 8p+7..8p, bit
       8p+i from phase i mod 4, bit 8p first in time
   * - ``th[111:0]`` ``tl[111:0]``
     - out
     - static
     - H and L slicer trim, pair p and phase k at bits 28p+7k+6..28p+7k
   * - ``dl[6:0]``
     - out
     - ``rx_clk100``
     - rx_clock_delay code, moved one step at a time
   * - ``dc[3:0]``
     - out
     - ``rx_clk100``
     - rx_clock_fe duty trim, moved one step at a time
   * - ``rx_payload[95:0]``
     - out
     - ``rx_clk100``
     - received data, packed as ``tx_payload``
   * - ``rx_valid``
     - out
     - ``rx_clk100``
     - the receive word is aligned

Pair p is wires 2p (positive) and 2p+1 (negative), and group g is pairs 2g
(O) and 2g+1 (E). Pair 0 is the pair built in transistors, so the codes
th0..th3 and tl0..tl3 of the lane are the fields of pair 0. The L slicer
input is the pair inverted, so ``rx_low`` is 1 when the pair is below minus
its L threshold. The decoder's L is the inverse of ``rx_low``.

3 Register map
==============

The registers are 32 bits wide at word addresses. Unlisted bits and
addresses read 0 and ignore writes. The slave has no wait states, and a
write takes effect on the cycle after its access phase. The table below
gives the map.

.. list-table::
   :header-rows: 1
   :widths: 10 22 68

   * - Address
     - Name
     - Content
   * - 0x00
     - CONTROL
     - step starts, abort, trim select
   * - 0x04
     - STATUS
     - step, busy, done bits, failed step and cause
   * - 0x08
     - PATTERN
     - transmit pattern select
   * - 0x10 to 0x20
     - TIMEOUT_*
     - time-out of each step in core cycles
   * - 0x24
     - ZQ_CONFIG
     - comparator votes and settling
   * - 0x28
     - RX_CONFIG
     - words counted by the receive votes
   * - 0x2C
     - TIMING_CONFIG
     - duty ratio, half UI, window rules
   * - 0x30
     - PRBS_CONFIG
     - PRBS count time and error limit
   * - 0x40 to 0x50
     - ZP, ZN, RZN, DC, DL
     - impedance, duty and delay codes
   * - 0x60 to 0x6C
     - TRIM_H0 to TRIM_H3
     - H slicer trim of pairs 0 to 3
   * - 0x70 to 0x7C
     - TRIM_L0 to TRIM_L3
     - L slicer trim of pairs 0 to 3
   * - 0x80
     - TRIM_FAIL
     - slicers that failed a trim check
   * - 0x84
     - ALIGN_STATUS
     - rotation and votes of the last alignment
   * - 0x88, 0x8C
     - WINDOW_EVEN, WINDOW_ODD
     - delay window of phases p0/p2 and p1/p3
   * - 0x90
     - PRBS_ERRORS
     - PRBS bit error counter
   * - 0x94
     - PRBS_STATUS
     - checker lock

3.1 Control and status
----------------------

CONTROL starts the steps. A start bit reads 0 and acts when written 1. A
start written while a step runs is ignored. The fields are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 8 56

   * - Field
     - Bits
     - Access
     - Reset
     - Meaning
   * - START_ALL
     - 0
     - W1
     - 0
     - restart the schedule and run every step in order on it
   * - START_IMPEDANCE
     - 1
     - W1
     - 0
     - run the impedance step
   * - START_TRIM
     - 2
     - W1
     - 0
     - run the slicer trim step on the slicers of TRIM_H and TRIM_L
   * - START_ALIGN
     - 3
     - W1
     - 0
     - run word alignment
   * - START_TIMING
     - 4
     - W1
     - 0
     - run the delay and duty scan
   * - START_PRBS
     - 5
     - W1
     - 0
     - run the PRBS check
   * - ABORT
     - 7
     - W1
     - 0
     - stop the running step, which then fails with cause 7
   * - TRIM_H
     - 8
     - RW
     - 1
     - the trim step searches the H slicers
   * - TRIM_L
     - 9
     - RW
     - 1
     - the trim step searches the L slicers
   * - CLEAR_ERRORS
     - 16
     - W1
     - 0
     - clear PRBS_ERRORS
   * - PRBS_MONITOR
     - 17
     - RW
     - 0
     - keep the PRBS checker counting outside the PRBS step

STATUS reports the step that runs or ran last. DONE bits are cleared when
their step starts and set when it passes. READY is set while every DONE bit
is set. FAILED names the step that failed and is cleared by the next start.
The fields are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 8 56

   * - Field
     - Bits
     - Access
     - Reset
     - Meaning
   * - STEP
     - 2:0
     - RO
     - 0
     - step running or run last, numbered as below
   * - BUSY
     - 3
     - RO
     - 0
     - a step runs or waits for its slot
   * - READY
     - 4
     - RO
     - 0
     - every step has passed
   * - SCHEDULE
     - 5
     - RO
     - 0
     - the schedule is running
   * - DONE
     - 12:8
     - RO
     - 0
     - bit 7+n set when step n passed
   * - FAILED
     - 18:16
     - RO
     - 0
     - number of the failed step, 0 when none
   * - CAUSE
     - 23:20
     - RO
     - 0
     - why it failed

The steps are numbered as follows.

.. list-table::
   :header-rows: 1
   :widths: 10 30

   * - Number
     - Step
   * - 1
     - impedance
   * - 2
     - slicer trim
   * - 3
     - word alignment
   * - 4
     - timing
   * - 5
     - PRBS

The failure causes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 70

   * - Cause
     - Meaning
   * - 1
     - time-out
   * - 2
     - an impedance check code voted on the wrong side, or the search
       ended below code 2 or above code 60
   * - 3
     - a slicer did not flip between codes 0 and 127 while the others did,
       so its target lies beyond the trim range (see TRIM_FAIL)
   * - 4
     - no rotation won the alignment vote
   * - 5
     - the timing scan found neither overlapping windows nor a usable gap
       (section 4.3), or p0/p2 counted errors at a checked code after the
       duty move
   * - 6
     - the duty code needed is outside 0 to 15, or p1/p3 counted errors at
       a checked code after the duty move
   * - 7
     - aborted
   * - 8
     - PRBS errors above PRBS_LIMIT, or the checker did not lock
   * - 9
     - the codes two below and three above a slicer's result did not vote
       1 and 0 (see TRIM_FAIL)

3.2 Transmit pattern
--------------------

The transmit pattern is held at the value written until the next write.
Value 0 follows the schedule of section 4. PATTERN's fields are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 8 56

   * - Field
     - Bits
     - Access
     - Reset
     - Meaning
   * - SELECT
     - 2:0
     - RW
     - 0
     - 0 schedule, 1 zero, 2 mid H, 3 mid L, 4 alignment, 5 PRBS,
       6 payload
   * - SENT
     - 10:8
     - RO
     - 1
     - pattern sent now, coded as SELECT without 0

Mid H drives the positive wire of each pair in mid mode and the negative
wire at 0, so the pair sits at (1/2, 0), the H target. Mid L gives (0, 1/2),
the L target. The alignment pattern repeats every 16 UI on both groups as
the ABC sequence 3, 0, 3, 1, 6, 0, 7, 3, 0, 6, 3, 6, 3, 6, 6, 1 (UI 0 first,
A the most significant bit). Any two of its rotations differ in at least 30
of the 64 slicer decisions of a group, and every slicer sees at least two
rising and two falling transitions each word. PRBS is PRBS15
(x^15 + x^14 + 1) spread over both groups, 96 bits a word in the bit order
of ``tx_payload``.

3.3 Time-outs and search settings
---------------------------------

Each step fails with cause 1 when it runs longer than its time-out, counted
in core cycles from its start. The time-outs also set the length of each
slot of the schedule. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 22 8 8 10 40

   * - Address
     - Field
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0x10
     - TIMEOUT_IMPEDANCE
     - 15:0
     - RW
     - 600
     - impedance step
   * - 0x14
     - TIMEOUT_TRIM
     - 15:0
     - RW
     - 800
     - trim step, half for H and half for L on the schedule
   * - 0x18
     - TIMEOUT_ALIGN
     - 15:0
     - RW
     - 200
     - alignment step
   * - 0x1C
     - TIMEOUT_TIMING
     - 15:0
     - RW
     - 5000
     - timing step
   * - 0x20
     - TIMEOUT_PRBS
     - 15:0
     - RW
     - 1200
     - PRBS step

The search settings are listed below. A vote counts the words of the
receive domain, and each word gives every slicer four decisions.

.. list-table::
   :header-rows: 1
   :widths: 12 22 8 8 10 40

   * - Address
     - Field
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0x24
     - ZQ_VOTES
     - 3:0
     - RW
     - 5
     - comparator votes per decision, odd
   * - 0x24
     - ZQ_SETTLE
     - 15:8
     - RW
     - 8
     - core cycles from a code change to the first vote
   * - 0x28
     - TRIM_WORDS
     - 4:0
     - RW
     - 8
     - words per slicer vote
   * - 0x28
     - ALIGN_WORDS
     - 12:8
     - RW
     - 8
     - words per alignment
   * - 0x28
     - COUNT_WORDS
     - 20:16
     - RW
     - 8
     - words per error count in the timing scan
   * - 0x28
     - DISCARD_WORDS
     - 27:24
     - RW
     - 4
     - words dropped after a code change before counting
   * - 0x2C
     - DUTY_RATIO
     - 7:0
     - RW
     - 0x16
     - duty codes per delay code, signed, 4 fraction bits
   * - 0x2C
     - MIN_WIDTH
     - 11:8
     - RW
     - 4
     - fewest clean delay codes that make a window, and that bound a gap
   * - 0x2C
     - HALF_UI
     - 25:24, 15:12
     - RW
     - 26
     - delay codes in half a UI, bits 5:4 and 3:0
   * - 0x2C
     - ERROR_LIMIT
     - 23:16
     - RW
     - 0
     - errors of a phase pair at one delay code still counted clean
   * - 0x2C
     - SCAN_ALIGN_WORDS
     - 31:28
     - RW
     - 4
     - words per alignment at each delay code of the scan
   * - 0x30
     - PRBS_TIME
     - 15:0
     - RW
     - 1000
     - core cycles over which the PRBS step counts errors
   * - 0x30
     - PRBS_LIMIT
     - 31:16
     - RW
     - 0
     - most errors with which the PRBS step passes

DUTY_RATIO is the delay step divided by the duty step, both in ps, at the
operating corner. A positive ratio means that a higher duty code delays
phases p1 and p3. The block runs of rx_clock_delay and rx_clock_fe give 1.2
to 1.5 over the corners, and the reset value is the typical corner's 1.375.

HALF_UI is half a UI divided by the mean step of rx_clock_delay over its
127 steps at the operating corner, rounded to whole codes. Only the gap
rule of the timing step uses it (section 4.3). The block runs give 22 to
30 codes over the corners, and the reset value is the typical corner's 26.
Its two parts fill the free fields of TIMING_CONFIG, so the library writes
it with DUTY_RATIO in one access. Software must write the corner's own
ratio and half UI before the timing step or a start of the schedule.

3.4 Codes
---------

Every code register reads back the code in use, which training writes, and
a write sets it by hand. A write to DC or DL moves the code one step at a
time on ``rx_clk100`` to the value written, and MOVING reads 1 until it gets
there. The code registers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 8 8 10 50

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0x40
     - ZP
     - 5:0
     - RW
     - 32
     - driver pull-up code
   * - 0x44
     - ZN
     - 5:0
     - RW
     - 32
     - driver pull-down code
   * - 0x48
     - RZN
     - 5:0
     - RW
     - 32
     - termination code
   * - 0x4C
     - DC
     - 3:0
     - RW
     - 8
     - duty trim; bit 31 MOVING
   * - 0x50
     - DL
     - 6:0
     - RW
     - 64
     - clock delay; bit 31 MOVING
   * - 0x60 + 4p
     - TRIM_Hp
     - 30:0
     - RW
     - 64 each
     - H slicer codes of pair p, phase k at bits 8k+6..8k
   * - 0x70 + 4p
     - TRIM_Lp
     - 30:0
     - RW
     - 64 each
     - L slicer codes of pair p, phase k at bits 8k+6..8k

3.5 Results
-----------

The result registers are read only and hold the outcome of the last step
that wrote them. Each half of TRIM_FAIL is written by the search of its own
slicers. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 8 8 56

   * - Address
     - Field
     - Bits
     - Reset
     - Meaning
   * - 0x80
     - TRIM_FAIL_H
     - 15:0
     - 0
     - bit 4p+k set when the H slicer of pair p, phase k failed a check
   * - 0x80
     - TRIM_FAIL_L
     - 31:16
     - 0
     - bit 16+4p+k for the L slicers
   * - 0x84
     - ROTATION
     - 3:0
     - 0
     - UIs by which the raw word lags the aligned word
   * - 0x84
     - ALIGNED
     - 8
     - 0
     - a rotation won the vote
   * - 0x84
     - VOTES
     - 20:16
     - 0
     - words that voted for it
   * - 0x88, 0x8C
     - FIRST
     - 6:0
     - 0
     - first clean delay code of the window
   * - 0x88, 0x8C
     - LAST
     - 14:8
     - 0
     - last clean delay code of the window
   * - 0x88, 0x8C
     - FOUND
     - 16
     - 0
     - both edges were found
   * - 0x90
     - PRBS_ERRORS
     - 31:0
     - 0
     - decoded bit errors counted while locked, saturating
   * - 0x94
     - LOCKED
     - 0
     - 0
     - the PRBS checker is locked

4 Training
==========

Training runs impedance, slicer trim, timing, word alignment and PRBS, in
that order. Timing comes ahead of alignment because the reset delay code can
sample in the closed part of the UI, where no rotation wins, while the
timing scan aligns the word at every delay code. Each step can be started
by software, which must first set the far die's PATTERN to what the step
receives (mid H, mid L, alignment or PRBS). After START_ALL, or at reset
with ``auto_train`` high, the sequencer runs every step on its own. The
library's ``menip_start_schedule`` writes DUTY_RATIO and HALF_UI and then
START_ALL, so the schedule runs with the corner's values, while
``auto_train`` runs it with the reset values. Each die then follows the
same schedule, and each step and the far transmitter's pattern keep to the
slots below, each as long as its step's time-out. A step that fails stops
the sequence, while the transmitter keeps to the schedule, so the far die
is not disturbed.

The two dies need not start together, and no step relies on the far die's
slots being in step with its own. The trim step waits for the mid pattern
(4.2), the timing scan starts again once the alignment pattern is seen
(4.3), and every step checks its result before it passes. A far die whose
schedule starts up to 1 us late trains on both dies. When it is later, the
far pattern leaves before a step has finished, and that step fails.

The schedule has no retry. Alignment already repeats its vote until its
slot ends, and the other steps fail on a fault rather than on noise, so a
retry would only fail again. Software recovers a failed schedule by running
the steps itself.

.. list-table::
   :header-rows: 1
   :widths: 20 20 40

   * - Slot
     - Transmit pattern
     - Receive step
   * - impedance
     - mid L
     - impedance
   * - trim, first half
     - mid H
     - H slicers
   * - trim, second half
     - mid L
     - L slicers
   * - timing
     - alignment
     - timing
   * - alignment
     - alignment
     - word alignment
   * - PRBS
     - PRBS
     - PRBS check
   * - after
     - payload
     - none

4.1 Impedance
-------------

The replica pull-up is compared at zqpad with the external 200 ohm, and its
code is found by a six-bit binary search on the majority of ZQ_VOTES
comparator votes. A vote of 1 means the pull-up is too strong. The pull-down
is then searched at zqmid against the calibrated pull-up, where a vote of 1
means it is too weak. Each search keeps the highest code that is not too
strong.

The result is then checked on two codes clear of the comparator's decision.
The code two below the result must vote not too strong, and the code three
above it too strong, or the step fails. A comparator stuck at either value
fails this check, and a result below 2 or above 60 fails at once because a
check code would fall outside the range. Note that a code on the
comparator's decision votes either way however many votes are taken, and a
code within its noise often does. Two neighbouring codes can both lie that
close, and the search can then end on either side of them, so the check
keeps two codes away below and three above. On success ZP takes the pull-up
code, and ZN and RZN the pull-down code. The drivers keep their codes until
the step passes. The codes do not follow temperature or supply, so the 45 to
55 ohm figures hold where the step ran. Software runs the impedance step
again after the die's temperature or supply has moved.

A time-out or an abort stops the search where it is, and every start of the
step begins a new search, so a retry never takes the result of an earlier
attempt.

4.2 Slicer trim
---------------

All selected slicers are searched at once. For each vote the trim codes are
set, DISCARD_WORDS words are dropped, and each slicer's decisions over
TRIM_WORDS words are counted. A majority of ones means that its threshold
lies below the input.

The trim codes have seven bits, and code 64 is the reset value. The search
starts with a vote at code 0 and one at code 127, which must give 1 and 0 on
every slicer. The mid pattern on the pair does this, and the opposite mid
pattern never does, so the votes show that the far die is sending the
pattern. While no slicer flips, the two votes are repeated until the
pattern arrives or the step times out. A slicer that does not flip while
others do has its target beyond the trim range, and when that is seen in two
pairs of votes in a row the step fails with cause 3.

Note that code 0 can lie below 0 mV at the slicer input, so a zero pattern
can flip some slicers or all of them. The schedule therefore sends mid L in
the impedance slot, and a far die that starts late sends the opposite mid
pattern, not zero, while the H slicers wait. A far die still in reset when
the trim step starts does send zero. When only some slicers flip on it, the
step fails with cause 3, and when the pattern changes during the search, it
fails with cause 9. A zero pattern that lasts through the whole step and
flips every slicer would leave thresholds near 0 mV, which the trim step
cannot tell from a trained result.

Each of the seven bits is then set, voted and kept on a majority of ones.
Finally the code two below each slicer's result must vote 1 and the code
three above it 0, or the step fails with cause 9. These votes show that the
pattern stayed through the search. The codes next to the result lie within
the vote noise of the target, where a vote can go either way, so the check
keeps clear of them. Slicers that fail either check are marked in
TRIM_FAIL.

4.3 Timing
----------

The delay code is walked to 0 and scanned up one step at a time. At each
code the word is aligned again over SCAN_ALIGN_WORDS words, and the
decisions that differ from the pattern are counted for each phase over
COUNT_WORDS words. Each phase pair is counted at the last rotation that won
and at one UI either side of it, and the fewest errors of the three count.
The vote fails while one pair samples across an edge, or after it has passed
an edge that the other pair has not reached, and each pair must still be
judged on its own UI. A code is clean for phases p0/p2 (or p1/p3) when their
errors are at most ERROR_LIMIT. A window is a run of at least MIN_WIDTH
clean codes with an erroring code on each side, so a run that is clean at
code 0 does not count. A gap is a run of erroring codes with at least
MIN_WIDTH clean codes on each side. Shorter clean runs between erroring
codes come from jitter at the edge of the closed part of the UI and are
counted into the gap. Each pair keeps the first gap that it finds.

The scan stops at the first p0/p2 and p1/p3 windows that overlap, which is
the window rule. When the scan starts inside the eye, a whole window needs
about 1 UI plus the window's width of delay line, so a short line can end
without one. The gap rule then applies at code 127. Both pairs must have
found a gap, and the two gaps must overlap or lie within 4 codes of each
other. The eye centre lies half a UI from the gap centre, so the delay
target is the p0/p2 gap centre plus HALF_UI, or minus HALF_UI when the sum
would pass code 127. The step fails with cause 5 when a pair has no gap,
when the gaps lie further apart, or when neither target falls within codes
0 to 127.

Codes scanned before a rotation first wins may have been counted while the
far die was still sending another pattern. The scan therefore starts again
from code 0 when the first win comes above code 0, and windows count only
after a win.

The duty code is then moved by DUTY_RATIO times the offset of the p1/p3
centre from the p0/p2 centre, taken from the windows under the window rule
and from the gaps under the gap rule. A duty code outside 0 to 15 fails the
step with cause 6. After the move both pairs are counted at the winning
rotation at two checked codes. Under the window rule these lie two codes
inside each end of the p0/p2 window, and under the gap rule two codes
inside the clean runs on each side of the p0/p2 gap. Errors of p1/p3 there
fail the step with cause 6, and errors of p0/p2 with cause 5. The delay is
then walked to its target and the word is aligned once more. The checked
codes sit at edges that the scan measured, so a wrong HALF_UI moves the gap
rule's centre without failing the step.

4.4 Word alignment
------------------

Each received word is compared with the sixteen rotations of the alignment
pattern over the 64 slicer decisions of group 0, which shares its rotation
with group 1. A word votes for a rotation that differs from it in at most
14 decisions, so it votes for one rotation at most, and a rotation wins
with more than half of the ALIGN_WORDS words. The receive word of both
groups is then shifted by that rotation before decoding.

4.5 PRBS
--------

The checker loads its state from one received word, locks when the next
word matches, and then counts bit errors for PRBS_TIME core cycles. The step
passes when the count is at most PRBS_LIMIT. After the step the checker
stops counting unless PRBS_MONITOR is set, because the link then carries
the payload.

4.6 Training time
-----------------

Each step's length in core cycles is given below for the default settings,
counted from its start to its DONE bit. A receive operation costs about 12
cycles of handshakes besides the words that it counts. A step started by
software first waits 16 cycles for the far pattern. The impedance,
alignment and PRBS figures come from a design run in Icarus of the logic
looped back on itself through a behavioural slicer with a 14 ps delay step,
and the trim and timing figures follow from their formulas. The training
time that the specification's row is judged on comes from the logic
testbench on the model's tables.

.. list-table::
   :header-rows: 1
   :widths: 16 44 20

   * - Step
     - Cycles
     - Default
   * - impedance
     - 2 legs of 8 decisions, each ZQ_SETTLE + 4 ZQ_VOTES + 2
     - 485
   * - slicer trim
     - per half 16 + 11 votes of about 12 + DISCARD_WORDS + TRIM_WORDS
       while the mid pattern is present
     - 2 x 280
   * - timing
     - 16 + walk to 0, then each code about 19 + DISCARD_WORDS +
       SCAN_ALIGN_WORDS + COUNT_WORDS, then two checked codes and the walk
       to the centre
     - 33 a code
   * - alignment
     - 16 + about 12 + DISCARD_WORDS + ALIGN_WORDS
     - 42
   * - PRBS
     - about 40 + PRBS_TIME
     - 1040

The gap rule always scans to code 127. In the logic testbench on the ff
tables with timing_sweep's fast setting, such a timing step took about
4600 cycles against TIMEOUT_TIMING's 5000.

With the schedule, training takes the sum of the time-outs, 7800 cycles
(78 us) at reset.

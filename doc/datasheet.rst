.. ==============================================================================
.. datasheet.rst        Menip datasheet: design, blocks, lane figures
.. ==============================================================================

===============
Menip datasheet
===============

1 Design
========

Menip is a die-to-die transmit-and-receive slice for chiplets on a silicon
interposer, in SKY130 at 1.8 V. Eight single-ended wires run at 1.6 GBd
(UI 625 ps) with paired pseudo-differential (PPD) coding. In each UI three
bits map onto the odd pair (O) and the even pair (E), and no pair ever
carries (1,1). A pair symbol is + for wires (1,0), 0 for (0,0) and - for
(0,1), so four pairs carry 9.6 Gb/s. The channel is twisted at vias, so
crosstalk from outside a pair reaches both of its wires alike and the
pseudo-differential receiver rejects it as common mode. A ninth wire
forwards an 800 MHz clock centred on the data.

The map below follows the encoder equations of "A 16.5-Tb/s/mm
Noise-Tolerant Transceiver with Crosstalk-Equalized Twisted Channel and
Paired Pseudo-Differential Signaling", Fig. 3. It is the interface between
RTL, model and benches.

.. list-table::
   :header-rows: 1

   * - ABC
     - 111
     - 110
     - 101
     - 100
     - 011
     - 010
     - 001
     - 000
   * - O, E
     - +, 0
     - +, -
     - 0, 0
     - 0, -
     - -, +
     - -, 0
     - 0, +
     - -, -

Each transmit wire retimes an 8-bit word at 200 MHz into four bits on
quarter-rate phases, serialises them 4:1 and drives the pad through a
segmented P-over-N source-series-terminated driver. The receiver terminates
each wire with an N-type 50 ohm leg to ground, so a 0 sits at ground and a 1
at VDD*Rt/(Rd+Rch+Rt), about 0.72 V at tt with the channel's 26 ohm. A
degenerated PMOS summer takes the pair's difference, and four quarter-rate
pairs of StrongARM slicers decide it against the H and L thresholds. The
forwarded clock passes a replica front end, a trained delay and a
divide-by-two that gives the four 400 MHz phases.

::

   per wire
   word 8b @200M -> tx_retimer 8:4 -> tx_serializer 4:1 -> tx_driver -> pad 150 fF
                  twisted coupled RLGC channel, 2 mm, nine wires
   pad 150 fF -> rx_term -> rx_summer (pair) -> 4 x (rx_slicer H, rx_slicer L) -> rx_retimer 4:8
   clock pad -> rx_term -> rx_clock_fe -> rx_clock_delay -> rx_divider -> p0..p3, clk200, clk100
   each die's VDD and VSS reach the supply through 400 pH; tx_decap on each die

The L slicer is the same cell as the H slicer with its inputs swapped, so
its output is 1 when the pair is below the L threshold. The logic decodes
with that sense.

2 Blocks
========

Each block is one hand-written subcircuit in ``spice/``, with kit devices,
junction areas on every MOSFET and estimated wire loads. Supplies are the
last two ports (vdd, vss) of every block. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Block
     - Ports besides vdd, vss
     - Function
   * - tx_retimer
     - d0..d7 clk200 p0..p3 q0..q3
     - 8:4 retiming; q0, q1 launched on p2, q2, q3 on p0
   * - tx_serializer
     - d0..d3 p0..p3 out
     - out = d_k from p_k rising to p_k+1 rising
   * - tx_driver
     - din zp0..zp5 zn0..zn5 mid pad
     - binary-weighted SST segments, mid mode at VDD/2
   * - tx_decap
     - (none)
     - 1.27 nF MOS decoupling in series with 1.08 ohm
   * - rx_term
     - pad tap zn0..zn5
     - N-type leg of the driver's pull-down units, tap through 100 ohm
   * - rx_summer
     - inp inn outp outn bias
     - degenerated PMOS pair, outp - outn = G (inp - inn)
   * - rx_bias
     - bias
     - Vgs-over-R reference, 50 uA unit
   * - rx_slicer
     - inp inn clk t0..t5 q
     - PMOS StrongARM, built-in threshold, 6-bit capacitive trim
   * - rx_retimer
     - h0..h3 l0..l3 p0..p3 clk200 dh0..dh7 dl0..dl7
     - 4:8 retiming of H and L decisions, dh0 the earliest UI
   * - rx_clock_fe
     - pad dc0..dc3 bias ck ckb
     - replica summer against the pad's RC average, limiter, duty trim
   * - rx_clock_delay
     - ck ckb dl0..dl6 cko ckob
     - 34-stage line with switched capacitor loads, 7-bit code
   * - rx_divider
     - ck ckb p0..p3 clk200 clk100
     - divide-by-two on both edges, word clocks, any start state

The figures below come from each block's own testbench in ``bench/blocks/``,
run on the schematic at tt (1.8 V, 27 C). None was run at ss or ff yet.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Block
     - Figure at tt (schematic)
     - Value
   * - tx_driver
     - pull-up / pull-down at code 32
     - 50.6 / 49.6 ohm
   * - tx_driver
     - mid mode source impedance, far-end level
     - 55.8 ohm, 0.359 V
   * - tx_driver
     - far-end edge 20-80% rise / fall, into 150 fF, 26 ohm, 150 fF, 50 ohm
     - 32 / 36 ps
   * - tx_driver
     - MOSFETs a copy
     - 116
   * - tx_serializer
     - phase to out delay, spread over data
     - 148 ps, 0.8 ps
   * - tx_serializer
     - retimer hold margin q1, q3 to the window edge (setup > 1 ns)
     - 154 ps
   * - tx_decap
     - supply loop Q with 400 pH on each rail
     - 0.73
   * - rx_term
     - leg at code 32, at 0.71 V and near 0 V
     - 53.0 / 49.8 ohm
   * - rx_summer
     - gain, L+ for (0.71 V, 0 V)
     - 0.232, 166 mV
   * - rx_summer
     - compression at the full level, peaking
     - -2.8% (expansion), 3.8 dB
   * - rx_summer
     - output common mode, supply current
     - 0.34 V, 1.12 mA
   * - rx_slicer
     - threshold at codes 32, 0, 63 (0.45 V common mode)
     - 79.1, 25.0, 130.8 mV
   * - rx_slicer
     - LSB at mid code, clock to q at 5 mV overdrive
     - 1.71 mV, 432 ps
   * - rx_clock_fe
     - ck duty at code 8, pad to ck delay
     - 49.6%, 348 ps
   * - rx_clock_fe
     - duty trim range
     - -45 / +40 ps
   * - rx_clock_delay
     - delay at codes 0, 64, 127
     - 1774, 2592, 3474 ps
   * - rx_clock_delay
     - mean step, supply sensitivity at code 127
     - 13.4 ps, 1.6 ps/mV
   * - rx_divider
     - phase spacing p0 to p3, start states that divide
     - 625 +- 0.4 ps, 5 of 5
   * - rx_retimer
     - bit mismatches over 80 bits, word setup / hold margin
     - 0, 953 / 355 ps

3 Channel
=========

The channel is 2 mm of interposer, modelled as coupled RLGC ladders for
eight data wires and the clock wire, with skin-effect (R parallel L) and
dielectric branches, two cells for each of eight segments, and a K element
between every two inductors of a cell. ``channel/generate_channel.py``
writes the twisted and untwisted netlists and the twist table
``channel/channel_twist.txt``. The per-unit-length values come from
closed-form estimates for copper 1.6 um wide and 1.0 um thick at a 4.0 um
pitch, 1.5 um over a plane in oxide. No field solver was run. They are
listed below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - series resistance
     - 13.1 ohm/mm
   * - self inductance, nearest mutual inductance
     - 0.386 nH/mm, 0.069 nH/mm
   * - total capacitance of a data wire, of the clock wire
     - 148.7 fF/mm, 148.6 fF/mm
   * - nearest mutual capacitance
     - 34.2 fF/mm
   * - skin corner, loss tangent
     - 21 GHz, 0.002

At every via the eight data wires are permuted over the eight tracks. The
sequence was found by annealing from random starts on the summed
capacitive and inductive coupling of every pair of wires. Over the 2 mm the
summed mutual capacitance spreads by 9.9% and the summed mutual inductance
by 31.7% of their means. The clock runs behind a grounded shield track, with
the resistance and capacitance of a data wire.

``channel/channel_check.py`` ran the generated netlists in ngspice with
50 ohm and 150 fF at each end and printed the figures below (channel model,
no process corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DC resistance of each wire
     - 26.25 ohm
   * - S21 at 800 MHz, worst data wire, clock wire
     - -2.04 dB, -2.04 dB
   * - one-UI pulse against the inverse FFT of the AC response
     - 0.37 mV per volt of pulse, largest difference
   * - worst crosstalk to a pair's difference at 800 MHz, twisted
     - -75.6 dB
   * - the same, untwisted; worst single-ended crosstalk, untwisted
     - -46.3 dB; -47.8 dB

.. image:: plots/channel_loss.png

4 Lane
======

4.1 Bench
---------

``bench/lane.spice`` is the lane: the transistor pair (wires 0 and 1, each
with tx_retimer, tx_serializer and tx_driver), the forwarded clock (a third
tx_serializer fed 1010 on its own phase set, and a tx_driver), six aggressor
tx_drivers on wires 2 to 7, 150 fF pads at both ends, the twisted channel,
nine rx_term legs, the pair's summer, eight slicers and retimer, and the
clock path. Each die's VDD and VSS reach the bench supply through 400 pH,
and a tx_decap sits on each die. The aggressors draw their current through
the transmit die's inductance and are terminated by rx_term copies. Loads of
the blocks not built in transistors stand as capacitors: 65 fF on each phase
for the six slicers of the other three pairs, 30 fF on each word clock and
5 fF on each retimer output.

``bench/lane.tcl`` writes the run folder, runs ngspice and measures. Under
signoff it reads the corner's model header and the listed blocks from
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. By hand it builds them from
``build/models`` and ``spice/``, and ``-transistors`` keeps the named blocks
in transistors and takes the bench-only stand-ins of
``bench/behavioural/blocks.spice`` for the rest. The lane was first closed
on the stand-ins and then swapped block by block.

``bench/lane_stimulus.py`` writes the sources. The transmit phases and
clk200 come as a PLL would give them, with 30 ps edges (20 to 80%) through
50 ohm. Both PPD groups carry PRBS15 coded three bits a UI, the first from
seed 1. The second group's seed is the first that puts a step from 0 to 4
wires at 1 inside the compared window (seed 9, the step at UI 75), so the
worst supply step of the pattern is in every run. The words of the
transistor pair enter tx_retimer 0.25 ns after clk200 rises. The aggressor
inputs enter the drivers at the line rate, aligned with the pair's
serialiser output.

``bench/lane_measure.py`` samples the retimer's words half a word period
after each clk200 rising edge past 30 ns, decodes each UI from its H bit
and its L slicer output, and compares the symbols with those sent at the
lag that fits best. A comparison that fits no lag clearly fails the run.
It measures both sub-eyes of outp - outn against the symbols sent, and the
energy and the transmit rail's droop from the supply waveforms.

4.2 Codes
---------

Until the logic trains them, the codes are set by hand at tt in
``bench/lane_codes_tt.txt`` and used at every corner. They are listed
below.

.. list-table::
   :header-rows: 1

   * - Code
     - Value
     - Reason
   * - driver zp, zn
     - 32
     - reset code, 50.6 / 49.6 ohm at tt
   * - rx_term zn
     - 34
     - 50 ohm at the 1 level (code 32 gives 53 ohm there)
   * - slicer trim th, tl
     - 26
     - 80 mV threshold at the summer's 0.34 V output common mode
   * - duty trim dc
     - 9
     - 50.0% duty of ck
   * - clock delay dl
     - 64
     - sampling near the eye centre with the clock launched 0.5 UI ahead
   * - clock lead
     - 0.5 UI
     - clock edges at the data centres at the transmit pads

4.3 Results at tt
-----------------

The lane was run by ``make lane`` at tt on the schematic of every block.
This run used ngspice's KLU solver, as the committed deck does. KLU cannot
find the lane's operating point at ff, and the default solver, which can,
runs the lane about twice as slowly, so the ff lane gives no figures yet.
The run printed the figures below. It
compared 152 symbols, which proves no error rate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - symbols compared, symbol errors
     - 152, 0
   * - upper and lower sub-eye height at the summer output
     - 170.4 mV, 168.2 mV
   * - upper and lower sub-eye width
     - 0.97 UI, 0.97 UI
   * - sampling point (ph0 rising) from the sub-eyes' common centre
     - -0.03 UI
   * - supply power, transmit and receive die
     - 99.5 mW, 10.2 mW
   * - clocked logic of the built pair, transmit and receive
     - 0.59 mW, 3.10 mW
   * - energy per bit of the slice
     - 12.6 pJ/b
   * - transmit rail's peak droop
     - 77.8 mV
   * - receive rail, lowest and highest
     - -21.9 mV, +28.7 mV
   * - cko period, rms and peak-to-peak deviation
     - 6.8 ps, 35 ps

The energy counts both dies' supply current, which holds all nine wires'
drivers and terminations, and adds three times the clocked logic of the
built pair for the three pairs not built in transistors, over 9.6 Gb/s.

.. image:: plots/lane_eye_tt.png

The summer's 3.8 dB of peaking shows as overshoot after each transition.
The received clock's period moves by 35 ps peak to peak. rx_clock_delay
alone moves by 1.6 ps/mV of supply at code 127, so the receive rail's
+-25 mV accounts for most of it. This is about 0.06 UI, the whole of the
plan's budget for sampling error after training, and a shorter or
supply-compensated line is the fix to weigh.

5 Run time
==========

A lane run at one corner took 2360 s of ngspice at tt, against the plan's
6 CPU minutes. It holds about 3200 MOSFETs. ngspice spends about 4 minutes
expanding the kit's MOSFET subcircuits, whose binned models it copies for
every instance, and then about 5 us a device for each Newton iteration, at
about 150 accepted time points a nanosecond. The driver was rebuilt from 230
to 116 MOSFETs a copy for this reason. Raising the largest time step from
10 ps to 25 ps gave no speed-up, because the step is set by the edges. The
largest remaining blocks are rx_retimer (532 MOSFETs), the eight slicers
(488) and rx_clock_delay (390). CI runs the three corners side by side, so
the lane sets CI's time at about one run. With the default solver a
clean-clone CI run reached the bench's 90 minute limit at every corner, so
the lane uses KLU.

6 Not yet verified
==================

The following were not run or not met, and stand in ``signoff/pending``
where they are rows of the specification:

- block benches at ss and ff, except the serialiser's;
- corners of the lane on trained codes (the codes are set by hand at tt);
- mismatch, the slicer trim bench and the summer rejection bench;
- the budget model, the logic, the training library and the flow;
- the layout of rx_term, rx_summer and one slicer pair.

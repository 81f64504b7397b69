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

.. ==============================================================================
.. datasheet.rst        Menip datasheet: blocks, calibration, model, logic and lane
.. ==============================================================================

===============
Menip datasheet
===============

1 Design
========

Menip is a die-to-die transmit-and-receive slice for chiplets on a silicon interposer, in SKY130
at 1.8 V. Eight single-ended wires run at 1.6 GBd (UI 625 ps) with paired pseudo-differential
(PPD) coding. In each UI three bits map onto the odd pair (O) and the even pair (E), and no pair
ever carries (1,1). A pair symbol is + for wires (1,0), 0 for (0,0) and - for (0,1), so four pairs
carry 9.6 Gb/s. The channel is twisted at vias, so crosstalk from outside a pair reaches both of
its wires alike and the pseudo-differential receiver rejects it as common mode. A ninth wire
forwards an 800 MHz clock centred on the data. The line rate is one parameter of the benches, and
the same circuits also run at 2.0 GBd (UI 500 ps) at tt (section 7.7).

The map below follows the encoder equations of "A 16.5-Tb/s/mm Noise-Tolerant Transceiver with
Crosstalk-Equalized Twisted Channel and Paired Pseudo-Differential Signaling", Fig. 3. It is the
interface between the logic, the model and the benches.

====  ====  ====  ====  ====  ====  ====  ====  ====
ABC   111   110   101   100   011   010   001   000
====  ====  ====  ====  ====  ====  ====  ====  ====
O, E  +, 0  +, -  0, 0  0, -  -, +  -, 0  0, +  -, -
====  ====  ====  ====  ====  ====  ====  ====  ====

Each transmit wire retimes an 8-bit word at 200 MHz into four bits on quarter-rate phases,
serialises them 4:1 and drives the pad through a segmented P-over-N source-series-terminated
driver. The receiver terminates each wire with an N-type 50 ohm leg to ground, so a 0 sits at
ground and a 1 at VDD*Rt/(Rd+Rch+Rt), about 0.71 V at tt with the channel's 26 ohm. A degenerated
PMOS summer takes the pair's difference, and four quarter-rate pairs of StrongARM slicers decide
it against the H and L thresholds. The L slicer is the H slicer with its inputs swapped, so its
output is 1 when the pair is below the L threshold. The forwarded clock passes a replica front
end, a trained delay line and a divide-by-two that gives the four 400 MHz phases.

The driver and termination codes come from a quarter-scale replica of the driver compared against
an external 200 ohm resistor. The logic runs the calibration, trims every slicer to its threshold,
trains the clock delay and duty, aligns the word and checks a PRBS. A C library reaches it only
through its registers.

::

   per wire
   word 8b @200M -> tx_retimer 8:4 -> tx_serializer 4:1 -> tx_driver -> pad 150 fF
                  twisted coupled RLGC channel, 2 mm, nine wires
   pad 150 fF -> rx_term -> rx_summer (pair) -> 4 x (rx_slicer H, rx_slicer L) -> rx_retimer 4:8
   clock pad -> rx_term -> rx_clock_fe -> rx_clock_delay -> rx_divider -> p0..p3, clk200, clk100
   calibration: zq_replica (zqpad to 200 ohm, zqmid) -> zq_comparator -> logic -> zp, zn, rzn
   each die's VDD and VSS reach the supply through 400 pH; tx_decap on each die

1.1 Results against the specification
-------------------------------------

The rows of the sign-off and the project's own rows are listed below with their limits, at the
corners and with the runs of section 2.2. A stretch row is recorded and not judged. The lane rows
come from the lane bench of CI bcf081e, on the drawn front end's extraction for the pair's
terminations, summer and phase-0 slicer pair, with every other block schematic. The lane compares
136 symbols a corner, which proves no error rate.

================================================  =====================  ===========  ===========  ===========
Row (CI bcf081e, lane bench)                      Limit                  tt           ss           ff
================================================  =====================  ===========  ===========  ===========
prbs_typical, prbs: symbol errors                 0                      0            0            0
prbs_typical_count, prbs_count: symbols compared  127 or more            136          136          136
subeye_height: smallest sub-eye height            80 mV or more at ss    228.1 mV     196.8 mV     261.3 mV
subeye_width: smallest sub-eye width              0.45 UI or more at ss  0.850 UI     0.845 UI     0.835 UI
model_agreement: model height against the lane    20% or less            0.64%        3.19%        0.01%
energy_per_bit (stretch)                          recorded               12.59 pJ/b   11.68 pJ/b   13.66 pJ/b
lane_threshold (project): worst slicer error      15 mV or less          1.97 mV      1.68 mV      1.05 mV
lane_capture_margin (project)                     100 ps or more         424 ps (p2)  508 ps (p1)  332 ps (p3)
model_width (project): model less lane width      0 UI or less           -0.050 UI    -0.118 UI    -0.009 UI
prbs_2g0 (stretch, lane_2g0 bench)                0 at tt                0 in 136     not run      not run
================================================  =====================  ===========  ===========  ===========

The energy leaves out the bench's transmit phase generator. The budget bench of CI bcf081e gives
the rows below. The driver rows are schematic, the opening and untwisted eye are model estimates
that assume 2 mV rms noise at the summer output and 5 ps rms random jitter, and training and the
logic cases are logic on the model's tables.

=======================================================  ===============  ========  ========  ========
Row (CI bcf081e, budget bench)                           Limit            tt        ss        ff
=======================================================  ===============  ========  ========  ========
driver_pullup: after calibration                         45 to 55 ohm     51.4 ohm  50.2 ohm  52.1 ohm
driver_pulldown: after calibration                       45 to 55 ohm     49.8 ohm  48.1 ohm  52.8 ohm
opening_1e12: horizontal opening, eight wires            0.25 UI or more  0.541 UI  0.404 UI  0.615 UI
training_time: full training, steps run by the library   100 us or less   43.9 us   42.9 us   54.6 us
the same training by the schedule (START_ALL)            not judged       78 us     78 us     78 us
no_pair_11: pairs at (1,1) in 32767 coded UIs            0                0         0         0
untwisted_height (stretch): eye at 1e-12                 recorded         193.3 mV  166.2 mV  225.6 mV
untwisted_width (stretch): eye at 1e-12                  recorded         0.382 UI  0.209 UI  0.496 UI
logic_corners (project): failing logic cases             0                0 of 35   0 of 35   0 of 35
=======================================================  ===============  ========  ========  ========

The mismatch rows are the worst of 8 fixed seeds of the slicer_trim and summer_rejection decks in
CI bcf081e (schematic, section 8). The front end rows come from the sign-off of
``signoff/front.toml`` in the same run (extracted layout, no mismatch, section 9).

=========================================  =============  ========  ========  ========
Row (CI bcf081e)                           Limit          tt        ss        ff
=========================================  =============  ========  ========  ========
slicer_threshold: error after trim         15 mV or less  2.55 mV   5.47 mV   6.37 mV
summer_rejection: at 800 MHz, worst level  20 dB or more  29.71 dB  23.00 dB  30.80 dB
front_rejection: drawn block at 800 MHz    20 dB or more  25.7 dB   20.4 dB   34.6 dB
=========================================  =============  ========  ========  ========

The rows below bear on no process corner. They come from the logic bench and the flow bench of CI
bcf081e (logic on the stand-in tables set by hand at tt, and routed logic at the flow's own slow
and fast corners), and the front end's area from the sign-off of ``signoff/front.toml`` (extracted
layout).

==================================================  ============  ===========
Row (CI bcf081e)                                    Limit         Value
==================================================  ============  ===========
logic_bench: failing cases                          0             0 of 35
logic_map: PPD map rows reproduced                  8 or more     8 of 8
logic_trim_out_of_range: unreachable trims flagged  1 or more     2
logic_reset: outputs unknown after reset (Icarus)   0             0
flow_setup: worst setup slack                       0 ns or more  +0.262 ns
flow_hold: worst hold slack                         0 ns or more  +0.085 ns
flow_derate: derate applied                         5% or more    5%
flow_route: detailed-route violations               0             0
logic_area (stretch): standard-cell area            recorded      244,800 um2
front_area (stretch): drawn front end               recorded      16,230 um2
==================================================  ============  ===========

Every row above was met in CI bcf081e, and the four planted faults were caught. The
crossed-corner rows are block benches run by hand outside the sign-off, and one of them misses
(section 10). The rows not met
stand in the pending list (``signoff/pending``) with their reasons: the CI time and the clock front
end's duty step at fast_hot (sections 10 and 11).

2 Blocks
========

2.1 Ports
---------

Each block is one hand-written subcircuit in ``spice/``, with kit devices, junction areas on every
MOSFET and estimated wire loads. Supplies are the last two ports (vdd, vss) of every block. The
ports and functions are listed below.

==============  =============================================  =============================================================================================
Block           Ports besides vdd, vss                         Function
==============  =============================================  =============================================================================================
tx_retimer      d0..d7 clk200 p0..p3 q0..q3                    8:4 retiming, q0 and q1 launched on p2, q2 and q3 on p0
tx_serializer   d0..d3 p0..p3 out                              out = d_k from p_k rising to p_k+1 rising
tx_driver       din zp0..zp5 zn0..zn5 mid pad                  binary-weighted SST segments, mid mode at VDD/2
tx_decap        (none)                                         1.27 nF MOS decoupling in series with 1.08 ohm
rx_term         pad tap zn0..zn5                               N-type 50 ohm leg on the pull-down code, tap through 100 ohm
rx_summer       inp inn outp outn bias                         degenerated PMOS pair, outp - outn = G (inp - inn)
rx_bias         bias                                           Vgs-over-R reference, four-unit diode, 50 uA unit, start-up kick gated by the line
rx_slicer       inp inn clk t0..t6 q                           PMOS StrongARM, built-in threshold, 7-bit capacitive trim (code 0 to 127)
rx_retimer      h0..h3 l0..l3 p0..p3 clk200 dh0..dh7 dl0..dl7  4:8 retiming of H and L decisions on clocked-inverter latches, dh0 the earliest UI
rx_clock_fe     pad dc0..dc3 bias ck ckb                       replica summer against the pad's RC average, limiter, 4-bit duty trim (code 8 nominal)
rx_clock_delay  ck ckb dl0..dl6 cko ckob                       16-stage inverter line with switched capacitors of the 7-bit code, delay rising with the code
rx_divider      ck ckb p0..p3 clk200 clk100                    divide-by-two on both edges, word clocks, any start state
zq_replica      zp0..zp5 zn0..zn5 zqpad zqmid                  a quarter of the driver at every code, built from its unit legs
zq_comparator   inp clk q                                      NMOS StrongARM comparing inp with VDD/2 from a kit poly divider
==============  =============================================  =============================================================================================

2.2 Corners and runs
--------------------

Every figure at tt, ss or ff uses the sign-off's corners, listed below. Resistor and capacitor
corners go with the transistor corner.

======  ===========  ======  ===========  ========================
Corner  Transistors  Supply  Temperature  Resistors and capacitors
======  ===========  ======  ===========  ========================
tt      tt           1.80 V  27 C         typical
ss      ss           1.71 V  105 C        high
ff      ff           1.89 V  -40 C        low
======  ===========  ======  ===========  ========================

Each figure names the run that made it and says whether it comes from the model, the schematic,
the extracted layout or the logic. The runs named most often are the following. Other runs are
named in place.

CI bcf081e
   The clean-clone CI run of commit bcf081e (``.ci/run`` on this machine's 8 cores, 2242 s, with
   hand runs of the slicer beside it). It ran the channel check, the unit tests (346 passed) and
   the sign-off of ``signoff/front.toml`` and ``signoff/menip.toml``, with the lane, budget,
   slicer_trim, summer_rejection and front_ac benches at tt, ss and ff, lane_2g0 at tt, and the
   logic and flow benches once. It ended in SIGNOFF PASS front and SIGNOFF PASS menip. It ran the
   slicer of section 2.4. The clean-clone CI run of commit 26971b9, on the same circuits with the
   documents changed, took 2089 s with nothing beside it and printed the same figures.
CI 2ab4c52
   The clean-clone CI run of commit 2ab4c52 (2325 s), with the same benches on the slicer of commit
   2d3b7e3 (inn 3.9 um, trim capacitors 0.5 um wide).
CI d5d83a0
   The clean-clone CI run of commit d5d83a0 (3443 s), with the same benches on the six-bit slicer
   trim (mid code 32) of commit 798370d, before the concurrent block runs and the flow's padding.
CI 8c6313a
   The clean-clone CI run of commit 8c6313a (3202 s), with the same benches except lane_2g0, before
   the slicer's sampling instant in training, the drawn summer in the model, the six-bit trim DAC
   of commit 798370d and the present flow.
blocks 8c6313a
   Block benches of ``bench/blocks.toml`` run by hand at tt, ss and ff (``make block BENCH=NAME
   CORNER=C``) and front_ac of ``signoff/front.toml`` on the schematic, all on the circuits of
   commit 8c6313a. The rx_term_levels bench and the retimer bench's count of compared bits came
   after that commit.

2.3 Transmit blocks
-------------------

The transmit blocks' figures below come from their own testbenches in ``bench/blocks/``. The
driver is measured at code 32, into the 150 fF pad, the channel's 26.25 ohm, 150 fF and 50 ohm.
The serialiser runs behind tx_retimer and ahead of tx_driver.

====================================================  ========================  ========================  ========================
Figure (blocks 8c6313a, schematic)                    tt                        ss                        ff
====================================================  ========================  ========================  ========================
tx_driver, pull-up / pull-down at code 32             50.7 / 49.7 ohm           59.7 / 62.8 ohm           42.5 / 39.5 ohm
tx_driver, mid mode source impedance, far-end level   55.8 ohm, 0.359 V         68.5 ohm, 0.327 V         45.4 ohm, 0.393 V
tx_driver, far-end edge 20 to 80%, rise / fall        31.8 / 35.4 ps            40.0 / 44.1 ps            25.3 / 28.5 ps
tx_driver_mid, mid level less half the 1 level        -1.9 mV                   +10.6 mV                  -11.9 mV
tx_serializer, phase to out rise / fall, data spread  148.2 / 148.0 ps, 0.8 ps  191.5 / 196.4 ps, 4.9 ps  115.9 / 109.9 ps, 6.5 ps
tx_serializer, output edge 20 to 80%, rise / fall     26.5 / 27.5 ps            34.5 / 35.8 ps            21.6 / 21.1 ps
tx_serializer behind tx_retimer, bit errors in 48     0                         0                         0
smallest hold (q1, q3) / setup (q0, q2) margin        153.9 / 1070.3 ps         200.8 / 1009.0 ps         121.9 / 1115.5 ps
tx_decap, capacitance, supply loop Q with 400 pH      1.268 nF, 0.73            1.257 nF, 0.59            1.278 nF, 0.89
====================================================  ========================  ========================  ========================

2.4 Receive data path
---------------------

The figures below come from each block's testbench in ``bench/blocks/``, run on the schematic
through ``make block BENCH=NAME CORNER=C``. The summer is loaded by eight slicers and 20 fF, and
the slicer is measured at the summer's output common mode. The summer is the schematic drawn for
the layout (section 9), with its 1.84 kohm degeneration and the 1600 ohm termination unit.

=======================================================  =====================  =====================  =====================
Figure (blocks 8c6313a, schematic)                       tt                     ss                     ff
=======================================================  =====================  =====================  =====================
rx_term, code for 50 ohm at the 1 level, its value       32, 50.0 ohm           39, 50.0 ohm           26, 50.4 ohm
rx_term at code 32, 1 level / driven from 0.1 V          50.0 / 49.3 ohm        61.1 / 59.8 ohm        40.9 / 40.6 ohm
rx_summer, gain small signal / at 0.71 V                 0.332 / 0.326          0.321 / 0.316          0.343 / 0.337
rx_summer, L+ for a 1 at 0.61 / 0.71 / 0.83 V (mV)       199.8 / 231.4 / 268.7  193.4 / 224.1 / 260.3  206.7 / 239.5 / 278.2
rx_summer, gain change at 0.83 V (negative expands)      +2.46%                 +2.21%                 +2.28%
rx_summer, f-3dB from the pads, peaking                  5.18 GHz, none         4.61 GHz, none         5.65 GHz, none
rx_summer, output common mode, supply current            337.9 mV, 1.33 mA      321.4 mV, 1.07 mA      355.6 mV, 1.67 mA
rx_retimer, bit mismatches, bits compared                0 in 80                0 in 80                0 in 96
rx_retimer, hold margin (150 ps slicer), clk200 to word  65 ps, 288 ps          65 ps, 378 ps          59 ps, 223 ps
=======================================================  =====================  =====================  =====================

The retimer bench compares 96 bits at ff, where the divider's start state lets one more word into
the run.

The slicer's built-in threshold comes from its input pair, 5.5 um (inp) against 3.46 um (inn).
The trim DAC swaps a long and a short nfet gate capacitor (W = 0.7 um) between the two integrating
nodes for each bit, so the common load is the same at every code. The code has seven bits, 0 to
127, and a higher code raises the threshold. The bits are listed below.

===  ===================  ============================  =================
Bit  Long device L (um)   Length over the short device  Model bin (um)
===  ===================  ============================  =================
0    0.17                 20 nm                         0.15 to 0.18
1    0.19                 40 nm                         0.18 to 0.25
2    0.23                 80 nm                         0.18 to 0.25
3    0.315                165 nm                        0.25 to 0.5
4    0.495                345 nm                        0.25 to 0.5
5    0.845                695 nm                        0.5 to 1
6    1.505                1355 nm                       1 to 2
===  ===================  ============================  =================

The built-in threshold and the trim step both scale with the input pair's overdrive, which at
slow_cold is 0.6 of its tt value and at fast_hot 1.3 of it, while the H and L targets stay between
100 and 131 mV over every corner run. Code 64 therefore sits about 40 mV above the tt target, so
that the mid-mode pattern lies 38 to 39 mV inside codes 1 to 126 at both slow_cold and fast_hot,
about 3.7 times the input pair's offset sigma (section 6.4). Bits 5 and 6 are each alone in their
model bin, so bit 5 sets the steps from code 31 to 32 and 95 to 96, and bit 6 the major carry from
63 to 64, which does not follow the lower bits over corners. Bit 6 was set on the 5 nm grid, where
1.505 um keeps the step at code 64 under 2 mV at every corner run and lets the carry fall only at
fast_hot (section 10). The bit inverters are 1 um wide, because with minimum inverters the major
carry spread by 4.7 steps over corners, against 2.8 steps at 1 um ("Menip design failures",
section 18). The benches carry the drawn
cell's extracted wiring on the inner nets (11.5 fF on drain_p, 11.1 fF on drain_n, 12.4 fF on
clkb, 5.5 and 5.7 fF on the latch nodes, section 9.4).

The slicer's figures below come from its block bench run by hand on the circuits of commit bcf081e
(``signoff sim bench/blocks.toml rx_slicer --corner C``, about 40 CPU s a corner). The step at code
64 is half the rise from code 63 to 65. The carry row comes from a scratch copy of the block bench that searched
codes 0, 1, 15, 16, 31 to 33, 47, 48, 63 to 65, 95, 96, 126 and 127 on the same circuits.

==========================================================  =====================  =====================  ======================
Figure (rx_slicer hand runs, circuits of bcf081e, schem.)   tt                     ss                     ff
==========================================================  =====================  =====================  ======================
threshold at codes 0 / 64 / 127 (mV)                        40.0 / 155.6 / 266.9   43.3 / 153.4 / 258.8   46.7 / 174.6 / 298.0
trim below / above code 64 (mV)                             -115.6 / +111.3        -110.0 / +105.5        -128.0 / +123.3
step at code 64 / mean step (mV)                            1.68 / 1.79            1.81 / 1.70            1.64 / 1.98
carry from 63 to 64 / from 31 to 32, over the mean step     0.89 / 1.84            1.12 / 1.92            0.66 / 1.84
clock to q at 5 mV overdrive                                648 ps                 791 ps                 513 ps
==========================================================  =====================  =====================  ======================

In the scratch search bit 4's carries (15 to 16, 47 to 48) are 1.38 to 1.46 of the mean step, bit
5's carry from 95 to 96 is 1.78 to 1.87, and the other steps searched lie between 0.98 and 1.03, at
tt, ss and ff. In the lane each slicer is trimmed on its own curve (section 6.4).

2.5 Receive clock path
----------------------

The clock path's figures below come from the blocks' testbenches in ``bench/blocks/``, each
started from a 2 ns supply ramp with every node at zero (uic). The clock front end is the one
rebuilt for the crossed corners (section 10), with the current termination leg and summer as its
replica.

=========================================================  =====================  =====================  =====================
Figure (blocks 8c6313a, schematic)                         tt                     ss                     ff
=========================================================  =====================  =====================  =====================
rx_bias, line settled to 2% after the supply is at 90%     0.45 ns                0.69 ns                0.75 ns
rx_bias, tail current settled                              1.37 ns                3.77 ns                2.35 ns
rx_bias, bias line, tail current per summer side           1.094 V, 664 uA        1.054 V, 536 uA        1.154 V, 834 uA
rx_clock_fe, duty trim at codes 0 / 15                     -73.9 / +65.1 ps       -84.0 / +73.7 ps       -67.9 / +59.0 ps
rx_clock_fe, mean / middle duty trim step                  9.27 / 8.96 ps         10.51 / 10.19 ps       8.46 / 8.21 ps
rx_clock_fe, ck duty at code 8                             49.00%                 47.20%                 50.13%
rx_clock_fe, replica less summer delay                     -12.0 ps               -16.6 ps               -7.7 ps
rx_clock_delay, delay at code 0                            912 ps                 1225 ps                696 ps
rx_clock_delay, range (1250 ps needed)                     1514 ps                1762 ps                1337 ps
rx_clock_delay, mean / largest / smallest step (ps)        11.9 / 16.4 / 6.2      13.9 / 17.9 / 8.4      10.5 / 14.8 / 4.6
rx_clock_delay, supply sensitivity, codes 0 / 127 (ps/mV)  0.84 / 1.11            1.23 / 1.60            0.55 / 0.69
rx_divider, start states that divide, of 5                 5                      5                      5
rx_divider, phase spacing, ck to p0                        625 +- 0.4 ps, 189 ps  625 +- 0.4 ps, 239 ps  625 +- 0.3 ps, 151 ps
=========================================================  =====================  =====================  =====================

The delay line is monotonic at every corner, and the divider starts dividing from the supply ramp
at every corner.

2.6 Slicer sampling instant
---------------------------

The slicer decides some time after its phase line crosses half the supply, because its clock
inverter must turn the tail on and the StrongARM integrates before it regenerates. A block run
(``bench/runs/slicer_aperture.spice``) ramps the slicer's difference back through its threshold in
120 ps and finds, by 9 halvings, the latest crossing after the phase edge that still decides,
through the divider's phase buffers onto the lane's phase load. The mean over a falling and a
rising ramp is the stand-in's sampling delay (section 6.3), listed below.

=====================================================  ========  ========  ========
Figure (CI d5d83a0, lane bench block runs, schematic)  tt        ss        ff
=====================================================  ========  ========  ========
slicer sampling instant after the phase edge           149.5 ps  182.2 ps  119.5 ps
=====================================================  ========  ========  ========

The lane's slicers decide later than this. In a hand run at ss reproducing the clean-clone CI run
of commit 47d1431, with every slicer output saved, threshold crossings of the summer output 220 to
225 ps after a phase edge went either way and none from 230 ps on set a decision, about 40 ps
later than the block run. The lane's phase edges are slower (115 ps, 20 to 80%, at ss), and its
solver settings place the received clock about 20 ps late (section 11).

2.7 Delay code steps on a running clock
---------------------------------------

Training moves the delay code one step at a time on the running clock. The block testbench
``bench/blocks/rx_clock_step.spice`` steps the code between c and c + 1 sixteen times on an 800
MHz clock at every carry of bit 4 and above, with every code bit switching at once through 1 kohm,
and ``bench/clock_step.py`` counts runts (a pulse narrower than a quarter period, or one that
turns back before 80% of the swing), lost or extra edges and divider slips. Its results from hand
runs on commit 4dd26a9, 112 steps a corner, are listed below.

==============================================================  =======  =======  =======
Figure (rx_clock_step, hand runs on commit 4dd26a9, schematic)  tt       ss       ff
==============================================================  =======  =======  =======
runts, lost or extra edges, divider slips                       0, 0, 0  0, 0, 0  0, 0, 0
narrowest cko or ckob pulse                                     387 ps   384 ps   405 ps
largest period error, steps 63/64                               252 ps   270 ps   231 ps
largest period error, steps 31/32 and 95/96                     99 ps    119 ps   89 ps
largest period error, steps 15/16, 47/48, 79/80, 111/112        43 ps    60 ps    39 ps
==============================================================  =======  =======  =======

A step changes the static delay by about 12 ps, but at a carry every stage's switched loads change
at once and move one or two clock edges by far more for a period or two ("Menip design failures",
section 17). The timing step measures a code only several word clocks after its move, which was
not simulated with the transistor line.

3 Channel
=========

The channel is 2 mm of interposer, modelled as coupled RLGC ladders for eight data wires and the
clock wire, with skin-effect (R parallel L) and dielectric branches, two cells for each of eight
segments, and a K element between every two inductors of a cell. ``channel/generate_channel.py``
writes the twisted and untwisted netlists and the twist table ``channel/channel_twist.txt``. The
per-unit-length values below come from closed-form estimates for copper 1.6 um wide and 1.0 um
thick at a 4.0 um pitch, 1.5 um over a plane in oxide. No field solver was run.

===================================================  ========================
Quantity                                             Value
===================================================  ========================
series resistance                                    13.1 ohm/mm
self inductance, nearest mutual inductance           0.386 nH/mm, 0.069 nH/mm
total capacitance of a data wire, of the clock wire  148.7 fF/mm, 148.6 fF/mm
nearest mutual capacitance                           34.2 fF/mm
skin corner, loss tangent                            21 GHz, 0.002
===================================================  ========================

At every via the eight data wires are permuted over the eight tracks. The sequence was found by
annealing from fixed random starts on the summed capacitive and inductive coupling of every pair
of wires, added as integer copies so that the result does not depend on the host's vector unit.
Over the 2 mm the summed mutual capacitance spreads by 9.6% and the summed mutual inductance by
30.7% of their means. The clock runs behind a grounded shield track, with the resistance and
capacitance of a data wire.

``channel/channel_check.py`` runs the generated netlists in ngspice with 50 ohm and 150 fF at each
end. It printed the figures below in CI bcf081e. The channel model has no process corner.

==============================================================  =============================================
Figure (CI bcf081e, channel check, channel model)               Value
==============================================================  =============================================
DC resistance of each wire                                      26.25 ohm
S21 at 800 MHz, worst data wire, clock wire                     -2.04 dB, -2.04 dB
one-UI pulse against the inverse FFT of the AC response         0.37 mV per volt of pulse, largest difference
worst crosstalk to a pair's difference at 800 MHz, twisted      -71.0 dB
the same untwisted, and worst single-ended crosstalk untwisted  -46.3 dB, -47.8 dB
==============================================================  =============================================

The loss and crosstalk of the same run are plotted below (``channel/plot_channel_loss.py``, ``make
plots``).

.. image:: plots/channel_loss.png

4 Calibration
=============

The driver's impedance is calibrated through zq_replica, a quarter of the driver at every code.
From bit 2 up each bit holds a quarter of the driver's unit legs, with the same devices and poly,
and bits 1 and 0 draw a half and a quarter of a unit's current at the same leg voltage. At zqpad a
replica pull-up drives the external 200 ohm to ground, and zq_comparator compares zqpad with
VDD/2. The logic's binary search keeps the highest pull-up code that is not too strong. At zqmid a
second pull-up at that code faces the replica pull-down, each through a matched 300 ohm poly
resistor, so the balance sits near 0.36 V, about half the 1 level. The pull-down code is searched
there in the same way, and the termination takes it too. The search and its check are described in
"Menip logic registers", section 4.1. The codes do not follow temperature or supply, so the 45 to 55
ohm figures hold where the step ran. Software runs the impedance step again after the die's
temperature or supply has moved.

zq_comparator is an NMOS StrongARM with a 16 um2 input pair and a NOR latch behind buffers,
clocked at 100 MHz. Its reference is the tap of a kit poly divider, and both input gates sit on an
equal 6.4 pF, so the kickback of each decision is the same on both sides. The block runs
(``bench/runs/block_runs.tcl``) measure the replica and the comparator at each corner and find the
codes on the schematic, with the comparator's offset over 8 fixed mismatch seeds. Their results in
the budget bench of CI d5d83a0 are listed below, with the driver measured at the codes that
training then found (section 6.3).

=======================================================  ==================  ==================  ==================
Figure (CI d5d83a0, budget bench block runs, schematic)  tt                  ss                  ff
=======================================================  ==================  ==================  ==================
pull-up code, zqpad at that code                         31, 0.893 V         37, 0.857 V         27, 0.951 V
pull-down code, zqmid at that code                       33, 0.901 V         43, 0.856 V         27, 0.946 V
comparator offset, mean / sigma / mean + 3 sigma (mV)    1.57 / 1.83 / 7.06  1.44 / 1.96 / 7.33  1.82 / 1.64 / 6.72
trained driver codes zp, zn                              31, 32              37, 42              26, 24
driver pull-up / pull-down at the trained codes          51.4 / 49.8 ohm     50.2 / 48.1 ohm     52.1 / 52.8 ohm
=======================================================  ==================  ==================  ==================

The termination's unit is not the driver's. It holds 84% of its resistance in poly (1337 ohm,
l=4.6 um) on a 3.2 um switch, so it stays linear over the pad's 0 to 1 range (section 8), and it
varies less over corners than the driver's unit. The block bench rx_term_levels drives the pad
from a 50 ohm source through the channel's 26.25 ohm, at the supply for the 1 level and at half
the supply for the mid level, and takes the 0 level from a 10 mV step above ground. The table
below gives the termination at the pull-down code that training found. The rx_term_levels rows
were run at the codes that training found in CI 8c6313a, which training found again in CI d5d83a0.

============================================  ===============  ===============  ===============  ==============================================
Figure                                        tt               ss               ff               Run
============================================  ===============  ===============  ===============  ==============================================
pull-down code that training found (zn, rzn)  32               42               24               CI d5d83a0, budget bench, logic
driver pull-down at that code                 49.8 ohm         48.1 ohm         52.8 ohm         CI d5d83a0, budget bench, schematic
termination at 0.71 V, as the model takes it  50.0 ohm         46.5 ohm         54.6 ohm         CI d5d83a0, budget bench block runs, schematic
pad at the 1 level / mid level                0.713 / 0.355 V  0.647 / 0.321 V  0.789 / 0.393 V  blocks 8c6313a, rx_term_levels, schematic
termination at the 0 level                    49.3 ohm         45.5 ohm         54.1 ohm         blocks 8c6313a, rx_term_levels, schematic
termination at the mid level                  49.6 ohm         45.9 ohm         54.3 ohm         blocks 8c6313a, rx_term_levels, schematic
termination at the 1 level                    50.0 ohm         46.4 ohm         54.7 ohm         blocks 8c6313a, rx_term_levels, schematic
============================================  ===============  ===============  ===============  ==============================================

The specification holds the termination to 50 ohm +-10%, which every level meets at every corner,
by 0.5 ohm at ss at the 0 level and 0.3 ohm at ff at the 1 level. Because the termination takes
the driver's pull-down code and its own unit moves less over the corners, it lies 3.5% under the
driver's pull-down at ss and 3.6% over it at ff. No mismatch was applied to the termination, and
the drawn legs were not run on their own (their extraction holds capacitance only).

5 Budget model
==============

The budget model (``bench/model.py`` and ``model/menip/``) reads the block runs' parameters at a
corner. It runs 32 linear pulse responses of the channel in ngspice at the calibrated impedances,
each driven by the corner's transistor pulse, and builds peak-distortion sub-eyes of every pair
over the coded alphabet, for all eight wires, on the twisted and the untwisted channel. The summer
is its gain, one pole and a third-order compression. Each die's supply is 400 pH with the 1.27 nF,
1.08 ohm decoupling, driven by the terminated wires' current over the coded pattern, and the clock
path's jitter is the rail's collapse times the clock path's supply sensitivity.

Every rate and opening from the model is an estimate that assumes 2 mV rms noise at the summer
output and 5 ps rms random jitter. The summer's rejection comes from its block run on the drawn
front end's extraction (``bench/runs/summer.spice``) at the rate's Nyquist frequency, and the
model stops if the run did not give it.

5.1 Transmit pulse and timing terms
-----------------------------------

The pulse source is the corner's own transmit pulse. A block run (``bench/runs/edge.spice``)
drives tx_retimer, tx_serializer and tx_driver as the lane does into the 150 fF pad and the
twisted channel, at the codes of the block runs' impedance search, which training also found at
every corner run. Four lone 1s are averaged, and the pad voltage plus the drop across the driver's
pull-up is the source behind the pull-up in the pulse decks. The model takes four further terms
from block runs, each of which narrows every sub-eye or slows its edges:

- Edge spread. The delays of the five rising and five falling pad edges from the phase that opened
  their window are spread beyond the mean pulse's own edges. A sub-eye opens at the latest edge
  that starts its UI and closes at the earliest one that ends it.
- Transmit supply jitter. The edge run's supply current beyond what the pull-up passes to the pad
  is added to the wires' current on the transmit die's rails, and the bound on their collapse,
  peak to peak, times the edge delay's supply sensitivity from a second run 20 mV lower closes the
  sub-eyes.
- Front-end capacitance. The terminations and summer add input capacitance at the pad, fitted to
  the pad's step in the summer block run on the drawn front end's extraction.
- Summer step. The model's summer pole is the slower of its AC pole and the pole that gives the
  slower 20 to 80% edge of its large-signal step.

The transmit terms from the budget bench's block runs are listed below.

=======================================================  ==============  ==============  ==============
Figure (CI d5d83a0, budget bench block runs, schematic)  tt              ss              ff
=======================================================  ==============  ==============  ==============
driver codes zp / zn of the edge run and of training     31 / 32         37 / 42         26 / 24
pad edge 20 to 80%, rise / fall                          35.0 / 38.9 ps  39.4 / 42.6 ps  32.2 / 36.3 ps
mean rise delay less mean fall delay                     47.6 ps         15.2 ps         65.3 ps
edge spread closure                                      5.0 ps          6.0 ps          4.5 ps
edge delay's supply sensitivity                          0.41 ps/mV      0.65 ps/mV      0.28 ps/mV
transmit rail collapse bound, peak to peak               75.5 mV         76.7 mV         79.6 mV
transmit supply jitter closure                           30.9 ps         49.6 ps         22.2 ps
=======================================================  ==============  ==============  ==============

The summer's terms come from the summer block run on the drawn front end's extraction, inside the
budget and lane benches of CI d5d83a0. The model's summer rejection comes from the same run,
without mismatch. The summer is one pole in the model, so the drawn summer's peaking is not
reproduced.

================================================  ===============  ===============  ===============
Figure (CI d5d83a0, summer block run, extracted)  tt               ss               ff
================================================  ===============  ===============  ===============
front-end input capacitance                       436 fF           458 fF           415 fF
summer pole, AC / large-signal step               6.94 / 2.55 GHz  5.87 / 1.77 GHz  8.26 / 3.83 GHz
summer peaking, not reproduced by the model       1.17 dB          1.29 dB          0.98 dB
summer rejection at 800 MHz, worst level          25.6 dB          20.5 dB          34.5 dB
================================================  ===============  ===============  ===============

The model's peak-distortion width is a bound only if it does not exceed the width that the
transistor lane measures on its own symbols. The lane bench prints the difference as
model_width_excess_ui, which must not be above zero (row model_width). Against the lane's smallest
sub-eye widths of 0.851, 0.850 and 0.833 UI at tt, ss and ff (section 7.4), the model's are 0.800,
0.727 and 0.826 UI, so the row is met by 0.007 UI at ff, where the rise and fall delays of the
transmit edge differ most. The schematic summer in the model had left it 0.003 UI over the lane at
ff ("Menip design failures", section 8).

5.2 Model figures
-----------------

The model's figures below come from the budget bench (block runs, ``bench/model.py``, training and
the driver at the trained codes).

=======================================================  ===================  ===================  ===================
Figure (CI d5d83a0, budget bench, model estimate)        tt                   ss                   ff
=======================================================  ===================  ===================  ===================
horizontal opening at 1e-12, all eight wires             0.541 UI             0.404 UI             0.615 UI
smallest sub-eye width, peak distortion                  0.800 UI             0.727 UI             0.826 UI
stand-in timing window after the UI start at the summer  50 to 550 ps         91 to 545 ps         30 to 547 ps
smallest sub-eye height, peak distortion                 227.8 mV             201.0 mV             260.2 mV
smallest sub-eye height at 1e-12                         199.7 mV             172.9 mV             232.0 mV
untwisted single-ended eye at 1e-12, height / width      193.3 mV / 0.382 UI  166.2 mV / 0.209 UI  225.6 mV / 0.496 UI
sub-eye at the level range's ends, 0.61 / 0.83 V         197.9 / 264.5 mV     189.9 / 254.0 mV     205.7 / 275.0 mV
clock jitter bound, peak to peak                         78 ps                113 ps               50 ps
out-of-pair crosstalk peak, twisted / untwisted          1.1 / 7.8 mV         0.9 / 5.7 mV         1.4 / 10.3 mV
pairs carrying (1,1) in 32767 coded UIs                  0                    0                    0
=======================================================  ===================  ===================  ===================

The drawn summer's slower large-signal step (1.77 GHz at ss) narrows the opening at 1e-12 to 0.404
UI there, above the 0.25 UI of its row. When training fails after its impedance step, the budget
bench still prints the driver at the impedance step's codes and leaves out training_us. The
bathtubs below are the model's at tt and ss from the budget bench of CI bcf081e, drawn by
``doc/plots/plot_bathtub.py`` (``make plots``).

.. list-table::
   :widths: 50 50

   * - .. image:: plots/bathtub_tt.png
     - .. image:: plots/bathtub_ss.png

5.3 Clock path terms
--------------------

The clock path and duty runs that give the model's clock tables terminate the clock wire at the
pull-down code of the impedance search, which training also finds, and the measurement fails when
the code that a run read back from its own sources differs from it. The line run drives the line
directly. The figures of the budget bench's block runs are listed below. The rx_clock_fe rows of
section 2.5 come from the block testbench at its own termination.

=======================================================  ========================  =========================  =======================
Figure (CI d5d83a0, budget bench block runs, schematic)  tt                        ss                         ff
=======================================================  ========================  =========================  =======================
clock termination code, its value                        32, 50.0 ohm              42, 46.5 ohm               24, 54.6 ohm
clock path, pad to phase 0 at dl = 0 and dc = 8          1477.7 ps                 1974.8 ps                  1125.2 ps
duty shift at codes 0 / 8 / 15                           -86.5 / -11.0 / +57.4 ps  -155.1 / -36.5 / +73.4 ps  -41.6 / +8.7 / +53.8 ps
=======================================================  ========================  =========================  =======================

At ss the trained code lowers the pad swing, so the duty trim spans 222 ps of ck high time from
code 0 to 15 (14.8 ps a code on average).

6 Logic and training
====================

6.1 Logic
---------

The logic (``rtl/``) runs at 100 MHz on 16-bit words per wire. It holds the PPD encoder and
decoder, the 16:8 and 8:16 stages at 200 MHz, an APB register block, the training sequencer with
its time-outs, and PRBS generation and checking. Training runs impedance, slicer trim, timing,
word alignment and PRBS, step by step from software or on a fixed schedule that both dies follow.
The library starts the schedule after it has written the corner's delay-to-duty step ratio and the
delay codes in half a UI from the block runs' tables, and with auto_train the schedule starts from
reset on the tt values (1.375 and 26 codes). The timing step centres on a whole error-free window
of both phase pairs when the delay line holds one, and otherwise half a UI from the gap between
two windows. Word alignment scores 16 rotations of the pattern over the 64 decisions of each word.
The ports, the register map and each step are given in "Menip logic registers", sections 2 to 4.
The training library (``sw/``) is C and reaches the logic only through register reads and writes.

The logic is taken through the stock OpenROAD flow on sky130hd by ``flow/flow.tcl`` and
``flow/config.mk``, with the SystemVerilog read by slang. The flow times and repairs its own slow
(ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries together, with 5% early and late
derates, 0.20 ns of setup and 0.05 ns of hold uncertainty, and repair margins of 0.25 ns and 0.10
ns. Every cell keeps two free sites on each side in global and detailed placement, because the
detailed router's met1 shorts gathered at the pins of abutting narrow gates. Antennas are repaired
after global routing with diodes only (``flow/antennas.tcl``) in place of the stock repair, whose
jumpers the detailed router did not keep. The stock repair after detailed routing still takes any
net left over the ratio. The placement and routing settings are listed below.

====================================  ==================  =====================================================================
Setting                               Value               Reason
====================================  ==================  =====================================================================
CORE_UTILIZATION                      35%                 at 40% the detailed router was left with about 9,500 violations
PLACE_DENSITY                         0.65                room for the padding
CELL_PAD_IN_SITES_GLOBAL_PLACEMENT    2 sites             room to reach the pins of narrow gates
CELL_PAD_IN_SITES_DETAIL_PLACEMENT    2 sites             as in global placement
routability target, global placement  1.10                the loop ran to its limit of 26 inflations short of the default
global routing derate, met1           0.5                 met1 also carries the rails and every pin's access
global routing derate, met2 to met5   0.2                 the platform's value
SKIP_ANTENNA_REPAIR                   1                   the router did not keep the stock repair's jumpers
repair after global routing           diodes, 50% margin  at one free site a 30% margin left 17 nets over the ratio, 50% left 8
NUM_CORES                             6                   CI runs the flow beside the lane benches
====================================  ==================  =====================================================================

CI 2ab4c52 took the seven-bit logic through these settings (flow bench, six threads, figures read
from the bench's own report). The hand run of commit d6ce615 on three threads (``make finish`` from
a clean work folder with NUM_CORES=3) ran the same settings on the six-bit logic, and CI d5d83a0
ran the six-bit logic without padding. The three runs are compared below.

=====================================  ======================  ======================  ======================
Figure (routed logic, RC extracted)    CI 2ab4c52              hand run of d6ce615     CI d5d83a0
=====================================  ======================  ======================  ======================
logic                                  seven bits              six bits                six bits
padding, placement density             2 sites, 0.65           2 sites, 0.65           none, 0.45
cells, flip-flops after synthesis      24,125, 3,144           23,560, 3,096           23,560, 3,096
worst setup / hold slack               +0.262 / +0.085 ns      +0.146 / +0.120 ns      +0.252 / +0.093 ns
derate applied, route violations       5%, 0                   5%, 0                   5%, 0
standard-cell area                     244,800 um2             242,120 um2             238,434 um2
=====================================  ======================  ======================  ======================

On the six-bit logic the padded placement left 0.106 ns less setup slack than CI d5d83a0, and the
seven-bit logic in CI 2ab4c52 kept 0.262 ns. The cause of the difference was not looked into. The router figures of the hand run of commit d6ce615 are listed
below.

====================================================  ==========================================
Figure (hand run of commit d6ce615, three threads)    Value
====================================================  ==========================================
antenna diodes after global routing, five rounds      1,161 (868, 163, 73, 51, 6)
violations after each pass of the router's first run  9,573, 3,251, 2,633, 306, 11, 0
nets over the antenna ratio after the first run       8, one diode each
violations after each pass of the second run          295, 33, 19, 0
antenna violations at the end                         0
====================================================  ==========================================

The core and the forwarded clock are asynchronous. The toggles and buses handed across are bounded
by one 10 ns period without clock latency (``set_max_delay -ignore_clock_latency``), and hold is
not checked between the two domains. The launch register lists in the SDC follow the RTL by name,
and nothing fails when a new crossing is left out of them. rx_clk100 is generated from rx_clk200
on its port, so the 8:16 capture is timed as one domain, and the APB read multiplexer has two
cycles from paddr. No DRC or LVS deck was run on the routed logic. The picture below shows the
routed metals of the flow bench in CI bcf081e.

.. image:: plots/flow_layout.png

6.2 Logic bench
---------------

The logic bench (``tclsh bench/logic/logic.tcl``) builds the RTL and the library with Verilator
against a stand-in of the analog blocks, whose tables the model writes, and runs the Icarus reset
test. Its 35 cases are listed below.

==================================  ===========================================================================================
Case                                What it checks
==================================  ===========================================================================================
standin_known_answers               the stand-in's own answers with its noise set to zero
nominal_both_ways                   training of two dies in both directions, then payload without error
map_rows                            every row of the PPD map through encoder and decoder
steps_alone                         every step started on its own through the library
impedance_at_threshold              a replica code exactly on the comparator's decision
comparator_stuck_low, _high         the impedance step fails and the drivers stay at code 32
impedance_retry_after_timeout       a retry after a time-out on a stuck comparator takes no stale code
trim_registers                      every trim field written and read back through the library and at the ports
trim_beyond_high, trim_beyond_low   an offset 20 mV beyond the corner's trim range is reported in TRIM_FAIL
divider_start_0 to divider_start_7  every start state of the receive divider
divider_slip_in_scan                a 2 UI divider slip at delay code 12 during the timing scan
late_start_retry                    a late start against a far die already sending payload, and a retry
untrimmed_edge                      untrimmed thresholds near the ends of the trim range
timing_pattern_late                 the far die sends the mid L pattern for 2 us into the timing step
timing_sweep                        eight sampling phases at a slow-like and at a fast-like clock trim
duty_inside, duty_beyond            a duty error inside the trim range, and one beyond it that fails
duty_trim_stuck                     a duty trim that moves nothing fails the timing step
reset_sample_outside_window         a reset delay code that samples in the closed part of the UI
schedule_both_dies                  the schedule on two dies, started by the library with the table's ratio
schedule_sample_outside_window      the schedule with the reset sample in the closed part of the UI
late_far_die_200_ns to _8000_ns     die A released late: every slicer within 15 mV and payload clean, or a failed step reported
==================================  ===========================================================================================

The sign-off's logic bench runs these cases on the stand-in tables set by hand at tt. The budget
bench runs the same cases at its corner on the tables that the model has just exported there (row
logic_corners). The figures of both are listed below.

====================================  ========  =========  =========  =========
Figure (CI 2ab4c52, logic, 35 cases)  hand-set  tt tables  ss tables  ff tables
====================================  ========  =========  =========  =========
failures                              0         0          0          0
rows of the PPD map reproduced        8 of 8    8 of 8     8 of 8     8 of 8
unreachable trims flagged             2         2          2          2
longest training in timing_sweep      56.6 us   65.5 us    58.5 us    69.6 us
====================================  ========  =========  =========  =========

The hand-set column is the logic bench, which also ran the Icarus reset test with no unknown
output. When no whole window of both phase pairs fits in the delay line, the timing step centres
half a UI from the gap ("Menip logic registers", section 4.3), which timing_sweep's fast setting
needs on the ff tables ("Menip design failures", section 10).

The logic bench of CI 2ab4c52 ran the seven-bit logic on the seven-bit hand tables, with the
further figures below.

=====================================================  ========================
Figure (CI 2ab4c52, logic bench, hand-set)             Value
=====================================================  ========================
cases run, failed                                      35, 0
nominal training, both directions                      38.6 us
worst threshold error of a trained die, passing cases  3.0 mV
far die 1 us late on the schedule                      both dies trained
far die 2 us late, and 8 us late still in reset        trim fails on both dies
=====================================================  ========================

6.3 Training
------------

Training time and the trained codes come from the training run (``bench/logic/train.tcl``) on the
model's tables inside the budget bench, as listed below. The lane bench of the same run trained
the same way and found the same codes at every corner.

=======================================================================  ===========  ===========  ===========
Figure (CI bcf081e, budget bench, logic on the model's tables)           tt           ss           ff
=======================================================================  ===========  ===========  ===========
training time, steps run by the library (100 us allowed)                 43.9 us      42.9 us      54.6 us
training time by the schedule (START_ALL, menip_start_schedule)          78 us        78 us        78 us
driver zp, zn                                                            31, 32       37, 42       26, 24
termination rzn                                                          32           42           24
slicer trims th0..th3                                                    42 36 38 38  32 29 30 30  45 39 40 40
slicer trims tl0..tl3                                                    34 47 45 48  24 41 38 41  38 49 46 49
duty dc, delay dl                                                        9, 27        10, 34       5, 64
=======================================================================  ===========  ===========  ===========

In the library's training each step ends when it is done. The schedule that START_ALL,
menip_start_schedule and auto_train run keeps every slot to its step's time-out, so it takes the
sum of its time-outs, 78 us, at every corner. The seven-bit trim step takes 11 votes a half, about
280 core cycles at the default settings. The trims lie below code 64 at these corners because code
64 is set for the corner spread (section 2.4). The trace below shows the training run of the tt
budget bench of CI bcf081e, on the model's tt tables (``bench/logic/plot_training.py``, ``make
plots``).

.. image:: plots/training_trace_tt.png

The stand-in's sampling instant is the phase-0 crossing from the clock block run plus the slicer's
sampling instant from its own block run (section 2.6), so training centres the instant at which
the slicer decides, as training on silicon does through the slicers themselves. The phase-0 edge
therefore leads the sub-eyes' centre by about the slicer's sampling instant.

6.4 Slicer offsets and the trim check
-------------------------------------

Each of the lane's eight slicers carries a fixed input-pair offset, drawn with seed 12 by
``bench/slicer_offsets.py`` into ``bench/slicer_offsets.txt``, which the lane and the block runs
both read. Its sigma is the kit's delvto mismatch term for the 1.8 V PMOS (5.856 mV um over sqrt(l
w), mismatch_factor 1), 10.38 mV for the pair of 5.5 um and 3.46 um devices at l = 0.15 um. An
ngspice alter raises the inp device's delvto by half of the offset and lowers the inn device's by
half, and each value is read back into the run's log. In the drawn front end the input devices are
found by what they connect, and any other count, width or stray PMOS on outp or outn stops the
run.

The offsets and the shift of each slicer's threshold at code 64 are listed below, from the lane
bench's block runs in CI bcf081e against the design's own schematic curve. h0 and l0 are extracted
layout, so they also carry the drawn slicer's own difference.

======  =========================  ===========  =============  =============  =============
Slicer  Instance in the lane       Offset (mV)  Shift tt (mV)  Shift ss (mV)  Shift ff (mV)
======  =========================  ===========  =============  =============  =============
h0      drawn front end, H slicer  -0.07        -2.12          +0.44          -4.42
h1      xhigh1, schematic          +10.85       +9.57          +9.64          +9.15
h2      xhigh2, schematic          +7.69        +6.78          +6.82          +6.43
h3      xhigh3, schematic          +7.51        +6.65          +6.68          +6.26
l0      drawn front end, L slicer  +16.80       +12.52         +14.94         +10.12
l1      xlow1, schematic           -12.51       -11.01         -11.05         -11.03
l2      xlow2, schematic           -6.51        -5.71          -5.74          -5.61
l3      xlow3, schematic           -13.70       -12.02         -12.12         -11.85
======  =========================  ===========  =============  =============  =============

The block runs give every slicer its own threshold curve at the corner, each schematic slicer alone
with its offset (``bench/runs/slicer.spice``) and each drawn slicer on the extraction with both of
the pair's offsets (``bench/runs/front_slicer.spice``), at the summer's output common mode. Codes 0,
63, 64 and 127 and the seven single bits are bisected, and each half of the 128-code stand-in table
is scaled between its own measured ends, because the bits alone do not add up across the major
carry, which is taken as measured. Each search reads q 1.15 ns after the clock edge, because at ss a
decision near threshold has not settled at 0.7 ns, and the slicer decks run at reltol 1e-5, because
at the default of 1e-3 the decision flips back and forth over 0.4 mV. Training trims each slicer
against its own curve (threshold_h0_mv to threshold_l3_mv).

After training, the lane bench runs each slicer again at its trained code and prints the worst
error against the H or L target as threshold_error_mv (row lane_threshold). The targets were
116.45, 102.86 and 134.57 mV at tt, ss and ff. The trained codes and errors of CI bcf081e are
listed below.

===============================================  ===========  ===========  ===========
Slicer, code and error (CI bcf081e, lane bench)  tt           ss           ff
===============================================  ===========  ===========  ===========
h0                                               42, 0.63 mV  32, 0.94 mV  45, 0.83 mV
h1                                               36, 0.83 mV  29, 0.40 mV  39, 0.78 mV
h2                                               38, 0.10 mV  30, 1.54 mV  40, 0.11 mV
h3                                               38, 0.30 mV  30, 1.68 mV  40, 0.02 mV
l0                                               34, 0.17 mV  24, 0.27 mV  38, 0.22 mV
l1                                               47, 1.97 mV  41, 0.61 mV  49, 1.05 mV
l2                                               45, 0.16 mV  38, 0.81 mV  46, 0.56 mV
l3                                               48, 0.50 mV  41, 0.47 mV  49, 0.02 mV
worst error (threshold_error_mv)                 1.97 mV      1.68 mV      1.05 mV
===============================================  ===========  ===========  ===========

Each error stays within about one trim step, because training keeps the last code whose tabled
threshold lies below the target. The block runs also print the smallest step over the mean step
(slicer_step_low_ratio), listed below.

========================================================  ============  ============  ============
Figure (CI bcf081e, budget bench block runs)              tt            ss            ff
========================================================  ============  ============  ============
mean trim step of the design's curve                      1.79 mV       1.70 mV       1.98 mV
smallest step over the mean step, design's curve          0.89          0.91          0.77
smallest step over the mean step, the eight lane slicers  0.52 to 0.89  0.78 to 0.90  0.13 to 0.77
========================================================  ============  ============  ============

The lowest lane slicers are the drawn pair (h0 and l0) at every corner, whose smallest tabled step
is 0.13 of the mean step at ff. Every tabled step of every lane slicer rises.

The logic's trim step checks its result by a vote of two codes below and three above. On the ff
tables of a budget bench run by hand on commit 1ed418d, a scratch copy of the six-bit logic bench
with the far die released 150 to 250 ns late trained both dies in every case. Code 0 lies 28 mV
above 0 mV at the slicer input at slow_cold without offset, so with an offset of about 3 sigma it
can lie below, and a zero pattern can flip such a slicer between codes 0 and 127. The schedule's impedance slot therefore sends mid L, on which the H slicers never flip,
and a far die 1 us late no longer starts or fails the H search ("Menip logic registers", section
4.2).

7 Lane
======

7.1 Bench
---------

``bench/lane.spice`` is the lane. It holds the transistor pair (wires 0 and 1, each with
tx_retimer, tx_serializer and tx_driver), the forwarded clock (a third tx_serializer fed 1010, and
a tx_driver), six aggressors on wires 2 to 7, 150 fF pads at both ends, the twisted channel, nine
rx_term legs, the pair's summer, eight slicers and retimer, and the clock path. Each die's VDD and
VSS reach the bench supply through 400 pH, with a tx_decap on each die. The blocks not built in
transistors stand as loads: 65 fF on each phase for the other six slicers, 30 fF on each word
clock, 5 fF on each retimer output, 50 fF on the bias line, and kit MIM capacitors of 21.9 to 25.9
fF for the other three retimers' clock inputs (three times one retimer's input from the block
bench rx_load at tt, with 15 fF of estimated route).

Each aggressor is a reduced transistor stand-in of the driver (``bench/aggressor.spice``, 26
MOSFETs at m = code) on the transmit die's supply, terminated by rx_term copies. Its leg poly is
the driver's unit, so it follows the driver at the resistor corners. The table below compares six
stand-ins with six full drivers at code 32 on 400 pH rails.

===================================================================  ===============  ===============  ===============
Figure, driver / stand-in (blocks 8c6313a, tx_aggressor, schematic)  tt               ss               ff
===================================================================  ===============  ===============  ===============
mean supply current (mA)                                             48.53 / 48.51    43.34 / 43.34    57.20 / 57.16
current difference, rms (mA)                                         0.18             0.19             0.17
transmit droop (mV)                                                  134.0 / 134.6    111.7 / 112.2    164.9 / 164.9
pad edge, 20 to 80% (ps)                                             43.6 / 43.6      153.5 / 154.7    30.8 / 30.9
pad 1 level (V)                                                      1.0856 / 1.0856  0.9688 / 0.9688  1.2121 / 1.2121
===================================================================  ===============  ===============  ===============

The other three pairs' slicers and retimers draw their supply charge on the receive rail through a
stand-in (``bench/receive_load.spice``, 30 MOSFETs), in which an inverter charges a kit MIM
capacitor within 100 to 550 ps of every phase and clk200 edge. The table below compares it with
three times one pair's slicers and retimer (block bench rx_load), in windows two UI long that open
150 ps before a phase edge.

===============================================================================  ===============  ===============  ===============
Supply charge (fC), three pairs / stand-in (blocks 8c6313a, rx_load, schematic)  tt               ss               ff
===============================================================================  ===============  ===============  ===============
a UI, mean of 64                                                                 1096.3 / 1094.6  1098.8 / 1165.2  1096.4 / 1023.0
two UI around a clk200 rise                                                      2447.9 / 2444.6  2409.0 / 2600.8  2427.4 / 2282.6
two quiet UI after it                                                            2014.1 / 2012.8  2058.3 / 2145.8  2035.5 / 1881.0
two UI around a clk200 fall                                                      2280.4 / 2285.8  2269.2 / 2430.8  2279.0 / 2138.2
===============================================================================  ===============  ===============  ===============

The stand-in is sized at tt. Its capacitors follow the kit's MIM corner and the supply, while the
slicers' charge barely moves, so it draws 6.0% more at ss and 6.7% less at ff.

``bench/lane_stimulus.py`` writes the sources. The transmit phases and clk200 come from a bench
phase generator (``bench/clock_source.spice``), a sine through 50 ohm into two inverters on a
quiet supply of their own. The data words and aggressor bits come through 50 ohm with 30 ps edges.
Both PPD groups carry PRBS15 coded three bits a UI, and the second group's seed puts a step from 0
to 4 wires at 1 inside the compared window. ``bench/lane_measure.py`` decodes the retimer's H and
L decisions, compares the symbols with those sent at the lag that fits best (no fit fails the
run), and measures both sub-eyes of outp - outn at the slicers' own thresholds, the received
clock's period jitter, the energy and the transmit droop.

7.2 Start-up and codes
----------------------

No operating point is solved at any corner. Every node starts at zero (uic), and the bench supply
rises exponentially from 0 to the corner's VDD with a 2.5 ns time constant through the 400 pH
leads of both dies. It is at 91% of VDD at the first phase edge (6 ns) and within 0.03% at 20 ns.
The first 20 ns are left out of every figure. The bench's data sources and phase generator follow
the same rise, so no input is driven above its die's rail. An exponential rise with a time
constant of 1.9 ns or more settles both rails onto VDD from below at tt, ss and ff, where a linear
ramp rang 9 to 12% above VDD ("Menip design failures", section 15). The lane prints the worst rise
of either rail above the corner's VDD, listed below with the start of the bias line and the
clocks.

====================================================  ================  ================  ================
Figure (CI bcf081e, lane bench, extracted front end)  tt                ss                ff
====================================================  ================  ================  ================
rail above VDD, worst of both dies, whole run         32.1 mV           30.6 mV           29.6 mV
the same, start-up window, 0 to 20 ns                 29.5 mV           26.2 mV           25.1 mV
the same, compared part, 20 ns to the run's end       32.1 mV           30.6 mV           29.6 mV
bias line settled to 2%                               5.60 ns           5.11 ns           5.50 ns
first edge of the received clock ck, of phase p0      5.88 ns, 4.31 ns  6.20 ns, 4.78 ns  5.61 ns, 4.14 ns
====================================================  ================  ================  ================

At every corner the worst rise comes from the data's own supply bounce in the compared part. The
clock front end averages its pad over about 30 ns, so its average node is started at the mean of
the clock wire's 1 and 0 levels (``bench/lane_levels.spice``) less the lift that the supply rise
puts on it (``bench/lane_kick.spice``). At ff the average then drifts through the run (section
12).

``bench/link.tcl`` runs the block runs, the model and the training run at the lane's corner, and
the lane then runs on the trained codes (section 6.3). The clock's lead of 0.5 UI at the transmit
pads and the aggressors' timing stay bench settings. After the lane the model runs on the lane's
own symbols for the agreement row.

7.3 Runs on hand-set codes
--------------------------

Before training supplied the codes, the lane ran at every corner on codes set by hand at tt, on
blocks since rebuilt. Those runs compared at most 152 symbols, and their last tt run read 5 errors
because the hand-set delay code moved the sampling point by about 0.45 UI. They are superseded by
the runs on trained codes below.

7.4 Lane at 1.6 GBd on trained codes
------------------------------------

The table below is filled from the lane bench with the codes that training found at each corner
(section 6.3). The pair's terminations, summer and phase-0 slicer pair are the drawn front end's
extraction, and every other block is schematic. The lane compares 136 symbols a corner, which
proves no error rate.

=====================================================  ======================  ======================  =======================
Figure (CI bcf081e, lane bench, extracted front end)   tt                      ss                      ff
=====================================================  ======================  ======================  =======================
symbols compared, symbol errors                        136, 0                  136, 0                  136, 0
lag between sent and received symbols                  10 UI                   9 UI                    10 UI
smallest sub-eye height, width                         228.1 mV, 0.850 UI      196.8 mV, 0.845 UI      261.3 mV, 0.835 UI
upper / lower sub-eye width                            0.888 / 0.850 UI        0.894 / 0.845 UI        0.867 / 0.835 UI
model sub-eye height against the lane's                0.64%                   3.19%                   0.01%
worst threshold error at the trained codes             1.97 mV                 1.68 mV                 1.05 mV
cko jitter, rms / peak to peak                         15.7 / 80.5 ps          16.3 / 74.7 ps          6.9 / 38.1 ps
energy per bit                                         12.59 pJ/b              11.68 pJ/b              13.66 pJ/b
transmit / receive supply, of it the receive stand-in  97.2 / 13.1 mW, 3.2 mW  91.3 / 12.3 mW, 3.2 mW  102.3 / 15.7 mW, 3.1 mW
transmit droop                                         59.1 mV                 64.2 mV                 61.2 mV
timepoints, Newton iterations                          10,774, 44,974          8721, 35,664            12,650, 58,352
CPU seconds, ngspice of the lane / whole bench         532 / 1404              408 / 1295              609 / 1577
=====================================================  ======================  ======================  =======================

The energy counts both dies' supply current, which holds all nine wires' drivers and terminations,
and adds three times the clocked logic of the built pair for the three pairs not built in
transistors, over 9.6 Gb/s. The receive stand-in's own supply is taken off first, because it
stands for part of those same three pairs. The bench's transmit phase generator runs from its own
supply and is not counted, so the 400 MHz quarter-rate phases that a product would make on the
transmit die are left out of the figure, and the lane bench prints a line saying so. The summer
output at ss is shown below with the H and L thresholds, drawn from the lane's waveforms by
``bench/plot_lane.py`` (``make plots``).

.. image:: plots/lane_eye_ss.png

7.5 Sampling instant and capture margin
---------------------------------------

The lane's sampling and capture figures are listed below. The capture figures are the slicer
outputs' crossings against the retimer's first capture edges, read from the lane's own waveforms
(``model/menip/capture.py``). These are the phase's own rising edge for phases 0, 2 and 3, and
both edges of the retimer's word clock for phase 1. Hold is the slicer's clock-to-q at the
decision's own overdrive, and setup the phase period less it.

====================================================  ============  ============  ============
Figure (CI bcf081e, lane bench, extracted front end)  tt            ss            ff
====================================================  ============  ============  ============
phase-0 edge from the sub-eyes' centre                -0.260 UI     -0.272 UI     -0.208 UI
capture setup, worst phase                            1883 ps (p1)  1780 ps (p0)  1922 ps (p1)
capture hold, worst phase (row lane_capture_margin)   424 ps (p2)   508 ps (p1)   332 ps (p3)
====================================================  ============  ============  ============

The phase-0 edge leads the sub-eyes' centre by about the slicer's sampling instant (0.19 to 0.29
UI at the three corners), so a negative offset of that size is expected. The row
lane_capture_margin holds the worse of setup and hold at 100 ps or more, above the 85 to 90 ps of
clock-to-q down to which the retimer's block bench captured every word.

The delay code moves every phase and both word clock edges together, so it does not move these
margins. The duty code moves phases 1 and 3 against phases 0 and 2 and the word clock. Phase 1 is
taken by the word clock, so its hold falls by the duty shift between the trained code and code 0
in the block runs' duty table: 85 ps at tt, 151 ps at ss and 39 ps at ff. The worst margin over
every delay and duty code is then 279 ps (phase 1 at ss at duty code 0).

7.6 Compared window
-------------------

The run ends 17.5 words after the 20 ns start-up window, at 108 ns at 1.6 GBd and at 90.5 ns at
2.0 GBd, so 17 receive words fit whatever state the divider starts in. The measure finds the lag
from every word received and compares exactly 136 symbols from the first one received, which is
sent[lag]. A window that runs past the sent record or the run fails the run. The aggressors'
launch is set in UI (aggressor_delay_ui 4.24, which is 2.65 ns at 1.6 GBd). In CI 2ab4c52 every
corner received and compared 136 symbols without error, at lags of 10, 11 and 10 UI at tt, ss and
ff. The longer run's reach at the latest word clock phase is shown by a unit test of the run
length, not by these runs.

7.7 Lane at 2.0 GBd
-------------------

The lane bench also runs at 2.0 GBd (bench lane_2g0, ``tclsh bench/link.tcl lane -rate 2.0``). The
line rate reaches every step as its UI of 500 ps. The block runs of the slicers, the clock path,
the transmit edge and the summer are made again at the rate's clocks (a 1 GHz forwarded clock, 500
MHz quarter-rate phases and 250 MHz word clocks, with the summer's rejection at 1 GHz), and the
model, the stand-in tables and training work on those runs. No circuit differs from the 1.6 GBd
lane. The stretch row prbs_2g0 names the typical corner alone, so the bench runs at tt only. The
table below compares the lane and lane_2g0 benches at tt.

===========================================================  ========================  ========================  =========================
Figure (tt, CI 2ab4c52)                                      1.6 GBd, lane             2.0 GBd, lane_2g0         Source
===========================================================  ========================  ========================  =========================
symbols compared, symbol errors                              136, 0 (lag 10 UI)        136, 0 (lag 13 UI)        lane, extracted front end
smallest sub-eye at the summer output, height and width      229.5 mV, 0.850 UI        228.0 mV, 0.816 UI        lane, extracted front end
upper sub-eye, height and width                              229.5 mV, 0.886 UI        228.0 mV, 0.863 UI        lane, extracted front end
lower sub-eye, height and width                              231.1 mV, 0.850 UI        228.7 mV, 0.816 UI        lane, extracted front end
phase-0 edge from the sub-eyes' centre                       -0.225 UI                 -0.285 UI                 lane, extracted front end
capture margin, worst phase's hold                           396 ps (p2)               379 ps (p1)               lane, extracted front end
energy per bit, transmit phase generator left out            12.47 pJ/b at 9.6 Gb/s    10.98 pJ/b at 12 Gb/s     lane, extracted front end
transmit rail droop, worst rail overshoot                    58.0 mV, 31.8 mV          60.6 mV, 29.6 mV          lane, extracted front end
received clock (cko) period jitter, rms and peak to peak     17.5 ps, 84.6 ps          14.3 ps, 66.8 ps          lane, extracted front end
trained codes zp, zn, rzn, dc, dl                            31, 32, 32, 9, 29         31, 32, 32, 9, 40         logic
trained trims th0..th3, tl0..tl3                             67 60 62 62, 57 73 70 74  67 60 62 62, 57 73 70 74  logic
worst threshold error of the eight slicers at their trims    1.7 mV                    1.5 mV                    block runs
full training time                                           45.3 us                   44.1 us                   logic
model sub-eye on the lane's symbols, mV, UI, error           229.6, 0.862, 0.04%       229.1, 0.829, 0.48%       model
model's peak-distortion width less the lane's                -0.052 UI                 -0.067 UI                 model
horizontal opening at 1e-12, all eight wires                 0.539 UI                  0.424 UI (CI d5d83a0)     model estimate
slicer clock-to-q at 5 mV overdrive, into the retimer        554 ps                    555 ps                    block run, CI d5d83a0
clock path, pad to phase 0 at dl = 0 and dc = 8              1478 ps                   1478 ps                   block run, CI d5d83a0
transmit edge, rise and fall (20 to 80%)                     35.0 ps, 38.9 ps          35.2 ps, 39.4 ps          block run, CI d5d83a0
summer rejection at the rate's Nyquist frequency             25.6 dB at 800 MHz        23.5 dB at 1 GHz          block run, CI d5d83a0
===========================================================  ========================  ========================  =========================

The model's width at 2.0 GBd is 0.749 UI against the lane's 0.816 UI in CI 2ab4c52. The last
four rows are block runs of CI d5d83a0 (schematic, and the summer extracted), which were not read
again from CI 2ab4c52. The opening is a model
estimate that assumes 2 mV rms noise at the summer output and 5 ps rms random jitter, and 136
symbols prove no error rate. The slicer resolves 555 ps after its clock edge at 5 mV of overdrive,
which is 28% of the 2 ns quarter-rate period at 2.0 GBd, against 22% of 2.5 ns at 1.6 GBd. A hand
run of lane_2g0 at ss on the circuits of commit 8e98cb0 stopped in its block runs. The delay line
passed the 1 GHz clock up to code 96 (2504 ps) and lost it at codes 112 and 127, where each stage
narrows the 500 ps high phase until the pulse dies ("Menip design failures", section 16). The
slicer's clock-to-q was 688 ps there, 34% of the quarter-rate period. The 2.0 GBd lane therefore
has no figure at ss or ff.

8 Mismatch
==========

Two decks carry the specification's mismatch rows. They run with the sign-off's 8 fixed mismatch
seeds at each corner (``make mismatch``). ``bench/slicer_trim.spice`` drives the summer from two
tx_driver copies in mid mode, through 26.25 ohm of channel and rx_term, into one H/L slicer pair.
The deck calibrates the drivers, searches each slicer's trim in seven steps from mid mode as the
logic does, and then bisects the threshold at the trimmed code. The error is referred to the
slicer input. ``bench/summer_rejection.spice`` gives the summer's differential gain over its
common-mode-to-differential gain at 800 MHz, with its slicers as load. The far sources are set
through the driver's and channel's 76.25 ohm to the wire levels of the +, 0 and - symbols in turn,
and the deck prints the worst level as rejection_db. The termination code is the deck's own,
nearest 50 ohm at the 1 level, which lies within three codes of the trained code.

The worst of the 8 seeds at each corner in CI bcf081e is listed below, with the range of the
trimmed codes over the seeds. The slicer_trim deck carries the drawn slicer's extracted wiring as
estimates on the slicers' inner nets.

=========================================================  ===================  ===================  ===================
Figure (CI bcf081e, schematic, 8 seeds)                    tt                   ss                   ff
=========================================================  ===================  ===================  ===================
slicer threshold error after trim, worst (15 mV allowed)   2.55 mV              5.47 mV              6.37 mV
trimmed codes, H / L                                       33 to 55 / 30 to 46  29 to 49 / 25 to 41  30 to 50 / 28 to 42
summer rejection at 800 MHz, worst level (20 dB required)  29.71 dB             23.00 dB             30.80 dB
=========================================================  ===================  ===================  ===================

The error is larger than the trim step because the mid-mode pattern itself lies up to 3.5 mV below
the target at ss and 2.7 mV at ff (slicer_trim without mismatch, hand runs on the circuits of
commit bcf081e).

Each level's rejection is listed below, without mismatch and at the seed that gave the worst
figure in CI bcf081e (seed 2 at every corner). The figures without mismatch come from the summer
block run of the budget bench in CI 8c6313a, on the schematic summer, at the termination code
nearest 50 ohm at the 1 level (32, 39 and 26). The 0 level puts both wires at ground, so only
mismatch converts there.

===================================================================================  ===============  ===============  ===============
Rejection at 800 MHz, no mismatch (CI 8c6313a) / worst seed (CI bcf081e), schematic  tt               ss               ff
===================================================================================  ===============  ===============  ===============
plus symbol (wires at 1, 0)                                                          33.4 / 30.0 dB   24.2 / 23.2 dB   33.7 / 30.8 dB
zero symbol (wires at 0, 0)                                                          234.3 / 58.5 dB  259.1 / 66.3 dB  230.5 / 55.7 dB
minus symbol (wires at 0, 1)                                                         33.4 / 29.7 dB   24.2 / 23.0 dB   33.7 / 31.2 dB
===================================================================================  ===============  ===============  ===============

Most of what remains at the + and - levels is converted in the summer at its source nodes, whose
capacitance and tail conductance give opposite parts. A shorter degeneration than the 1.84 kohm
balances them better at ss, but compresses a full 1 by more than 3% at the crossed corners. The
terminations convert -34.7, -31.7 and -37.3 dB of common mode on their own. At the trained codes
of section 4 the rejection without mismatch is 33.4, 24.9 and 35.4 dB (hand runs of the
summer_rejection deck, schematic).

9 Layout
========

The receive front end of the transistor pair is drawn in Magic: both rx_term legs, rx_summer and
the phase-0 H/L slicer pair. Each cell is placed and wired by its own Tcl script in ``layout/``
(``make layout`` writes the GDS under ``build/layout/``), from the kit's device generators. The
leaf cells use local interconnect, metal1 and metal2, and the top cell, rx_front, routes on metal3
and metal4.

9.1 Floorplan
-------------

Wire 1's leg sits below the block's horizontal axis and wire 0's leg above it, turned over, so
both taps face the axis beside the summer inputs. The pads enter on the left. The summer sits on
the axis with its p half above and its n half below. The H slicer sits above the axis and the L
slicer below it, turned over, with the shared clock and the trim codes in the gap between them.
The H slicer takes outp on its wider input and the L slicer takes outn there, so each summer
output sees one input of each size. Both outputs run on to the right edge on metal3, where the
other three slicer pairs of the lane join them. Supply straps on metal4 drop to every rail of
their net. Each leaf has its own p-tap ring to vss, and the slicers, which switch on the clock,
have theirs apart from the summer's.

.. image:: plots/front_layout.png
   :width: 100%

The slicer carries bit 6 on a capacitor row of its own under the other two, with its two code
tracks, and bit 6's inverter in a column at its right edge, with t6 at the bottom right. The picture
is drawn from the GDS that ``make layout`` wrote on commit bcf081e (``layout/plot_layout.py``,
``make layout-plot``). The cell sizes and extracted wiring capacitance below are those that the
sign-off of ``signoff/front.toml`` printed (extracted layout, no process corner). The term and
summer cells did not change with the slicer.

=========  =============  ==========  =======================  ===================================
Cell       Size (um)      Area (um2)  Wiring capacitance (fF)  Run
=========  =============  ==========  =======================  ===================================
rx_term    47.7 x 48.1    2306.4      149.9                    CI d5d83a0
rx_summer  51.6 x 63.8    3321.0      357.6                    CI d5d83a0
rx_slicer  29.3 x 29.8    888.0       163.3                    CI bcf081e
rx_front   149.6 x 108.4  16230.2     1113.8                   CI bcf081e
=========  =============  ==========  =======================  ===================================

9.2 Matched devices
-------------------

The matched devices are split into equal units and arranged as listed below. D marks a dummy unit,
whose gate, source and drain sit on vdd (on vss for a resistor), so LVS drops it.

================================  ====================================  ================================================
Devices                           Units                                 Arrangement
================================  ====================================  ================================================
summer input pair (A inp, B inn)  4 units each of 2 x 15 um             D A B B A D above the axis, D B A A B D below it
summer tails (a sp, b sn)         10 fingers each of 10 um              d a b b a a b b a a b d above, mirrored below
summer drain loads (p, n)         two 874 ohm halves each, in parallel  D p n, n p D about the axis
slicer input pair (A inp, B inn)  2 x 2.75 um and 2 x 1.73 um           D A B B A D in one row
termination poly units            63 units of 1.41 x 4.6 um             4 rows of 18 with a dummy at each row end
================================  ====================================  ================================================

The slicer's latch, resets and trim capacitors are mirrored about the cell's vertical centre line,
so drain_p and drain_n see the same wiring. Its clkb tracks run either side of the latch tracks,
because clkb beside one latch node alone moved the threshold by about 50 mV in an early draft.

9.3 Checks and the layout fault
-------------------------------

The sign-off of ``signoff/front.toml`` in CI bcf081e found zero DRC errors in the kit's KLayout
deck and in Magic's full rules (antenna rules are not run), and an LVS match for each of the four
cells (287 devices and 30 ports in rx_front, 67 devices and 13 ports in rx_slicer). The planted
layout fault (``tests/faults/front_low_slicer_inputs.patch``) wires the L slicer like the H slicer
in the top cell's script, and LVS caught it. The sign-off ended in SIGNOFF PASS front, with
front_rejection at 25.7, 20.4 and 34.6 dB at tt, ss and ff (extracted layout).

9.4 Extracted figures
---------------------

The lane simulates rx_front's extraction with capacitance only, so its own wiring replaces the
pair's terminations, summer and one slicer pair (section 7.4). The other wires' terminations and
the other three slicer pairs stay schematic, with the drawn slicer's extracted wiring as their
estimate. The front_ac deck gives the drawn block's rejection and gain at the worst of the 0, +
and - levels, on the schematic (``signoff sim signoff/front.toml front_ac --corner tt,ss,ff
--schematic``) and on the extraction (the sign-off of ``signoff/front.toml``), as listed below.

========================================================  ==============  ===============  =============
Figure (blocks 8c6313a schematic / CI d5d83a0 extracted)  tt              ss               ff
========================================================  ==============  ===============  =============
front_ac rejection at 800 MHz (dB)                        33.5 / 25.6     24.3 / 20.4      33.7 / 34.6
front_ac differential gain, pads to summer output (dB)    -9.89 / -10.14  -10.07 / -10.42  -9.69 / -9.87
========================================================  ==============  ===============  =============

front_ac applies no mismatch, so both columns show the conversion at the + and - levels of the
symmetric block. The drawn block loses 4 to 8 dB at tt and ss because its summer's source nodes
carry more capacitance than the schematic's ("Menip design failures", section 14). The extraction
changed two blocks noticeably:

- The summer's source nodes carry about 62 fF of wiring between the fingers of the tails and the
  pair, which adds a zero across the degeneration. The summer block run on the extraction peaks by
  1.17, 1.29 and 0.98 dB at tt, ss and ff from the pads (CI d5d83a0), against 0.2 to 0.5 dB on the
  schematic.
- The slicer's drain nodes carry 11.5 and 11.1 fF of wiring, its clkb 12.4 fF and its latch nodes
  5.5 and 5.7 fF, summed over every extracted capacitor on the net (``signoff extract
  signoff/front.toml rx_slicer`` on commit bcf081e). These values stand in the schematic slicer
  benches and the lane's other slicers, and the trim DAC was sized with them (section 2.4).

10 Crossed corners
==================

The sign-off pairs slow with hot and fast with cold. The crossed corners below cross them inside
the specification's range and set the resistor and capacitor corners against the transistors. The
shortest bench of each block ran at these corners on the schematic (``make crossed``), and
slicer_trim ran once at slow_cold. The runs are held to the blocks' first-cut targets in
``bench/crossed.toml``, and a miss is recorded, not gated.

============  ===========  ======  ===========  ========================
Corner        Transistors  Supply  Temperature  Resistors and capacitors
============  ===========  ======  ===========  ========================
slow_cold     ss           1.71 V  -40 C        high
fast_hot      ff           1.71 V  105 C        low
fast_rc_high  ff           1.89 V  -40 C        high
slow_rc_low   ss           1.71 V  105 C        low
============  ===========  ======  ===========  ========================

tx_decap (1.26 to 1.28 nF, loop Q 0.67 to 0.79), rx_term, rx_bias (started and settled within 4.3
ns), rx_retimer (no errors, hold margin at least 57 ps) and rx_divider (5 of 5 start states) met
their targets at every crossed corner in runs before the summer and clock front end were rebuilt,
and those blocks have not changed since. The summer, the delay line and the serialiser were run
again at all four crossed corners after their rebuild, and the clock front end by hand (``signoff
sim bench/crossed.toml rx_clock_fe --corner C``). Their figures are listed below (hand runs,
schematic).

===================================================  ==============  ===============  ==============  ===============  =======================
Figure (schematic)                                   slow_cold       fast_hot         fast_rc_high    slow_rc_low      Target
===================================================  ==============  ===============  ==============  ===============  =======================
rx_summer, gain change at 0.83 V (negative expands)  -1.00%          -2.06%           +1.68%          -1.09%           within 3%
rx_summer, gain at 1.6 GHz against DC                +0.61 dB        -0.15 dB         -0.15 dB        +0.43 dB         at least -3 dB
rx_clock_fe, duty trim at codes 0 / 15 (ps)          -55.2 / +49.3   -225.9 / +188.2  -51.0 / +44.4   -122.8 / +106.8  +-40 ps
rx_clock_fe, mean duty trim step                     6.97 ps         27.61 ps         6.36 ps         15.31 ps         at most 20 ps
rx_clock_delay, range / mean step (ps)               1605.9 / 12.65  1498.2 / 11.80   1336.5 / 10.52  1762.4 / 13.88   1250 ps, 20 ps
tx_serializer, rise / fall 20 to 80% (ps)            28.2 / 31.2     29.9 / 26.7      21.6 / 21.1     34.5 / 35.8      at most 120 ps
tx_retimer, setup q0 / hold q1 (ps)                  1004.4 / 197.4  1084.5 / 143.9   1115.5 / 121.9  1009.0 / 200.8   positive
===================================================  ==============  ===============  ==============  ===============  =======================

The serialiser made no bit error at any crossed corner, and the delay line is monotonic at each.
The clock front end's duty step misses its target at fast_hot and stands in the pending list.

The slicer of section 2.4 meets its crossed-corner targets at block level with its drawn wiring.
Its figures are listed below (``signoff sim bench/crossed.toml rx_slicer --corner C`` on the
circuits of commit bcf081e, about 40 CPU s a corner, and ``signoff sim bench/crossed.toml
slicer_trim --corner slow_cold,fast_rc_high,fast_hot --samples 8`` on the same circuits, 8 fixed
mismatch samples a corner). The step from 63 to 64 comes from the scratch search of section 2.4.

===================================================  ==================  ===============  ===============  ===============  =======================
Figure (hand runs, circuits of bcf081e, schematic)   slow_cold           fast_hot         fast_rc_high     slow_rc_low      Target
===================================================  ==================  ===============  ===============  ===============  =======================
rx_slicer, trim below / above code 64 (mV)           -64.5 / +61.2       -149.7 / +146.4  -127.8 / +123.3  -110.2 / +105.6  +-50 mV
rx_slicer, step at code 64 / mean step (mV)          1.64 / 0.99         0.81 / 2.33      1.64 / 1.98      1.81 / 1.70      at most 2 mV at code 64
rx_slicer, step from code 63 to 64 (mV)              2.39                -0.75            1.31             1.90             none
rx_slicer, clock to q at 5 mV overdrive              980 ps              561 ps           513 ps           790 ps           none
slicer_trim, worst error of 8 samples                5.39 mV             3.82 mV          2.74 mV          not run          at most 15 mV
slicer_trim, trimmed codes over 8 samples, H / L     77-108 / 67-93      11-25 / 9-20     33-53 / 31-44    not run          1 to 126
===================================================  ==================  ===============  ===============  ===============  =======================

The trims sit highest at slow_cold and lowest at fast_hot, 18 codes from code 126 and 8 from code
1 over the samples. The carry from 63 to 64 falls by a third of a step at fast_hot, where no trim
comes near code 64, and the gap of 1.4 steps at slow_cold adds at most 1.4 mV to a trimmed
threshold's error. Hand runs of slicer_trim on 8 samples with a scratch configuration, not
committed, covered the other cold combinations: tt and ff at 1.71 V, ss at 1.89 V, and ss at 1.71 V
with low resistors and capacitors, all at -40 C. Every code lay between 34 and 99. The worst
error, 13.1 mV, came at ss, 1.71 V, -40 C with low resistors and capacitors, where the mid-mode
pattern itself lies 11.5 mV below the target.

The duty trim's mean step is 27.6 ps at fast_hot against 20 ps, where the limiter's gain is 1.8
and the mirror amplifiers do not reach the rails. The step must spread by at most 3.5 times over
the crossed corners to meet both fast_hot and the 40 ps that code 15 must add at fast_rc_high, and
it spreads by 4.3 times. Three attempts are recorded in "Menip design failures", section 5. One of
them met every crossed corner (19.72 ps at fast_hot), but in the clock block run at ff the line
lost its first pulse on that front end, so the front end keeps its earlier sizes.

11 Run time
===========

CI bcf081e (``HOME=$(mktemp -d) CI=true bash .ci/run`` on a clean clone) took 2242 s, about 37.4
minutes, and exited with status 0. Hand runs of the slicer benches (about 60 ngspice runs of up to
a minute each) ran beside it on the same cores, so its times are not comparable with the runs
below. The benches took 1912 s and passed all 26 items, and the three planted faults took 249 s.
The flow bench took 1731 s of wall time and 3858 CPU s. The lane's own ngspice run took 523, 404
and 591 CPU s at tt, ss and ff, and the whole lane benches 1404, 1295 and 1577 CPU s. CI 26971b9,
on the same circuits with nothing beside it, took 2089 s: the benches 1709 s, the planted faults
308 s, the flow 1556 s of wall time and 3733 CPU s, and the lane's ngspice run 465, 390 and 558
CPU s at tt, ss and ff.

CI e85ba15 (``HOME=$(mktemp -d) CI=true bash .ci/run`` on a clean clone) took 1949 s, about 32.5
minutes, on this machine's 8 cores and exited with status 0, 2.5 minutes over the 30 minutes aimed
at. ``make test`` gives the sign-off 32 places, more than the machine's cores, because the
sign-off starts its runs in the order of the rows and the flow's rows stand last, behind 48
mismatch samples. The flow bench then started 3 minutes in and took 1449 s of wall time and
3620 CPU s beside the lane benches. The benches took 1626 s and passed all 26 items, and the three
planted faults took 254 s. The lane's own ngspice run took 446, 353 and 527 CPU s at tt, ss and
ff, and the whole lane benches 1173, 1077 and 1340 CPU s. Every other figure equals that of
CI 2ab4c52 below, as do those of CI 7527ae4 (2185 s, the flow listed first, which did not change
the order). The benches need about 11,300 CPU s, which is 23.5 minutes of the eight cores at best,
so 30 minutes needs about 3,000 CPU s less.


CI 2ab4c52 (``HOME=$(mktemp -d) CI=true bash .ci/run`` on a clean clone) took 2325 s, about 39
minutes, on this machine's 8 cores and exited with status 0. It missed the 30 minutes aimed at by
8.75 minutes. The drawn front end's sign-off took under a minute. In the sign-off of
``signoff/menip.toml`` the benches took 1844 s and passed all 26 items of the spec check, and the
three planted faults took 409 s.

The flow bench set the spec stage. It was listed last, and the eight places were full, so it
started at 18:06:43, 12 minutes after the other benches (17:54:28). It then took 1107 s of wall
time and 4011 CPU s on six threads and ended the stage. The stage's benches held the machine's
cores in the meantime, because the lane, lane_2g0 and budget benches took 6,915 CPU s between them. The
spans of the benches in that run are listed below (wall clock).

===============================  ====================  ====================
Bench                            Start                 End
===============================  ====================  ====================
budget tt / ss / ff              17:54:28              18:05:12 / 18:05:14 / 18:05:48
lane ss / tt / ff                17:54:28              18:12:11 / 18:13:51 / 18:16:08
lane_2g0 tt                      17:54:28              18:12:32
slicer_trim, samples in turn     17:54:26              18:06:21
summer_rejection                 18:06:21              18:06:41
logic                            18:06:41              18:07:10
flow                             18:06:43              18:25:09
===============================  ====================  ====================

The bench times of the latest runs that recorded them are listed below.

====================================================  =======================================  ==========================
Bench                                                 Time                                     Run
====================================================  =======================================  ==========================
transistor lane, ngspice, tt / ss / ff                487 / 382 / 598 CPU s                    CI 2ab4c52
transistor lane timepoints, tt / ss / ff              10,741 / 8,738 / 12,639                  CI 2ab4c52
whole lane bench, tt / ss / ff                        1202 / 1111 / 1402 CPU s                 CI 2ab4c52
budget bench with the logic cases, tt / ss / ff       671 / 686 / 756 CPU s                    CI 2ab4c52
lane bench block runs, tt / ss / ff, wall             597 / 602 / 637 s                        CI 2ab4c52
lane bench block runs, tt / ss / ff, CPU              594 / 606 / 680 CPU s                    CI 2ab4c52
lane_2g0 at tt, whole bench                           1087 CPU s, 18.1 minutes of wall time    CI 2ab4c52
lane_2g0 at tt, ngspice of the lane deck              426 CPU s, 9472 timepoints               CI 2ab4c52
flow bench on six threads, started 12 minutes late    1107 s, 4011 CPU s                       CI 2ab4c52
flow bench on six threads, beside the lanes           1815 s, 7220 CPU s                       CI d5d83a0
slicer trim check after training, tt / ss / ff        36 / 36 / 38 CPU s                       CI 2ab4c52
====================================================  =======================================  ==========================

The plan allows the transistor lane 10 CPU minutes a corner. The ff lane took 598 CPU s of ngspice
in CI 2ab4c52, 2 s under that, and 623 CPU s in CI d5d83a0. CPU seconds follow the host's load:
the same deck took 391, 334 and 498 CPU s at tt, ss and ff in the clean-clone CI run of commit
b86cfeb, so the margin at ff is within the spread between runs. The tt lane bench spanned 19.4
minutes of wall time beside every other bench in CI 2ab4c52, and a hand run of ``make lane`` alone
is shorter. Earlier clean-clone CI runs took 3443 s (commit d5d83a0, flow 1815 s beside the
lanes), 3302 s (commit eb5654a) and 1294 s (commit 3cce6c9, before the flow bench joined). The
attempts to cut the lane's cost and the flow's are recorded in "Menip design failures", sections 7
and 10.

11.1 Concurrent block runs
--------------------------

The budget and lane benches start with the block runs of their corner. These are separate ngspice
decks linked in four places: the slicer runs need the summer's output common mode, the slicer's
clock and aperture runs need its mid-code threshold, the clock runs need the termination code, and
the edge run needs the calibrated driver codes. ``bench/runs/queue.tcl`` starts each run once its
inputs are known, with at most three ngspice runs of one thread each at once. The Verilator build
runs beside the block runs, the budget bench's driver run beside its logic cases, and the lane's
trim runs beside the lane's own transistor run. MENIP_JOBS sets the count in hand runs, and with
MENIP_JOBS=1 every step runs in turn. No deck, seed or measurement changed, and the lane's trim
runs read the summer's common mode from the block runs.

The edge run (110 CPU s at tt, schematic) is the longest block run and needs only the calibration
runs, so it starts about 5 s into the block runs and sets a floor of about 115 s on them. In turn,
the block runs take 397 CPU s at tt (run base below). Three runs at once were not run by hand, and
from these CPU times they should take about 130 to 140 s at tt. The budget bench at tt gave the same
figures and the same block-run parameters in each of the hand runs below (``signoff sim
signoff/menip.toml budget --corner tt``, schematic blocks and extracted front end, six-bit design,
host shared with other sessions).

=======  ================  ======================  ======================  ==================  ==================
Run      Commit            ngspice runs at once    Block runs wall / CPU   signoff sim wall    Bench total CPU
=======  ================  ======================  ======================  ==================  ==================
base     79e12fa           1 (in turn)             397 / 397 s             452 s               465 s
new      cf3f086           2                       200 / 384 s             253 s               451 s
seq      68422ff           1 (MENIP_JOBS=1)        429 / 404 s             498 s               472 s
head     2888eca           2                       232 / 420 s             270 s               498 s
=======  ================  ======================  ======================  ==================  ==================

Each planted fault was timed by a run of its own row on a patched copy (``signoff run
signoff/menip.toml --only =spec --items=ROW -j 1``), because the faults check first runs every row
of the clean project. Every fault was caught, as listed below (hand runs, with the count of ngspice
runs at once and the CPU s of the whole run).

===================  ===========================================  =======  ====  ======  ======  ============================================
Fault                Row and bench                                Commit   Runs  Wall    CPU     Result
===================  ===========================================  =======  ====  ======  ======  ============================================
zq_vote_sense        logic_bench, logic bench                     79e12fa  1     31 s    44 s    26 checks failed
summer_load_length   summer_rejection, 8 seeds at tt, ss, ff      79e12fa  1     68 s    66 s    12.66 to 17.96 dB, 24 of 24 under 20 dB
zq_pulldown_poly     driver_pulldown, budget bench at tt, ss, ff  79e12fa  1     1477 s  1466 s  63.75, 61.19 and 66.67 ohm at tt, ss and ff
zq_pulldown_poly     driver_pulldown, budget bench at tt, ss, ff  382635f  2     862 s   1508 s  63.75, 61.19 and 66.67 ohm at tt, ss and ff
===================  ===========================================  =======  ====  ======  ======  ============================================

A lane bench at ff with two runs at once (``MENIP_JOBS=2 signoff sim signoff/menip.toml lane
--corner ff``, hand run on commit 438ad02, six bits) gave the figures of CI d5d83a0 at ff with the
same 12,536 timepoints and 57,871 Newton iterations. It took 885 s of wall time and 1175 CPU s,
against 1342 CPU s with its steps in turn in CI d5d83a0, and the lane's own ngspice run took 569
CPU s of it.

11.2 Lane at ff, seven bits against six
---------------------------------------

The seven-bit lane at ff in CI 2ab4c52 is listed below beside the six-bit lane of CI d5d83a0
(schematic blocks and extracted front end in both).

==============================================  ===============================  ====================
Figure (lane bench at ff, extracted front end)  CI 2ab4c52, seven bits           CI d5d83a0, six bits
==============================================  ===============================  ====================
symbol errors in 136                            0                                0
smallest sub-eye height, width                  261.18 mV, 0.8342 UI             260.9 mV, 0.833 UI
model agreement                                 0.0628%                          0.2%
energy per bit                                  13.862 pJ/b                      13.84 pJ/b
lane_threshold, worst slicer error              1.809 mV                         1.51 mV
trained trims th0..th3                          70, 65, 66, 67                   41, 36, 37, 37
capture margin, worst phase                     309.6 ps (p2)                    294 ps (p2)
model_width, model less lane width              -0.0065 UI                       -0.007 UI
ngspice of the lane, timepoints                 598 CPU s, 12,639                623 CPU s, 12,536
==============================================  ===============================  ====================

Every lane row at ff was met in both runs. The trained trims sit about 29 to 30 codes higher with
seven bits, close to the shift of 32 expected from the wider DAC.

The solver settings set the lane's accuracy. Against a reference run of the same deck at tt (gear,
trtol 3, 10 ps maximum step, default tolerances, 10 to 25 ns), the lane's settings place the
received clock 16 to 22 ps late, the pad edges 6.5 ps late and the summer's difference within 27
mV (4.4 mV rms). A second reference at trtol 1 and a 5 ps maximum step agreed with the first
within 7 ps on the clock and 2 ps on the pads. These were scratch runs outside the sign-off. The
deck holds 2382 MOSFETs: 344 in the two tx_retimer copies, 174 in three tx_serializer, 348 in
three tx_driver, 156 in the six aggressor stand-ins, 36 in the bench phase generator, 314 in the
drawn rx_front, 42 in seven rx_term, 366 in six rx_slicer, 223 in rx_retimer, 184 in
rx_clock_delay, 100 in rx_divider, 54 in rx_clock_fe, 11 in rx_bias and tx_decap, and 30 in the
receive stand-in.

11.3 Flow on three threads
--------------------------

The flow with two free sites beside every cell and diode repair after global routing was run by
hand on commit d6ce615 (six-bit logic, ``make finish`` from a clean work folder with NUM_CORES=3,
on a host shared with other benches). Its steps took the wall and CPU times below.

=========================================================  ======  =======
Step (hand run of commit d6ce615, three threads)           Wall    CPU
=========================================================  ======  =======
synthesis and floorplan                                    81 s    85 s
global placement                                           83 s    161 s
resizing, detailed placement, clock tree                   88 s    128 s
global routing with the antenna diodes                     123 s   285 s
pin access and the detailed router's first run             710 s   2049 s
antenna repair, pin access again and the second run        189 s   499 s
fill, final report and extraction                          64 s    83 s
whole flow (``make finish``)                               1372 s  3328 s
=========================================================  ======  =======

The router's first run took 678 s of its row and was clean after six passes. The second run is
needed only while nets remain over the antenna ratio after the first.

12 Not yet verified
===================

The following were not run or not met. Rows of the specification among them stand in the pending
list (``signoff/pending``).

- The lane compares 136 symbols a corner, which proves no error rate, and its solver settings
  place the received clock about 20 ps late against a tight reference run (section 11).
- The drawn front end meets its rejection row at ss by 0.4 dB (20.4 dB at the - level, extracted
  layout, no mismatch), because the drawn summer's source nodes carry more capacitance than the
  schematic's. No mismatch run of the drawn block was made (front_ac applies none, and the
  mismatch rows run on the schematic, section 8). On the drawn block the rejection at the + and -
  levels falls below 20 dB at ff and 105 C, at 1.71 V and at 1.89 V, and at slow_cold. The row is
  held at tt, ss and ff only.
- The trim check measures each slicer in a block run at the summer's output common mode against
  the tables' target (section 6.4), so the error of the mid-mode input itself is covered by
  slicer_trim (section 8), not by that figure.
- The receive stand-in for the three pairs not built is matched to their slicers and retimers at
  tt, and draws 6.0% more charge at ss and 6.7% less at ff (section 7.1).
- The trim DAC's steps were searched at 16 codes around its carries on the schematic slicer without
  offset only (section 2.4). The lane slicers' steps come from their fitted tables (section 6.4).
- The lane's slicers decide about 40 ps later after the phase edge than their sampling instant's
  block run gives (section 2.6), in a hand run at ss. Training centres the block run's instant, so
  the lane's decisions can fall about that much after the point that training centres. The slower
  phase edges in the lane and the lane deck's solver settings have not been told apart as causes.
- The routed logic has had no DRC or LVS run of its own.
- CI took 1949 s on a clean clone for commit e85ba15 at best, 2.5 minutes over the 30 minutes aimed
  at, because the benches need about 11,300 CPU s (section 11). CI bcf081e took 2242 s with hand
  runs beside it, and CI 26971b9 2089 s alone. The transistor lane took 598, 511, 527 and 591 CPU s of ngspice at ff in CI
  2ab4c52, 7527ae4, e85ba15 and bcf081e, under the plan's 600, and 719 CPU s in an earlier
  clean-clone CI run of commit c7d7de9 on the six-bit design, so its margin is within the spread of
  CPU seconds between runs.
- The drawn front end is extracted with capacitance only, so its wire resistance is not simulated,
  and antenna rules are not run. Only the pair's front end is drawn, and every other block of the
  lane is schematic.
- The model's summer is one pole, so the drawn summer's 1.0 to 1.3 dB of peaking in the summer
  block run on the extraction (section 5.1) is not reproduced.
- The 2.0 GBd lane has figures at tt only. At ss the delay line loses the 1 GHz clock at codes 112
  and 127 and the bench stops in its block runs, so it has no figure at ss or ff (section 7.7).
- At fast_hot the duty trim's mean step misses its target (27.6 ps against 20 ps), after three
  recorded attempts (section 10).
- The slicer's major carry spreads from -0.32 mV at fast_hot to 2.82 mV at slow_cold (block bench,
  every code searched), because bit 6's single long device sits alone in its model bin. A bit 6
  built from copies of the lower bits' devices would follow them over corners in a larger cell,
  and was not tried. slicer_trim ran at slow_cold alone among the crossed corners (section 10).
- A far die still in reset during the trim step sends zero. The step fails when only some slicers
  flip, but a zero pattern that flips every slicer through the whole search would leave thresholds
  near 0 mV that the trim step cannot tell from a trained result (section 6.4).
- The termination takes the pull-down code, and its own unit follows the corners less than the
  driver's, so at the trained codes it reads 45.5 to 46.4 ohm at ss and 54.1 to 54.7 ohm at ff
  over the 0, mid and 1 levels (section 4), inside 45 to 55 ohm by 0.5 and 0.3 ohm. It was checked
  at the three sign-off corners only, without mismatch.
- The clock path's supply jitter in the model (50 to 113 ps peak to peak in CI d5d83a0, from the
  static sensitivity at dl = 0) is far over the 0.06 UI planned for sampling error after training.
  An RC-filtered supply for the delay line showed no gain in the model's term or in cko's jitter
  in the lane ("Menip design failures", section 8). Lower-resistance decoupling and a shorter
  fixed delay have not been tried.
- The lane starts the clock average at the mean of the clock wire's static levels less the kick
  run's lift (section 7.2). At ff that start lies above the pad's mean with the clock running, so
  the average drifts through the whole run and ck's high time moves by about 33 ps across the
  compared window (hand runs of the lane at ff). A start taken from a power-up run of the clock
  path removed the drift at ff but held ck back at ss ("Menip design failures", section 17).
- A delay code step at a carry moves one or two clock edges by up to 252, 270 and 231 ps at tt, ss
  and ff for a period or two (section 2.7), against a 12 ps static step. No runt, lost edge or
  divider slip was found, and the line was not changed. The code steps were run on the schematic
  only, with every bit switching at once, and the few word clocks between a move and the timing
  step's measurement were not simulated with the transistor line.
- Mismatch was applied only to zq_comparator, the slicer and the summer. The driver, replica,
  termination and clock path ran without it.
- The line's duty shift against its own code is not in the model, which takes the duty shift from
  the duty code alone (up to about 30 ps of p1/p3 placement).

# Menip

Menip is a die-to-die transmit-and-receive slice for chiplets on a silicon interposer, in SKY130 at 1.8 V. Eight
single-ended wires run at 1.6 GBd with paired pseudo-differential (PPD) coding over a twisted 2 mm interposer
channel. Three bits per unit interval map onto two wire pairs, so the four pairs carry 9.6 Gb/s, and no pair ever
carries (1,1). A ninth wire forwards an 800 MHz clock centred on the data. The same circuits also run at 2.0 GBd at
the typical corner.

```
 per wire
 word 8b @200M -> tx_retimer 8:4 -> tx_serializer 4:1 -> tx_driver (SST, Z code) -> pad 150 fF
                    twisted coupled RLGC channel, 2 mm, nine wires, 400 pH on each die rail
 pad 150 fF -> rx_term (50 ohm, Z code) -> rx_summer (pair) -> 4 x (rx_slicer H, rx_slicer L) -> rx_retimer 4:8
 clock pad -> rx_term -> rx_clock_fe -> rx_clock_delay -> rx_divider -> p0..p3, clk200, clk100
 calibration: zq_replica against 200 ohm -> zq_comparator -> logic -> Z codes
```

## Results

The figures below are at the sign-off's corners: tt (1.8 V, 27 C), ss (1.71 V, 105 C) and ff (1.89 V, -40 C). Each
names the run that made it and says whether it comes from the model, the schematic, the extracted layout or the logic.
In the lane the pair's terminations, summer and phase-0 slicer pair are the drawn front end's extraction (capacitance
only), and every other block is schematic. Model rates and openings are estimates that assume 2 mV rms noise at the
summer output and 5 ps rms random jitter. Rows of the specification not met or not built yet stand in
`signoff/pending`.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| symbols compared, symbol errors at 1.6 GBd, trained codes | 136, 0 | 136, 0 | 136, 0 | lane bench in the clean-clone CI run of commit bcf081e, extracted front end |
| smallest sub-eye at the summer output, height and width | 228.1 mV, 0.850 UI | 196.8 mV, 0.845 UI | 261.3 mV, 0.835 UI | lane bench in the clean-clone CI run of commit bcf081e, extracted front end |
| model sub-eye height against the lane's, same symbols | 0.64% | 3.2% | 0.01% | lane bench in the clean-clone CI run of commit bcf081e, model against the extracted front end |
| model's peak-distortion sub-eye width less the lane's (model_width) | -0.050 UI (0.800 against 0.850 UI) | -0.118 UI (0.727 against 0.845 UI) | -0.009 UI (0.826 against 0.835 UI) | lane bench in the clean-clone CI run of commit bcf081e, model on the corner's transistor pulse against the extracted front end |
| capture margin, worst phase's hold at the retimer (lane_capture_margin, at least 100 ps) | 424 ps (p2) | 508 ps (p1) | 332 ps (p3) | lane bench in the clean-clone CI run of commit bcf081e, extracted front end |
| energy per bit of the slice, bench transmit phase generator left out | 12.59 pJ/b | 11.68 pJ/b | 13.66 pJ/b | lane bench in the clean-clone CI run of commit bcf081e, extracted front end |
| worst threshold error of the lane's eight slicers at their trained codes, each with its own input-pair offset (lane_threshold) | 2.0 mV | 1.7 mV | 1.1 mV | lane bench in the clean-clone CI run of commit bcf081e, block runs of the lane's instances, phase-0 pair extracted |
| 2.0 GBd (lane_2g0): symbols compared, symbol errors, smallest sub-eye, energy per bit | 136, 0, 227.7 mV and 0.820 UI, 10.75 pJ/b | not run | not run | lane_2g0 bench in the clean-clone CI run of commit bcf081e, extracted front end |
| front end rejection at 800 MHz, drawn block with four slicer pairs, worst of the 0, + and - levels | 25.7 dB | 20.4 dB | 34.6 dB | front_ac deck in the clean-clone CI run of commit bcf081e, extracted layout |
| summer rejection at 800 MHz, worst of 8 seeds and of the 0, + and - levels | 29.7 dB | 23.0 dB | 30.8 dB | summer_rejection deck in the clean-clone CI run of commit bcf081e, schematic |
| driver pull-up / pull-down after calibration | 51.4 / 49.8 ohm | 50.2 / 48.1 ohm | 52.1 / 52.8 ohm | budget bench in the clean-clone CI run of commit bcf081e, block runs through zq_replica and zq_comparator, schematic |
| termination at the 0 / mid / 1 level, trained code | 49.3 / 49.6 / 50.0 ohm | 45.5 / 45.9 / 46.4 ohm | 54.1 / 54.3 / 54.7 ohm | rx_term_levels block bench run by hand on the circuits of commit 8c6313a, at the codes that training found in its clean-clone CI run and again in that of commit 2ab4c52 (32, 42 and 24), schematic |
| slicer threshold error after trim, worst of 8 seeds | 2.6 mV | 5.5 mV | 6.4 mV | slicer_trim deck in the clean-clone CI run of commit bcf081e, schematic with the drawn slicer's wiring |
| clock delay range, largest step | 1514 ps, 16.4 ps | 1762 ps, 17.9 ps | 1337 ps, 14.8 ps | rx_clock_delay block bench run by hand (`make block`) on the circuits of commit 8c6313a, schematic |
| horizontal opening at 1e-12, all eight wires | 0.541 UI | 0.404 UI | 0.615 UI | budget bench in the clean-clone CI run of commit bcf081e, model estimate on the transistor pulse |
| smallest sub-eye height and width, peak distortion | 227.8 mV, 0.800 UI | 201.0 mV, 0.727 UI | 260.2 mV, 0.826 UI | budget bench in the clean-clone CI run of commit bcf081e, model |
| untwisted single-ended eye at 1e-12, height and width | 193.3 mV, 0.38 UI | 166.2 mV, 0.21 UI | 225.6 mV, 0.50 UI | budget bench in the clean-clone CI run of commit bcf081e, model estimate |
| logic cases failing on the corner's exported tables | 0 of 35 | 0 of 35 | 0 of 35 | budget bench in the clean-clone CI run of commit bcf081e, logic on the model's tables |
| full training time, steps run by the library (the schedule that START_ALL runs takes 78 us) | 43.9 us | 42.9 us | 54.6 us | budget bench in the clean-clone CI run of commit bcf081e, logic on the model's tables |
| ngspice CPU time of the transistor lane (lane_step_cpu_s) and its timepoints | 523 s, 10,774 | 404 s, 8,721 | 591 s, 12,650 | lane bench in the clean-clone CI run of commit bcf081e, extracted front end |
| CPU time of the whole lane bench | 1404 s | 1295 s | 1577 s | lane bench in the clean-clone CI run of commit bcf081e |

Two rows of this table come from block benches run by hand, as their Source says, and the 2.0 GBd lane runs at tt
only. The lane compares 136 symbols a corner, which proves no error rate.

The figures below bear on no process corner.

| Figure | Value | Source |
|---|---|---|
| logic bench failures | 0 of 35 cases | logic bench in the clean-clone CI run of commit bcf081e, logic on the stand-in tables set by hand at tt |
| rows of the PPD map reproduced by encoder and decoder | 8 of 8 | logic bench in the clean-clone CI run of commit bcf081e, logic |
| outputs unknown after reset | 0 | Icarus reset test in the logic bench of the clean-clone CI run of commit bcf081e, logic |
| worst setup and hold slack at the slow and fast corners, 5% derate | +0.262 ns, +0.085 ns | flow bench in the clean-clone CI run of commit bcf081e, routed logic |
| detailed-route violations, standard-cell area of the logic | 0, 244,800 um2 | flow bench in the clean-clone CI run of commit bcf081e, routed logic |
| channel DC resistance, S21 at 800 MHz | 26.25 ohm, -2.04 dB | channel check in the clean-clone CI run of commit bcf081e, channel model |
| worst crosstalk to a pair's difference at 800 MHz, twisted and untwisted | -71.0 dB, -46.3 dB | channel check in the clean-clone CI run of commit bcf081e, channel model |
| area of the drawn front end (two terminations, summer, one slicer pair) | 16,230 um2 | sign-off of signoff/front.toml in the clean-clone CI run of commit bcf081e, extracted layout |

In the clean-clone CI run of commit bcf081e the sign-off of `signoff/front.toml` ended in SIGNOFF PASS front and that
of `signoff/menip.toml` in SIGNOFF PASS menip, with its three planted faults caught. Hand runs outside CI, the crossed corners and what is not
yet verified are given in the datasheet.

## Design documents

The logic trains the impedance, slicer, clock delay and duty codes, and a C library drives it through its
registers. A budget model gives the link's estimates from block simulations at each corner. The design is described
in the [Menip datasheet](doc/datasheet.rst) and the registers in [Menip logic registers](doc/registers.rst). The
plan's review findings and their covers are in [Menip plan review](doc/design_review.rst), and the design failures
met so far in [Menip design failures](doc/failures.rst).

## Commands

The lane at one corner runs the block runs, the model, training and the transistor lane on the codes that training
finds there. On a fresh clone it first builds the drawn front end (`make layout`, under a minute). The bench then
takes about 14 to 20 minutes of wall time, with three ngspice runs at once, and shows its progress while it runs. In
the clean-clone CI run of commit e85ba15 the tt lane bench took 21.6 minutes beside every other bench, and a hand
run alone is shorter.

    make lane CORNER=tt

This runs `signoff sim signoff/menip.toml lane --corner tt`, follows the run's `command.log` under
`build/signoff/menip.sim.lane/`, then prints the bench's figures and keeps its exit status. `make budget CORNER=ss`
runs the block runs, the model and training alone, and `make lane_2g0` the 2.0 GBd lane at tt.

The tests regenerate and compare the channel netlists, run the channel check and the unit tests, then `signoff run`
on every configuration in `signoff/`. The clean-clone CI run of commit e85ba15 took 32.5 minutes (1949 s) on
eight cores, against the 30 minutes aimed at: pytest 17 s, the benches 1626 s and the planted faults 254 s. The
benches need about 11,300 CPU s, which is 23.5 minutes of the eight cores at best. The run of commit bcf081e took
37.4 minutes (2242 s) with hand runs of the slicer beside it on the same cores, and that of commit 26971b9, on the
same circuits, 34.8 minutes (2089 s) alone.

    make test

Block benches, the mismatch decks and the crossed corners run by hand with `make block BENCH=rx_summer CORNER=ss`,
`make mismatch` and `make crossed`. A bench with a parameter takes it as `AT`, for example
`make block BENCH=rx_term_levels CORNER=ss AT=code=42`. `make flow` takes the logic through the stock OpenROAD flow on
sky130hd at the slow and fast corners on six threads (1449 s of wall time and 3620 CPU s beside the lane benches in the clean-clone CI run of commit e85ba15), and `make flow-plot` then draws the routed logic.
`make plots RUN=CLONE/build/signoff/menip NAME="clean-clone CI run of commit abc1234"` redraws the committed plots
from a sign-off run and the build around it.

## Tools

The project needs the sign-off command `signoff`, which judges what the project builds and prints its verdict on its
last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the list of rows, cells and faults not met or not built yet, which CI prints.

It also needs ngspice 45, Tcl 8.6, Python 3.11 with NumPy, pytest and Matplotlib, Verilator 5, Icarus Verilog 13,
Yosys, Magic 8.3, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, g++, GNU Make, and the SKY130 PDK
(sky130A) under `$PDK_ROOT`. The layout pictures are drawn with the klayout module of `$PYTHON_EXE`. `.ci/run`
installs the Debian and Python packages and stops if one of the other tools is missing.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and rx_front, the drawn front end's top level |
| `layout/` | Magic scripts of the drawn front end, one per cell, and the script that draws the layout pictures |
| `channel/` | channel generator, the generated twisted and untwisted netlists, their check |
| `bench/` | lane deck, its Tcl drivers, stimulus, measurement and eye plot, the aggressor and receive stand-ins, the slicers' offsets and their generator, the model's command, the mismatch decks, the log follower of `make lane` |
| `bench/blocks/` | block testbenches |
| `bench/runs/` | block runs at a corner for the model and the calibration |
| `bench/logic/` | logic bench, the analog stand-in, the training run and the Icarus reset test |
| `bench/blocks.toml` | block benches for `signoff sim` by hand, outside CI |
| `bench/crossed.toml` | block benches at the crossed corners, outside CI |
| `model/menip/` | PPD map, PRBS, the lane's measurements and the budget model |
| `rtl/` | logic in SystemVerilog, its timing constraints and synthesis check |
| `flow/` | the logic's OpenROAD flow: its script, configuration and two hooks |
| `sw/` | training library in C |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, with project-written inputs in `tests/cases/` |
| `doc/` | datasheet, register map, review table, failure notes, plots and the bathtub script |

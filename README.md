# Menip

Menip is a die-to-die transmit-and-receive slice for chiplets on a silicon interposer, in SKY130 at 1.8 V. Eight
single-ended wires run at 1.6 GBd with paired pseudo-differential (PPD) coding over a twisted 2 mm interposer
channel. Three bits per unit interval map onto two wire pairs, so the four pairs carry 9.6 Gb/s, and no pair ever
carries (1,1). A ninth wire forwards an 800 MHz clock centred on the data.

```
 per wire
 word 8b @200M -> tx_retimer 8:4 -> tx_serializer 4:1 -> tx_driver (SST, Z code) -> pad 150 fF
                    twisted coupled RLGC channel, 2 mm, nine wires, 400 pH on each die rail
 pad 150 fF -> rx_term (50 ohm, Z code) -> rx_summer (pair) -> 4 x (rx_slicer H, rx_slicer L) -> rx_retimer 4:8
 clock pad -> rx_term -> rx_clock_fe -> rx_clock_delay -> rx_divider -> p0..p3, clk200, clk100
 calibration: zq_replica against 200 ohm -> zq_comparator -> logic -> Z codes
```

The logic trains the impedance, slicer, clock delay and duty codes, and a C library drives it through its
registers. A budget model gives the link's estimates from block simulations at each corner. The design is described
in the [Menip datasheet](doc/datasheet.rst) and the registers in [Menip logic registers](doc/registers.rst). The
plan's review findings and their covers are in [Menip plan review](doc/design_review.rst), and the design failures
met so far in [Menip design failures](doc/failures.rst).

## Results

The figures below are at the sign-off's corners: tt (1.8 V, 27 C), ss (1.71 V, 105 C) and ff (1.89 V, -40 C). Each
names the run that made it and says whether it is schematic, model or logic. Model rates and openings are estimates
that assume 2 mV rms noise at the summer output and 5 ps rms random jitter. Rows of the specification not met or
not built yet stand in `signoff/pending`.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| symbols compared, symbol errors at 1.6 GBd, trained codes | 136, 0 | 128, 0 | 128, 0 | lane bench in the clean-clone CI run, extracted front end, other blocks schematic |
| smallest sub-eye at the summer output, height and width | 206.0 mV, 0.856 UI | 182.9 mV, 0.857 UI | 231.3 mV, 0.837 UI | lane bench in the clean-clone CI run, extracted front end, other blocks schematic |
| model sub-eye height against the lane's, same symbols | 0.6% | 4.8% | 1.1% | lane bench in the clean-clone CI run, model against the extracted front end |
| model's peak-distortion sub-eye width less the lane's (model_width) | -0.022 UI (0.834 against 0.856 UI) | -0.077 UI (0.781 against 0.858 UI) | -0.005 UI (0.835 against 0.841 UI) | lane bench run by hand on commit dd5857e (tt) and c20470f (ss, ff), model on the corner's transistor pulse against the extracted front end |
| energy per bit of the slice, bench transmit phase generator left out | 12.27 pJ/b | 11.30 pJ/b | 13.56 pJ/b | lane bench in the clean-clone CI run, extracted front end, other blocks schematic |
| front end rejection at 800 MHz, drawn block with four slicer pairs, worst of the 0, + and - levels | 25.6 dB | 20.4 dB | 34.6 dB | front_ac deck in a hand run of the sign-off of `signoff/front.toml`, extracted layout |
| driver pull-up / pull-down after calibration | 51.4 / 49.8 ohm | 50.2 / 48.1 ohm | 52.1 / 52.8 ohm | budget bench in the clean-clone CI run, block runs through zq_replica and zq_comparator, schematic |
| slicer threshold error after trim, worst of 8 seeds | 2.8 mV | 5.0 mV | 5.5 mV | slicer_trim deck in hand runs through `bench/blocks.toml`, schematic with the drawn slicer's wiring |
| worst threshold error of the lane's eight slicers at their trained codes, each with its own input-pair offset | 2.1 mV | 1.1 mV | 1.4 mV | lane bench, hand runs at commits 2a4a65c (tt, ff) and f775719 (ss), block runs of the lane's instances, drawn pair extracted, others schematic |
| summer rejection at 800 MHz, worst of 8 seeds and of the 0, + and - levels | 29.7 dB | 23.0 dB | 30.8 dB | summer_rejection deck in hand runs through `bench/blocks.toml`, schematic |
| clock delay range, largest step | 1514 ps, 16.4 ps | 1762 ps, 17.9 ps | 1337 ps, 14.8 ps | rx_clock_delay bench through bench/blocks.toml, schematic |
| horizontal opening at 1e-12, all eight wires | 0.574 UI | 0.468 UI | 0.621 UI | budget bench run by hand on commit dd5857e, model estimate on the transistor pulse |
| smallest sub-eye height and width, peak distortion | 207.4 mV, 0.834 UI | 192.0 mV, 0.781 UI | 229.6 mV, 0.835 UI | budget bench run by hand on commit dd5857e, model |
| untwisted single-ended eye at 1e-12, height and width | 172.9 mV, 0.40 UI | 156.4 mV, 0.25 UI | 195.0 mV, 0.47 UI | budget bench run by hand on commit dd5857e, model estimate |
| logic cases failing on the corner's exported tables | 0 of 33 | 0 of 33 | 0 of 33 | logic bench run by hand on the tables that the budget bench of the clean-clone CI run exported, logic with the timing step's gap rule |
| full training time | 46.2 us | 47.8 us | 57.5 us | budget bench run by hand on commit dd5857e, logic on the model's tables |

The logic, channel and run-time figures below were each taken once.

| Figure | Value | Source |
|---|---|---|
| logic bench failures | 0 of 33 cases | logic bench on the stand-in tables set by hand at tt, logic |
| rows of the PPD map reproduced by encoder and decoder | 8 of 8 | logic bench, logic |
| outputs unknown after reset | 0 | Icarus reset test, logic |
| worst setup and hold slack at the slow and fast corners, 5% derate | +0.317 ns, +0.121 ns | flow bench in the clean-clone CI run, routed logic |
| detailed-route violations, standard-cell area of the logic | 0, 237,997 um2 | flow bench in the clean-clone CI run, routed logic |
| channel DC resistance, S21 at 800 MHz | 26.25 ohm, -2.04 dB | channel check, channel model |
| worst crosstalk to a pair's difference at 800 MHz, twisted and untwisted | -71.0 dB, -46.3 dB | channel check, channel model |
| ngspice CPU time of the transistor lane at tt, ss, ff | 666 s, 558 s, 813 s | lane bench in the clean-clone CI run, extracted front end |
| area of the drawn front end (two terminations, summer, one slicer pair) | 16,089 um2 | hand run of the sign-off of signoff/front.toml, extracted layout |

The lane's CPU time is over the plan's 10 minutes at tt and ff after three attempts, and stands in `signoff/pending`.
The lane compares 128 to 136 symbols a corner, which proves no error rate. In the lane the pair's terminations, summer
and phase-0 slicer pair are the drawn front end's extraction (capacitance only), and every other block is schematic.
Both rejection rows are taken at the wire levels of the 0, + and - symbols, and the drawn front end meets its row at
ss by 0.4 dB. In the CI run above the logic case timing_sweep failed on
the ff tables, because its fast setting scales the ff delay line by 0.8, below the 2 UI that a whole window needs. The
timing step now centres half a UI from the gap when no whole window fits in the line, and all 33 cases then passed on
the hand-set, tt, ss and ff tables in a run outside CI.

## Commands

The lane at one corner, on the codes that training finds there: block runs, the model, training and the transistor
lane, about 16 to 22 CPU minutes.

    make lane CORNER=tt

This runs `signoff sim signoff/menip.toml lane --corner tt`. The tests regenerate and compare the channel netlists,
run the channel check and the unit tests, then `signoff run` on every configuration in `signoff/`:

    make test

The drawn front end's layouts are written under `build/layout/` by `make layout`, which `make test` runs first.

Block benches, the mismatch decks and the crossed corners run by hand with `make block BENCH=rx_summer CORNER=ss`,
`make mismatch` and `make crossed`. `make flow` takes the logic through the stock OpenROAD flow on sky130hd at the
slow and fast corners, about 40 minutes on six threads, and `make flow-plot` then draws the routed logic.

## Tools

The project needs the sign-off command `signoff`, which judges what the project builds and prints its verdict on its
last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the list of rows, cells and faults not met or not built yet, which CI prints.

It also needs ngspice 45, Tcl 8.6, Python 3.11 with NumPy, pytest and Matplotlib, Verilator 5, Icarus Verilog 13,
Yosys, Magic 8.3, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, g++, GNU Make, and the SKY130 PDK
(sky130A) under `$PDK_ROOT`. The layout picture is drawn with
the klayout module of `$PYTHON_EXE`, and so is the picture of the routed logic. `.ci/run` installs the Debian and Python
packages and stops if one of the other tools is missing.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and rx_front, the drawn front end's top level |
| `layout/` | Magic scripts of the drawn front end, one per cell, and the script that draws the layout pictures |
| `channel/` | channel generator, the generated twisted and untwisted netlists, their check |
| `bench/` | lane deck, its Tcl drivers, stimulus and measurement, the aggressor and receive stand-ins, the slicers' offsets and their generator, the model's command, the mismatch decks |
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
| `tests/` | unit tests; project-written inputs in `tests/cases/` |
| `doc/` | datasheet, register map, review table, failure notes, plots |

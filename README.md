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
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). The plan's review findings and where each is covered are in
[doc/design_review.rst](doc/design_review.rst), and the design failures met so far in
[doc/failures.rst](doc/failures.rst).

## Results

The figures below come from the lane run `make lane` at tt (1.8 V, 27 C) on the schematic of every block, with
the channel model and the codes set by hand at tt, unless the row says otherwise. 152 symbols were simulated and
compared, which proves no error rate. Rows of the specification not met or not built yet stand in
`signoff/pending`.

| Figure | Value | Source |
|---|---|---|
| symbols compared, symbol errors at 1.6 GBd | 152, 0 | lane at tt, transistors (schematic) |
| smallest sub-eye at the summer output, height and width | 168 mV, 0.97 UI | lane at tt, transistors (schematic) |
| sampling point from the eye centre | -0.03 UI | lane at tt, transistors (schematic) |
| energy per bit of the slice, from supply current | 12.6 pJ/b | lane at tt, transistors (schematic), three unbuilt pairs' clocked logic scaled from the built pair |
| transmit rail's peak droop through 400 pH | 78 mV | lane at tt, transistors (schematic) |
| received clock period jitter (cko), rms and peak to peak | 6.8 ps, 35 ps | lane at tt, transistors (schematic) |
| channel DC resistance, S21 at 800 MHz | 26.25 ohm, -2.04 dB | channel check, channel model |
| worst crosstalk to a pair's difference at 800 MHz, twisted and untwisted | -75.6 dB, -46.3 dB | channel check, channel model |
| ngspice time of one lane run | 2360 s | lane at tt, four runs sharing eight cores |

## Commands

The lane at the typical corner, every block in transistors (about 40 CPU minutes):

    make lane

The tests: the channel netlists regenerated and compared, the channel check, the unit tests, then `signoff run` on
every configuration in `signoff/`:

    make test

A block bench at one corner, for example `make block BENCH=tx_serializer CORNER=ss`.

## Tools

The project needs the sign-off command `signoff`, which judges what the project builds and prints its verdict on its
last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the list of rows, cells and faults not met or not built yet, which CI prints.

It also needs ngspice 45, Tcl 8.6, Python 3.11 with NumPy, pytest and Matplotlib, GNU Make, and the SKY130 PDK
(sky130A) under `$PDK_ROOT`. `.ci/run` installs the Debian and Python packages and stops if ngspice or signoff is
missing.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block |
| `channel/` | channel generator, the generated twisted and untwisted netlists, their check |
| `bench/` | lane deck, its Tcl driver, stimulus and measurement; block testbenches in `bench/blocks/`; bench-only behavioural stand-ins |
| `model/menip/` | PPD map, PRBS and the lane's waveform measurements |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests; project-written inputs in `tests/cases/` |
| `doc/` | datasheet, review table, failure notes, plots |

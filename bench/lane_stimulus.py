#!/usr/bin/env python3
# ==============================================================================
# lane_stimulus.py        Lane sources: phases, coded data, codes
# ==============================================================================

import argparse
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
from menip import params, prbs  # noqa: E402

UI = 625e-12           # 1.6 GBd unless --ui is given
EDGE = 50e-12          # 0-100%, so 30 ps from 20% to 80%
SOURCE_OHMS = 50
CODE_OHMS = 1e3        # code lines from the logic, on the die's own rails

# The supplies rise exponentially. A time constant of 1.9 ns or more settles
# the rails onto VDD through 400 pH and tx_decap without overshoot, where a
# linear 5 ns ramp overshot by 9 to 12%. 2.5 ns puts the supplies at 91% by
# the first phase edge and leaves the rest of the start-up window to rx_bias,
# the divider and the clock front end.
RAMP_TAU = 2.5e-9      # supplies, time constant of the rise
RAMP = 5 * RAMP_TAU    # supplies within 0.7% of VDD
FIRST_EDGE = 6e-9      # p0 and clk200 rising edge that launches the first word
WORD_LAUNCH = 0.25e-9  # logic clock-to-output after clk200 rises
SETTLE = 20e-9         # start-up window, left out of every figure
COMPARED = 136         # symbols compared: the 127 asked for and a word of margin
GROUP_SEED = 1

# codes file names, bits and the die of each
CODES = [("zp", 6, "tx"), ("zn", 6, "tx"), ("rzn", 6, "rx"),
         *((f"th{k}", 7, "rx") for k in range(4)), *((f"tl{k}", 7, "rx") for k in range(4)),
         ("dc", 4, "rx"), ("dl", 7, "rx")]
BENCH = ("clock_lead_ui", "aggressor_delay_ui")


# ------------------------------------------------------------------------------
# Run length
# ------------------------------------------------------------------------------

def run_stop(ui, compared=COMPARED):
    """End of a run that holds compared symbols in whole words after the start-up
    window. The first word clock edge after SETTLE can come up to a word late, and
    each word is read half a word after its edge, so the run takes 17.5 words after
    SETTLE for 17 words, and 0.5 ns to spare."""
    word = 8 * ui
    return SETTLE + (-(-compared // 8) + 0.5) * word + 0.5e-9


def sent_uis(ui, stop):
    """UIs sent on every wire: whole words to past the run's end."""
    return 8 * (int((stop - FIRST_EDGE) / (8 * ui)) + 2)


def window(ui, stop=None):
    """UIs that the comparison sees, a word clear of each end."""
    stop = run_stop(ui) if stop is None else stop
    return int((SETTLE - FIRST_EDGE) / ui) + 8, int((stop - FIRST_EDGE) / ui) - 24


def set_rate(ui):
    """Run timing at this unit interval, for the sources below."""
    global UI, RUN_STOP, UIS, WINDOW
    if not 2e-10 <= ui <= 2e-9:
        raise SystemExit(f"a UI of {ui:g} s")
    UI = ui
    RUN_STOP = run_stop(ui)
    UIS = sent_uis(ui, RUN_STOP)
    WINDOW = window(ui, RUN_STOP)


set_rate(UI)


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def read_codes(path):
    """Codes and bench values of a codes file: name and value a line, # comments."""
    codes = {}
    bits = {name: width for name, width, _ in CODES}
    try:
        lines = list(params.entries(path))
    except params.ModelError as error:
        raise SystemExit(str(error))
    for number, fields in lines:
        if len(fields) != 2:
            raise SystemExit(f"{path}:{number}: expected 'name value'")
        name, value = fields
        if name not in bits and name not in BENCH:
            raise SystemExit(f"{path}:{number}: unknown name '{name}'")
        if name in codes:
            raise SystemExit(f"{path}:{number}: '{name}' given twice")
        try:
            codes[name] = float(value) if name in BENCH else int(value)
        except ValueError:
            raise SystemExit(f"{path}:{number}: '{value}' is not a value for {name}")
        if name in bits and not 0 <= codes[name] < 1 << bits[name]:
            raise SystemExit(f"{path}:{number}: {name}={value} out of range")
    missing = [name for name in (*bits, *BENCH) if name not in codes]
    if missing:
        raise SystemExit(f"{path}: missing {', '.join(missing)}")
    return codes


def code_lines(name, value, bits, die):
    """Static code lines: each bit through CODE_OHMS to the die's own rail."""
    lines = []
    for bit in range(bits):
        rail = f"vdd_{die}" if value >> bit & 1 else f"vss_{die}"
        lines.append(f"r{name}_{bit} {rail} {name}_{bit} {CODE_OHMS:g}")
    return lines


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def one_level(time):
    """The logic 1 at a time: the bench's sources follow the supply's rise, as the
    phase generator and logic on the same supply would, so that no input is
    driven above its die's rail."""
    fraction = 1 - np.exp(-time / RAMP_TAU)
    if fraction > 0.99995:
        return "{vdd}"
    return f"{{vdd*{fraction:.4f}}}"


def rise_points(begin, end):
    """Points of a held 1 between begin and end, on a 1 ns grid while the
    supplies still rise, so that the source follows them."""
    grid = np.arange(1, int(8 * RAMP_TAU / 1e-9) + 1) * 1e-9
    return [(t, one_level(t)) for t in grid if begin + 1e-12 < t < end - 1e-12]


def pwl_lines(name, node, ground, events):
    """A source through SOURCE_OHMS from (time, bit) events, with EDGE transitions."""
    points = [(0.0, "0")]
    previous = 0
    for time, bit in events:
        if bit == previous or time > RUN_STOP:
            continue
        if previous:
            points += rise_points(points[-1][0], time)
        points.append((time, one_level(time) if previous else "0"))
        points.append((time + EDGE, one_level(time + EDGE) if bit else "0"))
        previous = bit
    if previous:
        points += rise_points(points[-1][0], RUN_STOP + 1e-9)
    points.append((RUN_STOP + 1e-9, one_level(RUN_STOP) if previous else "0"))
    text = " ".join(f"{t:.5e} {v}" for t, v in points)
    return [f"v{name} {node}_src {ground} PWL({text})", f"r{name} {node}_src {node} {SOURCE_OHMS}"]


def clock_source(name, node, ground, delay, period):
    """Phase of the bench generator: a sine through 50 ohm into clock_source,
    whose output rises near delay + n period."""
    phase = -360.0 * (delay % period) / period
    return [f"v{name} {node}_sine {ground} SIN({{vdd/2}} {{vdd/2}} {1 / period:.6e} 0 0 {phase:.3f})",
            f"r{name} {node}_sine {node}_in {SOURCE_OHMS}",
            f"x{name} {node}_in {node} vdd_clock {ground} clock_source"]


def pwl_source(name, node, ground, times, bits):
    """Bit stream: each bit from its time on."""
    return pwl_lines(name, node, ground, list(zip(times, bits)))


# ------------------------------------------------------------------------------
# Data
# ------------------------------------------------------------------------------

def streams():
    """Wire streams of both PPD groups, with the second group's seed chosen so that
    all eight wires step from 0 to 4 ones inside the compared window."""
    words_a, levels_a = prbs.group_stream(15, GROUP_SEED, UIS)
    for seed in range(2, 4096):
        words_b, levels_b = prbs.group_stream(15, seed, UIS)
        ones = prbs.ones_per_ui(np.vstack((levels_a, levels_b)))
        step = prbs.find_step(ones, 0, 4, *WINDOW)
        if step is not None:
            return words_a, np.vstack((levels_a, levels_b)), seed, step
    raise SystemExit("no seed gives a 0 to 4 ones step")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--ui", type=float, default=UI, help="unit interval, s")
    parser.add_argument("--run-stop", type=float, help="end of a shorter run, s")
    args = parser.parse_args()
    set_rate(args.ui)
    if args.run_stop is None:
        args.run_stop = RUN_STOP
    codes = read_codes(args.codes)
    out = pathlib.Path(args.out)
    words, levels, seed, step = streams()
    lines = ["* generated by bench/lane_stimulus.py for one lane run",
             f".param ramp_tau={RAMP_TAU:.4e} ramp={RAMP:.4e} run_stop={args.run_stop:.4e}"]

    # transmit phases and word clock
    period = 4 * UI
    for k in range(4):
        lines += clock_source(f"p{k}_tx", f"p{k}_tx", "vss_tx", FIRST_EDGE + k * UI, period)
    lines += clock_source("clk200_tx", "clk200_tx", "vss_tx", FIRST_EDGE, 2 * period)
    lead = codes["clock_lead_ui"] * UI
    for k in range(4):
        delay = FIRST_EDGE + k * UI - lead
        lines += clock_source(f"pc{k}_tx", f"pc{k}_tx", "vss_tx", delay, period)

    # words of the transistor pair, launched after clk200 rises
    words_per_wire = UIS // 8
    launch = FIRST_EDGE + WORD_LAUNCH + 2 * period * np.arange(words_per_wire)
    for wire in (0, 1):
        for bit in range(8):
            stream = levels[wire][bit:words_per_wire * 8:8]
            lines += pwl_source(f"wd{wire}_{bit}", f"wd{wire}_{bit}", "vss_tx", launch, stream)

    # aggressors at the line rate, aligned with the pair's UIs at the pads
    delay = FIRST_EDGE + codes["aggressor_delay_ui"] * UI
    times = delay + UI * np.arange(UIS)
    for wire in range(2, 8):
        lines += pwl_source(f"din{wire}", f"din{wire}", "vss_tx", times, levels[wire])

    (out / "ramp.spice").write_text(f".param ramp_tau={RAMP_TAU:.4e} ramp={RAMP:.4e}\n")
    (out / "stimulus.spice").write_text("\n".join(lines) + "\n")

    # codes on both dies; the clock lane and the aggressors share the pair's driver codes
    lines = ["* generated by bench/lane_stimulus.py for one lane run",
             f".param code_zp={codes['zp']} code_zn={codes['zn']}",
             "vmid_tx mid_tx vss_tx DC 0"]
    for name, bits, die in CODES:
        net = "cd" if name == "dl" else name
        lines += code_lines(net, codes[name], bits, die)
    (out / "codes.spice").write_text("\n".join(lines) + "\n")

    # what was sent on the transistor pair
    symbols = (levels[0] - levels[1]).tolist()
    record = {"ui": UI, "first_edge": FIRST_EDGE, "settle": SETTLE, "run_stop": args.run_stop,
              "compared": COMPARED, "symbols": symbols, "seed_second_group": seed,
              "step_0_to_4_ui": step, "ones": prbs.ones_per_ui(levels).tolist()}
    (out / "sent.json").write_text(json.dumps(record))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ==============================================================================
# block_params.py        Block-run figures and the model's parameter file
# ==============================================================================

import argparse
import json
import math
import pathlib
import re
import sys

import numpy as np

CODES = 64
SEEDS = 8
DELAY_CODES = 128
DUTY_CODES = 16
OPEN_OHM = 1e9          # written for a leg with every segment off
OPEN_AMPERE = 1e-9


class RunError(ValueError):
    """A run output that cannot be measured."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from error


def number(text):
    try:
        value = float(text)
    except ValueError as error:
        raise RunError(f"not a number: {text!r}") from error
    if not math.isfinite(value):
        raise RunError(f"not finite: {text!r}")
    return value


def records(text, tag, fields):
    """Lines 'tag INDEX f1 V1 f2 V2 ...' of a log, as {index: {field: value}}."""
    pattern = re.compile(rf"^{tag}\s+(\d+)" + "".join(rf"\s+{name}\s+(\S+)" for name in fields) + r"\s*$")
    table = {}
    for line in text.splitlines():
        if not line.startswith(tag + " "):
            continue
        match = pattern.match(line)
        if not match:
            raise RunError(f"unparsed line: {line!r}")
        index = int(match[1])
        if index in table:
            raise RunError(f"{tag} {index} printed twice")
        table[index] = {name: number(value) for name, value in zip(fields, match.groups()[1:])}
    return table


def indexed(table, count, tag):
    """The records 0..count-1 in order, every one present."""
    missing = [index for index in range(count) if index not in table]
    if missing or len(table) != count:
        raise RunError(f"{tag}: expected indices 0..{count - 1}, missing {missing[:5]}")
    return [table[index] for index in range(count)]


def scalar(text, name):
    """The value of a line 'name value' or 'name = value', printed exactly once."""
    found = re.findall(rf"^{name}\s+=?\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise RunError(f"'{name}' printed {len(found)} times, expected once")
    return number(found[0])


def read_columns(path, count):
    """Columns of an ngspice wrdata file: (x, y) pairs, so the x column repeats."""
    text = read_text(path)
    try:
        table = np.array([[float(word) for word in line.split()] for line in text.splitlines() if line.strip()])
    except ValueError as error:
        raise RunError(f"{path}: unparsed line: {error}") from error
    if table.ndim != 2 or table.shape[0] < 4 or table.shape[1] != 2 * count:
        raise RunError(f"{path}: expected {2 * count} columns of data")
    if not np.all(np.isfinite(table)):
        raise RunError(f"{path}: values that are not finite")
    x = table[:, 0]
    if np.any(np.diff(x) <= 0):
        raise RunError(f"{path}: the sweep does not increase")
    return x, [table[:, 2 * k + 1] for k in range(count)]


def cpu_seconds(text):
    """ngspice's own total of user and system time for the run."""
    found = re.findall(rf"^Total elapsed time \(seconds\) = ({NUMBER})", text, re.M)
    if not found:
        raise RunError("no CPU total in the log")
    return number(found[-1])


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

def crossings(time, wave, level, rising=True):
    """Interpolated times where wave crosses level in one direction."""
    above = wave > level
    index = np.where(above[1:] & ~above[:-1])[0] if rising else np.where(~above[1:] & above[:-1])[0]
    a, b = wave[index], wave[index + 1]
    return time[index] + (level - a) / (b - a) * (time[index + 1] - time[index])


def worst(values, key=abs):
    """The value of largest key; a list that is empty is an error."""
    values = list(values)
    if not values:
        raise RunError("nothing to take the worst of")
    return max(values, key=key)


# ------------------------------------------------------------------------------
# Impedance against code
# ------------------------------------------------------------------------------

def leg_sum(legs, code):
    """A code's current from code 0 and the single-bit codes: the legs add."""
    return legs[0] + sum(legs[1 << bit] - legs[0] for bit in range(6) if code >> bit & 1)


def impedance(legs_text, text):
    """Driver, termination and replica legs against code.

    legs_text is driver_legs.spice's log, text is impedance.spice's.
    """
    vdd = scalar(text, "supply")
    if scalar(legs_text, "supply") != vdd:
        raise RunError("the two impedance runs disagree on the supply")
    levels = re.findall(rf"^levels up ({NUMBER}) down ({NUMBER})\s*$", legs_text, re.M)
    if len(levels) != 1:
        raise RunError("driver pad levels not printed once")
    pad_up, pad_down = (number(value) for value in levels[0])
    pad_term = scalar(text, "levels term")
    bits = records(legs_text, "leg", ["up", "down"])
    if sorted(bits) != [0, 1, 2, 4, 8, 16, 32]:
        raise RunError(f"driver legs: expected codes 0 and 1..32 by bit, got {sorted(bits)}")
    up = {code: row["up"] for code, row in bits.items()}
    down = {code: row["down"] for code, row in bits.items()}
    rows = indexed(records(text, "code", ["term", "zqpad"]), CODES, "code")
    mids = indexed(records(text, "mid", ["zqmid"]), CODES, "mid")
    midcode = int(scalar(text, "midcode"))
    if not 0 <= midcode < CODES:
        raise RunError(f"midcode {midcode} out of range")

    def ohm(volts, amperes):
        return OPEN_OHM if amperes < OPEN_AMPERE else volts / amperes

    params = {
        "vdd": vdd,
        "driver_pullup_ohm": [ohm(vdd - pad_up, leg_sum(up, code)) for code in range(CODES)],
        "driver_pulldown_ohm": [ohm(pad_down, leg_sum(down, code)) for code in range(CODES)],
        "term_ohm": [ohm(pad_term, row["term"]) for row in rows],
    }

    # The external resistor's current is zqpad / 200 ohm.
    zqpad = [row["zqpad"] for row in rows]
    params["zq_pullup_ohm"] = [ohm(vdd - v, v / 200.0) for v in zqpad]

    # zqmid's pull-up copy carries (vdd - zqmid) / R at the kept code, with R
    # from the zqpad sweep, where it sat near vdd/2 as zqmid does at balance.
    pullup = params["zq_pullup_ohm"][midcode]
    zqmid = [row["zqmid"] for row in mids]
    params["zq_pulldown_ohm"] = [ohm(v, (vdd - v) / pullup) for v in zqmid]
    for key in ("driver_pullup_ohm", "driver_pulldown_ohm", "term_ohm", "zq_pullup_ohm", "zq_pulldown_ohm"):
        if min(params[key]) <= 0:
            raise RunError(f"{key}: an impedance that is not positive")

    figures = {
        "zq_pullup_code": midcode,
        "zqpad_v": zqpad[midcode],
        "zq_pulldown_code": int(np.argmin([abs(v - vdd / 2) for v in zqmid])),
    }
    figures["zqmid_v"] = zqmid[figures["zq_pulldown_code"]]
    return params, figures


# ------------------------------------------------------------------------------
# Comparator trip point
# ------------------------------------------------------------------------------

def trip_point(time, clock, source, q, vdd):
    """Input at which a clocked comparator turns to 1 on a rising ramp.

    Each rising clock edge decides, and q is read just before the next edge.
    The first decision must be 0 and the last 1, or the trip point is outside
    the ramp. The trip point is the mean of the last input decided 0 and the
    first one decided 1 after which every decision stays 1.
    """
    edges = crossings(time, clock, vdd / 2)
    if edges.size < 8:
        raise RunError(f"only {edges.size} clock edges")
    period = np.median(np.diff(edges))
    reads = np.append(edges[1:], edges[-1] + period) - 0.1 * period
    if reads[-1] > time[-1]:
        edges, reads = edges[:-1], reads[:-1]
    decisions = np.interp(reads, time, q) > vdd / 2
    inputs = np.interp(edges, time, source)
    if decisions[0] or not decisions[-1]:
        raise RunError("the trip point is outside the input ramp")
    first = len(decisions) - np.argmin(decisions[::-1])
    return (inputs[first - 1] + inputs[first]) / 2


def comparator_offset_mv(folder):
    text = read_text(folder / "comparator.log")
    vdd = scalar(text, "supply")
    time, (clock, source, q) = read_columns(folder / "comparator.dat", 3)
    return 1e3 * (trip_point(time, clock, source, q, vdd) - vdd / 2)


# ------------------------------------------------------------------------------
# Summer
# ------------------------------------------------------------------------------

def f3db(frequency, magnitude):
    """First frequency above the peak where the gain falls below DC / sqrt(2)."""
    limit = magnitude[0] / math.sqrt(2)
    start = int(np.argmax(magnitude))
    below = np.where(magnitude[start:] < limit)[0]
    if below.size == 0:
        raise RunError("the gain stays above -3 dB over the whole sweep")
    k = start + below[0]
    # interpolate on log frequency
    a, b = magnitude[k - 1], magnitude[k]
    fraction = (a - limit) / (a - b)
    return math.exp(math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1])))


def summer(text, frequency, magnitude):
    small_in = scalar(text, "small_in")
    small_out = scalar(text, "small_out")
    large_in = scalar(text, "large_in")
    large_out = scalar(text, "large_out")
    minus_in = scalar(text, "minus_in")
    minus_out = scalar(text, "minus_out")
    gain = small_out / small_in
    if gain <= 0:
        raise RunError("summer gain is not positive")

    # compression of the weaker side, plus or minus symbol
    compression = worst([100 * (1 - large_out / large_in / gain), 100 * (1 - minus_out / minus_in / gain)],
                        key=lambda value: value)
    return {
        "summer_gain": gain,
        "summer_f3db_hz": f3db(frequency, magnitude),
        "summer_compression_pct": compression,
        "summer_cm_v": scalar(text, "cm"),
    }


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def show(name, value):
    if isinstance(value, list):
        return
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="block-run figures and params.json")
    parser.add_argument("--dir", required=True, help="run folder of block_runs.tcl")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--driver", action="store_true", help="the driver check at trained codes only")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir)
    try:
        if args.driver:
            return driver_check(folder)
        return block_params(folder, args.corner, args.temp)
    except RunError as error:
        print(f"block_params: {error}", file=sys.stderr)
        return 1


def driver_check(folder):
    text = read_text(folder / "driver" / "driver.log")
    vdd = scalar(text, "supply")
    pad_up = scalar(text, "pad_up")
    pad_down = scalar(text, "pad_down")
    up = scalar(text, "current_up")
    down = scalar(text, "current_down")
    if up < OPEN_AMPERE or down < OPEN_AMPERE:
        raise RunError("driver leg open at the trained codes")
    print(f"driver_pullup_ohm = {(vdd - pad_up) / up:.3f}")
    print(f"driver_pulldown_ohm = {pad_down / down:.3f}")
    print(f"driver_cpu_s = {cpu_seconds(text):.2f}")
    return 0


def block_params(folder, corner, temp):
    cpu = {}
    params = {"corner": corner, "temp": temp}
    figures = {}

    legs_text = read_text(folder / "driver_legs" / "driver_legs.log")
    text = read_text(folder / "impedance" / "impedance.log")
    values, extra = impedance(legs_text, text)
    params.update(values)
    figures.update(extra)
    cpu["driver_legs"] = cpu_seconds(legs_text)
    cpu["impedance"] = cpu_seconds(text)

    offsets = []
    cpu["comparator"] = 0.0
    for seed in range(1, SEEDS + 1):
        seed_folder = folder / "comparator" / f"seed{seed}"
        offsets.append(comparator_offset_mv(seed_folder))
        cpu["comparator"] += cpu_seconds(read_text(seed_folder / "comparator.log"))
    params["zq_offset_mv"] = offsets
    mean = sum(offsets) / SEEDS
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (SEEDS - 1))
    figures["zq_offset_mean_mv"] = mean
    figures["zq_offset_sigma_mv"] = sigma
    figures["zq_offset_3sigma_mv"] = abs(mean) + 3 * sigma
    figures["zq_offset_worst_mv"] = worst(offsets)

    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    for name, value in figures.items():
        show(name, value)
    for name, value in cpu.items():
        show(f"cpu_{name}_s", value)
    show("cpu_total_s", sum(cpu.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
TRIM_CODES = 128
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


def cpu_seconds(folder):
    """CPU seconds of one run, user and system, as block_runs.tcl wrote them."""
    text = read_text(pathlib.Path(folder) / "cpu.txt").strip()
    value = number(text)
    if value < 0:
        raise RunError(f"{folder}: negative CPU time")
    return value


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
    a, b = magnitude[k - 1], magnitude[k]
    fraction = (a - limit) / (a - b)
    return math.exp(math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1])))


def step_delay(time, source, response):
    """Delays from source to response at the middle of each one's swing, for
    the first rise and the fall that follows; the worse of the two."""
    delays = []
    for rising in (True, False):
        pair = []
        for wave in (source, response):
            middle = (wave.max() + wave.min()) / 2
            found = crossings(time, wave, middle, rising)
            if found.size == 0:
                raise RunError("a step has no edge")
            pair.append(found)
        after = pair[1][pair[1] > pair[0][0]]
        if after.size == 0:
            raise RunError("the response has no edge after its input's")
        delays.append(after[0] - pair[0][0])
    return worst(delays, key=lambda value: value)


SYMBOL_LEVELS = ("plus", "zero", "minus")


def rejections_db(text):
    """Differential over common-mode-to-differential gain at each symbol level (dB)."""
    rows = indexed(records(text, "rejection", ["dm", "cm"]), len(SYMBOL_LEVELS), "rejection")
    levels = {}
    for name, row in zip(SYMBOL_LEVELS, rows):
        if row["dm"] <= 0 or row["cm"] <= 0:
            raise RunError(f"rejection at the {name} level: a gain that is not positive")
        levels[name] = 20 * math.log10(row["dm"] / row["cm"])
    return levels


STEP_GRID = 0.2e-12


def edge_20_80(time, wave, rising):
    """20 to 80% time of the first edge of one direction, between the wave's extremes."""
    low, high = wave.min(), wave.max()
    if high - low <= 0:
        raise RunError("a step with no swing")
    first, second = (0.2, 0.8) if rising else (0.8, 0.2)
    starts = crossings(time, wave, low + first * (high - low), rising)
    if starts.size == 0:
        raise RunError("a step with no edge")
    ends = crossings(time, wave, low + second * (high - low), rising)
    ends = ends[ends > starts[0]]
    if ends.size == 0:
        raise RunError("a step's edge does not finish")
    return ends[0] - starts[0]


def step_pole_hz(time, source, response, low=1e9, high=1e12):
    """Pole at which one pole on the source gives the response's slower 20 to 80% edge.

    A pole faster than high, where the response is as quick as its source,
    gives high.
    """
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent / "model"))
    from menip.budget import pole

    grid = np.arange(time[0], time[-1], STEP_GRID)
    source = np.interp(grid, time, source)
    response = np.interp(grid, time, response)
    target = max(edge_20_80(grid, response, True), edge_20_80(grid, response, False))

    def slowest(frequency):
        filtered = pole(source - source[0], STEP_GRID, frequency)
        return max(edge_20_80(grid, filtered, True), edge_20_80(grid, filtered, False))

    if slowest(high) >= target:
        return high
    if slowest(low) <= target:
        raise RunError("the step's edge is slower than any pole in range")
    for _ in range(50):
        middle = math.sqrt(low * high)
        if slowest(middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# summer.spice's step: a 50 ps ramp at 0.5 ns behind 76 ohm into the 150 fF pad
STEP_SOURCE_OHM = 76.0
STEP_START = 0.5e-9
STEP_RAMP = 50e-12
STEP_PAD_F = 150e-15


def front_input_f(time, pad, vdd, low=1e-15, high=5e-12):
    """Capacitance of the termination and summer at the pad, beyond the pad's own.

    The termination is taken as the resistance that the plateau of the step
    gives, and the capacitance as the one whose RC behind the source and
    that resistance gives the pad's 20 to 80% rise.
    """
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent / "model"))
    from menip.budget import pole

    plateau = float(np.median(pad[(time > STEP_START + 0.8e-9) & (time < STEP_START + 1.2e-9)]))
    if not 0 < plateau < vdd:
        raise RunError(f"step plateau {plateau:.3f} V is not a terminated level")
    term = plateau * STEP_SOURCE_OHM / (vdd - plateau)
    resistance = STEP_SOURCE_OHM * term / (STEP_SOURCE_OHM + term)
    grid = np.arange(time[0], time[-1], STEP_GRID)
    source = np.clip((grid - STEP_START) / STEP_RAMP, 0.0, 1.0)
    target = edge_20_80(grid, np.interp(grid, time, pad), True)

    def rise(capacitance):
        return edge_20_80(grid, pole(source, STEP_GRID, 1 / (2 * math.pi * resistance * capacitance)), True)

    if rise(low) >= target:
        return 0.0
    if rise(high) <= target:
        raise RunError("the pad's step is slower than any capacitance in range")
    for _ in range(50):
        middle = math.sqrt(low * high)
        if rise(middle) < target:
            low = middle
        else:
            high = middle
    return max(math.sqrt(low * high) - STEP_PAD_F, 0.0)


def summer(text, frequency, magnitude, time, pad, out):
    gain = scalar(text, "small_out") / scalar(text, "small_in")
    if gain <= 0:
        raise RunError("summer gain is not positive")

    # compression of the weaker side, plus or minus symbol
    sides = [scalar(text, f"{side}_out") / scalar(text, f"{side}_in") / gain for side in ("large", "minus")]
    compression = worst([100 * (1 - side) for side in sides], key=lambda value: value)
    levels = rejections_db(text)
    params = {
        "summer_gain": gain,
        "summer_f3db_hz": f3db(frequency, magnitude),
        "summer_step_f3db_hz": step_pole_hz(time, pad, out),
        "front_input_f": front_input_f(time, pad, scalar(text, "supply")),
        "summer_compression_pct": compression,
        "summer_cm_v": scalar(text, "cm"),
        "summer_rejection_db": min(levels.values()),
        "data_path_ps": 1e12 * step_delay(time, pad, out),
    }
    figures = {"summer_peaking_db": 20 * math.log10(magnitude.max() / magnitude[0]),
               "summer_large_in_v": scalar(text, "large_in"),
               "summer_rejection_code": scalar(text, "rejection_code")}
    for name, value in levels.items():
        figures[f"summer_rejection_{name}_db"] = value
    return params, figures


# ------------------------------------------------------------------------------
# Slicer
# ------------------------------------------------------------------------------

SLICER_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 127, 63)
SLICERS = ("h0", "h1", "h2", "h3", "l0", "l1", "l2", "l3")
FRONT_SLICERS = ("h0", "l0")        # the drawn front end's pair
INPUT_TOLERANCE_MV = 0.2            # threshold against the inputs read back
COMMON_TOLERANCE_MV = 2.0


def slicer_searches(text, wide):
    """Threshold in mV of every code searched in a slicer log.

    The codes in wide were searched over the whole window and must be
    bracketed by its two ends; no search may end at its window's edge.
    """
    vdd = scalar(text, "supply")
    found = records(text, "trim", ["threshold"])
    windows = records(text, "window", ["low", "high"])
    if sorted(windows) != sorted(found):
        raise RunError(f"slicer: windows {sorted(windows)} do not match the codes {sorted(found)}")
    brackets = re.findall(rf"^bracket (\d+) at ({NUMBER}) q ({NUMBER})\s*$", text, re.M)
    if sorted(int(code) for code, _, _ in brackets) != sorted(2 * list(wide)):
        raise RunError(f"slicer: expected two bracket checks each for codes {sorted(wide)}")
    for code, side, q in brackets:
        if int(code) not in windows:
            raise RunError(f"slicer: bracket for code {code}, which was not searched")
        wanted_high = number(side) == windows[int(code)]["high"]
        if (number(q) > vdd / 2) != wanted_high:
            raise RunError(f"slicer: code {code} threshold is outside its search window")
    threshold = {code: 1e3 * row["threshold"] for code, row in found.items()}
    for code, row in windows.items():
        span = 1e3 * (row["high"] - row["low"])
        if min(threshold[code] - 1e3 * row["low"], 1e3 * row["high"] - threshold[code]) < span / 1000:
            raise RunError(f"slicer: code {code} search ended at its window's edge")
    return threshold


def front_inputs(text, threshold):
    """Check that the drawn front end's inputs, read back at each threshold,
    carry that threshold at the summer's common mode."""
    common = scalar(text, "common")
    found = records(text, "inputs", ["across", "common"])
    if sorted(found) != sorted(threshold):
        raise RunError(f"front slicer: inputs read back for codes {sorted(found)}, searched {sorted(threshold)}")
    for code, row in found.items():
        if abs(1e3 * row["across"] - threshold[code]) > INPUT_TOLERANCE_MV:
            raise RunError(f"front slicer: code {code} inputs carry {1e3 * row['across']:.2f} mV, "
                           f"searched {threshold[code]:.2f} mV")
        if abs(1e3 * (row["common"] - common)) > COMMON_TOLERANCE_MV:
            raise RunError(f"front slicer: code {code} inputs sit at {row['common']:.4f} V, not {common:.4f} V")


def slicer_thresholds(text, front=False):
    """Threshold in mV against trim code, from codes 0, 63, 64 and 127 and the
    single bits.

    Each half of the table takes the steps of bits 0 to 5, scaled so that it
    runs from code 0 to 63 and from 64 to 127 on their own measurements. The
    major carry is measured, because the thresholds of the bits alone do not
    add up across it. Returns the table and the error that a fit of all seven
    bits to code 127 alone would have at code 63.
    """
    threshold = slicer_searches(text, (0, 127))
    if sorted(threshold) != sorted(SLICER_CODES):
        raise RunError(f"slicer: expected codes {sorted(SLICER_CODES)}, got {sorted(threshold)}")
    if front:
        front_inputs(text, threshold)
    steps = {bit: threshold[1 << bit] - threshold[0] for bit in range(7)}
    lower = sum(steps[bit] for bit in range(6))
    if lower <= 0 or steps[6] <= 0:
        raise RunError("slicer: the threshold does not rise with the code")
    spans = (threshold[63] - threshold[0], threshold[127] - threshold[64])
    if min(spans) <= 0 or threshold[64] <= threshold[63]:
        raise RunError("slicer: the threshold does not rise across a half or the major carry")
    table = []
    for code in range(TRIM_CODES):
        base, span = (threshold[0], spans[0]) if code < 64 else (threshold[64], spans[1])
        table.append(base + span / lower * sum(steps[bit] for bit in range(6) if code >> bit & 1))
    scale = (threshold[127] - threshold[0]) / (lower + steps[6])
    return table, threshold[0] + scale * lower - threshold[63]


def trim_steps(table):
    """Every code's step over the mean step, with the codes of the smallest
    and largest (code c is the step from c to c + 1)."""
    if len(table) != TRIM_CODES or not all(math.isfinite(value) for value in table):
        raise RunError(f"trim steps: expected {TRIM_CODES} finite thresholds, got {len(table)}")
    mean = (table[-1] - table[0]) / (TRIM_CODES - 1)
    if mean <= 0:
        raise RunError("trim steps: the threshold does not rise with the code")
    ratios = [(table[code + 1] - table[code]) / mean for code in range(TRIM_CODES - 1)]
    low = min(range(TRIM_CODES - 1), key=lambda code: ratios[code])
    high = max(range(TRIM_CODES - 1), key=lambda code: ratios[code])
    return ratios, low, high


def trained_threshold(text, code, front=False):
    """Threshold in mV of a log that searched one trained code alone."""
    threshold = slicer_searches(text, (code,))
    if list(threshold) != [code]:
        raise RunError(f"slicer: expected code {code} alone, got {sorted(threshold)}")
    if front:
        front_inputs(text, threshold)
    return threshold[code]


def threshold_errors(thresholds, targets):
    """|threshold - target| of each slicer, H slicers against the H target
    and L slicers against the L target, and the worst of them."""
    if sorted(thresholds) != sorted(SLICERS):
        raise RunError(f"threshold check: expected slicers {list(SLICERS)}, got {sorted(thresholds)}")
    errors = {name: abs(thresholds[name] - targets[name[0]]) for name in SLICERS}
    return errors, worst(errors.values())


def read_codes(path):
    """Trained trim codes th0..tl3 of a codes file, as {slicer: code}."""
    values = {}
    for line in read_text(path).splitlines():
        line = line.split("#")[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise RunError(f"{path}: expected 'name value': {line!r}")
        values[fields[0]] = fields[1]
    codes = {}
    for name in SLICERS:
        key = "t" + name
        if key not in values:
            raise RunError(f"{path}: no {key}")
        if not re.fullmatch(r"\d+", values[key]) or int(values[key]) >= TRIM_CODES:
            raise RunError(f"{path}: {key} = {values[key]!r} is not a trim code")
        codes[name] = int(values[key])
    return codes


def read_targets(path):
    """H and L targets in mV from the stand-in tables."""
    targets = {}
    for side in ("h", "l"):
        found = re.findall(rf"^target_{side}_mv\s+(\S+)\s*$", read_text(path), re.M)
        if len(found) != 1:
            raise RunError(f"{path}: target_{side}_mv printed {len(found)} times, expected once")
        targets[side] = number(found[0])
    return targets


def clock_to_q(time, clock, q, vdd):
    """The slower of q's rise after the second clock edge and fall after the third."""
    edges = crossings(time, clock, vdd / 2)
    if edges.size < 3:
        raise RunError(f"slicer clock: {edges.size} rising edges, expected 3")
    if np.interp(edges[1], time, q) > vdd / 2:
        raise RunError("slicer clock: q was not low before the rising decision")
    rises = crossings(time, q, vdd / 2)
    falls = crossings(time, q, vdd / 2, rising=False)
    rise = rises[(rises > edges[1]) & (rises < edges[2])]
    fall = falls[falls > edges[2]]
    if rise.size == 0 or fall.size == 0:
        raise RunError("slicer clock: q did not follow the overdrive")
    return worst([rise[0] - edges[1], fall[0] - edges[2]], key=lambda value: value)


def slicer_aperture(text):
    """Mean sampling instant (s) after the phase line's crossing, over both
    senses of the input ramp; each search must decide apart at its two ends."""
    pattern = re.compile(r"^(end|aperture)\s+(-?1)\s+(.*)$")
    ends = {}
    instants = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            if line.startswith(("end ", "aperture ")):
                raise RunError(f"slicer aperture: unparsed line: {line!r}")
            continue
        kind, sense, rest = match[1], int(match[2]), match[3].split()
        if kind == "end":
            if len(rest) != 3 or rest[1] != "follows" or rest[0] not in ("0", "1"):
                raise RunError(f"slicer aperture: unparsed line: {line!r}")
            ends[(sense, rest[0])] = number(rest[2])
        else:
            if len(rest) != 1:
                raise RunError(f"slicer aperture: unparsed line: {line!r}")
            if sense in instants:
                raise RunError(f"slicer aperture: sense {sense} printed twice")
            instants[sense] = number(rest[0]) * 1e-12
    for sense in (1, -1):
        if sense not in instants:
            raise RunError(f"slicer aperture: no instant for sense {sense}")
        if ends.get((sense, "0")) != 1 or ends.get((sense, "1")) != 0:
            raise RunError(f"slicer aperture: the search for sense {sense} did not decide apart at its ends")
        if not 0 < instants[sense] < UI:
            raise RunError(f"slicer aperture: instant {instants[sense] * 1e12:.1f} ps outside one UI")
    return (instants[1] + instants[-1]) / 2


# ------------------------------------------------------------------------------
# Clock path
# ------------------------------------------------------------------------------

# the line rate, set from --ui before any run is read (1.6 GBd by default)
UI = 625e-12
CLOCK_PERIOD = 2 * UI
LINE_BITS = 7
LINE_SWEEP = (0, 16, 32, 48, 63, 64, 80, 96, 112, 127)
DUTY_CODES_RUN = (0, 1, 2, 4, 8, 15)


def steady_edges(time, wave, vdd, period=None, first_free=False):
    """Rising edges of a clock, checked to come one period apart, the first
    interval left out of the check when first_free is set."""
    period = period or CLOCK_PERIOD
    edges = crossings(time, wave, vdd / 2)
    if edges.size < 3:
        raise RunError(f"{edges.size} clock edges")
    if np.any(np.abs(np.diff(edges)[int(first_free):] - period) > 0.1 * period):
        raise RunError("clock edges are not one period apart (a runt or a missing edge)")
    return edges


def wide_fall(time, wave, vdd, period=None):
    """Index, among the falling edges, of the one that ends the last high
    phase longer than 1.2 periods (a high from the start counts)."""
    period = period or CLOCK_PERIOD
    rises = crossings(time, wave, vdd / 2)
    falls = crossings(time, wave, vdd / 2, rising=False)
    if falls.size == 0:
        raise RunError("a clock with no falling edge")
    starts = [rises[rises < fall][-1] if np.any(rises < fall) else time[0] for fall in falls]
    wide = [k for k, (start, fall) in enumerate(zip(starts, falls)) if fall - start > 1.2 * period]
    if not wide:
        raise RunError("no wide pulse to mark the edges")
    return falls, wide[-1]


def marked_pairs(time, clock, line, vdd):
    """Rising edges of clock and line counted from the falling edge that ends
    each one's wide pulse, the first pair after it left out, as matched pairs.
    Pulses that the line lost before its mark do no harm."""
    falls, first = wide_fall(time, clock, vdd)
    inputs = crossings(time, clock, vdd / 2)
    inputs = inputs[inputs > falls[first]][1:]
    falls, first = wide_fall(time, line, vdd)
    outputs = crossings(time, line, vdd / 2)
    outputs = outputs[outputs > falls[first]][1:]
    if inputs.size < 3 or np.any(np.abs(np.diff(inputs) - CLOCK_PERIOD) > 0.1 * CLOCK_PERIOD):
        raise RunError("input clock edges are not one period apart after the mark")
    count = min(inputs.size, outputs.size)
    return inputs[:count], outputs[:count]


def start_runt(time, clock, vdd):
    """1 when the clock starts high and its first low pulse is shorter than a
    quarter period, a start-up runt that the line swallows, else 0."""
    rises = crossings(time, clock, vdd / 2)
    falls = crossings(time, clock, vdd / 2, rising=False)
    if rises.size and falls.size and falls[0] < rises[0] and rises[0] - falls[0] < CLOCK_PERIOD / 4:
        return 1
    return 0


def line_delay(time, clock, line, vdd):
    """Delay of the line, the k-th output edge matched to the k-th input edge
    from the start, leaving out the first pair because the line starts from
    rest. The others must agree within 10 ps."""
    inputs = steady_edges(time, clock, vdd)
    inputs = inputs[start_runt(time, clock, vdd):]
    outputs = crossings(time, line, vdd / 2)
    count = min(inputs.size, outputs.size)
    delays = outputs[1:count] - inputs[1:count]
    if delays.size < 2:
        raise RunError("the line shows fewer than two settled edges")
    if delays.max() - delays.min() > 10e-12:
        raise RunError("the line's delay has not settled")
    return float(delays.mean())


def sweep_delays(time, clock, line, bits, vdd):
    """Line delay at each code of a sweep, from the edges that saw one code.

    The code is read from the bit waveforms. An edge counts when every bit
    sits within 10 % of a rail, at the same code, from one period before it
    enters the line until it leaves. Each code needs two such edges that agree
    within 5 ps.
    """
    levels = np.array(bits) / vdd
    settled = ~np.any((levels > 0.1) & (levels < 0.9), axis=0)
    codes = sum((levels[bit] > 0.5).astype(int) << bit for bit in range(len(bits)))
    found = {}
    for start, stop in zip(*marked_pairs(time, clock, line, vdd)):
        window = (time >= start - CLOCK_PERIOD) & (time <= stop)
        if not np.all(settled[window]) or codes[window].min() != codes[window].max():
            continue
        found.setdefault(int(codes[window][0]), []).append(stop - start)
    delays = {}
    for code, values in found.items():
        if len(values) < 2:
            raise RunError(f"code {code}: one settled edge only")
        if max(values) - min(values) > 5e-12:
            raise RunError(f"code {code}: the line's delay has not settled")
        delays[code] = float(np.mean(values))
    return delays


def line_table(delays, count=DELAY_CODES):
    """Added delay against every code, linear between the measured codes.

    The delay must rise on every measured segment, by less than half a clock
    period and at a slope between half and twice the mean. A lost or extra
    pulse moves a reading by a whole period and fails this.
    """
    codes = sorted(delays)
    if not codes or codes[0] != 0 or codes[-1] != count - 1 or len(codes) < 3:
        raise RunError(f"line sweep: expected codes 0 to {count - 1}, got {codes}")
    added = [delays[code] - delays[0] for code in codes]
    mean = added[-1] / (count - 1)
    slopes = np.diff(added) / np.diff(codes)
    if np.diff(added).max() >= CLOCK_PERIOD / 2:
        raise RunError("the line's delay jumps by half a period or more between two measured codes")
    if mean <= 0 or slopes.min() < 0.5 * mean or slopes.max() > 2 * mean:
        raise RunError("the line's delay does not rise evenly with the code")
    return interpolate(codes, added, count), float(slopes.max())


def latest_before(sources, targets, period=None, least=2):
    """Delay from each target edge's latest preceding source edge, checked to
    agree within 10 ps over at least 'least' edges."""
    period = period or CLOCK_PERIOD
    delays = []
    for target in targets:
        before = sources[sources < target]
        if before.size:
            delays.append(target - before[-1])
    if len(delays) < least:
        raise RunError(f"fewer than {least} edges to time")
    if max(delays) - min(delays) > 10e-12:
        raise RunError("a hop's delay has not settled")
    delay = float(np.mean(delays))
    if not 0 < delay < period:
        raise RunError("a hop outside one clock period")
    return delay


def lost_periods(delay, reference):
    """Whole periods by which a path run's line delay, paired edge by edge
    from the start, differs from the marked sweep's delay at the same code.

    The line can swallow the front end's first pulse as the clock starts, and
    the pairing is then one period off, so -1, 0 or 1 is taken. Anything
    further than a quarter period from a whole period fails."""
    periods = round((delay - reference) / CLOCK_PERIOD)
    if abs(delay - reference - periods * CLOCK_PERIOD) > CLOCK_PERIOD / 4:
        raise RunError("the path run's line delay is off the sweep's by more than a quarter period")
    if abs(periods) > 1:
        raise RunError(f"the path run's line delay is {periods} periods off the sweep's")
    return periods


def clock_path(time, pad, clock, line, phase0, phase1, vdd):
    """Pad to phase 0, the line's own delay, and the p1 spacing after p0 less
    one UI. The line's delay is paired edge by edge from the start, so the
    caller resolves whole periods against the marked sweep (lost_periods)."""
    settled = time > 1e-9
    middle = (pad[settled].max() + pad[settled].min()) / 2
    pads = crossings(time, pad, middle)
    clocks = steady_edges(time, clock, vdd)
    lines = crossings(time, line, vdd / 2)
    zeros = crossings(time, phase0, vdd / 2)
    ones = crossings(time, phase1, vdd / 2)
    delay = line_delay(time, clock, line, vdd)

    # The divider takes up to two line periods to start at the slow corner
    # with a low supply, so p0 is timed from the line's second edge on and
    # p1 from its third.
    zeros = zeros[zeros > lines[1]]
    ones = ones[ones > lines[2]]
    front = latest_before(pads, clocks[1:])
    divider = latest_before(lines, zeros)
    spacing = latest_before(zeros, ones, 2 * CLOCK_PERIOD, least=1)
    return front + delay + divider, delay, spacing - UI


def high_time(time, clock, vdd):
    """Median high time of a clock after its first period."""
    # The front end can glitch once as it starts (a 167 ps low pulse before
    # the first rise at ss on duty code 2), so the first interval is not
    # checked, as its high time is not used.
    rises = steady_edges(time, clock, vdd, first_free=True)
    falls = crossings(time, clock, vdd / 2, rising=False)
    highs = [falls[falls > rise][0] - rise for rise in rises[1:] if np.any(falls > rise)]
    if len(highs) < 2:
        raise RunError("fewer than two high times")
    return float(np.median(highs))


def by_bits(values, code, bits):
    """A code's value from code 0 and the single-bit codes."""
    return values[0] + sum(values[1 << bit] - values[0] for bit in range(bits) if code >> bit & 1)


def interpolate(codes, values, count):
    return list(np.interp(np.arange(count), codes, values))


# ------------------------------------------------------------------------------
# Transmit edge
# ------------------------------------------------------------------------------

EDGE_NAMES = ["time", "v(t0)", "i(vmeter)", "i(vsup)", "v(p0)", "v(p1)", "v(p2)", "v(p3)"]
EDGE_RISES = 5               # four lone 1s and a run of 1s
EDGE_SETTLE = 4e-9           # s, the retimer and serialiser start in no known state
EDGE_STEP = 1e-12            # s, grid of the pulse written for the model
EDGE_BEFORE = 0.2e-9         # s, pulse record before its window opens
EDGE_AFTER = 1.6e-9          # s, and after
EDGE_SUPPLY_STEP_MV = 20.0


def read_named(path, names=EDGE_NAMES):
    """Rows of a wrdata file whose header is exactly names, time first."""
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent / "model"))
    from menip.wrdata import read_table

    columns = read_table(path, names[1:], exact=True, rows=100, error=RunError)
    return np.array([columns[name] for name in names])


def edge_times(time, pad, phases, vdd, count=EDGE_RISES, ui=None):
    """Pad edges at half the 1 level and each one's delay from the phase that opened its window.

    Returns (level, rises, falls), rises and falls as lists of (time, delay).
    The opening phase is the latest phase edge before the pad edge. Where
    the delays lie near a whole UI some wrap past the next phase, so every
    delay is then taken within half a UI of their circular mean. Each 1 must
    last a whole number of UIs to within a quarter.
    """
    ui = ui or UI
    level = float(np.percentile(pad, 99.5))
    if not 0.1 * vdd < level < vdd:
        raise RunError(f"pad 1 level {level:.3f} V is not a driven level")
    opens = np.sort(np.concatenate([crossings(time, phase, vdd / 2) for phase in phases]))
    result = []
    for rising in (True, False):
        edges = []
        found = crossings(time, pad, level / 2, rising)
        for edge in found[found > EDGE_SETTLE]:
            before = opens[opens < edge]
            if before.size == 0:
                raise RunError("a pad edge before any phase edge")
            edges.append((float(edge), float(edge - before[-1])))
        result.append(edges)
    angles = 2 * np.pi * np.array([delay for edges in result for _, delay in edges]) / ui
    centre = (np.angle(np.mean(np.exp(1j * angles))) % (2 * np.pi)) * ui / (2 * np.pi)
    rises, falls = ([(edge, centre + (delay - centre + ui / 2) % ui - ui / 2) for edge, delay in edges]
                    for edges in result)
    if len(rises) != count or len(falls) != count:
        raise RunError(f"expected {count} rising and falling pad edges, got {len(rises)} and {len(falls)}")
    for (rise, _), (fall, _) in zip(rises, falls):
        uis = round((fall - rise) / ui)
        if uis < 1 or abs(fall - rise - uis * ui) > 0.25 * ui:
            raise RunError(f"a 1 of {(fall - rise) * 1e12:.0f} ps at the pad is no whole number of UIs")
    return level, rises, falls


def transition(time, wave, at, low, high, rising):
    """20 to 80% time of the edge of wave nearest to at, between its low and high levels."""
    times = []
    for fraction in (0.2, 0.8):
        found = crossings(time, wave, low + fraction * (high - low), rising)
        if found.size == 0:
            raise RunError("an edge with no 20 or 80% point")
        times.append(found[np.argmin(np.abs(found - at))])
    return abs(times[1] - times[0])


def lone_records(time, wave, rises, falls, ui=None):
    """wave around each lone 1, on a grid from EDGE_BEFORE ahead of its opening phase."""
    ui = ui or UI
    grid = np.arange(-EDGE_BEFORE, EDGE_AFTER, EDGE_STEP)
    records = []
    for (rise, rise_delay), (fall, _) in zip(rises, falls):
        if abs(fall - rise - ui) > 0.25 * ui:
            continue
        opened = rise - rise_delay
        if opened + grid[0] < time[0] or opened + grid[-1] > time[-1]:
            raise RunError("a lone 1 too near the end of the run")
        records.append(np.interp(opened + grid, time, wave))
    if len(records) != EDGE_RISES - 1:
        raise RunError(f"expected {EDGE_RISES - 1} lone 1s, found {len(records)}")
    return np.array(records)


def switching_current(time, supply, current, rises, falls):
    """The supply current of a lone 1 beyond what the pull-up passes to the pad, averaged (A).

    ngspice gives a source's delivered current as negative.
    """
    drawn = -np.asarray(supply) - np.maximum(current, 0.0)
    record = lone_records(time, drawn, rises, falls).mean(axis=0)
    return record - record[:int(0.1e-9 / EDGE_STEP)].mean()


def thevenin_pulse(time, pad, current, rises, falls, resistance, vdd, ui=None):
    """The lone 1s as a source behind the driver's resistance, averaged, in units of vdd.

    A lone 1 is a rise followed by a fall one UI later. Each is taken on a
    grid from its opening phase, the source being the pad voltage plus the
    drop across the resistance.
    """
    ui = ui or UI
    pulses = lone_records(time, pad + resistance * current, rises, falls, ui)
    pulse = np.mean(pulses, axis=0)
    pulse = (pulse - pulse[0]) / vdd
    if not 0.85 < pulse.max() < 1.15 or abs(pulse[-1]) > 0.05:
        raise RunError(f"the source pulse peaks at {pulse.max():.3f} of the supply and ends at {pulse[-1]:.3f}")
    return pulse


def edge(folder, vdd, resistance):
    """Pulse source, edges and supply sensitivity of the serialiser and driver.

    The sensitivity is the delay added for each mV that the supply falls,
    the opposite sign to the clock path's.
    """
    time, pad, current, supply, *phases = read_named(folder / "edge0.dat")
    level, rises, falls = edge_times(time, pad, phases, vdd)
    low = float(np.percentile(pad, 0.5))
    rise_times = [transition(time, pad, at, low, level, True) for at, _ in rises]
    fall_times = [transition(time, pad, at, low, level, False) for at, _ in falls]
    delays = [delay for _, delay in rises + falls]

    # the lone 1s 20 mV below the supply
    time20, pad20, _, _, *phases20 = read_named(folder / "edge20.dat")
    _, rises20, falls20 = edge_times(time20, pad20, phases20, vdd, count=EDGE_RISES - 1)
    lone = [delay for _, delay in rises[:-1] + falls[:-1]]
    moved = [(low_delay - delay + UI / 2) % UI - UI / 2 for (_, low_delay), delay in zip(rises20 + falls20, lone)]

    params = {
        "tx_pulse": [float(value) for value in thevenin_pulse(time, pad, current, rises, falls, resistance, vdd)],
        "tx_switch_a": [float(value) for value in switching_current(time, supply, current, rises, falls)],
        "tx_pulse_step_s": EDGE_STEP,
        "tx_pulse_open_s": EDGE_BEFORE,
        "tx_rise_ps": 1e12 * max(rise_times),
        "tx_fall_ps": 1e12 * max(fall_times),
        "tx_rise_delay_ps": [1e12 * delay for _, delay in rises],
        "tx_fall_delay_ps": [1e12 * delay for _, delay in falls],
        "tx_supply_ps_per_mv": 1e12 * float(np.mean(moved)) / EDGE_SUPPLY_STEP_MV,
    }
    figures = {
        "tx_level_v": level,
        "tx_delay_spread_ps": 1e12 * (max(delays) - min(delays)),
    }
    return params, figures


def codes_found(params):
    """zp, zn and rzn of the impedance search, as the model and training find them."""
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent / "model"))
    from menip.params import ModelError, calibrated_codes

    try:
        return calibrated_codes(params)
    except ModelError as error:
        raise RunError(str(error)) from error


def edge_load(params, root):
    """load.spice of the edge run: clock generator, channel, codes and loads at the calibrated codes."""
    codes = codes_found(params)
    lines = [f".include {root / 'bench' / 'clock_source.spice'}",
             f".include {root / 'channel' / 'channel_twisted.spice'}",
             f"* calibrated codes zp {codes['zp']}, zn {codes['zn']}, rzn {codes['rzn']}"]
    for name in ("zp", "zn"):
        lines.append(".param " + " ".join(f"{name}{bit}={codes[name] >> bit & 1}" for bit in range(6)))
    lines.append(f".param rpull={params['driver_pulldown_ohm'][codes['zn']]:.6g} "
                 f"rterm={params['term_ohm'][codes['rzn']]:.6g}")
    return "\n".join(lines) + "\n", codes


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
    parser.add_argument("--trims", help="codes file: the slicer check at its trained codes only")
    parser.add_argument("--tables", help="stand-in tables holding the targets, with --trims")
    parser.add_argument("--edge-load", help="write the edge run's load.spice from params.json to this file")
    parser.add_argument("--edge", action="store_true", help="add the edge run's pulse to params.json")
    parser.add_argument("--ui", type=float, default=UI, help="unit interval of the runs, s")
    parser.add_argument("--termination", help="write the clock runs' termination.spice to this file")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir)
    try:
        set_rate(args.ui)
        if args.driver:
            return driver_check(folder)
        if args.trims:
            if not args.tables:
                raise RunError("--trims needs --tables")
            return trim_check(folder, args.trims, args.tables)
        if args.edge_load:
            return edge_setup(folder, pathlib.Path(args.edge_load))
        if args.edge:
            return edge_params(folder)
        if args.termination:
            params, _, _ = calibration(folder)
            code = codes_found(params)["rzn"]
            pathlib.Path(args.termination).write_text(termination_text(code, params["term_ohm"][code]))
            print(f"clock wire termination at code {code}")
            return 0
        return block_params(folder, args.corner, args.temp)
    except RunError as error:
        print(f"block_params: {error}", file=sys.stderr)
        return 1


def set_rate(ui):
    """Timing of the clock and edge readers for runs at this unit interval."""
    global UI, CLOCK_PERIOD
    if not 2e-10 <= ui <= 2e-9:
        raise RunError(f"a UI of {ui:g} s")
    UI = ui
    CLOCK_PERIOD = 2 * ui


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
    print(f"driver_cpu_s = {cpu_seconds(folder / 'driver'):.2f}")
    return 0


def trim_check(folder, codes_path, tables_path):
    codes = read_codes(codes_path)
    targets = read_targets(tables_path)
    thresholds = {}
    cpu = 0.0
    for name in SLICERS:
        instance_folder = folder / f"trim_{name}"
        deck = "front_slicer" if name in FRONT_SLICERS else "slicer"
        text = read_text(instance_folder / f"{deck}.log")
        thresholds[name] = trained_threshold(text, codes[name], front=name in FRONT_SLICERS)
        cpu += cpu_seconds(instance_folder)
    errors, worst_error = threshold_errors(thresholds, targets)
    print(f"threshold_target_h_mv = {targets['h']:.3f}")
    print(f"threshold_target_l_mv = {targets['l']:.3f}")
    for name in SLICERS:
        print(f"trim_{name} = {codes[name]}")
        print(f"threshold_{name}_mv = {thresholds[name]:.3f}")
        print(f"threshold_error_{name}_mv = {errors[name]:.3f}")
    print(f"threshold_error_mv = {worst_error:.3f}")
    print(f"trim_check_cpu_s = {cpu:.2f}")
    return 0


def read_params(folder):
    try:
        return json.loads(read_text(folder / "params.json"))
    except json.JSONDecodeError as error:
        raise RunError(f"params.json: {error}") from error


def edge_setup(folder, path):
    params, _, _ = calibration(folder)
    text, codes = edge_load(params, pathlib.Path(__file__).resolve().parent.parent.parent)
    path.write_text(text)
    for name in ("zp", "zn", "rzn"):
        show(f"edge_{name}", codes[name])
    return 0


def edge_params(folder):
    params = read_params(folder)
    _, codes = edge_load(params, pathlib.Path(__file__).resolve().parent.parent.parent)
    values, figures = edge(folder / "edge", params["vdd"], params["driver_pullup_ohm"][codes["zp"]])
    params.update(values)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    for name, value in {**values, **figures}.items():
        show(name, value)
    show("cpu_edge_s", cpu_seconds(folder / "edge"))
    return 0


def calibration(folder):
    """Impedance tables and comparator offsets, the inputs of the code search."""
    params, figures, cpu = {}, {}, {}
    legs_text = read_text(folder / "driver_legs" / "driver_legs.log")
    text = read_text(folder / "impedance" / "impedance.log")
    values, extra = impedance(legs_text, text)
    params.update(values)
    figures.update(extra)
    cpu["driver_legs"] = cpu_seconds(folder / "driver_legs")
    cpu["impedance"] = cpu_seconds(folder / "impedance")

    offsets = []
    cpu["comparator"] = 0.0
    for seed in range(1, SEEDS + 1):
        seed_folder = folder / "comparator" / f"seed{seed}"
        offsets.append(comparator_offset_mv(seed_folder))
        cpu["comparator"] += cpu_seconds(seed_folder)
    params["zq_offset_mv"] = offsets
    mean = sum(offsets) / SEEDS
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (SEEDS - 1))
    figures["zq_offset_mean_mv"] = mean
    figures["zq_offset_sigma_mv"] = sigma
    figures["zq_offset_3sigma_mv"] = abs(mean) + 3 * sigma
    figures["zq_offset_worst_mv"] = worst(offsets)
    return params, figures, cpu


def termination_text(code, ohm):
    """termination.spice of the clock runs: the clock wire's termination at
    the pull-down code that calibration settles on, as in the lane."""
    if not 0 <= code < CODES:
        raise RunError(f"termination code {code} out of range")
    bits = " ".join(f"rzn{bit}={code >> bit & 1}" for bit in range(6))
    return f"* termination code {code}, {ohm:.2f} ohm, from the impedance search\n.param {bits}\n"


def termination_code(text):
    """The termination code that a clock run read back from its own sources."""
    found = re.findall(rf"^termination code ({NUMBER})\s*$", text, re.M)
    if len(found) != 1:
        raise RunError("clock run: termination code not printed once")
    value = number(found[0])
    if value != round(value) or not 0 <= value < CODES:
        raise RunError(f"clock run: termination code {found[0]} is not a code")
    return int(round(value))


def block_params(folder, corner, temp):
    cpu = {}
    params = {"corner": corner, "temp": temp, "ui_s": UI}
    figures = {}

    values, extra, spent = calibration(folder)
    params.update(values)
    figures.update(extra)
    cpu.update(spent)

    # summer and data path
    summer_folder = folder / "summer"
    text = read_text(summer_folder / "summer.log")
    frequency, (magnitude,) = read_columns(summer_folder / "summer_ac.dat", 1)
    time, (pad, out) = read_columns(summer_folder / "summer_step.dat", 2)
    values, extra = summer(text, frequency, magnitude, time, pad, out)
    params.update(values)
    figures.update(extra)
    cpu["summer"] = cpu_seconds(summer_folder)

    # slicer
    slicer_folder = folder / "slicer"
    text = read_text(slicer_folder / "slicer.log")
    params["slicer_threshold_mv"], figures["slicer_fit_error_63_mv"] = slicer_thresholds(text)
    cpu["slicer"] = cpu_seconds(slicer_folder)
    table = params["slicer_threshold_mv"]
    ratios, low, high = trim_steps(table)
    figures["slicer_mean_step_mv"] = (table[-1] - table[0]) / (TRIM_CODES - 1)
    figures["slicer_step_low_ratio"] = ratios[low]
    figures["slicer_step_low_code"] = low
    figures["slicer_step_high_ratio"] = ratios[high]

    # the lane's eight slicers with their offsets, the phase-0 pair drawn
    cpu["slicers"] = 0.0
    for name in SLICERS:
        instance_folder = folder / f"slicer_{name}"
        deck = "front_slicer" if name in FRONT_SLICERS else "slicer"
        text = read_text(instance_folder / f"{deck}.log")
        table, _ = slicer_thresholds(text, front=name in FRONT_SLICERS)
        params[f"slicer_threshold_{name}_mv"] = table
        figures[f"slicer_shift_{name}_mv"] = table[64] - params["slicer_threshold_mv"][64]
        ratios, low, _ = trim_steps(table)
        figures[f"slicer_step_low_ratio_{name}"] = ratios[low]
        cpu["slicers"] += cpu_seconds(instance_folder)
    text = read_text(folder / "slicer_clock" / "slicer_clock.log")
    time, (clock, q) = read_columns(folder / "slicer_clock" / "slicer_clock.dat", 2)
    params["slicer_clk_to_q_ps"] = 1e12 * clock_to_q(time, clock, q, scalar(text, "supply"))
    cpu["slicer_clock"] = cpu_seconds(folder / "slicer_clock")
    text = read_text(folder / "slicer_aperture" / "slicer_aperture.log")
    params["slicer_aperture_ps"] = 1e12 * slicer_aperture(text)
    cpu["slicer_aperture"] = cpu_seconds(folder / "slicer_aperture")

    # delay line sweep, then the path and its supply
    line_folder = folder / "clock_line"
    text = read_text(line_folder / "clock_line.log")
    time, (clock, line, *bits) = read_columns(line_folder / "clock_line.dat", 2 + LINE_BITS)
    delays = sweep_delays(time, clock, line, bits, scalar(text, "supply"))
    if sorted(delays) != list(LINE_SWEEP):
        raise RunError(f"line sweep: expected codes {LINE_SWEEP}, got {sorted(delays)}")
    table, slope = line_table(delays)
    params["clock_delay_ps"] = [1e12 * value for value in table]
    figures["clock_line_ps"] = 1e12 * delays[0]
    figures["clock_step_63_ps"] = 1e12 * (delays[64] - delays[63])
    figures["clock_slope_max_ps"] = 1e12 * slope
    cpu["clock_line"] = cpu_seconds(line_folder)

    clock_folder = folder / "clock"
    text = read_text(clock_folder / "clock.log")
    vdd = scalar(text, "supply")
    time, waves = read_columns(clock_folder / "clock_path0.dat", 5)
    path, zero, spacing = clock_path(time, *waves, vdd)
    path -= lost_periods(zero, delays[0]) * CLOCK_PERIOD
    params["clock_path_ps"] = 1e12 * path
    time, waves = read_columns(clock_folder / "clock_path20.dat", 5)
    low, zero_low, _ = clock_path(time, *waves, vdd)
    low -= lost_periods(zero_low, delays[0]) * CLOCK_PERIOD
    params["clock_supply_ps_per_mv"] = (params["clock_path_ps"] - 1e12 * low) / 20.0
    cpu["clock"] = cpu_seconds(clock_folder)
    rzn = codes_found(params)["rzn"]
    for name in ("clock", "clock_duty"):
        code = termination_code(read_text(folder / name / f"{name}.log"))
        if code != rzn:
            raise RunError(f"{name}: clock wire terminated at code {code}, calibration found {rzn}")
    figures["clock_term_code"] = rzn
    figures["clock_term_ohm"] = params["term_ohm"][rzn]

    # duty trim: the front end's high time moves the p1/p3 edges, on top of
    # the spacing that the whole path gives at code 8
    duty_folder = folder / "clock_duty"
    text = read_text(duty_folder / "clock_duty.log")
    vdd = scalar(text, "supply")
    highs = {}
    for code in DUTY_CODES_RUN:
        time, (clock,) = read_columns(duty_folder / f"clock_duty{code}.dat", 1)
        highs[code] = high_time(time, clock, vdd)
    fitted = [by_bits(highs, code, 4) for code in range(DUTY_CODES)]
    params["duty_shift_ps"] = [1e12 * (spacing + high - fitted[8]) for high in fitted]
    figures["duty_fit_error_15_ps"] = 1e12 * (fitted[15] - highs[15])
    cpu["clock_duty"] = cpu_seconds(duty_folder)

    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    for name in ("summer_gain", "summer_f3db_hz", "summer_step_f3db_hz", "summer_compression_pct", "summer_cm_v",
                 "summer_rejection_db", "front_input_f", "data_path_ps",
                 "slicer_clk_to_q_ps", "slicer_aperture_ps", "clock_path_ps", "clock_supply_ps_per_mv"):
        figures[name] = params[name]
    figures["slicer_threshold_0_mv"] = params["slicer_threshold_mv"][0]
    figures["slicer_threshold_64_mv"] = params["slicer_threshold_mv"][64]
    figures["slicer_threshold_127_mv"] = params["slicer_threshold_mv"][127]
    figures["clock_delay_64_ps"] = params["clock_delay_ps"][64]
    figures["clock_delay_127_ps"] = params["clock_delay_ps"][127]
    figures["duty_shift_0_ps"] = params["duty_shift_ps"][0]
    figures["duty_shift_8_ps"] = params["duty_shift_ps"][8]
    figures["duty_shift_15_ps"] = params["duty_shift_ps"][15]
    for name, value in figures.items():
        show(name, value)
    for name, value in cpu.items():
        show(f"cpu_{name}_s", value)
    show("cpu_total_s", sum(cpu.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

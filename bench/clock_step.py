#!/usr/bin/env python3
# ==============================================================================
# clock_step.py        Glitch and divider-slip check of delay code steps
# ==============================================================================

import argparse
import os
import pathlib
import sys

import numpy as np

TCK = 1.25e-9
CODE_BITS = 7
SIGNALS = ("vdd", "ck", "cko", "ckob", "p0", "p1", "p2", "p3", "clk200", "clk100") + \
          tuple(f"dl{bit}" for bit in range(CODE_BITS))
CARRIES = (15, 31, 47, 63, 79, 95, 111)
STEPS_PER_RUN = 16
DIVIDED = {"p0": 2, "p1": 2, "p2": 2, "p3": 2, "clk200": 4, "clk100": 8}
LOW_RAIL = 0.2                  # fraction of vdd a full pulse must pass
HIGH_RAIL = 0.8
SHORTEST_PULSE = TCK / 4        # narrower is a runt
STABLE = TCK / 2                # a code held this long counts as applied
LEAD = 4 * TCK                  # clean periods checked before the first step


class StepError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_waves(path, names=SIGNALS):
    """Time and named columns of an ngspice wrdata file of (x, y) pairs.

    A time point written twice at a breakpoint keeps its last value; time
    running backwards fails.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StepError(f"{path}: {error}") from error
    try:
        table = np.array([[float(word) for word in line.split()] for line in text.splitlines() if line.strip()])
    except ValueError as error:
        raise StepError(f"{path}: unparsed line: {error}") from error
    if table.ndim != 2 or table.shape[0] < 4 or table.shape[1] != 2 * len(names):
        raise StepError(f"{path}: expected {2 * len(names)} columns of data")
    if not np.all(np.isfinite(table)):
        raise StepError(f"{path}: values that are not finite")
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        raise StepError(f"{path}: time runs backwards")
    keep = np.append(steps > 0, True)
    waves = {name: table[keep, 2 * index + 1] for index, name in enumerate(names)}
    return time[keep], waves


def crossings(time, wave, level, rising):
    """Times at which wave crosses level upwards (rising) or downwards."""
    above = wave > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# ------------------------------------------------------------------------------
# Code steps
# ------------------------------------------------------------------------------

def code_steps(time, bits, vdd):
    """Steps between codes held at least STABLE, as (time, old, new).

    The time is that of the first bit to move, so a passing code while the
    bits cross at slightly different moments is not a step of its own.
    """
    code = np.zeros(time.size, dtype=int)
    for bit, wave in enumerate(bits):
        code |= (wave > vdd / 2).astype(int) << bit
    change = np.nonzero(np.diff(code))[0] + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change, [time.size - 1]))
    held = [(time[end], code[start]) for start, end in zip(starts, ends) if time[end] - time[start] >= STABLE]
    steps = []
    for (left, old), (_, new) in zip(held, held[1:]):
        if new != old:
            steps.append((left, old, new))
    return steps


# ------------------------------------------------------------------------------
# Clock pulses
# ------------------------------------------------------------------------------

def pulse_faults(time, wave, vdd, start):
    """Runts, missing or extra edges and the largest period error after start.

    A runt is a pulse narrower than SHORTEST_PULSE or one that turns back
    before passing the far rail level. A period beyond 1.5 or under 0.5 clock
    periods is a missing or an extra edge.
    """
    window = time >= start
    time, wave = time[window], wave[window]
    rises = crossings(time, wave, vdd / 2, True)
    falls = crossings(time, wave, vdd / 2, False)
    if rises.size < 3 or falls.size < 3:
        raise StepError("fewer than three clock edges after the start")
    edges = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    runts = 0
    narrowest = np.inf
    for (begin, rising), (end, _) in zip(edges, edges[1:]):
        inside = (time >= begin) & (time <= end)
        span = wave[inside]
        reached = span.size and (span.max() >= HIGH_RAIL * vdd if rising else span.min() <= LOW_RAIL * vdd)
        narrowest = min(narrowest, end - begin)
        if end - begin < SHORTEST_PULSE or not reached:
            runts += 1
    periods = np.diff(rises)
    missing = int(np.sum(periods > 1.5 * TCK) + np.sum(periods < 0.5 * TCK))
    error = float(np.max(np.abs(periods - TCK)))
    return {"runts": runts, "missing": missing, "period_error": error, "narrowest": narrowest}


def divider_slips(clock_rises, rises, ratio):
    """Divided rising edges that do not enclose exactly ratio clock edges.

    Each divided edge is taken back by its mean lag behind the clock's rising
    edges, and the clock edges are counted from half a period before that, so
    an output that lags the clock by any fraction of a period counts alike.
    """
    rises = rises[rises > clock_rises[0]]
    if rises.size < 3:
        raise StepError("fewer than three divided edges")
    previous = clock_rises[np.searchsorted(clock_rises, rises, side="right") - 1]
    angle = 2 * np.pi * (rises - previous) / TCK
    lag = np.mod(np.angle(np.mean(np.exp(1j * angle))), 2 * np.pi) * TCK / (2 * np.pi)
    bounds = rises - lag - TCK / 2
    counts = [np.sum((clock_rises > begin) & (clock_rises <= end)) for begin, end in zip(bounds, bounds[1:])]
    return int(sum(count != ratio for count in counts))


def phase_order_breaks(rises_by_phase):
    """Places where the quarter-rate phases do not rise in the order p0, p1, p2, p3."""
    merged = sorted((t, phase) for phase, rises in enumerate(rises_by_phase) for t in rises)
    return int(sum((after - before) % 4 != 1 for (_, before), (_, after) in zip(merged, merged[1:])))


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def check_run(time, waves, steps_expected=STEPS_PER_RUN):
    """Figures of one run: its code steps, clock faults and divider slips."""
    vdd = float(np.max(waves["vdd"]))
    if vdd < 1.0:
        raise StepError(f"supply only reached {vdd:.3f} V")
    steps = code_steps(time, [waves[f"dl{bit}"] for bit in range(CODE_BITS)], vdd)
    if len(steps) != steps_expected:
        raise StepError(f"{len(steps)} code steps found, expected {steps_expected}")
    wide = [(old, new) for _, old, new in steps if abs(new - old) != 1]
    if wide:
        raise StepError(f"code steps by more than one: {wide[:3]}")
    start = steps[0][0] - LEAD
    if start <= time[0]:
        raise StepError("no clean periods before the first step")

    figures = {"steps": len(steps), "runts": 0, "missing": 0, "period_error": 0.0, "narrowest": np.inf}
    for name in ("cko", "ckob"):
        faults = pulse_faults(time, waves[name], vdd, start)
        figures["runts"] += faults["runts"]
        figures["missing"] += faults["missing"]
        figures["period_error"] = max(figures["period_error"], faults["period_error"])
        figures["narrowest"] = min(figures["narrowest"], faults["narrowest"])

    window = time >= start
    clock_rises = crossings(time[window], waves["cko"][window], vdd / 2, True)
    slips = 0
    rises = {}
    for name, ratio in DIVIDED.items():
        rises[name] = crossings(time[window], waves[name][window], vdd / 2, True)
        slips += divider_slips(clock_rises, rises[name], ratio)
    slips += phase_order_breaks([rises[f"p{phase}"] for phase in range(4)])
    figures["slips"] = slips
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="glitch and slip check of the clock_step runs")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder of the deck's run")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir)
    total = {"steps": 0, "runts": 0, "missing": 0, "slips": 0}
    error = 0.0
    narrowest = np.inf
    try:
        for low in CARRIES:
            time, waves = read_waves(folder / f"clock_step_{low}.dat")
            figures = check_run(time, waves)
            for name in total:
                total[name] += figures[name]
            error = max(error, figures["period_error"])
            narrowest = min(narrowest, figures["narrowest"])
            print(f"step_{low}_glitches = {figures['runts'] + figures['missing']}")
            print(f"step_{low}_slips = {figures['slips']}")
            print(f"step_{low}_period_error_ps = {1e12 * figures['period_error']:.2f}")
    except StepError as error:
        print(f"clock_step: {error}", file=sys.stderr)
        return 1
    print(f"step_count = {total['steps']}")
    print(f"step_glitches = {total['runts'] + total['missing']}")
    print(f"step_runts = {total['runts']}")
    print(f"step_missing_edges = {total['missing']}")
    print(f"step_divider_slips = {total['slips']}")
    print(f"step_period_error_ps = {1e12 * error:.2f}")
    print(f"step_narrowest_pulse_ps = {1e12 * narrowest:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

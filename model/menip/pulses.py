# ==============================================================================
# pulses.py        One-UI pulse responses of the channel by ngspice
# ==============================================================================

import pathlib
import resource
import subprocess

import numpy as np

from .params import ModelError

WIRES       = 8
LABELS      = ["0", "1", "2", "3", "4", "5", "6", "7", "c"]
PAD         = 150e-15     # F, pad and ESD at each end
EDGE        = 50e-12      # s, 0 to 100% linear ramp of the source, 30 ps 20 to 80%
DELAY       = 100e-12     # s, source edge start
STEP        = 2e-12       # s, transient step
GRID        = 1e-12       # s, output grid, 625 points a UI
STOP        = 1.0e-9      # s, the channel settles within 0.2 ns of the pulse's end
CHANNELS    = {"twisted": "channel_twisted", "untwisted": "channel_untwisted"}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(netlist, subckt, driven, pullup, pulldown, term, ui, output):
    """One wire driven high for one UI through its pull-up, the rest held low.

    The clock wire is held low like a quiet data wire. Every far end is
    terminated and every end carries its pad.
    """
    tx = [f"t{label}" for label in LABELS]
    rx = [f"r{label}" for label in LABELS]
    lines = [
        f"pulse response, {subckt}, wire {driven} driven",
        f".include {netlist}",
        "",
        f"xchannel {' '.join(tx + rx)} 0 {subckt}",
    ]
    for wire, label in enumerate(LABELS):
        if wire == driven:
            lines.append(f"rsource{label} t{label} source {pullup:.6g}")
        else:
            lines.append(f"rsource{label} t{label} 0 {pulldown:.6g}")
        lines.append(f"cpadtx{label} t{label} 0 {PAD:g}")
        lines.append(f"rterm{label} r{label} 0 {term:.6g}")
        lines.append(f"cpadrx{label} r{label} 0 {PAD:g}")
    flat = ui - EDGE
    lines += [
        f"vsource source 0 pulse(0 1 {DELAY:g} {EDGE:g} {EDGE:g} {flat:g} 1)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        f"wrdata {output} " + " ".join(f"v(r{label})" for label in LABELS[:WIRES]),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def source_waveform(time, ui):
    """The deck's source: a one-UI trapezoid of unit height."""
    rise = np.clip((time - DELAY) / EDGE, 0.0, 1.0)
    fall = np.clip((time - DELAY - ui) / EDGE, 0.0, 1.0)
    return rise - fall


# ------------------------------------------------------------------------------
# Running and reading
# ------------------------------------------------------------------------------

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(text, path, output):
    """Run one batch deck; a failed run or a missing output raises."""
    output.unlink(missing_ok=True)
    path.write_text(text)
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=path.parent, timeout=300)
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {path}, see {log}")
    if not output.exists():
        raise ModelError(f"ngspice wrote no {output}, see {log}")


def read_responses(path, wires=WIRES):
    """Time and the far-end voltages v(r0)..v(r7) of one wrdata file."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    expected = ["time"] + [f"v(r{w})" for w in range(wires)]
    if not lines or [name.lower() for name in lines[0].split()] != expected:
        raise ModelError(f"{path}: header is not {' '.join(expected)}")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ModelError(f"{path}: unparsed line: {error}") from error
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != wires + 1:
        raise ModelError(f"{path}: ragged or short table")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: values that are not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ModelError(f"{path}: time runs backwards")
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], table[keep, 1:].T


def uniform(time, values, step, stop):
    """Values on a uniform grid from 0 to stop, held at zero before the first point."""
    grid = np.arange(0.0, stop, step)
    return grid, np.array([np.interp(grid, time, row, left=0.0, right=row[-1]) for row in values])


# ------------------------------------------------------------------------------
# Responses of one channel
# ------------------------------------------------------------------------------

def channel_responses(channel_dir, channel, pullup, pulldown, term, ui, workdir):
    """Response matrix [driven, victim, time] to a one-UI, one-volt source pulse.

    Returns (grid, matrix, cpu_seconds), the grid uniform at GRID from 0.
    """
    subckt = CHANNELS[channel]
    netlist = pathlib.Path(channel_dir).resolve() / f"{subckt}.spice"
    if not netlist.is_file():
        raise ModelError(f"no channel netlist {netlist}")
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    start = children_cpu()
    matrix = []
    for driven in range(WIRES):
        name = f"{channel}_{driven}"
        output = workdir / f"{name}.txt"
        run_ngspice(deck(netlist, subckt, driven, pullup, pulldown, term, ui, output.name),
                    workdir / f"{name}.cir", output)
        time, values = read_responses(output)
        if time[-1] < 0.95 * STOP:
            raise ModelError(f"{output}: run ended at {time[-1]:g} s")
        grid, values = uniform(time, values, GRID, STOP)
        matrix.append(values)
    return grid, np.array(matrix), children_cpu() - start

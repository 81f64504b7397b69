# ==============================================================================
# pulses.py        One-UI pulse responses of the channel by ngspice
# ==============================================================================

import pathlib
import resource
import subprocess

import numpy as np

from .params import ModelError
from .wrdata import read_table

WIRES       = 8
LABELS      = ["0", "1", "2", "3", "4", "5", "6", "7", "c"]
PAD         = 150e-15     # F, pad and ESD at each end
EDGE        = 50e-12      # s, 0 to 100% of the ramp source, 30 ps 20 to 80%
DELAY       = 100e-12     # s, source record start
STEP        = 2e-12       # s, transient step
GRID        = 1e-12       # s, output grid, 625 points a UI
SETTLE      = 0.2e-9      # s, the channel settles within this of the source's end
STOP        = 1.0e-9      # s, end of a ramp source's run
CHANNELS    = {"twisted": "channel_twisted", "untwisted": "channel_untwisted"}
PWL_PER_LINE = 8
PWL_TOLERANCE = 1e-3      # of the supply, in thinning the source's record


# ------------------------------------------------------------------------------
# Source
# ------------------------------------------------------------------------------

class Source:
    """One-UI source of the pulse decks, in units of the supply, behind the pull-up.

    time runs from the record's start, which the deck places at DELAY. The
    transistor pulse comes from the edge block run; the ramp serves checks of
    the decks against hand-solved networks.
    """

    def __init__(self, time, value, label):
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
        if time.ndim != 1 or time.shape != value.shape or time.size < 4:
            raise ModelError("source: time and value must be equal rows of at least four points")
        if np.any(np.diff(time) <= 0) or time[0] != 0.0:
            raise ModelError("source: time must start at 0 and rise")
        if not np.all(np.isfinite(value)) or abs(value[0]) > 1e-3 or abs(value[-1]) > 0.05:
            raise ModelError("source: the pulse must start at 0 and end near 0")
        if not 0.7 < value.max() < 1.3:
            raise ModelError(f"source: the pulse peaks at {value.max():.3f} of the supply")
        self.time = time
        self.value = value
        self.label = label
        self.stop = DELAY + time[-1] + SETTLE

    def __call__(self, time, ui=None):
        """The source at times from the deck's zero."""
        return np.interp(np.asarray(time) - DELAY, self.time, self.value, left=0.0, right=self.value[-1])

    def crossing(self):
        """Time from the deck's zero at which the source first rises through half its peak."""
        half = self.value.max() / 2
        index = int(np.nonzero(self.value >= half)[0][0])
        before, after = self.value[index - 1], self.value[index]
        fraction = (half - before) / (after - before)
        return DELAY + self.time[index - 1] + fraction * (self.time[index] - self.time[index - 1])

    def lines(self, tolerance=PWL_TOLERANCE):
        keep = thin(self.time, self.value, tolerance)
        points = [f"{DELAY + t:.5e} {v:.6g}" for t, v in zip(self.time[keep], self.value[keep])]
        rows = [" ".join(points[k:k + PWL_PER_LINE]) for k in range(0, len(points), PWL_PER_LINE)]
        return ["vsource source 0 pwl(0 0"] + [f"+ {row}" for row in rows] + ["+ )"]


def thin(time, value, tolerance):
    """Indices of the points that keep a line through them within tolerance of every point.

    A PWL point is a breakpoint of the run, so a record on a 1 ps grid would
    hold ngspice to 1 ps steps.
    """
    keep = [0]
    stack = [(0, len(time) - 1)]
    while stack:
        first, last = stack.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = value[first] + (value[last] - value[first]) * (time[inner] - time[first]) / (time[last] - time[first])
        error = np.abs(value[inner] - line)
        worst = int(inner[np.argmax(error)])
        if error.max() > tolerance:
            keep.append(worst)
            stack += [(first, worst), (worst, last)]
    keep.append(len(time) - 1)
    return np.unique(keep)


def ramp(ui):
    """The linear trapezoid of EDGE, one UI long."""
    return Source([0.0, EDGE, ui, ui + EDGE, STOP - DELAY - SETTLE], [0.0, 1.0, 1.0, 0.0, 0.0], "ramp")


def transmit(params):
    """The corner's transistor pulse from the edge block run."""
    values = params["tx_pulse"]
    step = params["tx_pulse_step_s"]
    return Source(np.arange(len(values)) * step, values, f"transistor pulse, {params['corner']}")


def switching(params):
    """The transmit blocks' own supply current in a lone 1 (A), on the source's time base."""
    values = np.asarray(params["tx_switch_a"], dtype=float)
    grid = np.arange(values.size) * params["tx_pulse_step_s"]
    return lambda time, ui=None: np.interp(np.asarray(time) - DELAY, grid, values, left=0.0, right=0.0)


def source_waveform(time, ui):
    """The ramp source: a one-UI trapezoid of unit height."""
    return ramp(ui)(time)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(netlist, subckt, driven, pullup, pulldown, term, ui, output, source=None, front=0.0):
    """One wire driven high for one UI through its pull-up, the rest held low.

    The clock wire is held low like a quiet data wire. Every far end is
    terminated and every end carries its pad, the far ends also the
    receive front end's capacitance front.
    """
    source = source or ramp(ui)
    tx = [f"t{label}" for label in LABELS]
    rx = [f"r{label}" for label in LABELS]
    lines = [
        f"pulse response, {subckt}, wire {driven} driven, {source.label}",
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
        lines.append(f"cpadrx{label} r{label} 0 {PAD + front:g}")
    lines += source.lines()
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:g} {source.stop:g} 0 {STEP:g}",
        f"wrdata {output} " + " ".join(f"v(r{label})" for label in LABELS[:WIRES]),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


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
    names = [f"v(r{w})" for w in range(wires)]
    columns = read_table(path, names, exact=True, rows=10, error=ModelError)
    return columns["time"], np.array([columns[name] for name in names])


def uniform(time, values, step, stop):
    """Values on a uniform grid from 0 to stop, held at zero before the first point."""
    grid = np.arange(0.0, stop, step)
    return grid, np.array([np.interp(grid, time, row, left=0.0, right=row[-1]) for row in values])


# ------------------------------------------------------------------------------
# Responses of one channel
# ------------------------------------------------------------------------------

def channel_responses(channel_dir, channel, pullup, pulldown, term, ui, workdir, source=None, front=0.0):
    """Response matrix [driven, victim, time] to a one-UI source pulse of unit height.

    Returns (grid, matrix, cpu_seconds), the grid uniform at GRID from 0. The
    source is the ramp unless one is given; front is the receive front end's
    capacitance at each far-end pad.
    """
    source = source or ramp(ui)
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
        run_ngspice(deck(netlist, subckt, driven, pullup, pulldown, term, ui, output.name, source, front),
                    workdir / f"{name}.cir", output)
        time, values = read_responses(output)
        if time[-1] < 0.95 * source.stop:
            raise ModelError(f"{output}: run ended at {time[-1]:g} s")
        grid, values = uniform(time, values, GRID, source.stop)
        matrix.append(values)
    return grid, np.array(matrix), children_cpu() - start

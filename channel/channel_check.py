#!/usr/bin/env python3
# ==============================================================================
# channel_check.py        Resistance, loss, pulse and crosstalk of the channel
# ==============================================================================

import argparse
import pathlib
import resource
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORKDIR = ROOT / "build" / "work" / "channel"

WIRES       = 9
LABELS      = ["0", "1", "2", "3", "4", "5", "6", "7", "c"]
PAIRS       = [(0, 1), (2, 3), (4, 5), (6, 7)]
TERMINATION = 50.0       # ohm
PAD         = 150e-15    # F
UI          = 625e-12    # s
EDGE        = 30e-12     # s, linear ramp of the bench pulse
PULSE_DELAY = 100e-12    # s
STEP_AC     = 50e6       # Hz
POINTS_AC   = 2000       # up to 100 GHz
STOP_TRAN   = 4e-9       # s
STEP_TRAN   = 1e-12      # s
PROBE       = 800e6      # Hz
PULSE_WIRE  = 0


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def channel_instance(name, subckt, tx_nodes, rx_nodes):
    return f"x{name} " + " ".join(tx_nodes + rx_nodes) + f" 0 {subckt}"


def terminations(prefix, tx_nodes, rx_nodes, source=None, driven=None):
    """Source or 50 ohm at each transmit end, 50 ohm at each receive end, pads."""
    lines = []
    for wire, (tx, rx) in enumerate(zip(tx_nodes, rx_nodes)):
        far = source if wire == driven else "0"
        lines.append(f"rt{prefix}_{wire} {tx} {far} {TERMINATION:g}")
        lines.append(f"ct{prefix}_{wire} {tx} 0 {PAD:g}")
        lines.append(f"rr{prefix}_{wire} {rx} 0 {TERMINATION:g}")
        lines.append(f"cr{prefix}_{wire} {rx} 0 {PAD:g}")
    return lines


def ac_deck(netlist, subckt, workdir):
    """One channel copy per driven wire, so one AC run gives every column."""
    lines = [f"channel ac bench, {subckt}", f".include {netlist}", ""]
    for driven in range(WIRES):
        tx = [f"t{driven}_{label}" for label in LABELS]
        rx = [f"r{driven}_{label}" for label in LABELS]
        lines.append(channel_instance(str(driven), subckt, tx, rx))
        lines += terminations(str(driven), tx, rx, source=f"s{driven}", driven=driven)
        lines.append(f"v{driven} s{driven} 0 dc 1 ac 1")
        lines.append("")

    operating = " ".join(f"v(t{w}_{LABELS[w]}) v(r{w}_{LABELS[w]})" for w in range(WIRES))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata {workdir / 'op.txt'} {operating}",
        f"ac lin {POINTS_AC} {STEP_AC:g} {STEP_AC * POINTS_AC:g}",
    ]
    for driven in range(WIRES):
        vectors = " ".join(f"v(r{driven}_{label})" for label in LABELS)
        lines.append(f"wrdata {workdir / f'ac_{driven}.txt'} {vectors}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tran_deck(netlist, subckt, workdir, wire=PULSE_WIRE):
    tx = [f"t_{label}" for label in LABELS]
    rx = [f"r_{label}" for label in LABELS]
    width = UI - EDGE
    lines = [
        f"channel pulse bench, {subckt}",
        f".include {netlist}",
        "",
        channel_instance("1", subckt, tx, rx),
        *terminations("p", tx, rx, source="s", driven=wire),
        f"v1 s 0 pulse(0 1 {PULSE_DELAY:g} {EDGE:g} {EDGE:g} {width:g} 100n)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP_TRAN:g} {STOP_TRAN:g} 0 {STEP_TRAN:g}",
        f"wrdata {workdir / 'tran.txt'} v(r_{LABELS[wire]})",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Running and reading
# ------------------------------------------------------------------------------

def run_ngspice(deck_text, deck_path, outputs):
    """Run one batch deck and make sure every output file is fresh."""
    for output in outputs:
        output.unlink(missing_ok=True)
    deck_path.write_text(deck_text)
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log,
                                stderr=subprocess.STDOUT, cwd=deck_path.parent)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck_path}, see {log_path}")
    missing = [str(output) for output in outputs if not output.exists()]
    if missing:
        raise RuntimeError(f"ngspice wrote no {', '.join(missing)}, see {log_path}")


def read_wrdata(path, vectors, complex_values=False, rows=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale column and one column per vector (complex if asked).
    Raises ValueError on a file whose header or size is not as expected.
    """
    text = pathlib.Path(path).read_text().split("\n")
    header = text[0].split()
    width = 1 + len(vectors) * (2 if complex_values else 1)
    if len(header) != width:
        raise ValueError(f"{path}: {len(header)} columns in the header, {width} expected")
    try:
        data = np.array([[float(item) for item in line.split()] for line in text[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != width or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled data")
    if rows is not None and data.shape[0] != rows:
        raise ValueError(f"{path}: {data.shape[0]} rows, {rows} expected")
    names = header[1::2] if complex_values else header[1:]
    for name, vector in zip(names, vectors):
        if name.lower() != vector.lower():
            raise ValueError(f"{path}: column {name} where {vector} was expected")
    if complex_values:
        return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]
    return data[:, 0], data[:, 1:]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def dc_resistance(v_tx, v_rx, load=TERMINATION):
    """Series resistance of each wire from its two end voltages at DC."""
    v_tx, v_rx = np.asarray(v_tx, float), np.asarray(v_rx, float)
    return (v_tx - v_rx) * load / v_rx


def value_at(freqs, values, frequency):
    index = int(np.argmin(np.abs(freqs - frequency)))
    if abs(freqs[index] - frequency) > 1e-6 * frequency:
        raise ValueError(f"no point at {frequency:g} Hz in the sweep")
    return values[index]


def to_db(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-15))


def pair_crosstalk(s_matrix, pairs=PAIRS):
    """Worst transfer from a wire outside a pair to the pair's difference.

    s_matrix[..., victim, aggressor] holds S21-like transfers. Returns the
    worst magnitude over pairs and aggressors (per leading index) and the
    pair and aggressor of the worst case at the last leading index.
    """
    s_matrix = np.asarray(s_matrix)
    wires = s_matrix.shape[-1]
    worst = np.zeros(s_matrix.shape[:-2])
    where = None
    for a, b in pairs:
        for aggressor in range(wires):
            if aggressor in (a, b):
                continue
            level = np.abs(s_matrix[..., a, aggressor] - s_matrix[..., b, aggressor])
            if where is None or np.ravel(level)[-1] > np.ravel(worst)[-1]:
                where = ((a, b), aggressor)
            worst = np.maximum(worst, level)
    return worst, where


def wire_crosstalk(s_matrix, wires=8):
    """Worst transfer from any other wire to one data wire, and its victim and aggressor."""
    s_matrix = np.asarray(s_matrix)
    level = np.abs(s_matrix[:wires, :]).copy()
    level[np.arange(wires), np.arange(wires)] = 0.0
    victim, aggressor = np.unravel_index(np.argmax(level), level.shape)
    return level[victim, aggressor], (int(victim), int(aggressor))


def trapezoid_spectrum(freqs, width, edge, delay):
    """Fourier transform of a unit PULSE with equal linear edges.

    width is the flat top plus one edge, so a one-UI pulse has width = UI.
    """
    centre = delay + edge + (width - edge) / 2
    return width * np.sinc(freqs * width) * np.sinc(freqs * edge) * np.exp(-2j * np.pi * freqs * centre)


def pulse_from_response(step, response, h_dc, width=UI, edge=EDGE, delay=PULSE_DELAY):
    """Pulse response from a transfer sampled at step, 2 step, ... on a uniform grid.

    Returns time and voltage over one period 1/step.
    """
    freqs = step * np.arange(len(response) + 1)
    spectrum = np.concatenate([[h_dc], response]) * trapezoid_spectrum(freqs, width, edge, delay)
    points = 2 * len(response)
    voltage = np.fft.irfft(spectrum, n=points) * points * step
    time = np.arange(points) / (points * step)
    return time, voltage


def largest_difference(time_a, value_a, time_b, value_b):
    """Largest difference of two waveforms over the span they share, on a's grid."""
    start, stop = max(time_a[0], time_b[0]), min(time_a[-1], time_b[-1])
    inside = (time_a >= start) & (time_a <= stop)
    if not np.any(inside):
        raise ValueError("the waveforms share no time span")
    return np.max(np.abs(value_a[inside] - np.interp(time_a[inside], time_b, value_b)))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_ac(netlist, subckt, workdir):
    """Return DC resistances, frequencies and S[f, victim, aggressor]."""
    workdir.mkdir(parents=True, exist_ok=True)
    outputs = [workdir / "op.txt"] + [workdir / f"ac_{d}.txt" for d in range(WIRES)]
    run_ngspice(ac_deck(netlist, subckt, workdir), workdir / "ac.cir", outputs)

    names = [f"v(t{w}_{LABELS[w]})" for w in range(WIRES)]
    names = [name for w in range(WIRES) for name in (names[w], f"v(r{w}_{LABELS[w]})")]
    _, operating = read_wrdata(workdir / "op.txt", names, rows=1)
    resistance = dc_resistance(operating[0, 0::2], operating[0, 1::2])
    dc_transfer = 2 * operating[0, 1::2]

    columns = []
    for driven in range(WIRES):
        vectors = [f"v(r{driven}_{label})" for label in LABELS]
        freqs, values = read_wrdata(workdir / f"ac_{driven}.txt", vectors, True, POINTS_AC)
        columns.append(2 * values)
    s_matrix = np.stack(columns, axis=2)
    return resistance, dc_transfer, freqs, s_matrix


def run_pulse(netlist, subckt, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / "tran.txt"
    run_ngspice(tran_deck(netlist, subckt, workdir), workdir / "tran.cir", [output])
    time, values = read_wrdata(output, [f"v(r_{LABELS[PULSE_WIRE]})"])
    return time, values[:, 0]


def measure(twisted, untwisted, workdir=WORKDIR):
    """Run every bench and return the figures and the data behind the plot."""
    twisted, untwisted = pathlib.Path(twisted).resolve(), pathlib.Path(untwisted).resolve()
    for netlist in (twisted, untwisted):
        if not netlist.is_file():
            raise FileNotFoundError(netlist)
    workdir = pathlib.Path(workdir).resolve()

    resistance, dc_transfer, freqs, s_twisted = run_ac(twisted, subckt_name(twisted), workdir / "twisted")
    _, _, freqs_untwisted, s_untwisted = run_ac(untwisted, subckt_name(untwisted), workdir / "untwisted")
    if not np.allclose(freqs, freqs_untwisted):
        raise ValueError("twisted and untwisted sweeps differ")
    time, pulse = run_pulse(twisted, subckt_name(twisted), workdir / "twisted")

    figures = {}
    for wire in range(WIRES):
        name = "clock" if wire == 8 else f"wire{wire}"
        figures[f"r_dc_{name}_ohm"] = resistance[wire]

    thru = np.array([value_at(freqs, s_twisted[:, w, w], PROBE) for w in range(WIRES)])
    figures["s21_800m_db"] = to_db(thru[:8]).min()
    figures["s21_800m_clock_db"] = to_db(thru[8])

    response = s_twisted[:, PULSE_WIRE, PULSE_WIRE] / 2
    fft_time, fft_pulse = pulse_from_response(STEP_AC, response, dc_transfer[PULSE_WIRE] / 2)
    figures["pulse_peak_mv"] = 1e3 * pulse.max()
    figures["pulse_fft_error_mv_per_v"] = 1e3 * largest_difference(fft_time, fft_pulse, time, pulse)

    index = int(np.argmin(np.abs(freqs - PROBE)))
    worst_twisted, where_twisted = pair_crosstalk(s_twisted[index])
    worst_untwisted, where_untwisted = pair_crosstalk(s_untwisted[index])
    figures["xtalk_pair_twisted_db"] = to_db(worst_twisted)
    figures["xtalk_pair_untwisted_db"] = to_db(worst_untwisted)
    figures["xtalk_wire_untwisted_db"] = to_db(wire_crosstalk(s_untwisted[index])[0])

    notes = {
        "worst_twisted": where_twisted,
        "worst_untwisted": where_untwisted,
    }
    plot_data = {
        "freqs": freqs,
        "s21": to_db(np.min(np.abs([s_twisted[:, w, w] for w in range(8)]), axis=0)),
        "xtalk_twisted": to_db(pair_crosstalk(s_twisted)[0]),
        "xtalk_untwisted": to_db(pair_crosstalk(s_untwisted)[0]),
    }
    return figures, notes, plot_data


def subckt_name(netlist):
    for line in pathlib.Path(netlist).read_text().split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[1]
    raise ValueError(f"{netlist}: no .subckt line")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Measure the generated channel netlists.")
    here = pathlib.Path(__file__).resolve().parent
    parser.add_argument("--twisted", default=here / "channel_twisted.spice")
    parser.add_argument("--untwisted", default=here / "channel_untwisted.spice")
    parser.add_argument("--workdir", type=pathlib.Path, default=WORKDIR)
    args = parser.parse_args()

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures, notes, plot_data = measure(args.twisted, args.untwisted, args.workdir)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    np.savez(args.workdir / "channel_ac.npz", **plot_data)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for key, ((a, b), aggressor) in notes.items():
        print(f"# {key.replace('_', ' ')}: pair ({a},{b}) from wire {LABELS[aggressor]}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"# ngspice CPU time {cpu:.1f} s")


if __name__ == "__main__":
    main()

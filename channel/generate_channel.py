#!/usr/bin/env python3
# ==============================================================================
# generate_channel.py        Coupled RLGC ladders of the interposer channel
# ==============================================================================

import argparse
import math
import pathlib

import numpy as np

MU0  = 4e-7 * np.pi
EPS0 = 8.854e-12

# ------------------------------------------------------------------------------
# Cross-section
# ------------------------------------------------------------------------------

# Copper route over a solid plane on the metal below, oxide above and below.
# The resistivity includes the barrier liner and grain scattering of a
# 1 um damascene line, about 1.2 times bulk copper.
LENGTH        = 2.0e-3     # m
WIDTH         = 1.6e-6     # m
THICKNESS     = 1.0e-6     # m
PITCH         = 4.0e-6     # m, so 2.4 um space
PLANE_GAP     = 1.5e-6     # m, wire bottom to plane top
RESISTIVITY   = 2.1e-8     # ohm m
EPSILON_R     = 3.9
LOSS_TANGENT  = 0.002      # oxide with polymer passivation
DEBYE_POLE    = 3e9        # Hz, one pole near the top of the signal band

# Track order across the route. Ground tracks fence the bundle so that the
# edge positions see the same capacitance as inner ones, and the clock has a
# ground track on each side so that its total capacitance equals a data wire's.
TRACKS = ["ground"] + [f"data{n}" for n in range(8)] + ["ground", "clock", "ground"]
DATA_TRACKS = [1, 2, 3, 4, 5, 6, 7, 8]
CLOCK_TRACK = 10

SEGMENTS          = 8
CELLS_PER_SEGMENT = 2
PAIRS             = [(0, 1), (2, 3), (4, 5), (6, 7)]
SEARCH_SEEDS      = [3, 5, 11]
SEARCH_STEPS      = 40000


# ------------------------------------------------------------------------------
# Per-unit-length values
# ------------------------------------------------------------------------------

def per_unit_length():
    """Return R, L, C matrices and branch values per metre for the signal wires.

    Inductance comes from image theory over the plane, with the rectangular
    section replaced by its equivalent round wire. Capacitance comes from the
    homogeneous-oxide relation C = mu eps inv(L) over every track, plus a
    parallel-plate sidewall term between neighbours that the thin-wire
    picture misses. Ground tracks are then removed as grounded conductors.
    They carry no induced current in the inductance, and the via jogs
    between segments are left out.
    """
    height = PLANE_GAP + THICKNESS / 2
    radius = 0.2235 * (WIDTH + THICKNESS)
    positions = np.arange(len(TRACKS)) * PITCH

    distance = np.abs(positions[:, None] - positions[None, :])
    np.fill_diagonal(distance, 1.0)
    inductance = MU0 / (4 * np.pi) * np.log(1 + (2 * height / distance) ** 2)
    np.fill_diagonal(inductance, MU0 / (2 * np.pi) * np.log(2 * height / radius))

    maxwell = MU0 * EPS0 * EPSILON_R * np.linalg.inv(inductance)
    sidewall = EPS0 * EPSILON_R * THICKNESS / (PITCH - WIDTH)
    for track in range(len(TRACKS) - 1):
        maxwell[track, track] += sidewall
        maxwell[track + 1, track + 1] += sidewall
        maxwell[track, track + 1] -= sidewall
        maxwell[track + 1, track] -= sidewall

    signal = DATA_TRACKS + [CLOCK_TRACK]
    maxwell = maxwell[np.ix_(signal, signal)]
    inductance = inductance[np.ix_(signal, signal)]

    mutual_c = -maxwell
    np.fill_diagonal(mutual_c, 0.0)
    ground_c = maxwell.sum(axis=1)

    resistance = RESISTIVITY / (WIDTH * THICKNESS)

    # Skin branch: a parallel R-L in series with the wire. Its inductance is
    # the conductor's internal inductance at DC, and its corner falls where
    # the skin depth is half the thickness, so it adds half the DC resistance
    # well above the signal band.
    skin_inductance = MU0 / (8 * np.pi)
    skin_corner = RESISTIVITY / (np.pi * MU0 * (THICKNESS / 2) ** 2)
    skin_resistance = 2 * np.pi * skin_corner * skin_inductance

    return {
        "resistance": resistance,
        "inductance": inductance,
        "ground_c": ground_c,
        "mutual_c": mutual_c,
        "skin_resistance": skin_resistance,
        "skin_inductance": skin_inductance,
        "skin_corner": skin_corner,
    }


# ------------------------------------------------------------------------------
# Twisting sequence
# ------------------------------------------------------------------------------

def summed_coupling(sequence, matrix):
    """Sum a track-indexed coupling matrix over segments, indexed by wire."""
    total = matrix[sequence[:, :, None], sequence[:, None, :]].sum(axis=0)
    np.fill_diagonal(total, 0.0)
    return total


def balance_figures(sequence, mutual_c, mutual_l):
    """Spread of the off-diagonal sums and worst pair imbalance, both relative."""
    off = ~np.eye(8, dtype=bool)
    first, second, aggressor = np.array(
        [(a, b, k) for a, b in PAIRS for k in range(8) if k not in (a, b)]).T
    figures = {}
    for name, matrix in (("c", mutual_c), ("l", mutual_l)):
        total = summed_coupling(sequence, matrix)
        mean = total[off].mean()
        imbalance = np.abs(total[first, aggressor] - total[second, aggressor]).max()
        figures[f"spread_{name}"] = (total[off].max() - total[off].min()) / mean
        figures[f"imbalance_{name}"] = imbalance / mean
    return figures


def search_twist(mutual_c, mutual_l):
    """Anneal segment permutations towards equal summed coupling.

    A row of the result is a segment, and entry [s, w] is the track position
    of wire w in segment s. The cost adds the relative spread and the worst
    pair imbalance of the capacitive and inductive sums.
    """
    # The search runs on integer copies of the couplings, so every sum is exact
    # and the accepted steps do not depend on the order in which a CPU's
    # vector unit adds. Float sums made the result differ between hosts.
    def integers(matrix):
        return np.rint(matrix / np.abs(matrix).max() * 2.0**32).astype(np.int64)

    exact_c, exact_l = integers(mutual_c), integers(mutual_l)

    def cost(sequence):
        return sum(float(value) for value in balance_figures(sequence, exact_c, exact_l).values())

    best_cost, best = np.inf, None
    for seed in SEARCH_SEEDS:
        rng = np.random.default_rng(seed)
        sequence = np.array([rng.permutation(8) for _ in range(SEGMENTS)])
        current = cost(sequence)
        for step in range(SEARCH_STEPS):
            temperature = 0.3 * (0.002 / 0.3) ** (step / SEARCH_STEPS)
            segment = rng.integers(SEGMENTS)
            i, j = rng.choice(8, 2, replace=False)
            sequence[segment, [i, j]] = sequence[segment, [j, i]]
            trial = cost(sequence)
            if trial < current or rng.random() < math.exp((current - trial) / temperature):
                current = trial
                if current < best_cost:
                    best_cost, best = current, sequence.copy()
            else:
                sequence[segment, [i, j]] = sequence[segment, [j, i]]
    return best


# ------------------------------------------------------------------------------
# Ladder netlist
# ------------------------------------------------------------------------------

def wire_label(wire):
    return "c" if wire == 8 else str(wire)


def node(wire, index, cells):
    label = wire_label(wire)
    if index == 0:
        return f"tx{label}"
    if index == cells:
        return f"rx{label}"
    return f"n{label}_{index}"


def write_ladder(path, name, sequence, values, script, per_segment=CELLS_PER_SEGMENT):
    cells = SEGMENTS * per_segment
    step = LENGTH / cells
    resistance = values["resistance"] * step
    skin_r = values["skin_resistance"] * step
    skin_l = values["skin_inductance"] * step
    self_l = np.diag(values["inductance"])
    coupling = values["inductance"] / np.sqrt(np.outer(self_l, self_l))
    ports = [f"tx{wire_label(w)}" for w in range(9)] + [f"rx{wire_label(w)}" for w in range(9)]

    # Shunt capacitance, half of each cell at either end, merged per node pair
    shunt = {}
    for cell in range(cells):
        segment = cell // per_segment
        tracks = list(sequence[segment]) + [8]
        for end in (cell, cell + 1):
            for a in range(9):
                key = (node(a, end, cells), "ref")
                shunt[key] = shunt.get(key, 0.0) + values["ground_c"][tracks[a]] * step / 2
                for b in range(a + 1, 9):
                    value = values["mutual_c"][tracks[a], tracks[b]] * step / 2
                    if value > 0:
                        key = (node(a, end, cells), node(b, end, cells))
                        shunt[key] = shunt.get(key, 0.0) + value

    lines = [
        "* " + "=" * 78,
        f"* {path.name:<30} {description(name)}",
        "* " + "=" * 78,
        f"* Generated by {script}. Edit the script and rerun it, not this file.",
        "",
        f".subckt {name} " + " ".join(ports) + " ref",
        "",
    ]

    for cell in range(cells):
        segment = cell // per_segment
        tracks = list(sequence[segment]) + [8]
        lines.append(f"* cell {cell}, segment {segment}")
        for wire in range(9):
            label = wire_label(wire)
            start, end = node(wire, cell, cells), node(wire, cell + 1, cells)
            inner_a, inner_b = f"a{label}_{cell}", f"b{label}_{cell}"
            lines.append(f"r{label}_{cell} {start} {inner_a} {resistance:.5g}")
            lines.append(f"l{label}_{cell} {inner_a} {inner_b} {self_l[tracks[wire]] * step:.5g}")
            lines.append(f"rs{label}_{cell} {inner_b} {end} {skin_r:.5g}")
            lines.append(f"ls{label}_{cell} {inner_b} {end} {skin_l:.5g}")
        for a in range(9):
            for b in range(a + 1, 9):
                value = coupling[tracks[a], tracks[b]]
                lines.append(f"k{wire_label(a)}{wire_label(b)}_{cell} "
                             f"l{wire_label(a)}_{cell} l{wire_label(b)}_{cell} {value:.5f}")
        lines.append("")

    # Dielectric loss as one Debye branch per node, taken out of its ground cap
    lines.append("* shunt capacitance")
    for index, ((first, second), value) in enumerate(shunt.items()):
        if second == "ref":
            debye_c = 2 * LOSS_TANGENT * value
            debye_r = 1 / (2 * np.pi * DEBYE_POLE * debye_c)
            lines.append(f"cg{index} {first} ref {value - debye_c:.5g}")
            lines.append(f"cd{index} {first} d{index} {debye_c:.5g}")
            lines.append(f"rd{index} d{index} ref {debye_r:.5g}")
        else:
            lines.append(f"cm{index} {first} {second} {value:.5g}")

    lines += ["", f".ends {name}", ""]
    path.write_text("\n".join(lines))


def description(name):
    if name == "channel_twisted":
        return "Twisted 2 mm interposer, nine coupled wires"
    return "Untwisted 2 mm interposer, nine coupled wires"


# ------------------------------------------------------------------------------
# Summary for the datasheet
# ------------------------------------------------------------------------------

def write_summary(path, sequence, values, script):
    mutual_l = values["inductance"].copy()
    np.fill_diagonal(mutual_l, 0.0)
    segment_length = LENGTH / SEGMENTS
    summed_c = summed_coupling(sequence, values["mutual_c"][:8, :8]) * segment_length
    summed_l = summed_coupling(sequence, mutual_l[:8, :8]) * segment_length
    figures = balance_figures(sequence, values["mutual_c"][:8, :8], mutual_l[:8, :8])
    per_mm = 1e-3
    total_c = values["ground_c"] + values["mutual_c"].sum(axis=1)

    rows = [
        "# " + "=" * 78,
        f"# {path.name:<30} Twisting sequence and summed coupling",
        "# " + "=" * 78,
        f"# Generated by {script}.",
        "",
        "# per unit length",
        f"resistance_ohm_per_mm        {values['resistance'] * per_mm:8.3f}",
        f"inductance_nh_per_mm         {values['inductance'][0, 0] * 1e9 * per_mm:8.3f}",
        f"mutual_l_nearest_nh_per_mm   {values['inductance'][3, 4] * 1e9 * per_mm:8.3f}",
        f"total_c_data_ff_per_mm       {total_c[3] * 1e15 * per_mm:8.2f}",
        f"total_c_clock_ff_per_mm      {total_c[8] * 1e15 * per_mm:8.2f}",
        f"mutual_c_nearest_ff_per_mm   {values['mutual_c'][3, 4] * 1e15 * per_mm:8.2f}",
        f"skin_corner_ghz              {values['skin_corner'] * 1e-9:8.2f}",
        f"loss_tangent                 {LOSS_TANGENT:8.4f}",
        "",
        "# track of each wire (columns) in each segment (rows), track 7 beside the clock shield",
        "segment  " + " ".join(f"w{w}" for w in range(8)),
    ]
    for segment, tracks in enumerate(sequence):
        rows.append(f"{segment:7d}  " + " ".join(f"{t:2d}" for t in tracks))

    rows += ["", "# summed mutual capacitance over 2 mm, fF"]
    rows += ["     " + " ".join(f"{'w' + str(w):>6}" for w in range(8))]
    for wire in range(8):
        rows.append(f"w{wire:<3} " + " ".join(f"{v * 1e15:6.2f}" for v in summed_c[wire]))
    rows += ["", "# summed mutual inductance over 2 mm, pH"]
    rows += ["     " + " ".join(f"{'w' + str(w):>6}" for w in range(8))]
    for wire in range(8):
        rows.append(f"w{wire:<3} " + " ".join(f"{v * 1e12:6.2f}" for v in summed_l[wire]))
    rows += ["", "# balance, relative to the mean off-diagonal sum"]
    rows += [f"{key:<16} {value:6.3f}" for key, value in figures.items()]
    rows.append("")
    path.write_text("\n".join(rows))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Write the channel netlists and twist table.")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path(__file__).parent)
    parser.add_argument("--cells", type=int, default=CELLS_PER_SEGMENT, help="ladder cells per segment")
    args = parser.parse_args()
    script = "channel/generate_channel.py"

    values = per_unit_length()
    mutual_l = values["inductance"].copy()
    np.fill_diagonal(mutual_l, 0.0)

    twisted = search_twist(values["mutual_c"][:8, :8], mutual_l[:8, :8])
    straight = np.tile(np.arange(8), (SEGMENTS, 1))

    args.out.mkdir(parents=True, exist_ok=True)
    write_ladder(args.out / "channel_twisted.spice", "channel_twisted", twisted, values, script,
                 args.cells)
    write_ladder(args.out / "channel_untwisted.spice", "channel_untwisted", straight, values, script,
                 args.cells)
    write_summary(args.out / "channel_twist.txt", twisted, values, script)


if __name__ == "__main__":
    main()

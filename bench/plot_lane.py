#!/usr/bin/env python3
# ==============================================================================
# plot_lane.py        Summer-output eye of a sign-off lane run
# ==============================================================================

import argparse
import json
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
from menip import measure  # noqa: E402

MAX_LAG = 120
EXTRACTED = "* rx_front, extracted by Magic"


def front_end(cells):
    """Whether the lane's front end was the drawn block's extraction or its schematic."""
    try:
        text = cells.read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {cells}: {error}") from error
    return "extracted front end" if EXTRACTED in text else "schematic front end"


def main():
    parser = argparse.ArgumentParser(description="Plot the summer-output eye of a sign-off lane run.")
    parser.add_argument("run", type=pathlib.Path, help="sign-off run folder, build/signoff/menip")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--name", required=True, help="the run's name for the title")
    parser.add_argument("--out", required=True, type=pathlib.Path, help="PNG to write")
    args = parser.parse_args()
    bench = args.run / "spec" / "lane" / args.corner
    folder = bench / "lane"
    try:
        sent = json.loads((folder / "sent.json").read_text())
        ui = sent["ui"]
        wave = measure.read_wrdata(folder / "lane.dat", ["v(sum_p)", "v(sum_n)"])
        front = front_end(bench / "cells.spice")
        time = wave["time"]
        difference = wave["v(sum_p)"] - wave["v(sum_n)"]
        eyes = measure.subeyes(time, difference, sent["symbols"], ui, sent["settle"], MAX_LAG)
        height, width = measure.worst_subeye(eyes)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_lane: {error}", file=sys.stderr)
        return 1

    # two UIs a trace, centred on the eye
    start = eyes["start"]
    count = int((time[-1] - start) / ui) - 3
    phase = np.linspace(0, 2 * ui, 257)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for n in range(count):
        grid = start + n * ui + phase
        axes.plot(phase / ui - 1.0, 1e3 * np.interp(grid, time, difference), color="tab:blue",
                  linewidth=0.5, alpha=0.4)
    for name in ("upper", "lower"):
        axes.axhline(eyes[f"{name}_threshold"] * 1e3, color="tab:red", linewidth=0.6)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"Summer output at {args.corner}, lane bench of the {args.name}\n"
                   f"{front}, other blocks schematic, {count} UIs after start-up\n"
                   f"smallest sub-eye {height * 1e3:.1f} mV, {width:.3f} UI", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

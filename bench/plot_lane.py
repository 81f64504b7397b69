#!/usr/bin/env python3
# ==============================================================================
# plot_lane.py        Summer-output eye of one lane run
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="lane run folder")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--title", default="Summer output, lane run")
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)
    sent = json.loads((folder / "sent.json").read_text())
    ui = sent["ui"]
    wave = measure.read_wrdata(folder / "lane.dat", ["v(sum_p)", "v(sum_n)"])
    time = wave["time"]
    difference = wave["v(sum_p)"] - wave["v(sum_n)"]
    eyes = measure.subeyes(time, difference, sent["symbols"], ui, sent["settle"], 120)

    # two UIs per trace, centred on the eye
    start = eyes["start"]
    count = int((time[-1] - start) / ui) - 3
    phase = np.linspace(0, 2 * ui, 257)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for n in range(count):
        grid = start + n * ui + phase
        axes.plot(phase / ui - 1.0, 1e3 * np.interp(grid, time, difference), color="tab:blue",
                  linewidth=0.5, alpha=0.4)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("outp - outn (mV)")
    height, width = measure.worst_subeye(eyes)
    axes.set_title(f"{args.title}\nsmallest sub-eye {height * 1e3:.0f} mV, {width:.2f} UI, {count} UIs",
                   fontsize=9)
    for name in ("upper", "lower"):
        axes.axhline(eyes[f"{name}_threshold"] * 1e3, color="tab:red", linewidth=0.6)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()

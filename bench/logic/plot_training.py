#!/usr/bin/env python3
# ==============================================================================
# plot_training.py        Training trace of a sign-off budget bench
# ==============================================================================

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TIMING_STEP = 4
COLUMNS = ["time_us", "step", "zq_zp", "zq_zn", "dl", "dc",
           "th0", "th1", "th2", "th3", "tl0", "tl1", "tl2", "tl3",
           "decided0", "decided1", "decided2", "decided3",
           "errors0", "errors1", "errors2", "errors3"]


def read_trace(path):
    """Columns of a trace file by name; refuses a missing column or a garbled row."""
    lines = [line.split() for line in pathlib.Path(path).read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: empty trace")
    header, rows = lines[0], lines[1:]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    if not rows or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: no rows or a row of the wrong length")
    data = np.array(rows, dtype=float)
    return {name: data[:, header.index(name)] for name in header}


def main():
    parser = argparse.ArgumentParser(description="Plot the training trace of a sign-off run's budget bench.")
    parser.add_argument("run", type=pathlib.Path, help="sign-off run folder, build/signoff/menip")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--name", required=True, help="the run's name for the title")
    parser.add_argument("--out", required=True, type=pathlib.Path, help="PNG to write")
    args = parser.parse_args()
    path = args.run / "spec" / "budget" / args.corner / "trace.txt"
    try:
        trace = read_trace(path)
    except (OSError, ValueError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1
    time = trace["time_us"]

    figure, axes = plt.subplots(3, 1, figsize=(7, 8), dpi=100)

    # impedance search and slicer trims of pair 0
    for k in range(4):
        axes[0].step(time, trace[f"th{k}"], where="post", color="tab:red", alpha=0.4 + 0.15 * k,
                     label="th0..th3" if k == 0 else None)
        axes[0].step(time, trace[f"tl{k}"], where="post", color="tab:blue", alpha=0.4 + 0.15 * k,
                     label="tl0..tl3" if k == 0 else None)
    axes[0].step(time, trace["zq_zp"], where="post", color="black", label="zq_zp")
    axes[0].step(time, trace["zq_zn"], where="post", color="gray", linestyle="--", label="zq_zn")
    axes[0].set_ylabel("code")
    axes[0].set_ylim(-2, 130)
    axes[0].legend(loc="upper right", fontsize=8, ncol=2)
    axes[0].set_title(f"Training at {args.corner} on the model's tables, budget bench of the {args.name}",
                      fontsize=9)

    # clock delay and duty codes
    axes[1].step(time, trace["dl"], where="post", color="tab:green", label="dl")
    axes[1].set_ylabel("delay code dl", color="tab:green")
    axes[1].set_xlabel("time from reset (us)")
    duty = axes[1].twinx()
    duty.step(time, trace["dc"], where="post", color="tab:purple")
    duty.set_ylabel("duty code dc", color="tab:purple")
    duty.set_ylim(-0.5, 15.5)
    axes[0].sharex(axes[1])

    # decision error rate of each phase against the delay code, from the
    # scan's start at code 0 to its last code, leaving out the walks
    rows = np.flatnonzero((trace["step"] == TIMING_STEP) & (trace["dl"] == 0))
    if rows.size == 0:
        print(f"plot_training: {path}: the timing step never reached code 0", file=sys.stderr)
        return 1
    first = rows[0]
    timing = np.flatnonzero(trace["step"][first:] == TIMING_STEP) + first
    last = timing[np.argmax(trace["dl"][timing])]
    scan = np.zeros(time.size, dtype=bool)
    scan[first:last + 1] = True
    codes = trace["dl"][scan].astype(int)
    for k in range(4):
        decided = np.bincount(codes, trace[f"decided{k}"][scan], minlength=128)
        errors = np.bincount(codes, trace[f"errors{k}"][scan], minlength=128)
        seen = decided > 0
        axes[2].plot(np.arange(128)[seen], errors[seen] / decided[seen], marker=".", label=f"p{k}")
    axes[2].set_xlim(-1, codes.max() + 2)
    axes[2].set_xlabel("delay code dl during the timing scan")
    axes[2].set_ylabel("decision error rate")
    axes[2].legend(loc="upper right", fontsize=8, ncol=4)

    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

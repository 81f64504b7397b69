#!/usr/bin/env python3
# ==============================================================================
# plot_channel_loss.py        Channel loss and pair crosstalk plot
# ==============================================================================

import argparse
import pathlib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
STOP = 10e9    # Hz


def main():
    parser = argparse.ArgumentParser(description="Plot S21 and pair crosstalk from a channel_check run.")
    parser.add_argument("--data", type=pathlib.Path,
                        default=ROOT / "build" / "work" / "channel" / "channel_ac.npz")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "plots" / "channel_loss.png")
    args = parser.parse_args()

    data = np.load(args.data)
    keep = data["freqs"] <= STOP
    freqs = data["freqs"][keep] * 1e-9

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(freqs, data["s21"][keep], color="black", label="S21, worst data wire")
    axis.plot(freqs, data["xtalk_untwisted"][keep], color="tab:red",
              label="worst crosstalk to a pair difference, untwisted")
    axis.plot(freqs, data["xtalk_twisted"][keep], color="tab:blue",
              label="worst crosstalk to a pair difference, twisted")
    axis.axvline(0.8, color="gray", linestyle=":", linewidth=1)

    axis.set_xlim(0, STOP * 1e-9)
    axis.set_ylim(-100, 0)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Transfer (dB), 50 ohm and 150 fF at each end")
    axis.grid(True, linewidth=0.5, alpha=0.5)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()

    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    main()

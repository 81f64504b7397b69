#!/usr/bin/env python3
# ==============================================================================
# plot_channel_loss.py        Channel loss and pair crosstalk plot
# ==============================================================================

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

STOP = 10e9    # Hz


def main():
    parser = argparse.ArgumentParser(description="Plot S21 and pair crosstalk from the channel check of a CI run.")
    parser.add_argument("run", type=pathlib.Path,
                        help="sign-off run folder, build/signoff/menip; the channel check of the same "
                             "build is read from build/work/channel beside it")
    parser.add_argument("--name", required=True, help="the run's name for the title")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="PNG to write")
    args = parser.parse_args()
    path = args.run.resolve().parent.parent / "work" / "channel" / "channel_ac.npz"
    try:
        data = np.load(path)
        for name in ("freqs", "s21", "xtalk_twisted", "xtalk_untwisted"):
            if not np.all(np.isfinite(data[name])):
                raise ValueError(f"{name} holds values that are not finite")
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_channel_loss: {path}: {error}", file=sys.stderr)
        return 1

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
    axis.set_title(f"Channel model, channel check of the {args.name}", fontsize=9)
    figure.tight_layout()

    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

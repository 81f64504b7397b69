#!/usr/bin/env python3
# ==============================================================================
# plot_bathtub.py        Bathtubs of the model, twisted beside untwisted
# ==============================================================================

import argparse
import json
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
CASES = (("twisted", "twisted PPD sub-eye, worst of eight", "tab:blue"),
         ("untwisted", "untwisted single-ended eye, worst wire", "tab:red"))


def main():
    parser = argparse.ArgumentParser(description="Plot the model's bathtubs from a run's budget.json.")
    parser.add_argument("budget", type=pathlib.Path, help="budget.json written by bench/model.py")
    parser.add_argument("--out", type=pathlib.Path, default=HERE / "bathtub_tt.png")
    args = parser.parse_args()
    try:
        record = json.loads(args.budget.read_text())
        curves = {name: record["bathtub"][name] for name, _, _ in CASES}
        assumed = record["assumed"]
        corner = record["corner"]
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_bathtub: {args.budget}: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for name, label, colour in CASES:
        curve = curves[name]
        if not curve["ber"]:
            print(f"plot_bathtub: the {name} eye is shut", file=sys.stderr)
            return 1
        axis.semilogy(curve["left_ui"], curve["ber"], color=colour, label=label)
        axis.semilogy(curve["right_ui"], curve["ber"], color=colour)
    axis.axhline(1e-12, color="gray", linestyle=":", linewidth=1)

    axis.set_xlim(0.0, 1.0)
    axis.set_ylim(1e-16, 1.0)
    axis.set_xlabel("Sampling phase after the UI starts at the summer output (UI)")
    axis.set_ylabel("Error rate (model estimate)")
    axis.set_title(f"{corner} ({record.get('params', 'parameters not named')}), "
                   f"{assumed['noise_mv_rms']:g} mV rms noise, "
                   f"{assumed['random_jitter_ps_rms']:g} ps rms random jitter", fontsize=9)
    axis.grid(True, which="major", linewidth=0.5, alpha=0.5)
    axis.legend(loc="lower center", fontsize=8)
    figure.tight_layout()

    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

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

CASES = (("twisted", "twisted PPD sub-eye, worst of eight", "tab:blue"),
         ("untwisted", "untwisted single-ended eye, worst wire", "tab:red"))


def main():
    parser = argparse.ArgumentParser(description="Plot the model's bathtubs from a sign-off run's budget bench.")
    parser.add_argument("run", type=pathlib.Path, help="sign-off run folder, build/signoff/menip")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--name", required=True, help="the run's name for the title")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="PNG to write")
    args = parser.parse_args()
    budget = args.run / "spec" / "budget" / args.corner / "model" / "budget.json"
    try:
        record = json.loads(budget.read_text())
        curves = {name: record["bathtub"][name] for name, _, _ in CASES}
        assumed = record["assumed"]
        if record["corner"] != args.corner:
            raise ValueError(f"the record is of corner {record['corner']}")
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_bathtub: {budget}: {error}", file=sys.stderr)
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
    axis.set_title(f"Model estimate at {args.corner}, budget bench of the {args.name}\n"
                   f"block runs on the schematic, {assumed['noise_mv_rms']:g} mV rms noise, "
                   f"{assumed['random_jitter_ps_rms']:g} ps rms random jitter", fontsize=8)
    axis.grid(True, which="major", linewidth=0.5, alpha=0.5)
    axis.legend(loc="lower center", fontsize=8)
    figure.tight_layout()

    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

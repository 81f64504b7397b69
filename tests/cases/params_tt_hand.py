#!/usr/bin/env python3
# ==============================================================================
# params_tt_hand.py        Hand-set tt block-run parameters for the model
# ==============================================================================

import json
import pathlib
import sys

import numpy as np

# Typical figures from the block testbenches' runs at tt on the schematic:
# driver 50.6 / 49.6 ohm and rx_term 53.0 ohm at code 32, summer gain 0.2325
# at the full level with -2.9% compression (expansion), so 0.2258 small-signal,
# slicer threshold 25.0, 79.1 and 130.8 mV at six-bit codes 0, 32 and 63,
# clock delay 0, 818 and 1700 ps added at codes 0, 64
# and 127, duty trim -45 to +40 ps, clock front end 348 ps.
# The summer's response stays above its DC value to 20 GHz with 3.8 dB of
# peaking, so its pole is put at 20 GHz. The summer's rejection, 33.4 dB, is
# the worst symbol level of the summer_rejection deck at tt without mismatch.
# The divider's 150 ps, the data path's
# 60 ps, the clock path's 1.0 ps/mV and the comparator offsets (3 mV rms,
# seed 8) are estimates, not runs. The eight slicers' curves are the threshold
# curve shifted by the input-pair offsets of the lane's slicers.
# The seventh trim bit is taken to double the range at the same step, so the
# six-bit code c becomes code c + 32 and the same quadratic runs on to codes
# 0 and 127.
NOTE = ("written by hand at tt-like values from the block testbenches, for the model until the "
        "block runs write params.json; made by tests/cases/params_tt_hand.py")

CODES = np.arange(64)
TRIM_CODES = np.arange(128)
SLICER_POINTS = [(32, 25.0), (64, 79.1), (95, 130.8)]
ROOT = pathlib.Path(__file__).resolve().parents[2]

sys.path.insert(0, str(ROOT / "bench"))
import slicer_offsets  # noqa: E402
OPEN = 1e9           # ohm, code 0 has every segment off


def per_code(unit_ohm, scale=1.0):
    with np.errstate(divide="ignore"):
        values = np.where(CODES > 0, scale * unit_ohm / np.maximum(CODES, 1), OPEN)
    return [round(float(v), 3) for v in values]


def quadratic(x, points):
    """Quadratic through three (x, y) points, evaluated at x."""
    xs, ys = zip(*points)
    return np.polyval(np.polyfit(xs, ys, 2), x)


def slicer_curves():
    """The lane's eight slicers as the shared curve shifted by their offsets."""
    curve = quadratic(TRIM_CODES, SLICER_POINTS)
    offsets = slicer_offsets.read()["offsets_mv"]
    return {f"slicer_threshold_{name}_mv": [round(float(v), 2) for v in curve + offset]
            for name, offset in offsets.items()}


def hand_pulse(ui=625.0, edge=50.0, start=350.0, points=1800):
    """One UI of unit height with linear edges, on a 1 ps grid."""
    time = np.arange(points, dtype=float)
    value = np.clip((time - start) / edge, 0, 1) - np.clip((time - start - ui) / edge, 0, 1)
    return [round(float(v), 4) for v in value]


def main():
    rng = np.random.default_rng(8)
    params = {
        "note":                    NOTE,
        "corner":                  "tt",
        "vdd":                     1.8,
        "temp":                    27.0,
        "ui_s":                    625e-12,
        "driver_pullup_ohm":       per_code(50.6 * 32),
        "driver_pulldown_ohm":     per_code(49.6 * 32),
        "term_ohm":                per_code(53.0 * 32),
        # replica legs at quarter scale, the pull-up 2% above and the pull-down 1% below the driver
        "zq_pullup_ohm":           per_code(4 * 50.6 * 32, 1.02),
        "zq_pulldown_ohm":         per_code(4 * 49.6 * 32, 0.99),
        "zq_offset_mv":            [round(float(v), 2) for v in rng.normal(0.0, 3.0, 8)],
        "summer_gain":             0.2258,
        "summer_f3db_hz":          2.0e10,
        "summer_step_f3db_hz":     2.0e10,
        "front_input_f":           0.0,
        "summer_compression_pct":  -2.9,
        "summer_cm_v":             0.34,
        "summer_rejection_db":     33.4,
        "slicer_threshold_mv":     [round(float(v), 2) for v in quadratic(TRIM_CODES, SLICER_POINTS)],
        "slicer_clk_to_q_ps":      432.0,
        # set by hand, below the 182 ps that the ss block run gave
        "slicer_aperture_ps":      150.0,
        **slicer_curves(),
        "clock_delay_ps":          [round(float(v), 1) for v in
                                    quadratic(np.arange(128), [(0, 0.0), (64, 818.0), (127, 1700.0)])],
        "duty_shift_ps":           [round(-5.0 + 5.3 * (code - 8), 1) for code in range(16)],
        "clock_path_ps":           348.0 + 1774.0 + 150.0,
        "clock_supply_ps_per_mv":  1.0,
        "data_path_ps":            60.0,
        # transmit pulse as a 50 ps ramp 150 ps after its window opens, edge
        # delays and supply sensitivity set by hand, not from the edge run
        "tx_pulse":                hand_pulse(),
        "tx_switch_a":             [0.0] * 1800,
        "tx_pulse_step_s":         1e-12,
        "tx_pulse_open_s":         0.2e-9,
        "tx_rise_ps":              32.0,
        "tx_fall_ps":              36.0,
        "tx_rise_delay_ps":        [175.0, 176.0, 175.0, 177.0, 175.0],
        "tx_fall_delay_ps":        [173.0, 174.0, 173.0, 175.0, 173.0],
        "tx_supply_ps_per_mv":     0.5,
    }
    path = pathlib.Path(__file__).with_name("params_tt_hand.json")
    path.write_text(json.dumps(params, indent=1) + "\n")


if __name__ == "__main__":
    main()

# ==============================================================================
# tables.py        Stand-in tables of the logic bench from the model
# ==============================================================================

import pathlib

import numpy as np

from .params import TRIM_CODES, ModelError, entries, worst_offset_mv

ZQ_RESISTOR_OHM     = 200.0
CLOCK_LEAD_UI       = 0.5      # transmit clock lead, the lane's bench figure
SLICERS             = ["h0", "h1", "h2", "h3", "l0", "l1", "l2", "l3"]

# name -> count, in the order written
LAYOUT = (
    [("ui_ps", 1), ("vdd_mv", 1), ("zq_resistor_ohm", 1), ("zq_pullup_ohm", 64), ("zq_pulldown_ohm", 64),
     ("zq_offset_mv", 1), ("level_plus_mv", 1), ("level_zero_mv", 1), ("level_minus_mv", 1),
     ("target_h_mv", 1), ("target_l_mv", 1)]
    + [(f"threshold_{slicer}_mv", TRIM_CODES) for slicer in SLICERS]
    + [("noise_mv", 1), ("clock_delay_ps", 128), ("duty_shift_ps", 16), ("sample_ps", 1),
       ("window_lo_ps", 1), ("window_hi_ps", 1)]
)


# ------------------------------------------------------------------------------
# Contents
# ------------------------------------------------------------------------------

def sample_ps(params, ui_ps, lead_ui=CLOCK_LEAD_UI):
    """Phase 0 sampling instant after its UI starts at the summer output, dl=0, dc=8.

    The clock leaves the transmitter lead_ui ahead of the data and crosses the
    same channel, so the channel drops out. The slicer decides on its input
    some time after the phase line crosses, and that aperture delay is added.
    """
    path = params["clock_path_ps"] + params["slicer_aperture_ps"]
    return (path - params["data_path_ps"] - lead_ui * ui_ps) % ui_ps


def build(params, levels, window, noise_mv):
    """Every table, keyed as written.

    levels holds plus, zero, minus and target at the slicer input in volts;
    window is (lo, hi) in ps after the UI's start at the summer output.
    """
    ui_ps = params["ui_s"] * 1e12
    tables = {
        "ui_ps":            [ui_ps],
        "vdd_mv":           [params["vdd"] * 1e3],
        "zq_resistor_ohm":  [ZQ_RESISTOR_OHM],
        "zq_pullup_ohm":    params["zq_pullup_ohm"],
        "zq_pulldown_ohm":  params["zq_pulldown_ohm"],
        "zq_offset_mv":     [worst_offset_mv(params)],
        "level_plus_mv":    [levels["plus"] * 1e3],
        "level_zero_mv":    [levels["zero"] * 1e3],
        "level_minus_mv":   [levels["minus"] * 1e3],
        "target_h_mv":      [levels["target"] * 1e3],
        "target_l_mv":      [levels["target"] * 1e3],
        "noise_mv":         [noise_mv],
        "clock_delay_ps":   params["clock_delay_ps"],
        "duty_shift_ps":    params["duty_shift_ps"],
        "sample_ps":        [sample_ps(params, ui_ps)],
        "window_lo_ps":     [window[0]],
        "window_hi_ps":     [window[1]],
    }
    # each slicer's own curve, from block runs of the lane's instance with its offset
    for slicer in SLICERS:
        tables[f"threshold_{slicer}_mv"] = list(params[f"slicer_threshold_{slicer}_mv"])
    check(tables)
    return tables


def check(tables):
    for name, count in LAYOUT:
        if name not in tables:
            raise ModelError(f"tables: '{name}' missing")
        values = np.asarray(tables[name], dtype=float)
        if values.shape != (count,) or not np.all(np.isfinite(values)):
            raise ModelError(f"tables: '{name}' must hold {count} finite numbers")


# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------

def write(path, tables, header):
    """tables.txt: one 'name v0 v1 ...' a line, # comments."""
    check(tables)
    lines = ["# " + "=" * 78, f"# {'tables.txt':<30} Logic bench stand-in tables", "# " + "=" * 78]
    lines += [f"# {line}" for line in header]
    lines.append("")
    for name, _ in LAYOUT:
        values = " ".join(f"{value + 0.0:.6g}" for value in tables[name])
        lines.append(f"{name:<20} {values}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Tables of a tables.txt; a missing name, a bad count or an unparsed line raises."""
    tables = {}
    for number, (name, *values) in entries(path):
        try:
            tables[name] = [float(value) for value in values]
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {error}") from error
    check(tables)
    return tables

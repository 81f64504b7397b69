#!/usr/bin/env python3
# ==============================================================================
# model.py        Budget model run: figures, stand-in tables, bathtubs
# ==============================================================================

import argparse
import json
import pathlib
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "model"))
sys.path.insert(0, str(HERE))
from menip import budget, prbs, pulses, tables  # noqa: E402
from menip.params import ModelError, calibrated_codes, read_codes, read_params  # noqa: E402

# impedance extremes of the level range: supply, driver and termination
EXTREMES = {"low": (1.71, 55.0, 45.0), "high": (1.89, 45.0, 55.0)}
CODED_UIS = 32767                  # one PRBS15 period of words per group
GROUP_SEEDS = (1, 2)


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def summer_of(params):
    """The summer's parameters, its rejection the worst symbol level of the block run.

    The pole is the slower of the small-signal one and the one that matches
    the summer's large-signal step.
    """
    pole = min(params["summer_f3db_hz"], params["summer_step_f3db_hz"])
    return {"gain": params["summer_gain"], "f3db_hz": pole,
            "compression_pct": params["summer_compression_pct"],
            "rejection_db": params["summer_rejection_db"]}


def make_link(channel_dir, channel, vdd, pullup, pulldown, term, summer, workdir, source, front, ui):
    grid, matrix, cpu = pulses.channel_responses(channel_dir, channel, pullup, pulldown, term,
                                                 ui, workdir, source, front)
    link = budget.Link(grid, matrix, vdd, pullup, pulldown, term, summer, ui=ui, source=source.crossing())
    return link, cpu


def evaluate(link, source, params, most):
    """Rail terms, the clock path's jitter and the transmit edges' closure (s)."""
    rails = link.rail_terms(source)
    bounds = budget.rail_bounds(rails, most)
    clock_pp = budget.clock_jitter_pp(bounds, params["clock_supply_ps_per_mv"])

    # the transmit die's collapse, with the blocks' own switching current,
    # moves the serialiser and driver edges as the receive die's moves the
    # clock path
    transmit = budget.rail_bounds(link.rail_terms(source, pulses.switching(params)), most)
    supply_pp = budget.clock_jitter_pp(transmit, params["tx_supply_ps_per_mv"])
    spread = budget.edge_closure(params["tx_rise_delay_ps"], params["tx_fall_delay_ps"]) * 1e-12
    collapse = transmit["collapse"]
    return rails, clock_pp, {"spread": spread, "supply": supply_pp, "total": spread + supply_pp,
                             "rail_pp": float((collapse[1] - collapse[0]).max())}


def coded_levels(count=CODED_UIS, seeds=GROUP_SEEDS):
    groups = [prbs.group_stream(15, seed, count)[1] for seed in seeds]
    return np.vstack(groups)


def lane_levels(path):
    """Wire levels [8, UI] of a lane run, from its sent.json."""
    import lane_stimulus

    try:
        sent = json.loads(pathlib.Path(path).read_text())
        symbols = np.asarray(sent["symbols"], dtype=int)
        if "levels" in sent:
            levels = np.asarray(sent["levels"], dtype=int)
        else:
            count = symbols.size
            first = prbs.group_stream(15, lane_stimulus.GROUP_SEED, count)[1]
            second = prbs.group_stream(15, int(sent["seed_second_group"]), count)[1]
            levels = np.vstack((first, second))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: {error}") from error
    if levels.shape != (8, symbols.size) or np.any(levels[0] - levels[1] != symbols):
        raise ModelError(f"{path}: the rebuilt wire levels do not give the symbols sent")
    return levels


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run(args):
    start = time.process_time()
    params = read_params(args.params)
    codes = read_codes(args.codes) if args.codes else calibrated_codes(params)
    sent = lane_levels(args.sent) if args.sent else None
    pullup = params["driver_pullup_ohm"][codes["zp"]]
    pulldown = params["driver_pulldown_ohm"][codes["zn"]]
    term = params["term_ohm"][codes["rzn"]]
    summer = summer_of(params)
    source = pulses.transmit(params)
    front = params["front_input_f"]
    ui = params["ui_s"]
    sensitivity = params["clock_supply_ps_per_mv"]
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    work = out / "pulses"
    ngspice_cpu = 0.0

    # twisted PPD, all eight wires
    twisted, cpu = make_link(args.channel_dir, "twisted", params["vdd"], pullup, pulldown, term, summer, work,
                             source, front, ui)
    ngspice_cpu += cpu
    rails, clock_pp, closure = evaluate(twisted, source, params, budget.PPD_MAX_ONES)
    ppd = budget.ppd_budget(twisted, rails, clock_pp, closure=closure["total"])
    worst_width = budget.worst(ppd, "width_1e12")
    worst_height = budget.worst(ppd, "height")

    # untwisted single-ended, every wire switching on its own
    untwisted, cpu = make_link(args.channel_dir, "untwisted", params["vdd"], pullup, pulldown, term, summer,
                               work, source, front, ui)
    ngspice_cpu += cpu
    se_rails, se_clock_pp, se_closure = evaluate(untwisted, source, params, budget.SE_MAX_ONES)
    se = budget.se_budget(untwisted, se_rails, se_clock_pp, closure=se_closure["total"])
    se_width = budget.worst(se, "width_1e12")
    se_height = budget.worst(se, "height_1e12")

    # impedance extremes of the level range, this corner's summer
    extremes = {}
    for name, (vdd, driver, termination) in EXTREMES.items():
        link, cpu = make_link(args.channel_dir, "twisted", vdd, driver, driver, termination, summer,
                              work / name, source, front, ui)
        ngspice_cpu += cpu
        extreme_rails, extreme_clock, extreme_closure = evaluate(link, source, params, budget.PPD_MAX_ONES)
        result = budget.worst(budget.ppd_budget(link, extreme_rails, extreme_clock,
                                                closure=extreme_closure["total"]), "height")
        extremes[name] = (link.level, result["height"])

    # coding, and the rails under the coded pattern with the clock wire
    coded = coded_levels()
    at_11 = budget.pairs_at_11(coded)
    ones = coded.sum(axis=0) + np.arange(coded.shape[1]) % 2
    collapse = budget.rail_over_pattern(rails[0], ones)
    collapse_bound = budget.rail_bounds(rails, budget.PPD_MAX_ONES)["collapse"][1].max()

    # stand-in tables from the transistor pair's eyes
    pair_eyes = [result for result in ppd if result["pair"] == (0, 1)]
    difference, _ = twisted.pair_cursors((0, 1))
    settled = twisted.points
    levels = {
        "plus": float(twisted.output(difference[0].sum(axis=0)[settled])),
        "zero": 0.0,
        "minus": float(twisted.output(difference[1].sum(axis=0)[settled])),
        "target": twisted.target(),
    }
    window = budget.window_ps(pair_eyes, twisted.points, twisted.step)
    stand_in = tables.build(params, levels, window, budget.NOISE_RMS * 1e3)
    tables.write(out / "tables.txt", stand_in, [
        f"Written by bench/model.py from {pathlib.Path(args.params).name}, corner {params['corner']},",
        f"codes zp {codes['zp']}, zn {codes['zn']}, rzn {codes['rzn']}. Levels and window are the",
        "model's at the summer output. Slicer curves are block runs of the lane's eight",
        "instances with their input-pair offsets.",
    ])

    figures = {
        "width_1e12_ui":             worst_width["width_1e12"],
        "width_noise_margin_ui":     worst_width["width_noise"],
        "random_jitter_closure_ui":  2 * budget.Q_1E12 * budget.RJ_RMS / ui,
        "clock_jitter_closure_ui":   clock_pp / ui,
        "subeye_height_mv":          worst_height["height"] * 1e3,
        "subeye_width_ui":           budget.worst(ppd, "width")["width"],
        "pair_width_ui":             budget.worst(pair_eyes, "width")["width"],
        "summer_pole_ghz":           summer["f3db_hz"] * 1e-9,
        "front_input_ff":            front * 1e15,
        "tx_rise_ps":                params["tx_rise_ps"],
        "tx_fall_ps":                params["tx_fall_ps"],
        "tx_edge_closure_ps":        closure["spread"] * 1e12,
        "tx_jitter_pp_ps":           closure["supply"] * 1e12,
        "tx_rail_pp_mv":             closure["rail_pp"] * 1e3,
        "subeye_height_1e12_mv":     worst_height["height_1e12"] * 1e3,
        "untwisted_height_mv":       se_height["height_1e12"] * 1e3,
        "untwisted_width_1e12_ui":   se_width["width_1e12"],
        "pairs_at_11":               at_11,
        "coded_uis":                 CODED_UIS,
        "level_1_v":                 twisted.level,
        "channel_ohm":               twisted.channel_ohm,
        "driver_pullup_ohm":         pullup,
        "driver_pulldown_ohm":       pulldown,
        "term_ohm":                  term,
        "zp":                        codes["zp"],
        "zn":                        codes["zn"],
        "rzn":                       codes["rzn"],
        "pair_crosstalk_peak_mv":    budget.crosstalk_peak(twisted) * 1e3,
        "untwisted_pair_crosstalk_peak_mv": budget.crosstalk_peak(untwisted) * 1e3,
        "untwisted_se_crosstalk_peak_mv":   budget.se_crosstalk_peak(untwisted) * 1e3,
        "clock_jitter_pp_ps":        clock_pp * 1e12,
        "clock_jitter_rms_ps":       collapse.std() * 1e3 * abs(sensitivity),
        "rail_collapse_coded_mv":    collapse.max() * 1e3,
        "rail_collapse_bound_mv":    collapse_bound * 1e3,
        "untwisted_clock_jitter_pp_ps": se_clock_pp * 1e12,
        "model_data_path_ps":        twisted.data_path * 1e12,
        "extreme_low_level_v":       extremes["low"][0],
        "extreme_low_subeye_mv":     extremes["low"][1] * 1e3,
        "extreme_high_level_v":      extremes["high"][0],
        "extreme_high_subeye_mv":    extremes["high"][1] * 1e3,
        "window_lo_ps":              window[0],
        "window_hi_ps":              window[1],
    }
    for name, value in worst_height["terms"].items():
        figures[f"term_{name}"] = value

    # the lane's own symbols, over the UIs that the lane compares
    if sent is not None:
        import lane_stimulus

        first, last = lane_stimulus.window(ui)
        eyes = budget.symbol_subeye(twisted, sent[:, :last], source, settle=first)
        figures["model_subeye_height_mv"] = eyes["height"] * 1e3
        figures["model_subeye_width_ui"] = eyes["width"]
        if args.lane_height_mv is not None:
            figures["model_height_error_pct"] = budget.height_error_pct(eyes["height"] * 1e3,
                                                                        args.lane_height_mv)

    figures["assumed_noise_mv_rms"] = budget.NOISE_RMS * 1e3
    figures["assumed_random_jitter_ps_rms"] = budget.RJ_RMS * 1e12
    figures["summer_rejection_db"] = summer["rejection_db"]
    figures["ngspice_cpu_s"] = ngspice_cpu
    figures["model_cpu_s"] = time.process_time() - start + ngspice_cpu

    record = {
        "corner": params["corner"],
        "params": pathlib.Path(args.params).name,
        "assumed": {"noise_mv_rms": budget.NOISE_RMS * 1e3, "random_jitter_ps_rms": budget.RJ_RMS * 1e12},
        "summer_rejection_db": summer["rejection_db"],
        "figures": figures,
        "bathtub": {
            "twisted": budget.bathtub(worst_width, twisted.points, clock_pp, ui=ui),
            "untwisted": budget.bathtub(se_width, untwisted.points, se_clock_pp, ui=ui),
        },
    }
    (out / "budget.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Budget model: figures and stand-in tables.")
    parser.add_argument("--params", required=True, help="block-run parameters, params.json")
    parser.add_argument("--channel-dir", required=True, help="folder of the channel netlists")
    parser.add_argument("--out", required=True, help="folder for tables.txt and budget.json")
    parser.add_argument("--codes", help="codes file; the calibrated codes are found from params without it")
    parser.add_argument("--sent", help="a lane run's sent.json, for the model's sub-eye on its symbols")
    parser.add_argument("--lane-height-mv", type=float,
                        help="the lane's smallest sub-eye height, for the model's error against it")
    args = parser.parse_args()
    if args.lane_height_mv is not None and not args.sent:
        parser.error("--lane-height-mv needs --sent")
    try:
        figures = run(args)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

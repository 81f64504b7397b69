# ==============================================================================
# test_runs.py        Block-run measurements on known answers
# ==============================================================================

import json
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench" / "runs"))
import block_params as runs  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Impedance log
# ------------------------------------------------------------------------------

def impedance_logs(vdd=1.8, unit=1600.0, replica=6400.0, midcode=32, drop=None, leak=1e-8):
    """Logs as driver_legs.spice and impedance.spice print them, for ideal
    linear legs of unit/code and a small leakage at code 0."""
    legs = [f"supply {vdd}", "levels up 0.71 down 0.05"]
    for code in (0, 1, 2, 4, 8, 16, 32):
        up = (vdd - 0.71) * code / unit + leak
        down = 0.05 * code / unit + leak
        legs.append(f"leg {code} up {up:g} down {down:g}")
    lines = [f"supply {vdd}", "levels term 0.71"]
    for code in range(64):
        if code == drop:
            continue
        term = 0.71 * code / unit
        zqpad = vdd * 200 / (200 + replica / code) if code else 0.0
        lines.append(f"code {code} term {term:g} zqpad {zqpad:g}")
    lines.append(f"midcode {midcode}")
    pullup = replica / midcode
    for code in range(64):
        zqmid = vdd * (replica / code) / (pullup + replica / code) if code else vdd
        lines.append(f"mid {code} zqmid {zqmid:g}")
    return "\n".join(legs) + "\n", "\n".join(lines) + "\n"


def test_impedance_known_legs():
    params, figures = runs.impedance(*impedance_logs(leak=0.0))
    assert params["vdd"] == 1.8
    assert params["driver_pullup_ohm"][32] == pytest.approx(50.0, rel=1e-4)
    assert params["driver_pullup_ohm"][63] == pytest.approx(1600 / 63, rel=1e-4)
    assert params["driver_pulldown_ohm"][16] == pytest.approx(100.0, rel=1e-4)
    assert params["driver_pulldown_ohm"][37] == pytest.approx(1600 / 37, rel=1e-4)
    assert params["term_ohm"][63] == pytest.approx(1600 / 63, rel=1e-4)
    assert params["zq_pullup_ohm"][32] == pytest.approx(200.0, rel=1e-4)
    assert params["zq_pulldown_ohm"][40] == pytest.approx(160.0, rel=1e-3)
    assert params["driver_pullup_ohm"][0] == runs.OPEN_OHM
    assert params["zq_pullup_ohm"][0] == runs.OPEN_OHM
    assert params["zq_pulldown_ohm"][0] == runs.OPEN_OHM
    assert figures["zq_pullup_code"] == 32
    assert figures["zq_pulldown_code"] == 32
    assert figures["zqpad_v"] == pytest.approx(0.9, rel=1e-4)


def test_leg_sum_counts_code_zero_leakage_once():
    legs = {0: 1.0, 1: 3.0, 2: 5.0, 4: 9.0, 8: 17.0, 16: 33.0, 32: 65.0}
    assert runs.leg_sum(legs, 0) == 1.0
    assert runs.leg_sum(legs, 5) == 1.0 + 2.0 + 8.0
    assert runs.leg_sum(legs, 63) == 1.0 + 126.0


def test_impedance_pullup_reads_the_upper_rail():
    # a pull-up taken against the pad voltage instead of vdd - pad would be 0.71/1.09 of this
    legs, text = impedance_logs(leak=0.0)
    legs = legs.replace("supply 1.8\n", "supply 1.89\n")
    text = text.replace("supply 1.8\n", "supply 1.89\n")
    params, _ = runs.impedance(legs, text)
    assert params["driver_pullup_ohm"][32] == pytest.approx(50.0 * (1.89 - 0.71) / (1.8 - 0.71), rel=1e-4)


def test_impedance_supplies_must_agree():
    legs, text = impedance_logs()
    with pytest.raises(runs.RunError):
        runs.impedance(legs.replace("supply 1.8\n", "supply 1.71\n"), text)


def test_impedance_missing_code_fails():
    with pytest.raises(runs.RunError):
        runs.impedance(*impedance_logs(drop=17))


def test_impedance_missing_bit_fails():
    legs, text = impedance_logs()
    legs = "\n".join(line for line in legs.splitlines() if not line.startswith("leg 8 "))
    with pytest.raises(runs.RunError):
        runs.impedance(legs, text)


def test_impedance_garbled_line_fails():
    legs, text = impedance_logs()
    with pytest.raises(runs.RunError):
        runs.impedance(legs, text.replace("code 5 term", "code 5 terms"))


def test_impedance_printed_twice_fails():
    legs, text = impedance_logs()
    line = next(line for line in text.splitlines() if line.startswith("code 9 "))
    with pytest.raises(runs.RunError):
        runs.impedance(legs, text + line + "\n")


def test_impedance_empty_fails():
    with pytest.raises(runs.RunError):
        runs.impedance("", "")


# ------------------------------------------------------------------------------
# Comparator trip point
# ------------------------------------------------------------------------------

def comparator_waves(trip, vdd=1.8, period=10e-9, cycles=160, span=0.02, step=0.1e-9, toggles=()):
    """Clock, ramp and q of an ideal comparator with its trip at vdd/2 + trip."""
    time = np.arange(0, (cycles + 1) * period, step)
    phase = (time % period) / period
    clock = np.where(phase < 0.5, vdd, 0.0)
    source = vdd / 2 - span + 2 * span * time / (cycles * period)
    q = np.zeros_like(time)
    for cycle in range(cycles):
        edge = cycle * period
        decided = np.interp(edge, time, source) > vdd / 2 + trip or cycle in toggles
        q[time >= edge + 0.2 * period] = vdd if decided else 0.0
    return time, clock, source, q


def test_trip_point_known_offset():
    for trip in (-7e-3, 0.0, 3.3e-3):
        time, clock, source, q = comparator_waves(trip)
        found = runs.trip_point(time, clock, source, q, 1.8)
        assert found - 0.9 == pytest.approx(trip, abs=0.3e-3)


def test_trip_point_ignores_an_early_toggle():
    time, clock, source, q = comparator_waves(2e-3, toggles=(40,))
    assert runs.trip_point(time, clock, source, q, 1.8) - 0.9 == pytest.approx(2e-3, abs=0.3e-3)


def test_trip_point_outside_the_ramp_fails():
    time, clock, source, q = comparator_waves(0.03)
    with pytest.raises(runs.RunError):
        runs.trip_point(time, clock, source, q, 1.8)
    time, clock, source, q = comparator_waves(-0.03)
    with pytest.raises(runs.RunError):
        runs.trip_point(time, clock, source, q, 1.8)


def test_trip_point_without_clock_fails():
    time, clock, source, q = comparator_waves(0.0)
    with pytest.raises(runs.RunError):
        runs.trip_point(time, np.zeros_like(clock), source, q, 1.8)


def test_comparator_files(tmp_path):
    time, clock, source, q = comparator_waves(-4e-3)
    table = np.column_stack([time, clock, time, source, time, q])
    np.savetxt(tmp_path / "comparator.dat", table)
    (tmp_path / "comparator.log").write_text("supply 1.8\n")
    assert runs.comparator_offset_mv(tmp_path) == pytest.approx(-4.0, abs=0.3)


def test_comparator_garbled_data_fails(tmp_path):
    (tmp_path / "comparator.dat").write_text("0 0 0 0.88 0 0\n1e-9 nan\n")
    (tmp_path / "comparator.log").write_text("supply 1.8\n")
    with pytest.raises(runs.RunError):
        runs.comparator_offset_mv(tmp_path)


def test_comparator_missing_files_fail(tmp_path):
    with pytest.raises(runs.RunError):
        runs.comparator_offset_mv(tmp_path)


# ------------------------------------------------------------------------------
# Worst of a set
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert runs.worst([-5.0, 3.0]) == -5.0
    assert runs.worst([3.0, -5.0]) == -5.0
    assert runs.worst([2.0, 7.0], key=lambda value: value) == 7.0
    assert runs.worst([7.0, 2.0], key=lambda value: value) == 7.0
    with pytest.raises(runs.RunError):
        runs.worst([])


# ------------------------------------------------------------------------------
# Summer
# ------------------------------------------------------------------------------

def test_f3db_of_a_single_pole():
    frequency = np.logspace(7, 11, 400)
    magnitude = 0.23 / np.sqrt(1 + (frequency / 2e9) ** 2)
    assert runs.f3db(frequency, magnitude) == pytest.approx(2e9, rel=0.01)


def test_f3db_after_peaking():
    frequency = np.logspace(7, 11, 400)
    pole = 1 / np.sqrt(1 + (frequency / 8e9) ** 4)
    magnitude = 0.23 * pole * (1 + 0.8 * np.exp(-((np.log10(frequency) - 9.5) ** 2) / 0.1))
    found = runs.f3db(frequency, magnitude)
    assert 8e9 < found < 1.2e10


def test_f3db_never_below_fails():
    frequency = np.logspace(7, 9, 50)
    with pytest.raises(runs.RunError):
        runs.f3db(frequency, np.ones_like(frequency))


def step_waves(rise_delay, fall_delay, step=1e-12):
    time = np.arange(0, 3e-9, step)

    def pulse(start, stop):
        return np.clip((time - start) / 50e-12, 0, 1) - np.clip((time - stop) / 50e-12, 0, 1)

    return time, 0.7 * pulse(0.5e-9, 1.75e-9), 0.16 * pulse(0.5e-9 + rise_delay, 1.75e-9 + fall_delay)


def test_step_delay_takes_the_worse_edge_in_both_orders():
    time, pad, out = step_waves(30e-12, 50e-12)
    assert runs.step_delay(time, pad, out) == pytest.approx(50e-12, abs=1e-12)
    time, pad, out = step_waves(50e-12, 30e-12)
    assert runs.step_delay(time, pad, out) == pytest.approx(50e-12, abs=1e-12)


def summer_log(small=0.016, large=0.2, minus=-0.19, common=(0.03, 1e-14, 0.003)):
    """A summer log whose differential gain is 0.3 at every symbol level."""
    lines = ["supply 1.8", "cm 0.3335", "small_in 0.071", f"small_out {small}",
             "large_in 0.83", f"large_out {large}", "minus_in -0.83", f"minus_out {minus}",
             "rejection_code 34", "rejection_term 49.7"]
    lines += [f"rejection {index} dm 0.3 cm {gain:g}" for index, gain in enumerate(common)]
    return "\n".join(lines) + "\n"


def test_summer_gain_and_worse_compression_in_both_orders():
    frequency = np.logspace(7, 11, 200)
    magnitude = 0.23 / np.sqrt(1 + (frequency / 3e9) ** 2)
    time, pad, out = step_waves(25e-12, 25e-12)
    params, _ = runs.summer(summer_log(), frequency, magnitude, time, pad, out)
    gain = 0.016 / 0.071
    assert params["summer_gain"] == pytest.approx(gain)
    # the minus side compresses more
    assert params["summer_compression_pct"] == pytest.approx(100 * (1 - 0.19 / 0.83 / gain))
    params, _ = runs.summer(summer_log(large=0.19, minus=-0.2), frequency, magnitude, time, pad, out)
    assert params["summer_compression_pct"] == pytest.approx(100 * (1 - 0.19 / 0.83 / gain))
    assert params["summer_cm_v"] == 0.3335
    assert params["data_path_ps"] == pytest.approx(25, abs=1)


def test_summer_rejection_is_the_worst_level_in_both_orders():
    frequency = np.logspace(7, 11, 200)
    magnitude = 0.23 / np.sqrt(1 + (frequency / 3e9) ** 2)
    time, pad, out = step_waves(25e-12, 25e-12)
    params, figures = runs.summer(summer_log(), frequency, magnitude, time, pad, out)
    assert params["summer_rejection_db"] == pytest.approx(20.0)
    assert figures["summer_rejection_plus_db"] == pytest.approx(20.0)
    assert figures["summer_rejection_minus_db"] == pytest.approx(40.0)
    assert figures["summer_rejection_zero_db"] == pytest.approx(20 * math.log10(3e13))
    params, figures = runs.summer(summer_log(common=(0.003, 1e-14, 0.03)), frequency, magnitude, time, pad, out)
    assert params["summer_rejection_db"] == pytest.approx(20.0)
    assert figures["summer_rejection_minus_db"] == pytest.approx(20.0)


@pytest.mark.parametrize("edit", [lambda text: text.replace("rejection 1 dm 0.3 cm 1e-14\n", ""),
                                  lambda text: text.replace("rejection 2 dm 0.3 cm 0.003", "rejection 2 dm 0.3"),
                                  lambda text: text.replace("cm 0.003", "cm 0"),
                                  lambda text: text.replace("cm 0.003", "cm nan"),
                                  lambda text: text + "rejection 2 dm 0.3 cm 0.003\n"])
def test_summer_rejection_missing_or_garbled_fails(edit):
    frequency = np.logspace(7, 11, 200)
    magnitude = 0.23 / np.sqrt(1 + (frequency / 3e9) ** 2)
    time, pad, out = step_waves(25e-12, 25e-12)
    with pytest.raises(runs.RunError):
        runs.summer(edit(summer_log()), frequency, magnitude, time, pad, out)


def test_summer_missing_figure_fails():
    frequency = np.logspace(7, 11, 200)
    magnitude = 0.23 / np.sqrt(1 + (frequency / 3e9) ** 2)
    time, pad, out = step_waves(25e-12, 25e-12)
    text = summer_log().replace("cm 0.3335\n", "")
    with pytest.raises(runs.RunError):
        runs.summer(text, frequency, magnitude, time, pad, out)


# ------------------------------------------------------------------------------
# Slicer
# ------------------------------------------------------------------------------

def slicer_log(threshold=lambda code: 0.036 + 0.002 * code, edge=None, bracket_q=(0.0, 1.8)):
    lines = ["supply 1.8", "common 0.3335"]
    for code in (0, 127):
        low, high = (-0.1, 0.3) if code == 0 else (threshold(0) - 0.005, 0.3)
        lines += [f"bracket {code} at {low} q {bracket_q[0]}", f"bracket {code} at {high} q {bracket_q[1]}"]
    for code in runs.SLICER_CODES:
        low, high = (-0.1, 0.3) if code in (0, 127) else (threshold(0) - 0.005, threshold(127) + 0.005)
        lines.append(f"window {code} low {low} high {high}")
        value = high - (high - low) / 2048 if code == edge else threshold(code)
        lines.append(f"trim {code} threshold {value}")
    return "\n".join(lines) + "\n"


def test_slicer_thresholds_known_line():
    table, error = runs.slicer_thresholds(slicer_log())
    assert len(table) == 128
    assert table[0] == pytest.approx(36.0)
    assert table[64] == pytest.approx(164.0)
    assert table[127] == pytest.approx(290.0)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_slicer_fit_halves_are_scaled_to_their_own_ends():
    # bit steps 2 mV a code, but code 127 measured 12.6 mV low: the upper
    # half's steps shrink 10%, the lower half and code 64 stay
    table, error = runs.slicer_thresholds(slicer_log(lambda code: 0.036 + 0.002 * code - (0.0126 if code == 127 else 0)))
    assert table[127] == pytest.approx(290.0 - 12.6)
    assert table[64] == pytest.approx(164.0)
    assert table[65] == pytest.approx(165.8)
    assert table[63] == pytest.approx(162.0)
    assert table[1] == pytest.approx(38.0)
    # the fit of all seven bits to code 127 alone would shrink every step by 5%
    assert error == pytest.approx(36.0 + 126.0 * (254.0 - 12.6) / 254.0 - 162.0)


def test_slicer_fit_takes_the_major_carry_as_measured():
    # code 64 measured 1.5 mV above the bits' sum: the 63 to 64 step is 3.5 mV
    table, _ = runs.slicer_thresholds(slicer_log(lambda code: 0.036 + 0.002 * code + (0.0015 if code >= 64 else 0)))
    assert table[64] - table[63] == pytest.approx(3.5)
    assert table[63] - table[62] == pytest.approx(2.0)
    assert table[32] - table[31] == pytest.approx(2.0)
    assert table[127] == pytest.approx(291.5)


def test_slicer_falling_across_the_carry_fails():
    with pytest.raises(runs.RunError):
        runs.slicer_thresholds(slicer_log(lambda code: 0.036 + 0.002 * code - (0.003 if code == 64 else 0)))


def test_slicer_missing_code_fails():
    for code in (8, 64, 63):
        text = "\n".join(line for line in slicer_log().splitlines() if not line.startswith(f"trim {code} "))
        with pytest.raises(runs.RunError):
            runs.slicer_thresholds(text)


def test_slicer_six_bit_log_fails():
    # a curve of the six-bit slicer: codes 0, 63, the bits to 32 and 31
    lines = ["supply 1.8", "common 0.3335"]
    for code in (0, 63):
        lines += [f"bracket {code} at -0.1 q 0.0", f"bracket {code} at 0.25 q 1.8"]
    for code in (0, 1, 2, 4, 8, 16, 32, 63, 31):
        lines += [f"window {code} low -0.1 high 0.25", f"trim {code} threshold {0.036 + 0.002 * code}"]
    with pytest.raises(runs.RunError):
        runs.slicer_thresholds("\n".join(lines) + "\n")


def test_slicer_search_at_window_edge_fails():
    with pytest.raises(runs.RunError):
        runs.slicer_thresholds(slicer_log(edge=16))


def test_slicer_threshold_outside_bracket_fails():
    with pytest.raises(runs.RunError):
        runs.slicer_thresholds(slicer_log(bracket_q=(1.8, 1.8)))


def test_trim_steps_find_a_short_top_bit():
    # bits of 2 to 64 mV and a top bit of 126.4 mV: 0.4 mV from 63 to 64
    weights = [2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 126.4]
    table, _ = runs.slicer_thresholds(slicer_log(
        lambda code: 0.036 + 1e-3 * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)))
    ratios, low, high = runs.trim_steps(table)
    mean = 252.4 / 127
    assert low == 63
    assert ratios[63] == pytest.approx(0.4 / mean)
    assert ratios[62] == pytest.approx(2.0 / mean)
    assert ratios[31] == pytest.approx(2.0 / mean)
    assert ratios[high] == pytest.approx(2.0 / mean)


def test_trim_steps_of_a_straight_line():
    ratios, _, _ = runs.trim_steps([36.0 + 2.0 * code for code in range(128)])
    assert len(ratios) == 127
    assert min(ratios) == pytest.approx(1.0)
    assert max(ratios) == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(15, 63), (63, 15)])
def test_trim_steps_smallest_and_largest_in_both_orders(first, second):
    steps = [2.0] * 127
    steps[first] = 0.5
    steps[second] = 1.0
    steps[first + 1] = 3.5
    steps[second + 1] = 3.0
    table = [36.0 + sum(steps[:code]) for code in range(128)]
    ratios, low, high = runs.trim_steps(table)
    assert (low, high) == (first, first + 1)
    assert ratios[low] == pytest.approx(0.5 / 2.0)
    assert ratios[high] == pytest.approx(3.5 / 2.0)


@pytest.mark.parametrize("table", [
    [36.0 + 2.0 * code for code in range(127)],
    [36.0 + 2.0 * code for code in range(64)],
    [36.0 + 2.0 * code for code in range(127)] + [float("nan")],
    [290.0 - 2.0 * code for code in range(128)],
    [],
])
def test_trim_steps_short_garbled_or_falling_fails(table):
    with pytest.raises(runs.RunError):
        runs.trim_steps(table)


def front_log(across_shift=0.0, common_shift=0.0):
    """A drawn front end log with the inputs read back at each threshold."""
    lines = []
    for line in slicer_log().splitlines():
        lines.append(line)
        if line.startswith("trim "):
            _, code, _, value = line.split()
            lines.append(f"inputs {code} across {float(value) + across_shift} common {0.3335 + common_shift}")
    return "\n".join(lines) + "\n"


def test_front_inputs_must_carry_the_threshold():
    table, _ = runs.slicer_thresholds(front_log(), front=True)
    assert table[64] == pytest.approx(164.0)
    with pytest.raises(runs.RunError):
        runs.slicer_thresholds(front_log(across_shift=0.0005), front=True)
    with pytest.raises(runs.RunError):
        runs.slicer_thresholds(front_log(common_shift=0.005), front=True)
    with pytest.raises(runs.RunError):
        runs.slicer_thresholds(slicer_log(), front=True)


def trained_log(code, threshold, bracket_q=(0.0, 1.8), low=-0.1, high=0.25):
    return "\n".join([
        "supply 1.8", "common 0.3335",
        f"bracket {code} at {low} q {bracket_q[0]}", f"bracket {code} at {high} q {bracket_q[1]}",
        f"window {code} low {low} high {high}", f"trim {code} threshold {threshold}"]) + "\n"


def test_trained_threshold_known_answer():
    assert runs.trained_threshold(trained_log(27, 0.0958), 27) == pytest.approx(95.8)


def test_trained_threshold_of_another_code_fails():
    with pytest.raises(runs.RunError):
        runs.trained_threshold(trained_log(26, 0.0958), 27)


def test_trained_threshold_outside_bracket_fails():
    with pytest.raises(runs.RunError):
        runs.trained_threshold(trained_log(27, 0.0958, bracket_q=(0.0, 0.0)), 27)


def test_trained_threshold_missing_or_garbled_fails():
    text = trained_log(27, 0.0958)
    for broken in ("", text.replace("trim 27 threshold 0.0958", ""),
                   text.replace("threshold 0.0958", "threshold x"),
                   text.replace("bracket 27 at -0.1 q 0.0\n", "")):
        with pytest.raises(runs.RunError):
            runs.trained_threshold(broken, 27)


def test_threshold_errors_use_each_side_target():
    thresholds = {name: 100.0 for name in runs.SLICERS}
    thresholds["l2"] = 84.0
    errors, worst = runs.threshold_errors(thresholds, {"h": 96.0, "l": 90.0})
    assert errors["h0"] == pytest.approx(4.0)
    assert errors["l0"] == pytest.approx(10.0)
    assert errors["l2"] == pytest.approx(6.0)
    assert worst == pytest.approx(10.0)


def test_threshold_errors_worst_in_both_orders():
    targets = {"h": 96.0, "l": 96.0}
    low = {name: 96.0 for name in runs.SLICERS}
    high = dict(low)
    low["h1"], low["l3"] = 96.0 - 14.0, 96.0 + 3.0
    high["h1"], high["l3"] = 96.0 + 3.0, 96.0 - 14.0
    assert runs.threshold_errors(low, targets)[1] == pytest.approx(14.0)
    assert runs.threshold_errors(high, targets)[1] == pytest.approx(14.0)


def test_threshold_errors_missing_slicer_fails():
    thresholds = {name: 96.0 for name in runs.SLICERS if name != "l1"}
    with pytest.raises(runs.RunError):
        runs.threshold_errors(thresholds, {"h": 96.0, "l": 96.0})


def test_trained_codes_and_targets_read(tmp_path):
    codes = tmp_path / "codes.txt"
    codes.write_text("# trained\nzp 37\n" + "".join(f"t{name} {index + 60}\n" for index, name in
                                                  enumerate(runs.SLICERS)))
    assert runs.read_codes(codes)["l3"] == 67
    assert runs.read_codes(codes)["h0"] == 60
    codes.write_text("".join(f"t{name} {127 if name == 'h2' else 0}\n" for name in runs.SLICERS))
    assert runs.read_codes(codes)["h2"] == 127
    assert runs.read_codes(codes)["l2"] == 0
    tables = tmp_path / "tables.txt"
    tables.write_text("target_h_mv 95.5\ntarget_l_mv 94.25\n")
    assert runs.read_targets(tables) == {"h": 95.5, "l": 94.25}


def test_trained_codes_missing_or_garbled_fail(tmp_path):
    codes = tmp_path / "codes.txt"
    good = "".join(f"t{name} 30\n" for name in runs.SLICERS)
    for broken in (good.replace("tl2 30\n", ""), good.replace("tl2 30", "tl2 x"),
                   good.replace("tl2 30", "tl2 128"), good.replace("tl2 30", "tl2 30 31")):
        codes.write_text(broken)
        with pytest.raises(runs.RunError):
            runs.read_codes(codes)
    with pytest.raises(runs.RunError):
        runs.read_codes(tmp_path / "missing.txt")
    tables = tmp_path / "tables.txt"
    for broken in ("target_h_mv 95.5\n", "target_h_mv 95.5\ntarget_l_mv abc\n"):
        tables.write_text(broken)
        with pytest.raises(runs.RunError):
            runs.read_targets(tables)


def clock_q_waves(rise_delay, fall_delay, vdd=1.8, step=1e-12):
    time = np.arange(0, 6.2e-9, step)
    edges = [0.3e-9, 2.8e-9, 5.3e-9]
    clock = np.zeros_like(time)
    for edge in edges:
        clock += np.clip((time - edge) / 50e-12, 0, 1) - np.clip((time - edge - 1.25e-9) / 50e-12, 0, 1)
    q = vdd * (np.clip((time - edges[1] - rise_delay) / 40e-12 + 0.5, 0, 1)
               - np.clip((time - edges[2] - fall_delay) / 40e-12 + 0.5, 0, 1))
    return time, vdd * clock, q


def test_clock_to_q_worse_edge_in_both_orders():
    for rise, fall in ((360e-12, 400e-12), (400e-12, 360e-12)):
        time, clock, q = clock_q_waves(rise, fall)
        # the clock crosses its middle 25 ps after its edge starts
        assert runs.clock_to_q(time, clock, q, 1.8) == pytest.approx(400e-12 - 25e-12, abs=2e-12)


def test_clock_to_q_without_decision_fails():
    time, clock, q = clock_q_waves(360e-12, 400e-12)
    with pytest.raises(runs.RunError):
        runs.clock_to_q(time, clock, np.zeros_like(q), 1.8)


def aperture_log(rise=190.0, fall=170.0, ends=((1, 0), (1, 0))):
    lines = ["supply 1.71"]
    for sense, instant, (first, last) in ((1, fall, ends[0]), (-1, rise, ends[1])):
        lines += [f"end {sense} 0 follows {first}", f"end {sense} 1 follows {last}",
                  f"aperture {sense} {instant}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("rise, fall", [(190.0, 170.0), (170.0, 190.0)])
def test_slicer_aperture_is_the_mean_of_both_senses(rise, fall):
    assert runs.slicer_aperture(aperture_log(rise, fall)) == pytest.approx(180e-12)


def test_slicer_aperture_without_a_decision_apart_fails():
    with pytest.raises(runs.RunError):
        runs.slicer_aperture(aperture_log(ends=((1, 0), (1, 1))))


def test_slicer_aperture_missing_or_garbled_fails():
    text = aperture_log()
    with pytest.raises(runs.RunError):
        runs.slicer_aperture(text.replace("aperture -1 190.0", ""))
    with pytest.raises(runs.RunError):
        runs.slicer_aperture(text.replace("aperture -1 190.0", "aperture -1 "))
    with pytest.raises(runs.RunError):
        runs.slicer_aperture(text.replace("end 1 0 follows 1", "end 1 0 follows"))
    with pytest.raises(runs.RunError):
        runs.slicer_aperture(text.replace("aperture 1 170.0", "aperture 1 700.0"))
    with pytest.raises(runs.RunError):
        runs.slicer_aperture("")


# ------------------------------------------------------------------------------
# Clock path
# ------------------------------------------------------------------------------

def square(time, first, high, period=1.25e-9, vdd=1.8, edge=40e-12, count=None):
    wave = np.zeros_like(time)
    start = first
    while start < time[-1] and (count is None or count > 0):
        wave += np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - start - high) / edge + 0.5, 0, 1)
        start += period
        count = None if count is None else count - 1
    return vdd * wave


def clock_chain(front=320e-12, line=1.78e-9, divider=190e-12, spacing=620e-12, stop=11.5e-9, step=1e-12):
    time = np.arange(0, stop, step)
    pad = square(time, 0.56e-9, 625e-12, vdd=0.71)
    clock = square(time, 0.56e-9 + 1.25e-9 + front, 625e-12)
    output = square(time, 0.56e-9 + 1.25e-9 + front + line, 625e-12)
    phase0 = square(time, 0.56e-9 + 1.25e-9 + front + line + divider, 1.25e-9, period=2.5e-9)
    phase1 = square(time, 0.56e-9 + 1.25e-9 + front + line + divider + spacing, 1.25e-9, period=2.5e-9)
    return time, pad, clock, output, phase0, phase1


def test_clock_path_known_hops():
    time, *waves = clock_chain()
    path, line, shift = runs.clock_path(time, *waves, 1.8)
    assert path == pytest.approx(320e-12 + 1.78e-9 + 190e-12, abs=2e-12)
    assert line == pytest.approx(1.78e-9, abs=2e-12)
    assert shift == pytest.approx(-5e-12, abs=2e-12)


def test_clock_path_with_a_swallowed_first_pulse():
    time, pad, clock, output, phase0, phase1 = clock_chain()
    first = 0.56e-9 + 1.25e-9 + 320e-12 + 1.78e-9
    output = square(time, first + 1.25e-9, 625e-12)
    path, line, _ = runs.clock_path(time, pad, clock, output, phase0, phase1, 1.8)
    periods = runs.lost_periods(line, 1.78e-9)
    assert periods == 1
    assert path - periods * 1.25e-9 == pytest.approx(320e-12 + 1.78e-9 + 190e-12, abs=2e-12)


def test_lost_periods_both_signs_and_limits():
    assert runs.lost_periods(1.78e-9, 1.78e-9) == 0
    assert runs.lost_periods(1.78e-9 + 1.25e-9 + 20e-12, 1.78e-9) == 1
    assert runs.lost_periods(1.78e-9 - 1.25e-9 - 20e-12, 1.78e-9) == -1
    with pytest.raises(runs.RunError):
        runs.lost_periods(1.78e-9 + 625e-12, 1.78e-9)
    with pytest.raises(runs.RunError):
        runs.lost_periods(1.78e-9 + 2 * 1.25e-9, 1.78e-9)
    with pytest.raises(runs.RunError):
        runs.lost_periods(1.78e-9 - 2 * 1.25e-9, 1.78e-9)


@pytest.fixture
def rate_2g0():
    runs.set_rate(500e-12)
    yield
    runs.set_rate(625e-12)


def fast_chain(front=320e-12, line=1.78e-9, divider=190e-12, spacing=480e-12, stop=10e-9, step=1e-12):
    """clock_chain at 2.0 GBd: a 1 ns clock and 2 ns phases."""
    time = np.arange(0, stop, step)
    pad = square(time, 0.56e-9, 500e-12, period=1e-9, vdd=0.71)
    clock = square(time, 1.56e-9 + front, 500e-12, period=1e-9)
    output = square(time, 1.56e-9 + front + line, 500e-12, period=1e-9)
    phase0 = square(time, 1.56e-9 + front + line + divider, 1e-9, period=2e-9)
    phase1 = square(time, 1.56e-9 + front + line + divider + spacing, 1e-9, period=2e-9)
    return time, pad, clock, output, phase0, phase1


def test_clock_path_at_the_set_rate(rate_2g0):
    time, *waves = fast_chain()
    path, line, shift = runs.clock_path(time, *waves, 1.8)
    assert path == pytest.approx(320e-12 + 1.78e-9 + 190e-12, abs=2e-12)
    assert line == pytest.approx(1.78e-9, abs=2e-12)
    assert shift == pytest.approx(-20e-12, abs=2e-12)


def test_clock_path_at_another_rate_fails():
    time, *waves = fast_chain()
    with pytest.raises(runs.RunError):
        runs.clock_path(time, *waves, 1.8)
    runs.set_rate(500e-12)
    try:
        time, *waves = clock_chain()
        with pytest.raises(runs.RunError):
            runs.clock_path(time, *waves, 1.8)
    finally:
        runs.set_rate(625e-12)
    with pytest.raises(runs.RunError):
        runs.set_rate(500.0)


def test_line_delay_beyond_two_periods():
    time, *waves = clock_chain(line=2.9e-9, stop=11e-9)
    assert runs.line_delay(time, waves[1], waves[2], 1.8) == pytest.approx(2.9e-9, abs=2e-12)


def test_line_with_a_runt_fails():
    time, pad, clock, output, phase0, phase1 = clock_chain()
    runt = 1.8 * (np.clip((time - 4.3e-9) / 10e-12, 0, 1) - np.clip((time - 4.35e-9) / 10e-12, 0, 1))
    with pytest.raises(runs.RunError):
        runs.line_delay(time, np.maximum(clock, runt), output, 1.8)


def test_line_delay_after_a_start_up_runt():
    # ck starts high and dips for 85 ps before its first full pulse, which the
    # line swallows: the line's first edge belongs to ck's second rise
    time, pad, clock, output, phase0, phase1 = clock_chain()
    start = 1.8 * ((time < 0.72e-9) | ((time > 0.805e-9) & (time < 1.5e-9)))
    assert runs.line_delay(time, np.maximum(clock, start), output, 1.8) == pytest.approx(1.78e-9, abs=2e-12)
    assert runs.line_delay(time, clock, output, 1.8) == pytest.approx(1.78e-9, abs=2e-12)


def test_termination_text_bits():
    text = runs.termination_text(42, 46.5)
    assert ".param rzn0=0 rzn1=1 rzn2=0 rzn3=1 rzn4=0 rzn5=1" in text
    with pytest.raises(runs.RunError):
        runs.termination_text(64, 50.0)


def test_termination_code_read_back():
    assert runs.termination_code("supply 1.71\ntermination code 42\n") == 42
    for text in ("supply 1.71\n", "termination code 42\ntermination code 42\n",
                 "termination code 41.5\n", "termination code 64\n", "termination code x\n"):
        with pytest.raises(runs.RunError):
            runs.termination_code(text)


def test_line_too_short_fails():
    time, *waves = clock_chain(line=2.9e-9, stop=6e-9)
    with pytest.raises(runs.RunError):
        runs.line_delay(time, waves[1], waves[2], 1.8)


def test_high_time_and_bit_fit():
    time = np.arange(0, 6e-9, 1e-12)
    assert runs.high_time(time, square(time, 0.7e-9, 600e-12), 1.8) == pytest.approx(600e-12, abs=2e-12)
    values = {0: 580.0, 1: 585.0, 2: 590.0, 4: 600.0, 8: 620.0}
    assert runs.by_bits(values, 15, 4) == 580.0 + 5 + 10 + 20 + 40
    assert runs.by_bits(values, 0, 4) == 580.0


def test_high_time_passes_a_start_glitch_and_fails_a_later_runt():
    time = np.arange(0, 6e-9, 1e-12)
    clock = square(time, 0.7e-9, 600e-12)
    glitch = np.where((time > 0.4e-9) & (time < 0.55e-9), 1.8, clock)
    assert runs.high_time(time, glitch, 1.8) == pytest.approx(600e-12, abs=2e-12)
    runt = np.where((time > 4.0e-9) & (time < 4.1e-9), 1.8, clock)
    with pytest.raises(runs.RunError):
        runs.high_time(time, runt, 1.8)


def marked_waves(line, swallow, stop=14e-9, step=1e-12):
    """ck with its third and fourth pulses merged into one wide pulse, and cko
    that lost its first pulses and starts high."""
    time = np.arange(0, stop, step)
    starts = [2.135e-9 + k * 1.25e-9 for k in range(10) if k != 3]
    highs = [1.875e-9 if k == 2 else 625e-12 for k in range(10) if k != 3]
    clock = sum(square(time, start, high, count=1) for start, high in zip(starts, highs))
    output = sum(square(time, start + line, high, count=1) for start, high in list(zip(starts, highs))[swallow:])
    output = np.maximum(output, 1.8 * (time < starts[swallow] + line))
    return time, clock, output


def test_clock_path_skips_the_divider_start():
    time, pad, clock, output, phase0, phase1 = clock_chain()
    early = square(time, 4.2e-9, 300e-12, count=1)
    path, _, shift = runs.clock_path(time, pad, clock, output, np.maximum(phase0, early), phase1, 1.8)
    assert path == pytest.approx(320e-12 + 1.78e-9 + 190e-12, abs=2e-12)
    assert shift == pytest.approx(-5e-12, abs=2e-12)


def test_marked_pairs_survive_swallowed_pulses():
    for swallow in (0, 1, 2):
        time, clock, output = marked_waves(3.48e-9, swallow)
        inputs, outputs = runs.marked_pairs(time, clock, output, 1.8)
        assert inputs.size >= 2
        assert outputs - inputs == pytest.approx(np.full(inputs.size, 3.48e-9), abs=2e-12)


def test_marked_pairs_without_a_wide_pulse_fail():
    time, clock, output = marked_waves(3.48e-9, 0)
    with pytest.raises(runs.RunError):
        runs.marked_pairs(time, square(time, 2.135e-9, 625e-12), output, 1.8)


def sweep_waves(codes, delay, hold=10e-9, first=11.4e-9, lose=None, step=1e-12):
    """A marked clock, the code held for 'hold' from 'first' on, and a line
    whose delay is delay(code) at each pulse's launch."""
    stop = first + (len(codes) - 1) * hold
    time = np.arange(0, stop, step)
    change = [0.0] + [first + k * hold for k in range(len(codes) - 1)]

    def code_at(moment):
        return codes[max(k for k, start in enumerate(change) if start <= moment)]

    starts = [0.5e-9 + k * 1.25e-9 for k in range(int(stop / 1.25e-9)) if k != 3]
    highs = [1.875e-9 if k == 2 else 625e-12 for k in range(len(starts))]
    clock = sum(square(time, start, high, count=1) for start, high in zip(starts, highs))
    output = np.zeros_like(time)
    for k, (start, high) in enumerate(zip(starts, highs)):
        if k != lose:
            output += square(time, start + delay(code_at(start)), high, count=1)
    bits = []
    for bit in range(7):
        wave = np.zeros_like(time)
        for start, code in zip(change, codes):
            wave = np.where(time >= start, 1.8 * (code >> bit & 1), wave)
        bits.append(wave)
    return time, clock, output, bits


def ramp_delay(code):
    """12 ps a code with an 18 ps step at the major carry."""
    return 1.0e-9 + code * 12e-12 + (6e-12 if code >= 64 else 0.0)


def test_sweep_delays_known_line():
    time, clock, output, bits = sweep_waves(runs.LINE_SWEEP, ramp_delay)
    delays = runs.sweep_delays(time, clock, output, bits, 1.8)
    assert sorted(delays) == list(runs.LINE_SWEEP)
    for code, value in delays.items():
        assert value == pytest.approx(ramp_delay(code), abs=2e-12)
    table, slope = runs.line_table(delays)
    assert table[100] == pytest.approx(100 * 12e-12 + 6e-12, abs=2e-12)
    assert slope == pytest.approx(18e-12, abs=1e-12)


def test_sweep_with_a_lost_pulse_fails():
    time, clock, output, bits = sweep_waves(runs.LINE_SWEEP, ramp_delay, lose=40)
    with pytest.raises(runs.RunError):
        runs.line_table(runs.sweep_delays(time, clock, output, bits, 1.8))


def test_sweep_with_a_stuck_bit_fails():
    time, clock, output, bits = sweep_waves(runs.LINE_SWEEP, ramp_delay)
    bits[6] = np.zeros_like(time)
    with pytest.raises(runs.RunError):
        runs.line_table(runs.sweep_delays(time, clock, output, bits, 1.8))


def line_points(slopes, codes=(0, 32, 64, 96, 127)):
    delays, value = {0: 1.0e-9}, 1.0e-9
    for slope, low, high in zip(slopes, codes, codes[1:]):
        value += slope * (high - low)
        delays[high] = value
    return delays


def test_line_table_known_line_and_steepest_segment_in_both_orders():
    table, slope = runs.line_table(line_points([10e-12, 10e-12, 14e-12, 14e-12]))
    assert len(table) == 128 and table[0] == 0.0
    assert table[16] == pytest.approx(160e-12)
    assert table[127] == pytest.approx(640e-12 + 63 * 14e-12)
    assert slope == pytest.approx(14e-12)
    _, slope = runs.line_table(line_points([14e-12, 14e-12, 10e-12, 10e-12]))
    assert slope == pytest.approx(14e-12)


def test_line_table_falling_or_short_fails():
    with pytest.raises(runs.RunError):
        runs.line_table({0: 1.0e-9, 64: 0.99e-9, 127: 2.5e-9})
    with pytest.raises(runs.RunError):
        runs.line_table({0: 1.0e-9, 16: 1.2e-9, 32: 1.4e-9 + 1.25e-9, 127: 2.6e-9 + 1.25e-9})
    with pytest.raises(runs.RunError):
        runs.line_table({0: 1.0e-9, 127: 2.5e-9})
    with pytest.raises(runs.RunError):
        runs.line_table({})


def test_cpu_seconds(tmp_path):
    (tmp_path / "cpu.txt").write_text("12.500\n")
    assert runs.cpu_seconds(tmp_path) == 12.5
    (tmp_path / "cpu.txt").write_text("0m12.5s\n")
    with pytest.raises(runs.RunError):
        runs.cpu_seconds(tmp_path)
    with pytest.raises(runs.RunError):
        runs.cpu_seconds(tmp_path / "missing")


# ------------------------------------------------------------------------------
# Transmit edge
# ------------------------------------------------------------------------------

UI = 625e-12
RISES = [150e-12, 156e-12, 151e-12, 153e-12, 150e-12]
FALLS = [148e-12, 149e-12, 141e-12, 150e-12, 147e-12]


def edge_waves(rises=RISES, falls=FALLS, level=0.73, vdd=1.8, step=1e-12, stop=28e-9):
    """Phases, and a pad with lone 1s in windows 0 to 3 then a run of twelve 1s.

    Returns time, the pad, the driver current for a source of vdd behind 50
    ohm, and the four phases.
    """
    time = np.arange(0, stop, step)
    phases = [square(time, 0.5e-9 + k * UI, 1.25e-9, period=2.5e-9) for k in range(4)]
    shape = np.zeros_like(time)
    for (first, last), rise, fall in zip([(8, 8), (13, 13), (18, 18), (23, 23), (28, 39)], rises, falls):
        start = 0.5e-9 + first * UI + rise
        stop_ = 0.5e-9 + (last + 1) * UI + fall
        shape += np.clip((time - start) / 30e-12 + 0.5, 0, 1) - np.clip((time - stop_) / 30e-12 + 0.5, 0, 1)
    pad = level * shape
    current = (vdd - level) * shape / 50.0
    return time, pad, current, phases


def test_edge_delays_from_their_opening_phase():
    time, pad, _, phases = edge_waves()
    level, rises, falls = runs.edge_times(time, pad, phases, 1.8)
    assert level == pytest.approx(0.73, abs=1e-3)
    assert [delay for _, delay in rises] == pytest.approx(RISES, abs=0.5e-12)
    assert [delay for _, delay in falls] == pytest.approx(FALLS, abs=0.5e-12)


def test_edge_count_and_reach_are_checked():
    time, pad, _, phases = edge_waves()
    with pytest.raises(runs.RunError):
        runs.edge_times(time, np.where(time < 17e-9, pad, 0.0), phases, 1.8)
    late = [150e-12, 700e-12, 151e-12, 153e-12, 150e-12]
    time, pad, _, phases = edge_waves(rises=late)
    with pytest.raises(runs.RunError):
        runs.edge_times(time, pad, phases, 1.8)


def test_thevenin_pulse_is_the_source_behind_the_driver():
    time, pad, current, phases = edge_waves()
    _, rises, falls = runs.edge_times(time, pad, phases, 1.8)
    pulse = runs.thevenin_pulse(time, pad, current, rises, falls, 50.0, 1.8)
    grid = np.arange(pulse.size) * runs.EDGE_STEP
    assert pulse.max() == pytest.approx(1.0, abs=1e-3)
    half = grid[np.nonzero(pulse >= 0.5)[0][0]]
    assert half == pytest.approx(runs.EDGE_BEFORE + np.mean(RISES[:4]), abs=2e-12)
    # a resistance off by a factor of 2 leaves the pulse at the wrong height, which fails
    for resistance in (25.0, 100.0):
        with pytest.raises(runs.RunError):
            runs.thevenin_pulse(time, pad, current, rises, falls, resistance, 1.8)


def test_edge_file_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "edge0.dat"
    path.write_text("time v(t0)\n0 0\n")
    with pytest.raises(runs.RunError):
        runs.read_named(path)
    with pytest.raises(runs.RunError):
        runs.read_named(tmp_path / "missing.dat")


# ------------------------------------------------------------------------------
# Summer step pole
# ------------------------------------------------------------------------------

def pole_waves(rise_hz, fall_hz, step=0.1e-12):
    """An ideal 1 ns pulse and a response that rises and falls through its own poles."""
    time = np.arange(0, 2.5e-9, step)
    source = np.where((time >= 0.5e-9) & (time < 1.5e-9), 0.7, 0.0)
    rise = 1 - np.exp(-(time - 0.5e-9) * 2 * math.pi * rise_hz)
    top = 1 - math.exp(-1e-9 * 2 * math.pi * rise_hz)
    fall = top * np.exp(-(time - 1.5e-9) * 2 * math.pi * fall_hz)
    response = 0.2 * np.where(time < 0.5e-9, 0.0, np.where(time < 1.5e-9, rise, fall))
    return time, source, response


def test_step_pole_known_and_slower_edge_in_both_orders():
    time, source, response = pole_waves(5e9, 5e9)
    assert runs.step_pole_hz(time, source, response) == pytest.approx(5e9, rel=0.03)
    for rise_hz, fall_hz in ((5e9, 10e9), (10e9, 5e9)):
        time, source, response = pole_waves(rise_hz, fall_hz)
        assert runs.step_pole_hz(time, source, response) == pytest.approx(5e9, rel=0.03)


def test_step_pole_of_a_response_as_quick_as_its_source():
    time, source, _ = pole_waves(5e9, 5e9)
    assert runs.step_pole_hz(time, source, source) == 1e12


def test_step_pole_of_a_flat_response_fails():
    time, source, _ = pole_waves(5e9, 5e9)
    with pytest.raises(runs.RunError):
        runs.step_pole_hz(time, source, np.zeros_like(time))


def front_waves(capacitance, vdd=1.8, term=53.0, step=0.1e-12):
    """summer.spice's pad for a linear termination and a given total pad capacitance."""
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
    from menip.budget import pole

    time = np.arange(0, 2.5e-9, step)
    resistance = runs.STEP_SOURCE_OHM * term / (runs.STEP_SOURCE_OHM + term)
    level = vdd * term / (runs.STEP_SOURCE_OHM + term)
    source = np.clip((time - runs.STEP_START) / runs.STEP_RAMP, 0, 1)
    return time, level * pole(source, step, 1 / (2 * math.pi * resistance * capacitance))


def test_front_capacitance_known_and_factor_two():
    time, pad = front_waves(450e-15)
    assert runs.front_input_f(time, pad, 1.8) == pytest.approx(300e-15, rel=0.03)
    time, pad = front_waves(900e-15)
    assert runs.front_input_f(time, pad, 1.8) == pytest.approx(750e-15, rel=0.03)
    time, pad = front_waves(100e-15)
    assert runs.front_input_f(time, pad, 1.8) == 0.0


def test_front_capacitance_of_an_unterminated_pad_fails():
    time, pad = front_waves(450e-15)
    with pytest.raises(runs.RunError):
        runs.front_input_f(time, pad * 0 + 1.9, 1.8)


def test_switching_current_is_what_the_pull_up_does_not_pass():
    time, pad, current, phases = edge_waves(rises=[150e-12] * 5)
    _, rises, falls = runs.edge_times(time, pad, phases, 1.8)
    spike = np.zeros_like(time)
    for rise, _ in rises:
        spike += 5e-3 * np.exp(-0.5 * ((time - rise) / 10e-12) ** 2)
    supply = -(np.maximum(current, 0.0) + spike)
    record = runs.switching_current(time, supply, current, rises, falls)
    grid = np.arange(record.size) * runs.EDGE_STEP - runs.EDGE_BEFORE
    assert record.max() == pytest.approx(5e-3, rel=0.02)
    assert grid[np.argmax(record)] == pytest.approx(150e-12, abs=2e-12)
    # the supply's sign as ngspice gives it; the other sign fails the test
    flipped = runs.switching_current(time, -supply, current, rises, falls)
    assert flipped.max() < 1e-3


def test_edge_delays_near_a_whole_ui_do_not_wrap():
    rises = [615e-12, 630e-12, 620e-12, 628e-12, 615e-12]
    falls = [600e-12, 604e-12, 598e-12, 602e-12, 600e-12]
    time, pad, _, phases = edge_waves(rises=rises, falls=falls)
    _, found_rises, found_falls = runs.edge_times(time, pad, phases, 1.8)
    assert [delay for _, delay in found_rises] == pytest.approx(rises, abs=0.5e-12)
    assert [delay for _, delay in found_falls] == pytest.approx(falls, abs=0.5e-12)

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

# ==============================================================================
# test_channel.py        Channel measurements on circuits with known answers
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))

import channel_check as check        # noqa: E402
import generate_channel as generator  # noqa: E402

CASE = ROOT / "tests" / "cases" / "channel_rc.spice"
CASE_R = 20.0 + np.arange(9)


# ------------------------------------------------------------------------------
# Reference solutions
# ------------------------------------------------------------------------------

def case_s_matrix(frequency):
    """Nodal solution of the resistor case with its bench terminations."""
    omega = 2 * np.pi * frequency
    size = 18
    admittance = np.zeros((size, size), complex)
    for wire in range(9):
        tx, rx = wire, 9 + wire
        g = 1 / CASE_R[wire]
        admittance[[tx, rx], [tx, rx]] += g
        admittance[tx, rx] -= g
        admittance[rx, tx] -= g
        for node in (tx, rx):
            admittance[node, node] += 1 / check.TERMINATION + 1j * omega * check.PAD
    for a, b, c in ((0, 4, 10e-15), (1, 4, 10e-15), (2, 6, 40e-15)):
        y = 1j * omega * c
        admittance[[9 + a, 9 + b], [9 + a, 9 + b]] += y
        admittance[9 + a, 9 + b] -= y
        admittance[9 + b, 9 + a] -= y
    s_matrix = np.zeros((9, 9), complex)
    for driven in range(9):
        current = np.zeros(size, complex)
        current[driven] = 1 / check.TERMINATION
        s_matrix[:, driven] = 2 * np.linalg.solve(admittance, current)[9:]
    return s_matrix


def ramp_through_pole(time, tau):
    """Response of 1/(1 + s tau) to a unit-slope ramp starting at zero."""
    time = np.maximum(time, 0.0)
    return time - tau * (1 - np.exp(-time / tau))


def trapezoid_through_pole(time, tau, flat, edge, delay):
    starts = [delay, delay + edge, delay + edge + flat, delay + 2 * edge + flat]
    signs = [1, -1, -1, 1]
    return sum(s * ramp_through_pole(time - t0, tau) for s, t0 in zip(signs, starts)) / edge


# ------------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_real_and_complex(tmp_path):
    real = write(tmp_path / "op.txt", " a v(a) v(b)\n 1.0 1.0 0.5\n")
    _, values = check.read_wrdata(real, ["v(a)", "v(b)"], rows=1)
    assert values.tolist() == [[1.0, 0.5]]

    text = " frequency v(b) v(b)\n 1e6 0.5 -0.25\n 2e6 0.4 -0.3\n"
    freqs, values = check.read_wrdata(write(tmp_path / "ac.txt", text), ["v(b)"], True, 2)
    assert freqs.tolist() == [1e6, 2e6]
    assert values[0, 0] == 0.5 - 0.25j
    assert values[1, 0] == 0.4 - 0.3j


def test_read_wrdata_rejects_bad_input(tmp_path):
    with pytest.raises(FileNotFoundError):
        check.read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    garbled = write(tmp_path / "garbled.txt", " time v(a)\n 0.0 1.0\n 1e-12 nan?\n")
    with pytest.raises(ValueError):
        check.read_wrdata(garbled, ["v(a)"])
    short = write(tmp_path / "short.txt", " time v(a)\n 0.0 1.0\n 1e-12\n")
    with pytest.raises(ValueError):
        check.read_wrdata(short, ["v(a)"])
    renamed = write(tmp_path / "renamed.txt", " time v(b)\n 0.0 1.0\n")
    with pytest.raises(ValueError):
        check.read_wrdata(renamed, ["v(a)"])
    truncated = write(tmp_path / "truncated.txt", " time v(a)\n 0.0 1.0\n")
    with pytest.raises(ValueError):
        check.read_wrdata(truncated, ["v(a)"], rows=2)
    with pytest.raises(ValueError):
        check.read_wrdata(truncated, ["v(a)"], complex_values=True)


# ------------------------------------------------------------------------------
# Measurements on synthetic data
# ------------------------------------------------------------------------------

def test_dc_resistance_from_divider():
    resistance = np.array([10.0, 26.0, 40.0])
    v_rx = check.TERMINATION / (check.TERMINATION + resistance)
    assert check.dc_resistance(np.ones(3), v_rx) == pytest.approx(resistance, rel=1e-12)


def test_value_at_needs_exact_point():
    freqs = np.array([750e6, 800e6, 850e6])
    assert check.value_at(freqs, np.array([1, 2, 3]), 800e6) == 2
    with pytest.raises(ValueError):
        check.value_at(np.array([750e6, 850e6]), np.array([1, 3]), 800e6)


def crosstalk_matrix(first, second):
    """Pair (0,1) hit from wire 5 by `first`, pair (2,3) from wire 6 by `second`."""
    s_matrix = np.zeros((9, 9), complex)
    s_matrix[0, 5], s_matrix[1, 5] = first
    s_matrix[2, 6], s_matrix[3, 6] = second
    s_matrix[6, 7] = s_matrix[7, 7] = 0.5      # inside pair (6,7), not counted
    s_matrix[4, 8] = s_matrix[5, 8] = 0.2      # common mode on pair (4,5)
    return s_matrix


def test_pair_crosstalk_takes_difference_and_worst_in_both_orders():
    worst, where = check.pair_crosstalk(crosstalk_matrix((0.02, -0.01), (0.025, 0.0)))
    assert worst == pytest.approx(0.03)
    assert where == ((0, 1), 5)

    worst, where = check.pair_crosstalk(crosstalk_matrix((0.025, 0.0), (0.02, -0.01)))
    assert worst == pytest.approx(0.03)
    assert where == ((2, 3), 6)


def test_pair_crosstalk_over_frequency():
    stack = np.stack([crosstalk_matrix((0.01, 0.0), (0.0, 0.0)),
                      crosstalk_matrix((0.0, 0.0), (0.0, -0.04))])
    worst, where = check.pair_crosstalk(stack)
    assert worst == pytest.approx([0.01, 0.04])
    assert where == ((2, 3), 6)


def test_wire_crosstalk_worst_in_both_orders():
    s_matrix = np.eye(9) * 0.8
    s_matrix[2, 5], s_matrix[6, 8] = 0.03, -0.02
    assert check.wire_crosstalk(s_matrix) == (pytest.approx(0.03), (2, 5))
    s_matrix[2, 5], s_matrix[6, 8] = -0.02, 0.03
    assert check.wire_crosstalk(s_matrix) == (pytest.approx(0.03), (6, 8))
    s_matrix[8, 0] = 0.5                       # the clock as victim is not counted
    assert check.wire_crosstalk(s_matrix)[1] == (6, 8)


def test_trapezoid_area_is_one_ui():
    spectrum = check.trapezoid_spectrum(np.array([0.0]), check.UI, check.EDGE, 0.0)
    assert spectrum[0] == pytest.approx(check.UI)


def test_pulse_through_flat_response_is_the_pulse():
    step, points = 50e6, 2000
    time, voltage = check.pulse_from_response(step, np.ones(points), 1.0)
    expected = trapezoid_through_pole(time, 1e-18, check.UI - check.EDGE, check.EDGE, check.PULSE_DELAY)
    # the sweep stops at 100 GHz, which rounds the ramp corners by under 2 %
    assert np.max(np.abs(voltage - expected)) < 0.02
    assert voltage.max() == pytest.approx(1.0, abs=5e-3)
    assert np.sum(voltage) * (time[1] - time[0]) == pytest.approx(check.UI, rel=1e-3)


def test_pulse_through_one_pole_matches_closed_form():
    step, points, tau = 50e6, 2000, 60e-12
    freqs = step * np.arange(1, points + 1)
    response = 1 / (1 + 2j * np.pi * freqs * tau)
    time, voltage = check.pulse_from_response(step, response, 1.0)
    expected = trapezoid_through_pole(time, tau, check.UI - check.EDGE, check.EDGE, check.PULSE_DELAY)
    assert np.max(np.abs(voltage - expected)) < 1e-3

    # a conjugated response runs backwards in time and must not pass
    _, reversed_voltage = check.pulse_from_response(step, np.conj(response), 1.0)
    assert np.max(np.abs(reversed_voltage - expected)) > 0.1


def test_largest_difference_of_shifted_ramp():
    time = np.linspace(0, 1e-9, 101)
    ramp = time / 1e-9
    assert check.largest_difference(time, ramp, time, ramp) == 0.0
    assert check.largest_difference(time, ramp + 0.002, time, ramp) == pytest.approx(0.002)
    with pytest.raises(ValueError):
        check.largest_difference(time, ramp, time + 2e-9, ramp)


# ------------------------------------------------------------------------------
# Whole measurement on the resistor case
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def case_run(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("channel_case")
    return check.measure(CASE, CASE, workdir)


def test_case_dc_resistance_per_wire(case_run):
    figures, _, _ = case_run
    for wire in range(9):
        name = "clock" if wire == 8 else f"wire{wire}"
        assert figures[f"r_dc_{name}_ohm"] == pytest.approx(CASE_R[wire], rel=1e-4)


def test_case_s21_at_800_mhz(case_run):
    figures, _, _ = case_run
    reference = case_s_matrix(check.PROBE)
    assert figures["s21_800m_clock_db"] == pytest.approx(check.to_db(reference[8, 8]), abs=0.005)
    data_worst = check.to_db(np.diag(reference)[:8]).min()
    assert figures["s21_800m_db"] == pytest.approx(data_worst, abs=0.005)


def test_case_pair_crosstalk(case_run):
    figures, notes, _ = case_run
    worst, where = check.pair_crosstalk(case_s_matrix(check.PROBE))
    assert figures["xtalk_pair_twisted_db"] == pytest.approx(check.to_db(worst), abs=0.05)
    assert notes["worst_twisted"] == where
    assert where in (((2, 3), 6), ((6, 7), 2))
    single, _ = check.wire_crosstalk(case_s_matrix(check.PROBE))
    assert figures["xtalk_wire_untwisted_db"] == pytest.approx(check.to_db(single), abs=0.05)


def test_case_common_mode_coupling_cancels(tmp_path):
    resistance, dc_transfer, freqs, s_matrix = check.run_ac(CASE.resolve(), "channel_rc", tmp_path)
    index = int(np.argmin(np.abs(freqs - check.PROBE)))
    single = abs(s_matrix[index, 0, 4])
    difference = abs(s_matrix[index, 0, 4] - s_matrix[index, 1, 4])
    assert single > 1e-3
    assert difference < 0.02 * single


def test_case_pulse_matches_fft(case_run):
    figures, _, _ = case_run
    assert figures["pulse_fft_error_mv_per_v"] < 1.0
    assert figures["pulse_peak_mv"] > 300


# ------------------------------------------------------------------------------
# Failures that must raise
# ------------------------------------------------------------------------------

def test_missing_netlist_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        check.measure(tmp_path / "absent.spice", CASE, tmp_path)


def test_netlist_with_wrong_ports_raises(tmp_path):
    broken = write(tmp_path / "broken.spice", ".subckt broken a b ref\nr1 a b 10\n.ends broken\n")
    with pytest.raises(RuntimeError):
        check.measure(broken, broken, tmp_path / "run")


def test_netlist_without_subckt_raises(tmp_path):
    empty = write(tmp_path / "empty.spice", "* nothing here\n")
    with pytest.raises(ValueError):
        check.measure(empty, empty, tmp_path / "run")


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def test_per_unit_length_values():
    values = generator.per_unit_length()
    assert values["resistance"] * generator.LENGTH == pytest.approx(26.25, rel=1e-3)
    total = values["ground_c"] + values["mutual_c"].sum(axis=1)
    assert total[8] == pytest.approx(total[:8].mean(), rel=0.01)
    assert np.all(np.linalg.eigvalsh(values["inductance"]) > 0)
    assert np.allclose(values["mutual_c"], values["mutual_c"].T)


def test_balance_of_untwisted_is_worse():
    values = generator.per_unit_length()
    mutual_l = values["inductance"][:8, :8] - np.diag(np.diag(values["inductance"][:8, :8]))
    straight = np.tile(np.arange(8), (8, 1))
    # zigzag orders in which every two wires are neighbours exactly twice
    zigzag = []
    for start in range(8):
        order = [start] + [(start + sign * k) % 8 for k in range(1, 4) for sign in (1, -1)]
        order.append((start + 4) % 8)
        zigzag.append(np.argsort(order))
    flat = generator.balance_figures(straight, values["mutual_c"][:8, :8], mutual_l)
    mixed = generator.balance_figures(np.array(zigzag), values["mutual_c"][:8, :8], mutual_l)
    assert flat["spread_c"] > 3.0
    assert mixed["spread_c"] < 0.2


def test_committed_netlists_are_generated():
    for name in ("channel_twisted", "channel_untwisted"):
        lines = (ROOT / "channel" / f"{name}.spice").read_text().split("\n")
        assert any("Generated by channel/generate_channel.py" in line for line in lines[:5])
        ports = ("tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 txc "
                 "rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rxc ref")
        assert f".subckt {name} {ports}" in lines


def test_twist_table_is_a_permutation_per_segment():
    text = (ROOT / "channel" / "channel_twist.txt").read_text().split("\n")
    start = next(i for i, line in enumerate(text) if line.startswith("segment"))
    rows = [list(map(int, line.split()[1:])) for line in text[start + 1:start + 9]]
    assert len(rows) == 8
    for row in rows:
        assert sorted(row) == list(range(8))

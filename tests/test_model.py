# ==============================================================================
# test_model.py        Budget model equations on cases with known answers
# ==============================================================================

import math

import numpy as np
import pytest

from menip import budget
from menip.params import ModelError

P = 625          # points a UI at 1 ps
STEP = 1e-12


def flat(value, count=2 * P):
    return np.full(count, float(value))


def cursor_array(values):
    """Cursors [n, phase] constant over phase, values listed from n = -PRE."""
    return np.array([flat(v) for v in values])


# ------------------------------------------------------------------------------
# Summer
# ------------------------------------------------------------------------------

def test_pole_step_reaches_63_percent_at_tau():
    f3db = 1e9
    tau = 1 / (2 * math.pi * f3db)
    response = budget.pole(np.ones(2000), STEP, f3db)
    assert response[int(round(tau / STEP)) - 1] == pytest.approx(1 - math.exp(-1), abs=0.005)
    assert response[-1] == pytest.approx(1.0, abs=1e-5)


def test_compression_at_its_level_and_below():
    assert budget.compress(0.83, 3.0) == pytest.approx(0.83 * 0.97)
    assert budget.compress(0.415, 3.0) == pytest.approx(0.415 * (1 - 0.03 / 4))
    # expansion is a negative compression
    assert budget.compress(0.83, -2.0) == pytest.approx(0.83 * 1.02)


def test_rejection_gain():
    assert budget.rejection_gain(20.0) == pytest.approx(0.1)
    assert budget.rejection_gain(40.0) == pytest.approx(0.01)


# ------------------------------------------------------------------------------
# Peak distortion
# ------------------------------------------------------------------------------

def test_cursors_sample_one_ui_apart():
    pulse = np.zeros(10 * P)
    pulse[1000] = 1.0
    values = budget.cursors(pulse, 1000, P)
    # phase index P // 2 is the origin itself
    assert values[budget.PRE, P // 2] == 1.0
    assert values[budget.PRE + 1, P // 2 - P] == 0.0
    assert values[budget.PRE - 1, P // 2 + P] == 1.0
    assert values.sum() == 2.0


def test_peak_distortion_of_a_pulse_train_by_hand():
    # cursors n = -2..2 of the + wire; the - wire is its mirror
    plus = cursor_array([0.0, 0.003, 0.100, 0.020, -0.005])
    minus = -plus
    envelopes = budget.ppd_envelopes(plus, minus, [], 0.0, 0.0)
    top, bottom = envelopes["upper"]
    # each side UI can pull either way by its cursor's size: 3 + 20 + 5 mV
    assert top[0] == pytest.approx(0.100 - 0.028)
    assert bottom[0] == pytest.approx(0.028)
    top, bottom = envelopes["lower"]
    assert top[0] == pytest.approx(-0.028)
    assert bottom[0] == pytest.approx(-0.100 + 0.028)


def test_aggressor_pair_never_sends_both_wires():
    plus = cursor_array([0.0, 0.0, 0.100, 0.0, 0.0])
    first = cursor_array([0.0, 0.0, 0.004, 0.0, 0.0])
    second = cursor_array([0.0, 0.0, 0.003, 0.0, 0.0])
    options = np.array([first, second])
    top, bottom = budget.ppd_envelopes(plus, -plus, [(options, options)], 0.0, 0.0)["upper"]
    # the worst is the larger wire alone, 4 mV, never 4 + 3
    assert bottom[0] == pytest.approx(0.004)
    assert top[0] == pytest.approx(0.100)


def test_aggressor_of_opposite_signs_pulls_both_ways():
    plus = cursor_array([0.0, 0.0, 0.100, 0.0, 0.0])
    first = cursor_array([0.0, 0.0, 0.004, 0.0, 0.0])
    second = cursor_array([0.0, 0.0, -0.002, 0.0, 0.0])
    options = np.array([first, second])
    top, bottom = budget.ppd_envelopes(plus, -plus, [(options, options)], 0.0, 0.0)["upper"]
    assert top[0] == pytest.approx(0.098)
    assert bottom[0] == pytest.approx(0.004)


def test_rails_close_only_the_outer_levels():
    plus = cursor_array([0.0, 0.0, 0.100, 0.0, 0.0])
    envelopes = budget.ppd_envelopes(plus, -plus, [], flat(0.006), flat(0.001))
    top, bottom = envelopes["upper"]
    assert top[0] == pytest.approx(0.100 - 0.006 - 0.001)
    assert bottom[0] == pytest.approx(0.001)
    top, bottom = envelopes["lower"]
    assert top[0] == pytest.approx(-0.001)
    assert bottom[0] == pytest.approx(-0.100 + 0.006 + 0.001)


def test_single_ended_aggressors_add_up():
    main = cursor_array([0.0, 0.0, 0.100, 0.010, 0.0])
    aggressors = [cursor_array([0.0, 0.0, 0.002, 0.0, 0.0]), cursor_array([0.0, 0.0, 0.003, 0.0, 0.0])]
    top, bottom = budget.se_envelopes(main, aggressors, flat(0.0), flat(0.0))
    assert top[0] == pytest.approx(0.100)
    assert bottom[0] == pytest.approx(0.010 + 0.005)


class FlatLink:
    """Just enough of a Link for the crosstalk spreads: cursors constant over phase."""

    def __init__(self, coupling):
        self.coupling = np.asarray(coupling, dtype=float)
        self.wires = self.coupling.shape[0]
        self.gain = 0.5
        self.rejection = 0.0
        self.summer_in = self.coupling

    def cursors(self, signal):
        signal = np.asarray(signal, dtype=float)
        values = np.zeros(signal.shape + (5, 2 * P))
        values[..., budget.PRE, :] = signal[..., None]
        return values

    def pair_cursors(self, pair):
        a, b = pair
        return (self.cursors(self.summer_in[:, a] - self.summer_in[:, b]),
                self.cursors((self.summer_in[:, a] + self.summer_in[:, b]) / 2))


def test_crosstalk_peaks_by_hand():
    # coupling[driven, victim]: wire 2 reaches wire 0 only, wire 5 reaches wire 1 only
    coupling = np.eye(8)
    coupling[2, 0] = 0.010
    coupling[5, 1] = -0.004
    link = FlatLink(coupling)
    # pair (0, 1) sees +10 mV from pair (2, 3) and +4 mV from pair (4, 5), gain 0.5
    assert budget.crosstalk_peak(link) == pytest.approx(0.5 * 0.014)
    # wire 0 alone sees 10 mV, wire 1 sees 4 mV
    assert budget.se_crosstalk_peak(link) == pytest.approx(0.5 * 0.010)


# ------------------------------------------------------------------------------
# Eye at a threshold
# ------------------------------------------------------------------------------

def triangle(peak, half_width, centre, count=2 * P):
    index = np.arange(count)
    return peak * np.clip(1 - np.abs(index - centre) / half_width, 0.0, None)


def test_width_at_the_threshold_not_at_the_middle():
    top = triangle(0.2, 400, P)
    bottom = np.zeros(2 * P)
    middle = budget.eye(top, bottom, 0.1, P)
    low = budget.eye(top, bottom, 0.05, P)
    assert middle["height"] == pytest.approx(0.2)
    # half the base at half height, three quarters at a quarter
    assert middle["width"] == pytest.approx(400 / P, abs=2 / P)
    assert low["width"] == pytest.approx(600 / P, abs=2 / P)


def test_vertical_margin_narrows_the_eye():
    top = triangle(0.2, 400, P)
    shape = budget.eye(top, np.zeros(2 * P), 0.1, P, vertical=0.05)
    # open where the triangle exceeds 0.15
    assert shape["width"] == pytest.approx(200 / P, abs=2 / P)


def test_shut_eye_has_no_width():
    top = triangle(0.05, 400, P)
    shape = budget.eye(top, np.zeros(2 * P), 0.1, P)
    assert shape["width"] == 0.0


def test_opening_at_1e12():
    assert budget.q_of(1e-12) == pytest.approx(budget.Q_1E12, abs=0.002)
    width = budget.opening_1e12(0.9, 20e-12)
    assert width == pytest.approx(0.9 - (2 * 7.034 * 5 + 20) / 625, abs=1e-3)
    assert budget.opening_1e12(0.1, 20e-12) == 0.0


def test_worst_in_both_orders():
    small = {"width_1e12": 0.3, "height": 0.12}
    large = {"width_1e12": 0.5, "height": 0.08}
    for results in ([small, large], [large, small]):
        assert budget.worst(results, "width_1e12") is small
        assert budget.worst(results, "height") is large
    with pytest.raises(ModelError):
        budget.worst([], "height")


def test_window_is_the_overlap_of_both_sub_eyes():
    upper = {"left": P // 2 + 100, "right": P // 2 + 500}
    lower = {"left": P // 2 + 150, "right": P // 2 + 450}
    for results in ([upper, lower], [lower, upper]):
        low, high = budget.window_ps(results, P, STEP)
        assert (low, high) == pytest.approx((150.0, 451.0))
    with pytest.raises(ModelError):
        budget.window_ps([{"left": 400, "right": 500}, {"left": 600, "right": 700}], P, STEP)


# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

def test_undamped_rail_rings_at_its_characteristic_impedance():
    inductance, capacitance, current = 400e-12, 1e-9, 0.05
    step = 1e-12
    drawn = np.full(40000, current)
    drawn[:10] = 0.0
    collapse, vdd_drop, vss_rise = budget.rail_response(drawn, step, inductance, capacitance, 0.0)
    # The current leaves the die, so each pin inductance takes half the step at
    # once and the other half rings through both inductances and the decoupling.
    impedance = math.sqrt(2 * inductance / capacitance)
    assert collapse.max() == pytest.approx(current / 2 * impedance, rel=0.02)
    period = 2 * math.pi * math.sqrt(2 * inductance * capacitance)
    first = int(np.argmax(collapse[:int(0.75 * period / step)]))
    assert first * step == pytest.approx(period / 4, rel=0.02)
    assert vdd_drop[5000] + vss_rise[5000] == pytest.approx(collapse[5000])
    assert np.allclose(collapse, vdd_drop + vss_rise)


def test_damped_rail_settles_to_zero():
    drawn = np.full(60000, 0.05)
    drawn[:10] = 0.0
    collapse, vdd_drop, _ = budget.rail_response(drawn, 1e-12)
    assert collapse.max() > 0.01
    assert abs(collapse[-1]) < 1e-3
    # the step edge lifts VDD's pin inductance current at once
    assert vdd_drop[10] > 0


def test_clock_jitter_from_either_sign_of_sensitivity():
    bounds = {"collapse": (flat(-0.010), flat(0.030))}
    # 40 mV peak to peak at 1.5 ps/mV
    assert budget.clock_jitter_pp(bounds, 1.5) == pytest.approx(60e-12)
    assert budget.clock_jitter_pp(bounds, -1.5) == pytest.approx(60e-12)


def test_bounded_sum_and_clock_alternation():
    values = cursor_array([0.0, 0.001, 0.002, -0.003, 0.0])
    low, high = budget.bounded(values, 4)
    assert high[0] == pytest.approx(4 * 0.003)
    assert low[0] == pytest.approx(-4 * 0.003)
    low, high = budget.clock_term(values)
    # n = -2, 0, 2 against n = -1, 1
    assert (low[0], high[0]) == pytest.approx((-0.002, 0.002))


def test_rail_over_a_pattern_is_its_convolution():
    values = cursor_array([0.0, 0.001, 0.004, -0.002, 0.0005])
    steady = budget.rail_over_pattern(values, np.full(20, 3), every=P)
    assert steady[:, 0] == pytest.approx(3 * 0.0035)
    ones = np.zeros(20)
    ones[10] = 2
    single = budget.rail_over_pattern(values, ones, every=P)[:, 0]
    # row 0 is UI 2, so UIs 8 to 12 sit at rows 6 to 10
    assert single[6:11] == pytest.approx(2 * np.array([0.0, 0.001, 0.004, -0.002, 0.0005]))


# ------------------------------------------------------------------------------
# Coding
# ------------------------------------------------------------------------------

def test_pairs_at_11_counted():
    levels = np.zeros((8, 5), dtype=int)
    assert budget.pairs_at_11(levels) == 0
    levels[4, 2] = levels[5, 2] = 1
    levels[6, 3] = levels[7, 3] = 1
    levels[1, 4] = levels[2, 4] = 1
    # wires 1 and 2 sit in different pairs
    assert budget.pairs_at_11(levels) == 2


def test_pair_levels_of_symbols():
    levels = budget.pair_levels([1, 0, -1])
    assert levels.tolist() == [[1, 0, 0], [0, 0, 1]]
    with pytest.raises(ModelError):
        budget.pair_levels([2, 0])


def test_height_error_pct():
    assert budget.height_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert budget.height_error_pct(110.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(ModelError):
        budget.height_error_pct(90.0, 0.0)


# ------------------------------------------------------------------------------
# Transmit edges
# ------------------------------------------------------------------------------

def test_edge_closure_by_hand():
    assert budget.edge_closure([100, 100], [100, 100]) == pytest.approx(0.0)
    # one late rise: 5 late of the mean rise, nothing early
    assert budget.edge_closure([100, 110], [100, 100]) == pytest.approx(5.0)
    # one early fall, either order
    assert budget.edge_closure([100, 100], [100, 90]) == pytest.approx(5.0)
    assert budget.edge_closure([100, 100], [90, 100]) == pytest.approx(5.0)


def test_edge_closure_leaves_the_mean_pulse_its_own_duty_error():
    # rises 10 later than falls on every edge: the mean pulse holds it
    assert budget.edge_closure([110, 110], [100, 100]) == pytest.approx(0.0)
    assert budget.edge_closure([100, 120], [90, 90]) == pytest.approx(10.0)
    assert budget.edge_closure([90, 90], [100, 120]) == pytest.approx(10.0)


def test_edge_closure_needs_both_edges():
    with pytest.raises(ModelError):
        budget.edge_closure([], [100])
    with pytest.raises(ModelError):
        budget.edge_closure([100], [])


def test_closure_narrows_the_eye_from_both_sides():
    top = triangle(0.2, 400, P)
    open_eye = budget.eye(top, np.zeros(2 * P), 0.1, P)
    closed = budget.eye(top, np.zeros(2 * P), 0.1, P, closure=50)
    assert open_eye["width"] - closed["width"] == pytest.approx(50 / P)
    assert closed["left"] - open_eye["left"] == pytest.approx(25)
    assert open_eye["right"] - closed["right"] == pytest.approx(25)


def short_pulse_link(width, height=0.4, wires=2):
    """A Link whose wire 0 carries a lone pulse of the given width (points) and no crosstalk."""
    grid = np.arange(4 * P) * STEP
    matrix = np.zeros((wires, wires, grid.size))
    time = np.arange(grid.size)
    matrix[0, 0] = height * (np.clip((time - 300) / 30, 0, 1) - np.clip((time - 300 - width) / 30, 0, 1))
    matrix[1, 1] = matrix[0, 0]
    summer = {"gain": 0.25, "f3db_hz": 50e9, "compression_pct": 0.0, "rejection_db": 30.0}
    return budget.Link(grid, matrix, 1.8, 50.0, 50.0, 50.0, summer, source=300e-12)


def test_level_of_a_pulse_shorter_than_its_ui():
    # a pulse 40 ps short of its UI still settles at its own height in a run of 1s
    assert short_pulse_link(P - 40).level == pytest.approx(0.72, rel=1e-3)
    assert short_pulse_link(P).level == pytest.approx(0.72, rel=1e-3)


def test_switching_current_adds_to_the_transmit_rails():
    link = short_pulse_link(P)
    source = lambda time, ui=None: np.clip((time - 300e-12) / 30e-12, 0, 1) - np.clip(
        (time - 300e-12 - P * STEP) / 30e-12, 0, 1)
    plain = link.rail_terms(source)
    same = link.rail_terms(source, lambda time: 0.0 * time)
    doubled = link.rail_terms(source, lambda time: link.current * source(time))
    assert same == pytest.approx(plain)
    # the rails are linear in the current, so switching equal to the level current doubles them
    assert doubled == pytest.approx(2 * plain, abs=1e-12)

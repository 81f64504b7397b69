# ==============================================================================
# test_capture.py        Capture margins on signals with known answers
# ==============================================================================

import numpy as np
import pytest

from menip import capture
from menip.measure import MeasureError

VDD = 1.8
PERIOD = 2.5e-9
STEP = 2e-12


def square(time, first, period=PERIOD, high=None, edge=40e-12):
    """Clock with linear edges whose middles fall at first + k * period."""
    high = period / 2 if high is None else high
    phase = np.mod(time - first + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return VDD * (rise - fall)


def decisions(time, first, delay, bits, period=PERIOD, edge=60e-12):
    """Output that takes bit k at first + k * period + delay, edge centred there."""
    wave = np.full_like(time, VDD * bits[0])
    for k in range(1, len(bits)):
        at = first + k * period + delay
        ramp = np.clip((time - at + edge / 2) / edge, 0, 1)
        wave = wave + VDD * (bits[k] - bits[k - 1]) * ramp
    return wave


BITS = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0]


def lane_waves(delays, first=1.0e-9):
    """Phases one UI apart and decisions delays[name] after their own edge."""
    time = np.arange(0, len(BITS) * PERIOD + 4e-9, STEP)
    wave = {"time": time}
    for phase in range(4):
        wave[f"v(ph{phase})"] = square(time, first + phase * 625e-12)
    # the word clock, half as fast, 300 ps after phase 0
    wave["v(xretimer_rx.cw)"] = square(time, first + 300e-12, period=2 * PERIOD)
    for phase in range(4):
        for kind in "hl":
            name = f"v({kind}{phase})"
            bits = BITS if kind == "h" else BITS[3:] + BITS[:3]
            wave[name] = decisions(time, first + phase * 625e-12, delays.get(name, 500e-12), bits)
    return wave


# ------------------------------------------------------------------------------
# One capture
# ------------------------------------------------------------------------------

def test_setup_and_hold_of_a_known_delay():
    time = np.arange(0, 30e-9, STEP)
    clock = square(time, 1e-9)
    data = decisions(time, 1e-9, 400e-12, BITS[:11])
    setup, hold = capture.margins(time, data, clock, VDD / 2, "rising")
    # a decision changes 400 ps after its own edge and is taken at the next one
    assert hold == pytest.approx(400e-12, abs=3e-12)
    assert setup == pytest.approx(PERIOD - 400e-12, abs=3e-12)


def test_falling_edges_are_their_own_capture():
    time = np.arange(0, 30e-9, STEP)
    clock = square(time, 1e-9, high=1.0e-9)
    data = decisions(time, 1e-9, 400e-12, BITS[:11])
    setup, hold = capture.margins(time, data, clock, VDD / 2, "falling")
    # falling edges 1 ns after the rising ones
    assert setup == pytest.approx(1.0e-9 - 400e-12, abs=3e-12)
    assert hold == pytest.approx(PERIOD - 1.0e-9 + 400e-12, abs=3e-12)


def test_both_edges_take_the_nearer_one():
    time = np.arange(0, 30e-9, STEP)
    clock = square(time, 1e-9, period=2 * PERIOD)
    data = decisions(time, 0.7e-9, 0.0, BITS[:11])
    setup, hold = capture.margins(time, data, clock, VDD / 2, "both")
    assert setup == pytest.approx(300e-12, abs=3e-12)
    assert hold == pytest.approx(PERIOD - 300e-12, abs=3e-12)


# ------------------------------------------------------------------------------
# Phases and the worst of them
# ------------------------------------------------------------------------------

def test_each_phase_against_its_own_capture():
    wave = lane_waves({})
    result = capture.phase_margins(wave, VDD / 2, after=0.0)
    for phase in (0, 2, 3):
        assert result[phase][1] == pytest.approx(500e-12, abs=3e-12)
        assert result[phase][0] == pytest.approx(PERIOD - 500e-12, abs=3e-12)
    # phase 1 decides at 625 + 500 ps after phase 0, the word clock edges sit
    # 300 ps after phase 0 and 2.5 ns on
    assert result[1][0] == pytest.approx(300e-12 + PERIOD - 1125e-12, abs=3e-12)
    assert result[1][1] == pytest.approx(1125e-12 - 300e-12, abs=3e-12)


@pytest.mark.parametrize("slow, fast", [("v(h2)", "v(l3)"), ("v(l3)", "v(h2)")])
def test_worst_phase_in_both_orders(slow, fast):
    wave = lane_waves({slow: 900e-12, fast: 200e-12})
    (setup_phase, setup), (hold_phase, hold) = capture.worst(capture.phase_margins(wave, VDD / 2, 0.0))
    assert setup == pytest.approx(PERIOD - 900e-12, abs=3e-12)
    assert setup_phase == int(slow[-2])
    assert hold == pytest.approx(200e-12, abs=3e-12)
    assert hold_phase == int(fast[-2])


@pytest.mark.parametrize("first, second", [((1, (2e-9, 3e-10)), (2, (1e-9, 6e-10))),
                                           ((2, (1e-9, 6e-10)), (1, (2e-9, 3e-10)))])
def test_worst_in_both_orders(first, second):
    result = dict([first, second])
    assert capture.worst(result) == ((2, 1e-9), (1, 3e-10))


# ------------------------------------------------------------------------------
# Inputs that cannot be measured
# ------------------------------------------------------------------------------

def test_missing_waveform_fails():
    wave = lane_waves({})
    del wave["v(l2)"]
    with pytest.raises(MeasureError):
        capture.phase_margins(wave, VDD / 2, 0.0)


def test_stuck_decision_fails():
    wave = lane_waves({})
    wave["v(h1)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        capture.phase_margins(wave, VDD / 2, 0.0)


def test_stopped_clock_fails():
    wave = lane_waves({})
    wave["v(ph3)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(MeasureError):
        capture.phase_margins(wave, VDD / 2, 0.0)


def test_garbled_waveform_fails():
    wave = lane_waves({})
    wave["v(h0)"] = wave["v(h0)"][:-5]
    with pytest.raises(MeasureError):
        capture.phase_margins(wave, VDD / 2, 0.0)
    wave = lane_waves({})
    wave["v(l0)"][100] = np.nan
    with pytest.raises(MeasureError):
        capture.phase_margins(wave, VDD / 2, 0.0)


def test_empty_result_fails():
    with pytest.raises(MeasureError):
        capture.worst({})

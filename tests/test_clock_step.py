# ==============================================================================
# test_clock_step.py        Tests of the code-step glitch and slip check
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import clock_step  # noqa: E402

VDD = 1.8
TCK = clock_step.TCK
DT = 5e-12
STOP = 50e-9
FIRST_STEP = 10e-9
HOLD = 2.5 * TCK + TCK / 16


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def square(time, period, delay, edge=30e-12):
    """A clock of the given period rising at delay, with linear edges."""
    phase = np.mod(time - delay, period)
    high = period / 2
    wave = np.where(phase < high, 1.0, 0.0)
    wave = np.where(phase < edge, phase / edge, wave)
    wave = np.where((phase >= high) & (phase < high + edge), 1 - (phase - high) / edge, wave)
    return VDD * wave


def divided(time, clock, ratio, shift=0):
    """A clock divided by ratio on the rising edges of clock, as a square wave."""
    rises = clock_step.crossings(time, clock, VDD / 2, True)
    edges = rises[shift::ratio // 2] if ratio > 1 else rises
    level = np.zeros(time.size)
    state = 0.0
    for begin, end in zip(edges, np.append(edges[1:], np.inf)):
        state = 1.0 - state
        level[(time >= begin) & (time < end)] = state
    return VDD * level


def run(code_low=31, steps=8, glitch=None, missing=None, slip=None):
    """A clean run with steps between code_low and code_low + 1, and optional faults."""
    time = np.arange(0.0, STOP, DT)
    cko = square(time, TCK, 0.3e-9)
    ckob = VDD - cko
    if glitch is not None:
        # a 100 ps runt high pulse in the low half of one period
        inside = (time >= glitch) & (time < glitch + 100e-12)
        cko = np.where(inside, VDD, cko)
    if missing is not None:
        # one high pulse lost
        inside = (time >= missing - 0.1e-9) & (time < missing + TCK / 2 + 0.1e-9)
        cko = np.where(inside, 0.0, cko)
        ckob = np.where(inside, VDD, ckob)
    waves = {"vdd": np.full(time.size, VDD), "ck": cko, "cko": cko, "ckob": ckob}
    quarter = divided(time, cko, 2)
    later = divided(time, ckob, 2)
    waves["p0"], waves["p2"] = quarter, VDD - quarter
    waves["p1"], waves["p3"] = later, VDD - later
    waves["clk200"] = divided(time, waves["p0"], 2)
    waves["clk100"] = divided(time, waves["clk200"], 2)
    if slip is not None:
        # the quarter-rate phases lose one clock edge from slip on
        late = time >= slip
        for name in ("p0", "p1", "p2", "p3"):
            shifted = np.interp(time - TCK, time, waves[name])
            waves[name] = np.where(late, shifted, waves[name])
    code = np.full(time.size, code_low)
    for k in range(steps):
        at = FIRST_STEP + k * HOLD
        code = np.where(time >= at, code_low + (k + 1) % 2, code)
    for bit in range(clock_step.CODE_BITS):
        waves[f"dl{bit}"] = VDD * ((code >> bit) & 1).astype(float)
    return time, waves


def write(path, time, waves, names=clock_step.SIGNALS):
    columns = []
    for name in names:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_run_passes():
    figures = clock_step.check_run(*run(), steps_expected=8)
    assert figures["steps"] == 8
    assert figures["runts"] == 0
    assert figures["missing"] == 0
    assert figures["slips"] == 0
    assert figures["period_error"] < 1e-12
    assert figures["narrowest"] == pytest.approx(TCK / 2, abs=2 * DT)


def test_runt_is_found():
    figures = clock_step.check_run(*run(glitch=0.3e-9 + 20 * TCK + 0.8e-9), steps_expected=8)
    assert figures["runts"] >= 1
    assert figures["narrowest"] == pytest.approx(100e-12, abs=2 * DT)


def test_missing_edge_is_found():
    figures = clock_step.check_run(*run(missing=0.3e-9 + 20 * TCK), steps_expected=8)
    assert figures["missing"] >= 1


def test_divider_slip_is_found():
    figures = clock_step.check_run(*run(slip=0.3e-9 + 20.25 * TCK), steps_expected=8)
    assert figures["runts"] == 0
    assert figures["slips"] >= 1


def test_period_error_known_step():
    # the clock arrives 12 ps later from one edge on: one period 12 ps long
    time, waves = run()
    late = square(time, TCK, 0.3e-9 + 12e-12)
    for name, wave in (("cko", late), ("ckob", VDD - late)):
        waves[name] = np.where(time >= 20 * TCK + 0.9e-9, wave, waves[name])
    figures = clock_step.check_run(time, waves, steps_expected=8)
    assert figures["period_error"] == pytest.approx(12e-12, abs=2 * DT)


def test_code_steps_in_both_directions():
    time, waves = run(code_low=63, steps=4)
    steps = clock_step.code_steps(time, [waves[f"dl{bit}"] for bit in range(7)], VDD)
    assert [(old, new) for _, old, new in steps] == [(63, 64), (64, 63), (63, 64), (64, 63)]
    assert steps[0][0] == pytest.approx(FIRST_STEP, abs=DT)


def test_code_passing_through_another_is_one_step():
    # bit 6 rises 30 ps after bits 0..5 fall: code 0 passes for 30 ps
    time = np.arange(0.0, 10e-9, DT)
    bits = [VDD * (time < 5e-9) for _ in range(6)] + [VDD * (time >= 5.03e-9)]
    steps = clock_step.code_steps(time, bits, VDD)
    assert [(old, new) for _, old, new in steps] == [(63, 64)]


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_wrong_step_count_fails():
    with pytest.raises(clock_step.StepError):
        clock_step.check_run(*run(steps=6), steps_expected=8)


def test_step_by_more_than_one_fails():
    time, waves = run()
    waves["dl5"] = np.zeros(time.size)
    with pytest.raises(clock_step.StepError):
        clock_step.check_run(time, waves, steps_expected=8)


def test_dead_clock_fails():
    time, waves = run()
    waves["cko"] = np.zeros(time.size)
    with pytest.raises(clock_step.StepError):
        clock_step.check_run(time, waves, steps_expected=8)


def test_file_round_trip_and_faults(tmp_path):
    time, waves = run()
    path = tmp_path / "clock_step_31.dat"
    write(path, time, waves)
    read_time, read_waves = clock_step.read_waves(path)
    assert read_time.size == time.size
    assert np.allclose(read_waves["p1"], waves["p1"])

    with pytest.raises(clock_step.StepError):
        clock_step.read_waves(tmp_path / "absent.dat")
    write(path, time, waves, names=clock_step.SIGNALS[:-1])
    with pytest.raises(clock_step.StepError):
        clock_step.read_waves(path)
    path.write_text("0 1 0 x\n" * 10)
    with pytest.raises(clock_step.StepError):
        clock_step.read_waves(path)
    write(path, time[::-1], waves)
    with pytest.raises(clock_step.StepError):
        clock_step.read_waves(path)


def test_main_fails_without_every_carry(tmp_path, capsys):
    time, waves = run()
    write(tmp_path / "clock_step_31.dat", time, waves)
    assert clock_step.main(["--dir", str(tmp_path)]) == 1

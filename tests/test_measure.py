# ==============================================================================
# test_measure.py        Lane measurements on signals with known answers
# ==============================================================================

import numpy as np
import pytest

from menip import measure


UI = 625e-12


def ternary_wave(symbols, level, edge, ui=UI, step=5e-12, delay=0.0):
    """Piecewise-linear ternary waveform: level*symbol, linear edges of edge seconds."""
    time = np.arange(0, (len(symbols) + 2) * ui, step)
    levels = level * np.concatenate(([0], symbols, [symbols[-1]]))
    index = np.clip(np.floor((time - delay) / ui).astype(int), -1, len(symbols))
    previous = levels[index]
    target = levels[index + 1]
    ramp = np.clip((time - delay - index * ui) / edge, 0, 1)
    values = previous + (target - previous) * ramp
    return time, values


def random_symbols(count, seed):
    generator = np.random.default_rng(seed)
    return list(generator.integers(-1, 2, count))


# ------------------------------------------------------------------------------
# Eyes
# ------------------------------------------------------------------------------

def test_subeye_of_a_clean_ternary_wave():
    symbols = random_symbols(200, 1)
    time, wave = ternary_wave(symbols, 0.16, edge=0.25 * UI, delay=137e-12)
    eyes = measure.subeyes(time, wave, symbols, UI, start=0.0, max_lag=4)
    assert eyes["upper_height"] == pytest.approx(0.16, rel=0.02)
    assert eyes["lower_height"] == pytest.approx(0.16, rel=0.02)
    # at the midpoint threshold a full swing through the 0 level crosses 3/4 into its edge
    # on the left and 1/4 into it on the right
    assert eyes["upper_width"] == pytest.approx(1 - 0.25 / 2, abs=0.01)
    assert eyes["lower_width"] == pytest.approx(1 - 0.25 / 2, abs=0.01)
    assert eyes["upper_threshold"] == pytest.approx(0.08, rel=0.02)
    assert eyes["lower_threshold"] == pytest.approx(-0.08, rel=0.02)


def test_subeye_finds_the_lag():
    symbols = random_symbols(200, 2)
    time, wave = ternary_wave(symbols[3:], 0.1, edge=0.2 * UI)
    eyes = measure.subeyes(time, wave, symbols, UI, start=0.0, max_lag=6)
    assert eyes["lag"] in (3, 4)
    assert eyes["upper_height"] == pytest.approx(0.1, rel=0.02)


def test_inverted_wave_is_refused():
    symbols = random_symbols(200, 3)
    time, wave = ternary_wave(symbols, 0.16, edge=0.2 * UI)
    with pytest.raises(measure.MeasureError):
        measure.subeyes(time, -wave, symbols, UI, start=0.0, max_lag=0)


def test_worst_subeye_in_both_orders():
    symbols = random_symbols(300, 4)
    for upper, lower in ((0.12, 0.08), (0.08, 0.12)):
        time, wave = ternary_wave(symbols, 1.0, edge=0.2 * UI)
        shaped = np.where(wave > 0, wave * upper, wave * lower)
        eyes = measure.subeyes(time, shaped, symbols, UI, start=0.0, max_lag=2)
        height, width = measure.worst_subeye(eyes)
        assert height == pytest.approx(0.08, rel=0.03)
        # each level is scaled on its own side of 0, so the midpoint crossings stay
        # 3/4 and 1/4 into an edge
        assert width == pytest.approx(1 - 0.2 / 2, abs=0.01)


def test_width_is_taken_at_the_slicer_threshold():
    # 150 ps linear edges and 5% one-tap ISI: at the midpoint threshold the + symbol
    # after a - crosses 0.775 of its edge late and crosses out 0.237 of an edge into
    # the next UI; any threshold would see 0.906 UI
    symbols = random_symbols(300, 14)
    levels = np.asarray(symbols) + 0.05 * np.concatenate(([0], symbols[:-1]))
    time, wave = ternary_wave(levels, 0.2, edge=150e-12, step=1e-12, delay=100e-12)
    eyes = measure.subeyes(time, wave, symbols, UI, start=0.0, max_lag=4)
    assert eyes["upper_width"] == pytest.approx(0.871, abs=0.004)
    assert eyes["lower_width"] == pytest.approx(0.871, abs=0.004)
    assert eyes["upper_height"] == pytest.approx(0.2 * 0.9, rel=0.01)


def test_narrower_eye_is_the_worst_width():
    symbols = random_symbols(300, 5)
    time, wave = ternary_wave(symbols, 0.1, edge=0.2 * UI)
    _, slow = ternary_wave(symbols, 0.1, edge=0.5 * UI)
    mixed = np.where(wave > 0, wave, slow)
    eyes = measure.subeyes(time, mixed, symbols, UI, start=0.0, max_lag=2)
    assert eyes["upper_width"] > eyes["lower_width"] + 0.05
    assert measure.worst_subeye(eyes)[1] == eyes["lower_width"]


def test_sampling_offset_sign_and_size():
    symbols = random_symbols(200, 11)
    time, wave = ternary_wave(symbols, 0.1, edge=0.2 * UI, delay=50e-12)
    eyes = measure.subeyes(time, wave, symbols, UI, start=0.0, max_lag=4)
    # a clean wave's eyes run from 2/3 of an edge into the UI to 1/3 of an edge past it
    centre = 50e-12 + 0.5 * UI + 0.2 * UI / 2
    for shift in (-0.3, -0.1, 0.0, 0.2, 0.45):
        edges = centre + shift * UI + UI * np.arange(10, 150, 4)
        assert measure.sampling_offset(edges, eyes, UI) == pytest.approx(shift, abs=0.03)
    with pytest.raises(measure.MeasureError):
        measure.sampling_offset([], eyes, UI)


def test_eye_refuses_binary_symbols_and_short_waves():
    symbols = [1, -1] * 50
    time, wave = ternary_wave(symbols, 0.1, edge=0.2 * UI)
    with pytest.raises(measure.MeasureError):
        measure.subeyes(time, wave, symbols, UI, start=0.0, max_lag=2)
    short = random_symbols(8, 6)
    time, wave = ternary_wave(short, 0.1, edge=0.2 * UI)
    with pytest.raises(measure.MeasureError):
        measure.subeyes(time, wave, short, UI, start=0.0, max_lag=2)


# ------------------------------------------------------------------------------
# Words and symbols
# ------------------------------------------------------------------------------

def clock_and_bits(words, period=5e-9, step=10e-12, vdd=1.8, launch=0.3e-9):
    """A clock and bit signals launched launch after each rising edge."""
    time = np.arange(0, (len(words) + 1) * period, step)
    clock = np.where((time % period) < period / 2, vdd, 0.0)
    cycle = np.clip(((time - launch) // period).astype(int), 0, len(words) - 1)
    bits = [vdd * np.asarray(words)[cycle, j] for j in range(len(words[0]))]
    return time, clock, bits


def test_sampled_words_match_the_launched_ones():
    generator = np.random.default_rng(7)
    words = generator.integers(0, 2, (12, 8))
    time, clock, bits = clock_and_bits(words)
    sampled = measure.sample_words(time, clock, bits, 0.9, delay=2.5e-9, after=1e-9)
    assert np.array_equal(sampled[:11], words[1:12])


def test_sampled_bit_at_threshold_fails():
    time = np.linspace(0, 20e-9, 2001)
    clock = np.where((time % 5e-9) < 2.5e-9, 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.sample_words(time, clock, [np.full_like(time, 0.9)], 0.9, delay=2.5e-9)


def test_decode_words_and_invalid_pair():
    symbols = measure.decode_words([[1, 0, 0, 1]], [[0, 0, 1, 1]])
    assert symbols == [1, 0, -1, None]
    with pytest.raises(measure.MeasureError):
        measure.decode_words([[1, 0]], [[0, 0, 1]])


def test_compare_counts_errors_at_the_right_lag():
    sent = random_symbols(300, 8)
    received = sent[5:205]
    received[10] = None
    received[20] = -received[20] if received[20] else 1
    compared, errors, lag = measure.compare(sent, received, max_lag=16, minimum=127)
    assert (compared, errors, lag) == (200, 2, 5)


def test_compare_refuses_noise_and_short_records():
    sent = random_symbols(300, 9)
    noise = random_symbols(200, 10)
    with pytest.raises(measure.MeasureError):
        measure.compare(sent, noise, max_lag=16, minimum=127)
    with pytest.raises(measure.MeasureError):
        measure.compare(sent, sent[:100], max_lag=4, minimum=127)
    with pytest.raises(measure.MeasureError):
        measure.compare([], sent, max_lag=4, minimum=1)


def test_link_that_fits_no_lag_counts_every_symbol_wrong():
    sent = random_symbols(300, 12)
    noise = random_symbols(200, 13)
    assert measure.compare_link(sent, noise, max_lag=16, minimum=127) == (0, 200, -1)
    good = sent[3:180]
    assert measure.compare_link(sent, good, max_lag=16, minimum=127) == (177, 0, 3)
    with pytest.raises(measure.MeasureError):
        measure.compare_link(sent, [], max_lag=4, minimum=1)


def test_compared_window_follows_the_lag():
    sent = [int(value) for value in random_symbols(176, 14)]
    record = {"symbols": sent, "compared": 136}
    for lag in (10, 14, 23):
        received = sent[lag:lag + 144]
        received[50] = -received[50] if received[50] else 1
        expected, decided = measure.compared_window(record, received, lag)
        assert len(expected) == len(decided) == 136
        assert expected == sent[lag:lag + 136]
        assert decided == received[:136]
        assert sum(one != other for one, other in zip(expected, decided)) == 1
    expected, decided = measure.compared_window(record, sent[3:40], 3, count=16)
    assert expected == sent[3:19] and decided == sent[3:19]


def test_compared_window_past_the_run_fails():
    sent = [int(value) for value in random_symbols(160, 15)]
    record = {"symbols": sent, "compared": 136}
    with pytest.raises(measure.MeasureError):
        measure.compared_window(record, sent[25:], 25)
    with pytest.raises(measure.MeasureError):
        measure.compared_window(record, sent[10:138], 10)
    with pytest.raises(measure.MeasureError):
        measure.compared_window(record, sent[10:], -1)


def test_compared_window_needs_its_record():
    sent = [int(value) for value in random_symbols(176, 16)]
    received = sent[10:160]
    for record in ({"symbols": sent}, {"compared": 136}, {"symbols": sent, "compared": "136"},
                   {"symbols": sent, "compared": 0}, {"symbols": sent, "compared": 136.0},
                   {"symbols": sent[:20] + [2] + sent[21:], "compared": 136}, [sent, 136], None):
        with pytest.raises(measure.MeasureError):
            measure.compared_window(record, received, 10)


# ------------------------------------------------------------------------------
# Clocks and start-up
# ------------------------------------------------------------------------------

def test_period_jitter_of_a_modulated_clock():
    # edges displaced by 4 ps sin(k pi / 2) give periods 1.25 ns + 4 ps (1, -1, -1, 1)
    count = np.arange(401)
    edges = 1.25e-9 * count + 4e-12 * np.sin(np.pi * count / 2)
    rms, pp = measure.period_jitter(edges)
    assert rms == pytest.approx(4e-12, rel=0.02)
    assert pp == pytest.approx(8e-12, rel=0.02)


def test_period_jitter_peak_in_both_orders():
    for early, late in ((-10e-12, 3e-12), (3e-12, -10e-12)):
        periods = np.full(50, 1.25e-9)
        periods[10] += early
        periods[30] += late
        edges = np.concatenate(([0.0], np.cumsum(periods)))
        rms, pp = measure.period_jitter(edges)
        assert pp == pytest.approx(13e-12, rel=0.01)
        assert rms == pytest.approx(np.sqrt((10e-12 ** 2 + 3e-12 ** 2) / 50), rel=0.05)


def test_period_jitter_refuses_short_or_garbled_edges():
    with pytest.raises(measure.MeasureError):
        measure.period_jitter([0.0, 1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        measure.period_jitter([0.0, 2e-9, 1e-9, 3e-9])
    with pytest.raises(measure.MeasureError):
        measure.period_jitter([0.0, 1e-9, np.nan, 3e-9, 4e-9])


def test_mean_high_time_follows_the_duty_cycle():
    time = np.arange(0, 40e-9, 1e-12)
    # 1.25 ns period, high for 500 ps before 20 ns and 700 ps after
    high = np.where(time < 20e-9, 500e-12, 700e-12)
    clock = np.where((time % 1.25e-9) < high, 1.8, 0.0)
    early = measure.mean_high_time(time, clock, 0.9, 2e-9, 18e-9)
    late = measure.mean_high_time(time, clock, 0.9, 22e-9, 38e-9)
    assert early == pytest.approx(500e-12, abs=2e-12)
    assert late == pytest.approx(700e-12, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        measure.mean_high_time(time, clock, 0.9, 38.9e-9, 40e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_high_time(time, np.zeros_like(time), 0.9, 0.0, 40e-9)


def test_settled_at():
    time = np.linspace(0, 100e-9, 1001)
    bias = 1.2 * (1 - np.exp(-time / 10e-9))
    # 1.2 exp(-t/10 ns) < 12 mV from t = 10 ns ln 100 = 46.05 ns
    assert measure.settled_at(time, bias, 1.2, 0.012) == pytest.approx(46.05e-9, abs=0.2e-9)
    assert measure.settled_at(time, np.full_like(time, 0.5), 0.5, 0.01) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.settled_at(time, bias, 0.6, 0.01)


# ------------------------------------------------------------------------------
# Supply and files
# ------------------------------------------------------------------------------

def test_mean_power_and_droop():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 0.01, 0.03)
    voltage = np.full_like(time, 1.8)
    assert measure.mean_power(time, voltage, current, 0.0, 10e-9) == pytest.approx(0.036, rel=1e-3)
    assert measure.mean_power(time, voltage, current, 5e-9, 10e-9) == pytest.approx(0.054, rel=1e-3)
    rail = 1.8 - 0.05 * np.sin(2 * np.pi * time / 4e-9) ** 2
    assert measure.peak_droop(time, rail, 1.8, 0.0, 10e-9) == pytest.approx(0.05, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, voltage, current, 5e-9, 20e-9)


def test_peak_overshoot():
    time = np.linspace(0, 20e-9, 2001)
    settle = 1.8 * (1 - np.exp(-time / 2e-9))
    ring = 1.8 + 0.03 * np.exp(-time / 5e-9) * np.sin(2 * np.pi * time / 6e-9)
    high = 1.8 + 0.05 * np.exp(-((time - 12e-9) / 1e-9) ** 2)
    assert measure.peak_overshoot(time, [settle], 1.8, 0.0, 20e-9)[0] < 0
    rise, index, at = measure.peak_overshoot(time, [ring, high], 1.8, 0.0, 20e-9)
    assert (rise, index, at) == (pytest.approx(0.05, rel=1e-3), 1, pytest.approx(12e-9, abs=0.02e-9))
    rise, index, at = measure.peak_overshoot(time, [high, ring], 1.8, 0.0, 20e-9)
    assert (rise, index) == (pytest.approx(0.05, rel=1e-3), 0)
    # The window leaves the Gaussian out, so the ring's first peak is the worst.
    # It lies where tan(w t) = w tau, 1.320 ns, at 22.6 mV.
    peak = np.arctan(2 * np.pi / 6 * 5) / (2 * np.pi / 6e-9)
    rise, index, at = measure.peak_overshoot(time, [high, ring], 1.8, 0.0, 5e-9)
    assert index == 1 and at == pytest.approx(peak, abs=0.02e-9)
    assert rise == pytest.approx(0.03 * np.exp(-peak / 5e-9) * np.sin(2 * np.pi * peak / 6e-9), rel=1e-3)


def test_peak_overshoot_refuses_bad_input():
    time = np.linspace(0, 10e-9, 101)
    rail = np.full_like(time, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.peak_overshoot(time, [rail], 1.8, 20e-9, 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.peak_overshoot(time, [], 1.8, 0.0, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.peak_overshoot(time, [rail[:50]], 1.8, 0.0, 10e-9)
    broken = rail.copy()
    broken[40] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.peak_overshoot(time, [rail, broken], 1.8, 0.0, 10e-9)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    columns = measure.read_wrdata(good, ["v(a)", "v(b)"])
    assert columns["v(b)"][1] == 4
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(good, ["v(c)"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.dat", ["v(a)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n0 1\n1e-9 nope\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, ["v(a)"])
    repeated = tmp_path / "repeated.dat"
    repeated.write_text("time v(a)\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n")
    columns = measure.read_wrdata(repeated, ["v(a)"])
    assert list(columns["v(a)"]) == [1, 3, 4]
    backwards = tmp_path / "backwards.dat"
    backwards.write_text("time v(a)\n1e-9 1\n0 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(backwards, ["v(a)"])

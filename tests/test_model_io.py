# ==============================================================================
# test_model_io.py        Model inputs, pulse runs, tables and command
# ==============================================================================

import copy
import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from menip import budget, params, pulses, tables
from menip.params import ModelError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HAND = CASES / "params_tt_hand.json"
RC = CASES / "model_rc"


@pytest.fixture(scope="module")
def hand():
    return json.loads(HAND.read_text())


# ------------------------------------------------------------------------------
# Parameters and codes
# ------------------------------------------------------------------------------

def test_hand_parameters_are_complete(hand):
    checked = params.check_params(hand)
    assert checked["driver_pullup_ohm"][32] == pytest.approx(50.6)
    assert len(checked["clock_delay_ps"]) == 128


@pytest.mark.parametrize("change", [
    lambda p: p.pop("term_ohm"),
    lambda p: p.pop("corner"),
    lambda p: p.__setitem__("zq_offset_mv", p["zq_offset_mv"][:7]),
    lambda p: p.__setitem__("summer_gain", "0.23"),
    lambda p: p.__setitem__("summer_gain", True),
    lambda p: p.__setitem__("summer_gain", float("nan")),
    lambda p: p.__setitem__("vdd", 1800.0),
    lambda p: p["term_ohm"].__setitem__(5, -1.0),
    lambda p: p["slicer_threshold_mv"].__setitem__(3, None),
    lambda p: p.__setitem__("slicer_threshold_mv", p["slicer_threshold_mv"][:64]),
    lambda p: p.__setitem__("slicer_threshold_l3_mv", p["slicer_threshold_l3_mv"] + [200.0]),
])
def test_garbled_parameters_fail(hand, change):
    broken = copy.deepcopy(hand)
    change(broken)
    with pytest.raises(ModelError):
        params.check_params(broken)


def test_unreadable_parameters_fail(tmp_path):
    with pytest.raises(ModelError):
        params.read_params(tmp_path / "missing.json")
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", "vdd": 1.8,')
    with pytest.raises(ModelError):
        params.read_params(path)


def zq_case(offset_mv):
    codes = np.arange(64)
    return {"vdd": 1.8, "zq_offset_mv": [offset_mv] + [0.0] * 7,
            "zq_pullup_ohm": list(6400.0 / np.maximum(codes, 1)),
            "zq_pulldown_ohm": list(3200.0 / np.maximum(codes, 1))}


def test_calibration_ends_before_the_flip():
    # pull-up: 200 ohm at code 32 sits exactly at vdd/2 and still votes 0
    # pull-down: against 200 ohm, 3200/code is above it up to code 15
    assert params.calibrated_codes(zq_case(0.0)) == {"zp": 32, "zn": 15, "rzn": 15}


def test_calibration_follows_the_offset_sign():
    # a negative offset lowers the reference, so a weaker pull-up already votes 1
    assert params.calibrated_codes(zq_case(-20.0))["zp"] == 30
    assert params.calibrated_codes(zq_case(+20.0))["zp"] == 33


def test_calibration_without_a_flip_fails():
    stuck = zq_case(0.0)
    stuck["zq_pullup_ohm"] = [1e6] * 64
    with pytest.raises(ModelError):
        params.calibrated_codes(stuck)
    strong = zq_case(0.0)
    strong["zq_pullup_ohm"] = [10.0] * 64
    with pytest.raises(ModelError):
        params.calibrated_codes(strong)


def test_worst_offset_in_both_orders():
    assert params.worst_offset_mv({"zq_offset_mv": [1.0, -4.0, 3.0]}) == -4.0
    assert params.worst_offset_mv({"zq_offset_mv": [-3.0, 1.0, 4.0]}) == 4.0


def test_codes_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# trained\nzp 30\nzn 29  # pull-down\nrzn 31\nclock_lead_ui 0.5\n")
    codes = params.read_codes(path)
    assert (codes["zp"], codes["zn"], codes["rzn"]) == (30, 29, 31)
    path.write_text("zp 30\nzn 29\nrzn 31\nth0 127\nth3 0\ntl2 64\n")
    codes = params.read_codes(path)
    assert (codes["th0"], codes["th3"], codes["tl2"]) == (127, 0, 64)
    for trim in ("th0 128", "tl3 -1", "th1 64.5"):
        path.write_text(f"zp 30\nzn 29\nrzn 31\n{trim}\n")
        with pytest.raises(ModelError):
            params.read_codes(path)
    for text in ("zp 30\nzn 29\n", "zp 64\nzn 29\nrzn 31\n", "zp 30 1\nzn 29\nrzn 31\n", "zp x\nzn 2\nrzn 3\n"):
        path.write_text(text)
        with pytest.raises(ModelError):
            params.read_codes(path)
    with pytest.raises(ModelError):
        params.read_codes(tmp_path / "absent.txt")


def test_lane_codes_file(tmp_path):
    sys.path.insert(0, str(ROOT / "bench"))
    import lane_stimulus

    good = (ROOT / "bench" / "lane_codes_tt.txt").read_text()
    path = tmp_path / "codes.txt"
    path.write_text(good.replace("\ndl ", "\n# delay\ndl "))
    codes = lane_stimulus.read_codes(path)
    assert codes["zp"] == params.read_codes(ROOT / "bench" / "lane_codes_tt.txt")["zp"]
    for text in (good + "dl 3\n", good.replace("dc ", "dc 1 "), good + "nokit 1\n",
                 good.replace("\ndl ", "\ndl 128 #"), "zp 30\n"):
        path.write_text(text)
        with pytest.raises(SystemExit):
            lane_stimulus.read_codes(path)
    with pytest.raises(SystemExit):
        lane_stimulus.read_codes(tmp_path / "absent.txt")


def test_lane_run_holds_the_compared_words():
    sys.path.insert(0, str(ROOT / "bench"))
    import lane_stimulus

    assert lane_stimulus.run_stop(625e-12) == pytest.approx(108e-9)
    assert lane_stimulus.run_stop(500e-12) == pytest.approx(90.5e-9)
    for ui in (625e-12, 500e-12):
        word = 8 * ui
        stop = lane_stimulus.run_stop(ui)

        # the receive word clock at its latest phase after the start-up window
        first = lane_stimulus.SETTLE + 0.999 * word
        edges = first + word * np.arange(40)
        assert np.count_nonzero(edges + word / 2 <= stop) * 8 >= lane_stimulus.COMPARED
        assert lane_stimulus.sent_uis(ui, stop) * ui > stop - lane_stimulus.FIRST_EDGE
        first, last = lane_stimulus.window(ui)
        assert lane_stimulus.FIRST_EDGE + first * ui > lane_stimulus.SETTLE
        assert lane_stimulus.FIRST_EDGE + last * ui < stop


# ------------------------------------------------------------------------------
# Pulse runs on a pure RC channel
# ------------------------------------------------------------------------------

def rc_reference(time, ui, driver, wire, term, pad=pulses.PAD, step=0.05e-12):
    """Far-end voltage of source, driver, pad, wire, pad and termination, by Heun steps."""
    fine = np.arange(0.0, time[-1] + step, step)
    source = pulses.source_waveform(fine, ui)
    near = far = 0.0
    result = np.empty_like(fine)

    def slopes(near, far, drive):
        into_far = (near - far) / wire
        return ((drive - near) / driver - into_far) / pad, (into_far - far / term) / pad

    for index, drive in enumerate(source):
        result[index] = far
        first = slopes(near, far, drive)
        guess = (near + step * first[0], far + step * first[1])
        second = slopes(*guess, drive)
        near += step * (first[0] + second[0]) / 2
        far += step * (first[1] + second[1]) / 2
    return np.interp(time, fine, result)


@pytest.fixture(scope="module")
def rc_responses(tmp_path_factory):
    work = tmp_path_factory.mktemp("rc")
    return pulses.channel_responses(RC, "twisted", 50.0, 50.0, 50.0, budget.UI, work)


def test_rc_pulse_matches_its_network(rc_responses):
    grid, matrix, cpu = rc_responses
    assert matrix.shape == (8, 8, grid.size)
    reference = rc_reference(grid, budget.UI, 50.0, 26.0, 50.0)
    assert reference.max() == pytest.approx(50 / 126, rel=1e-3)
    assert np.abs(matrix[3, 3] - reference).max() < 2e-3 * reference.max()
    # no coupling in this channel
    assert np.abs(matrix[3, 4]).max() < 1e-6
    assert cpu > 0


def test_rc_link_levels_and_channel(rc_responses):
    grid, matrix, _ = rc_responses
    summer = {"gain": 0.25, "f3db_hz": 20e9, "compression_pct": 0.0, "rejection_db": 20.0}
    link = budget.Link(grid, matrix, 1.8, 50.0, 50.0, 50.0, summer, source=pulses.DELAY + pulses.EDGE / 2)
    assert link.level == pytest.approx(1.8 * 50 / 126, rel=1e-3)
    assert link.channel_ohm == pytest.approx(26.0, abs=0.1)
    # mid mode is half a 1 behind the same impedance
    assert link.target() == pytest.approx(0.25 * link.level / 2, rel=1e-3)


def test_rc_link_takes_the_summer_rejection(rc_responses):
    grid, matrix, _ = rc_responses
    summer = {"gain": 0.25, "f3db_hz": 20e9, "compression_pct": 0.0, "rejection_db": 26.0}
    link = budget.Link(grid, matrix, 1.8, 50.0, 50.0, 50.0, summer, source=pulses.DELAY + pulses.EDGE / 2)
    assert link.rejection == pytest.approx(0.0501, rel=1e-3)
    summer.pop("rejection_db")
    with pytest.raises(KeyError):
        budget.Link(grid, matrix, 1.8, 50.0, 50.0, 50.0, summer, source=pulses.DELAY + pulses.EDGE / 2)


def test_rc_link_model_subeye_on_symbols(rc_responses):
    grid, matrix, _ = rc_responses
    summer = {"gain": 0.25, "f3db_hz": 20e9, "compression_pct": 0.0, "rejection_db": 20.0}
    link = budget.Link(grid, matrix, 1.8, 50.0, 50.0, 50.0, summer, source=pulses.DELAY + pulses.EDGE / 2)
    rng = np.random.default_rng(3)
    symbols = rng.integers(-1, 2, 120)
    levels = np.zeros((8, symbols.size))
    levels[:2] = budget.pair_levels(symbols)
    eyes = budget.symbol_subeye(link, levels, pulses.source_waveform)
    # the full level at the summer, less a few mV of transmit rail collapse
    assert eyes["height"] == pytest.approx(0.25 * link.level, rel=0.03)
    assert eyes["height"] < 0.25 * link.level
    assert eyes["width"] > 0.85


def test_garbled_response_file_fails(tmp_path):
    path = tmp_path / "out.txt"
    header = "time " + " ".join(f"v(r{w})" for w in range(8))
    rows = "\n".join(" ".join(["1e-12"] * 9) for _ in range(12))
    for text in (header + "\n" + rows.replace("1e-12", "x", 1), "time v(r0)\n1 2\n",
                 header + "\n" + rows.replace("1e-12", "nan", 1)):
        path.write_text(text)
        with pytest.raises(ModelError):
            pulses.read_responses(path)
    with pytest.raises(ModelError):
        pulses.read_responses(tmp_path / "missing.txt")


def test_missing_channel_netlist_fails(tmp_path):
    with pytest.raises(ModelError):
        pulses.channel_responses(tmp_path, "twisted", 50.0, 50.0, 50.0, budget.UI, tmp_path / "work")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_sample_instant():
    # 2272 + 180 - 60 - 312.5 ps reduced modulo 625 ps
    path = {"clock_path_ps": 2272.0, "slicer_aperture_ps": 180.0, "data_path_ps": 60.0}
    assert tables.sample_ps(path, 625.0) == pytest.approx(204.5)


def test_sample_instant_needs_the_aperture():
    with pytest.raises(KeyError):
        tables.sample_ps({"clock_path_ps": 2272.0, "data_path_ps": 60.0}, 625.0)


def test_tables_round_trip_and_fail_on_gaps(tmp_path, hand):
    checked = params.check_params(hand)
    levels = {"plus": 0.17, "zero": 0.0, "minus": -0.17, "target": 0.085}
    built = tables.build(checked, levels, (40.0, 580.0), 2.0)
    path = tmp_path / "tables.txt"
    tables.write(path, built, ["test"])
    back = tables.read(path)
    assert back["level_minus_mv"] == [-170.0]
    assert back["target_l_mv"] == [85.0]
    assert len(back["threshold_l3_mv"]) == 128
    # each slicer keeps its own instance's curve, not the shared one
    for name in ("h1", "l0"):
        assert back[f"threshold_{name}_mv"] == pytest.approx(checked[f"slicer_threshold_{name}_mv"], abs=1e-3)
    assert back["threshold_l0_mv"][0] != pytest.approx(back["threshold_h1_mv"][0], abs=1.0)
    text = path.read_text()
    six_bits = " ".join(f"{value:.6g}" for value in back["threshold_h2_mv"][:64])
    lines = [f"threshold_h2_mv {six_bits}" if line.startswith("threshold_h2_mv") else line
             for line in text.splitlines()]
    for broken in (text.replace("noise_mv", "noise"), text.replace("window_hi_ps", "window_hi_ps 1"),
                   text.replace("sample_ps", "sample_ps x"), "\n".join(lines)):
        path.write_text(broken)
        with pytest.raises(ModelError):
            tables.read(path)


def test_hand_tables_follow_their_formula():
    # the logic bench's hand tables, in the layout the model writes
    hand = tables.read(CASES / "tables_tt_hand.txt")
    code = np.arange(128) - 64
    offsets = {"h0": 6, "h1": -4, "h2": 2, "h3": -8, "l0": -5, "l1": 3, "l2": 7, "l3": -2}
    for name, offset in offsets.items():
        expected = 80 + offset + 1.62 * code + 0.004 * code ** 2
        assert np.abs(np.array(hand[f"threshold_{name}_mv"]) - expected).max() < 0.051, name


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def lane_record(path, flip=False):
    sys.path.insert(0, str(ROOT / "bench"))
    import lane_stimulus
    from menip import prbs

    first = prbs.group_stream(15, lane_stimulus.GROUP_SEED, 220)[1]
    symbols = (first[0] - first[1]).tolist()
    if flip:
        symbols[100] = 0 if symbols[100] else 1
    path.write_text(json.dumps({"ui": budget.UI, "symbols": symbols, "seed_second_group": 9}))
    return path


def command(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "model.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def test_command_on_the_rc_channel(tmp_path):
    sent = lane_record(tmp_path / "sent.json")
    result = command("--params", HAND, "--channel-dir", RC, "--out", tmp_path, "--sent", sent,
                     "--lane-height-mv", 150.0)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    height = float(figures["model_subeye_height_mv"])
    assert 150 < height < 180
    assert float(figures["model_height_error_pct"]) == pytest.approx(100 * (height - 150) / 150, abs=0.01)
    for name in ("width_1e12_ui", "subeye_height_mv", "untwisted_height_mv", "untwisted_width_1e12_ui",
                 "pairs_at_11", "extreme_low_subeye_mv", "extreme_high_subeye_mv"):
        assert name in figures
    assert int(figures["pairs_at_11"]) == 0
    assert float(figures["extreme_low_subeye_mv"]) < float(figures["extreme_high_subeye_mv"])
    # the hand delays: one rise 1.4 ps late of the later mean, one fall 0.6 ps early of the earlier
    assert float(figures["tx_edge_closure_ps"]) == pytest.approx(2.0, abs=1e-3)
    assert float(figures["pair_width_ui"]) >= float(figures["subeye_width_ui"])
    tables.read(tmp_path / "tables.txt")
    record = json.loads((tmp_path / "budget.json").read_text())
    assert record["bathtub"]["twisted"]["ber"][0] == pytest.approx(0.5)


def test_command_fails_on_garbled_input(tmp_path, hand):
    path = tmp_path / "params.json"
    for key in ("summer_gain", "summer_rejection_db", "tx_pulse"):
        broken = dict(hand)
        broken.pop(key)
        path.write_text(json.dumps(broken))
        assert command("--params", path, "--channel-dir", RC, "--out", tmp_path).returncode != 0
    path.write_text("not json")
    assert command("--params", path, "--channel-dir", RC, "--out", tmp_path).returncode != 0
    assert command("--params", HAND, "--channel-dir", tmp_path, "--out", tmp_path).returncode != 0
    assert command("--params", HAND, "--out", tmp_path).returncode != 0


def test_lane_record_that_does_not_match_its_seeds_fails(tmp_path):
    sent = lane_record(tmp_path / "sent.json", flip=True)
    result = command("--params", HAND, "--channel-dir", RC, "--out", tmp_path, "--sent", sent)
    assert result.returncode != 0
    assert "symbols sent" in result.stderr


def test_rejection_is_required_and_checked(hand):
    assert params.check_params(hand)["summer_rejection_db"] == 33.4
    assert params.check_params(dict(hand, summer_rejection_db=26.0))["summer_rejection_db"] == 26.0
    missing = dict(hand)
    missing.pop("summer_rejection_db")
    for broken in (missing, dict(hand, summer_rejection_db="high"), dict(hand, summer_rejection_db=-3.0)):
        with pytest.raises(ModelError):
            params.check_params(broken)


def test_peak_distortion_bounds_a_coded_pattern(rc_responses):
    # a slow summer pole leaves real ISI, which no coded sequence may beat
    from menip import prbs

    grid, matrix, _ = rc_responses
    summer = {"gain": 0.25, "f3db_hz": 0.8e9, "compression_pct": 0.0, "rejection_db": 20.0}
    link = budget.Link(grid, matrix, 1.8, 50.0, 50.0, 50.0, summer, source=pulses.DELAY + pulses.EDGE / 2)
    rails = link.rail_terms(pulses.source_waveform)
    worst = [r for r in budget.ppd_budget(link, rails, 0.0) if r["pair"] == (0, 1)]
    levels = np.vstack([prbs.group_stream(15, seed, 600)[1] for seed in (1, 2)])
    eyes = budget.symbol_subeye(link, levels, pulses.source_waveform, settle=8)
    for result in worst:
        seen = eyes[f"{result['eye']}_height"]
        assert result["height"] <= seen
        assert result["height"] > 0.95 * seen
    assert worst[0]["height"] < 0.9 * 0.25 * link.level


# ------------------------------------------------------------------------------
# Transmit pulse source
# ------------------------------------------------------------------------------

def test_ramp_source_is_the_old_trapezoid():
    source = pulses.ramp(budget.UI)
    time = np.linspace(0, 1e-9, 1001)
    assert source(time) == pytest.approx(pulses.source_waveform(time, budget.UI))
    assert source.crossing() == pytest.approx(pulses.DELAY + pulses.EDGE / 2)
    assert source(np.array([pulses.DELAY + 300e-12]))[0] == pytest.approx(1.0)


def test_transmit_delays_near_a_whole_ui(hand):
    # at 2.0 GBd the rises come about one UI after their phase and the falls
    # just under it
    hand["ui_s"] = 500e-12
    hand["tx_rise_delay_ps"] = [514.2, 504.3, 508.7, 500.2, 514.1]
    hand["tx_fall_delay_ps"] = [463.9, 466.4, 463.9, 464.5, 464.6]
    params.check_params(copy.deepcopy(hand))
    for rises, falls in (([514.2, 504.3, 508.7, 500.2, 114.1], hand["tx_fall_delay_ps"]),
                         (hand["tx_rise_delay_ps"], [163.9, 466.4, 463.9, 464.5, 464.6]),
                         ([814.2, 804.3, 808.7, 800.2, 814.1], [763.9, 766.4, 763.9, 764.5, 764.6])):
        changed = copy.deepcopy(hand)
        changed["tx_rise_delay_ps"] = rises
        changed["tx_fall_delay_ps"] = falls
        with pytest.raises(ModelError):
            params.check_params(changed)


def test_transmit_source_from_the_hand_parameters(hand):
    source = pulses.transmit(params.check_params(hand))
    # hand ramp starts 350 ps into the record, 50 ps long
    assert source.crossing() == pytest.approx(pulses.DELAY + 375e-12, abs=0.5e-12)
    assert source(np.array([pulses.DELAY + 700e-12]))[0] == pytest.approx(1.0)
    assert source.stop == pytest.approx(pulses.DELAY + 1799e-12 + pulses.SETTLE)
    lines = source.lines()
    assert lines[0].startswith("vsource source 0 pwl(") and lines[-1] == "+ )"


@pytest.mark.parametrize("change", [
    lambda p: p.pop("tx_pulse"),
    lambda p: p.pop("tx_rise_delay_ps"),
    lambda p: p.pop("tx_supply_ps_per_mv"),
    lambda p: p.__setitem__("tx_pulse", p["tx_pulse"][:50]),
    lambda p: p["tx_pulse"].__setitem__(400, "1"),
    lambda p: p.__setitem__("tx_fall_delay_ps", p["tx_fall_delay_ps"][:4]),
    lambda p: p["tx_rise_delay_ps"].__setitem__(0, 700.0),
    lambda p: p.__setitem__("tx_pulse_step_s", 1.0),
])
def test_garbled_transmit_parameters_fail(hand, change):
    broken = copy.deepcopy(hand)
    change(broken)
    with pytest.raises(ModelError):
        params.check_params(broken)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1e-12, 2e-12, 3e-12], [0.0, 2.0, 2.0, 0.0]),
    ([1e-12, 2e-12, 3e-12, 4e-12], [0.0, 1.0, 1.0, 0.0]),
    ([0.0, 2e-12, 1e-12, 3e-12], [0.0, 1.0, 1.0, 0.0]),
    ([0.0, 1e-12, 2e-12, 3e-12], [0.0, 1.0, 1.0, 0.5]),
    ([0.0, 1e-12, 2e-12], [0.0, 1.0, 0.0]),
])
def test_garbled_source_fails(time, value):
    with pytest.raises(ModelError):
        pulses.Source(time, value, "garbled")

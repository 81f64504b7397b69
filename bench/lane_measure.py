#!/usr/bin/env python3
# ==============================================================================
# lane_measure.py        Lane figures from one run's waveforms
# ==============================================================================

import argparse
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
from menip import capture, measure  # noqa: E402

PAIRS = 4
BITS_PER_UI = 6         # three bits on two pairs, twice over eight wires
MAX_LAG = 120


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--minimum", type=int, default=127, help="fewest symbols for the lag's fit")
    parser.add_argument("--count", type=int, help="symbols to compare, in place of the sent record's")
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)
    sent = json.loads((folder / "sent.json").read_text())
    ui = sent["ui"]
    word_period = 8 * ui
    symbols = sent["symbols"]
    settle = sent["settle"]

    high = [f"v(dh{k})" for k in range(8)]
    low = [f"v(dl{k})" for k in range(8)]
    rails = ["v(vdd_tx)", "v(vss_tx)", "v(vdd_rx)", "v(vss_rx)"]
    currents = ["i(vsupply_tx)", "i(vsupply_rx)", "i(vmeter_txpair)", "i(vmeter_rxpair)", "i(vmeter_rxload)"]
    clocks = ["v(ck)", "v(cko)", "v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(clk200)"]
    decisions = [f"v({kind}{phase})" for kind in "hl" for phase in range(4)] + ["v(xretimer_rx.cw)"]
    wave = measure.read_wrdata(folder / "lane.dat",
                               ["v(sum_p)", "v(sum_n)", "v(bias)", "v(xclock_fe.avg)"] + clocks + high + low
                               + rails + currents + decisions)
    time = wave["time"]
    end = time[-1]
    threshold = args.vdd / 2
    if end <= settle + 16 * ui:
        raise measure.MeasureError(f"the run ends at {end * 1e9:.1f} ns, inside the start-up window")
    after = time >= settle

    # start-up: the bias line, the summer outputs and every clock
    # the bias line hangs from the receive rail, so its settling is judged on Vsg
    bias = wave["v(bias)"][after].mean()
    vsg = wave["v(vdd_rx)"] - wave["v(bias)"]
    print(f"bias_v = {bias:.4f}")
    print(f"bias_vsg_v = {vsg[after].mean():.4f}")
    print(f"bias_settled_ns = {measure.settled_at(time, vsg, vsg[after].mean(), 0.02) * 1e9:.2f}")
    print(f"summer_p_v = {wave['v(sum_p)'][after].mean():.4f}")
    print(f"summer_n_v = {wave['v(sum_n)'][after].mean():.4f}")
    print(f"clock_average_start_v = {wave['v(xclock_fe.avg)'][0]:.4f}")
    print(f"clock_average_end_v = {wave['v(xclock_fe.avg)'][-1]:.4f}")
    for name in clocks:
        edges = measure.rising_edges(time, wave[name], threshold)
        label = name[2:-1]
        if edges.size < 2:
            raise measure.MeasureError(f"{label} does not run")
        print(f"{label}_first_edge_ns = {edges[0] * 1e9:.2f}")
        late = edges[edges > settle]
        if late.size < 2:
            raise measure.MeasureError(f"{label} stops inside the start-up window")
        print(f"{label}_mhz = {(late.size - 1) / (late[-1] - late[0]) * 1e-6:.1f}")
    edges = measure.rising_edges(time, wave["v(cko)"], threshold)
    rms, pp = measure.period_jitter(edges[edges > settle])

    # the clock front end's average still moving shows as a drift of ck's high time
    first = measure.mean_high_time(time, wave["v(ck)"], threshold, settle, settle + 10e-9)
    last = measure.mean_high_time(time, wave["v(ck)"], threshold, end - 10e-9 - 1.5e-9, end - 1.5e-9)
    print(f"ck_high_first_ps = {first * 1e12:.1f}")
    print(f"ck_high_last_ps = {last * 1e12:.1f}")
    print(f"cko_jitter_rms_ps = {rms * 1e12:.2f}")
    print(f"cko_jitter_pp_ps = {pp * 1e12:.2f}")

    # decisions, decoded and compared
    high_words = measure.sample_words(time, wave["v(clk200)"], [wave[n] for n in high], threshold,
                                      word_period / 2, after=settle)
    low_words = measure.sample_words(time, wave["v(clk200)"], [wave[n] for n in low], threshold,
                                     word_period / 2, after=settle)
    received = measure.decode_words(high_words, low_words)

    # the lag from every symbol received, then the errors over the compared
    # window, which opens at the first of them
    _, errors, lag = measure.compare_link(symbols, received, MAX_LAG, minimum=args.minimum)
    compared = 0
    if lag >= 0:
        expected, decided = measure.compared_window(sent, received, lag, args.count)
        compared = len(expected)
        errors = sum(1 for one, other in zip(expected, decided) if one != other)

    # slicer outputs against the retimer's first capture edges
    captures = capture.phase_margins(wave, threshold, settle)
    (setup_phase, setup), (hold_phase, hold) = capture.worst(captures)

    # sub-eyes at the summer output
    difference = wave["v(sum_p)"] - wave["v(sum_n)"]
    eyes = measure.subeyes(time, difference, symbols, ui, settle, MAX_LAG)
    height, width = measure.worst_subeye(eyes)
    edges = measure.rising_edges(time, wave["v(ph0)"], threshold)
    offset = measure.sampling_offset(edges[edges > settle], eyes, ui)

    # supply: the built pair's clocked logic stands for the three pairs not built,
    # in place of the receive stand-in, which draws their slicer and retimer charge
    # on the rail; a bench source's current is negative when it delivers, an
    # ammeter's positive
    def power(name, rail_high, rail_low):
        return measure.mean_power(time, wave[rail_high] - wave[rail_low], wave[name], settle, end)
    supply_tx = measure.mean_power(time, np.full_like(time, args.vdd), -wave["i(vsupply_tx)"], settle, end)
    supply_rx = measure.mean_power(time, np.full_like(time, args.vdd), -wave["i(vsupply_rx)"], settle, end)
    pair_tx = power("i(vmeter_txpair)", "v(vdd_tx)", "v(vss_tx)")
    pair_rx = power("i(vmeter_rxpair)", "v(vdd_rx)", "v(vss_rx)")
    load_rx = power("i(vmeter_rxload)", "v(vdd_rx)", "v(vss_rx)")
    slice_power = supply_tx + supply_rx - load_rx + (PAIRS - 1) * (pair_tx + pair_rx)
    energy = slice_power / (BITS_PER_UI / ui)
    droop = measure.peak_droop(time, wave["v(vdd_tx)"] - wave["v(vss_tx)"], args.vdd, settle, end)

    # rails above the corner's supply over the whole run, and apart over the
    # start-up window and the compared part, where only the data moves them
    rails = [wave["v(vdd_tx)"] - wave["v(vss_tx)"], wave["v(vdd_rx)"] - wave["v(vss_rx)"]]
    overshoot, _, overshoot_at = measure.peak_overshoot(time, rails, args.vdd, time[0], end)
    overshoot_tx = measure.peak_overshoot(time, rails[:1], args.vdd, time[0], end)[0]
    overshoot_rx = measure.peak_overshoot(time, rails[1:], args.vdd, time[0], end)[0]
    startup = measure.peak_overshoot(time, rails, args.vdd, time[0], settle)[0]
    running = measure.peak_overshoot(time, rails, args.vdd, settle, end)[0]

    print(f"symbols = {compared}")
    print(f"symbols_received = {len(received)}")
    print(f"symbol_errors = {errors}")
    print(f"symbol_lag_ui = {lag}")
    print(f"subeye_height_mv = {height * 1e3:.2f}")
    print(f"subeye_width_ui = {width:.4f}")
    print(f"upper_height_mv = {eyes['upper_height'] * 1e3:.2f}")
    print(f"lower_height_mv = {eyes['lower_height'] * 1e3:.2f}")
    print(f"upper_width_ui = {eyes['upper_width']:.4f}")
    print(f"lower_width_ui = {eyes['lower_width']:.4f}")
    print(f"upper_threshold_mv = {eyes['upper_threshold'] * 1e3:.2f}")
    print(f"lower_threshold_mv = {eyes['lower_threshold'] * 1e3:.2f}")
    print(f"sampling_offset_ui = {offset:.3f}")
    for phase, (phase_setup, phase_hold) in captures.items():
        print(f"capture_setup_p{phase}_ps = {phase_setup * 1e12:.1f}")
        print(f"capture_hold_p{phase}_ps = {phase_hold * 1e12:.1f}")
    print(f"capture_setup_ps = {setup * 1e12:.1f}")
    print(f"capture_hold_ps = {hold * 1e12:.1f}")
    print(f"capture_setup_phase = {setup_phase}")
    print(f"capture_hold_phase = {hold_phase}")
    print(f"capture_margin_ps = {min(setup, hold) * 1e12:.1f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.3f}")
    print("energy: both dies' supplies and three more pairs' clocked logic; the bench's"
          " transmit phase generator, on its own supply, is left out")
    print(f"supply_tx_mw = {supply_tx * 1e3:.2f}")
    print(f"supply_rx_mw = {supply_rx * 1e3:.2f}")
    print(f"pair_logic_tx_mw = {pair_tx * 1e3:.3f}")
    print(f"pair_logic_rx_mw = {pair_rx * 1e3:.3f}")
    print(f"receive_standin_mw = {load_rx * 1e3:.3f}")
    print(f"tx_droop_mv = {droop * 1e3:.2f}")
    print(f"rail_overshoot_mv = {overshoot * 1e3:.2f}")
    print(f"rail_overshoot_ns = {overshoot_at * 1e9:.2f}")
    print(f"rail_overshoot_tx_mv = {overshoot_tx * 1e3:.2f}")
    print(f"rail_overshoot_rx_mv = {overshoot_rx * 1e3:.2f}")
    print(f"rail_overshoot_startup_mv = {startup * 1e3:.2f}")
    print(f"rail_overshoot_running_mv = {running * 1e3:.2f}")
    print(f"step_0_to_4_ui = {sent['step_0_to_4_ui']}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"lane_measure: {error}", file=sys.stderr)
        sys.exit(1)

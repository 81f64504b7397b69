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
from menip import measure  # noqa: E402

SETTLE = 30e-9          # start-up left out of every figure
WORD_PERIOD = 5e-9
PAIRS = 4
BITS_PER_UI = 6         # three bits on two pairs, twice over eight wires
MAX_LAG = 120


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--minimum", type=int, default=127, help="fewest symbols to compare")
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)
    sent = json.loads((folder / "sent.json").read_text())
    ui = sent["ui"]
    symbols = sent["symbols"]

    high = [f"v(dh{k})" for k in range(8)]
    low = [f"v(dl{k})" for k in range(8)]
    rails = ["v(vdd_tx)", "v(vss_tx)", "v(vdd_rx)", "v(vss_rx)"]
    currents = ["i(vsupply_tx)", "i(vsupply_rx)", "i(vmeter_txpair)", "i(vmeter_rxpair)"]
    wave = measure.read_wrdata(folder / "lane.dat",
                               ["v(sum_p)", "v(sum_n)", "v(clk200)", "v(ph0)"] + high + low + rails + currents)
    time = wave["time"]
    end = time[-1]

    # decisions, decoded and compared
    threshold = args.vdd / 2
    high_words = measure.sample_words(time, wave["v(clk200)"], [wave[n] for n in high], threshold,
                                      WORD_PERIOD / 2, after=SETTLE)
    low_words = measure.sample_words(time, wave["v(clk200)"], [wave[n] for n in low], threshold,
                                     WORD_PERIOD / 2, after=SETTLE)
    received = measure.decode_words(high_words, low_words)
    compared, errors, lag = measure.compare_link(symbols, received, MAX_LAG, minimum=args.minimum)

    # sub-eyes at the summer output
    difference = wave["v(sum_p)"] - wave["v(sum_n)"]
    eyes = measure.subeyes(time, difference, symbols, ui, SETTLE, MAX_LAG)
    height, width = measure.worst_subeye(eyes)
    edges = measure.rising_edges(time, wave["v(ph0)"], threshold)
    offset = measure.sampling_offset(edges[edges > SETTLE], eyes, ui)

    # supply: the built pair's clocked logic stands for the three pairs not built;
    # a bench source's current is negative when it delivers, an ammeter's positive
    def power(name, rail_high, rail_low):
        return measure.mean_power(time, wave[rail_high] - wave[rail_low], wave[name], SETTLE, end)
    supply_tx = measure.mean_power(time, np.full_like(time, args.vdd), -wave["i(vsupply_tx)"], SETTLE, end)
    supply_rx = measure.mean_power(time, np.full_like(time, args.vdd), -wave["i(vsupply_rx)"], SETTLE, end)
    pair_tx = power("i(vmeter_txpair)", "v(vdd_tx)", "v(vss_tx)")
    pair_rx = power("i(vmeter_rxpair)", "v(vdd_rx)", "v(vss_rx)")
    slice_power = supply_tx + supply_rx + (PAIRS - 1) * (pair_tx + pair_rx)
    energy = slice_power / (BITS_PER_UI / ui)
    droop = measure.peak_droop(time, wave["v(vdd_tx)"] - wave["v(vss_tx)"], args.vdd, SETTLE, end)

    print(f"symbols = {compared}")
    print(f"symbol_errors = {errors}")
    print(f"symbol_lag_ui = {lag}")
    print(f"subeye_height_mv = {height * 1e3:.2f}")
    print(f"subeye_width_ui = {width:.4f}")
    print(f"upper_height_mv = {eyes['upper_height'] * 1e3:.2f}")
    print(f"lower_height_mv = {eyes['lower_height'] * 1e3:.2f}")
    print(f"upper_width_ui = {eyes['upper_width']:.4f}")
    print(f"lower_width_ui = {eyes['lower_width']:.4f}")
    print(f"sampling_offset_ui = {offset:.3f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.3f}")
    print(f"supply_tx_mw = {supply_tx * 1e3:.2f}")
    print(f"supply_rx_mw = {supply_rx * 1e3:.2f}")
    print(f"pair_logic_tx_mw = {pair_tx * 1e3:.3f}")
    print(f"pair_logic_rx_mw = {pair_rx * 1e3:.3f}")
    print(f"tx_droop_mv = {droop * 1e3:.2f}")
    print(f"step_0_to_4_ui = {sent['step_0_to_4_ui']}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"lane_measure: {error}", file=sys.stderr)
        sys.exit(1)

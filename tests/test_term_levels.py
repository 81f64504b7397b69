# ==============================================================================
# test_term_levels.py        Termination levels deck on a known leg
# ==============================================================================

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "blocks" / "rx_term_levels.spice"
SOURCE_OHM = 76.25
VDD = 1.8
UNIT_OHM = 1600.0
SLOPE = 0.2          # leg conductance rises by 20% a volt

# The leg conducts code/1600 ohm, rising with the pad voltage, so each level
# has its own answer and a swapped level or code bit shows.
STAND_IN = f"""
.subckt rx_term pad tap zn0 zn1 zn2 zn3 zn4 zn5 vdd vss
bleg pad vss i = v(pad, vss) * (v(zn0) + 2*v(zn1) + 4*v(zn2) + 8*v(zn3) + 16*v(zn4) + 32*v(zn5))
+               / (v(vdd) * {UNIT_OHM}) * (1 + {SLOPE} * v(pad, vss))
rtap tap pad 100
.ends rx_term
.param vdd = {VDD}
"""


def run_deck(tmp_path, code):
    text = DECK.read_text()
    include = ".include ../../spice/rx_term.spice"
    assert include in text
    text = text.replace(include, STAND_IN).replace(".param code = 32", f".param code = {code}")
    deck = tmp_path / "levels.spice"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    figures = dict(re.findall(r"^(\w+) = (\S+)\s*$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def leg(drive, code):
    """Pad voltage and leg resistance behind the source, by bisection."""
    low, high = 0.0, drive
    for _ in range(200):
        pad = (low + high) / 2
        current = pad * code / UNIT_OHM * (1 + SLOPE * pad)
        if (drive - pad) / SOURCE_OHM > current:
            low = pad
        else:
            high = pad
    return pad, UNIT_OHM / code / (1 + SLOPE * pad)


@pytest.mark.parametrize("code", [32, 42, 24])
def test_levels_on_a_known_leg(tmp_path, code):
    figures = run_deck(tmp_path, code)
    assert figures["code"] == code
    for name, drive in (("one", VDD), ("mid", VDD / 2), ("zero", 0.01)):
        pad, ohm = leg(drive, code)
        assert figures[f"level_{name}_v"] == pytest.approx(pad, rel=1e-4)
        assert figures[f"rterm_{name}_ohm"] == pytest.approx(ohm, rel=1e-4)
    assert figures["rterm_zero_ohm"] > figures["rterm_mid_ohm"] > figures["rterm_one_ohm"]


def test_broken_deck_prints_no_figures(tmp_path):
    figures = run_deck(tmp_path, "nonsense(")
    assert "rterm_one_ohm" not in figures

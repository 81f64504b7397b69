# ==============================================================================
# test_benches.py        Hand-run configurations of the block benches
# ==============================================================================

import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGS = ("bench/blocks.toml", "bench/crossed.toml")
OWN_MODELS = re.compile(r"^\s*\.(include|lib)\s+\S*(build/models|libs\.tech|sky130\.lib)", re.I | re.M)


def benches(config):
    with open(ROOT / config, "rb") as handle:
        return tomllib.load(handle).get("bench", [])


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("config", CONFIGS)
def test_configuration_outside_ci(config):
    assert not config.startswith("signoff/")


def test_corners_are_the_signoff_corners():
    with open(ROOT / "bench/blocks.toml", "rb") as handle:
        blocks = tomllib.load(handle)
    assert blocks["include"] == "signoff/menip.limits.toml"
    assert "corner" not in blocks


def test_crossed_corners_differ_from_signoff_corners():
    with open(ROOT / "signoff/menip.limits.toml", "rb") as handle:
        locked = {(c["process"], c["vdd"], c["temp"], c.get("res"), c.get("cap"))
                  for c in tomllib.load(handle)["corner"]}
    with open(ROOT / "bench/crossed.toml", "rb") as handle:
        crossed = tomllib.load(handle)["corner"]
    assert len(crossed) == 4
    for corner in crossed:
        assert 1.71 <= corner["vdd"] <= 1.89
        assert -40 <= corner["temp"] <= 105
        assert corner["res"] == corner["cap"]
        key = (corner["process"], corner["vdd"], corner["temp"], corner["res"], corner["cap"])
        assert key not in locked


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("config", CONFIGS)
def test_decks_take_models_from_the_configuration(config):
    for bench in benches(config):
        deck = ROOT / bench["deck"]
        assert deck.exists(), f"{bench['deck']} is listed but missing"
        text = deck.read_text()
        assert not OWN_MODELS.search(text), f"{bench['deck']} includes its own models"
        assert "num_threads=1" in text, f"{bench['deck']} runs on more than one thread"


def test_model_include_is_caught():
    assert OWN_MODELS.search(".include ../../build/models/tt.spice\n")
    assert OWN_MODELS.search(".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n")
    assert not OWN_MODELS.search(".include ../../spice/rx_term.spice\n")


@pytest.mark.parametrize("deck, figure", [("bench/slicer_trim.spice", "threshold_error_mv"),
                                          ("bench/summer_rejection.spice", "rejection_db")])
def test_mismatch_deck_prints_its_figure(deck, figure):
    text = (ROOT / deck).read_text()
    assert re.search(rf'echo "{figure} = \$&\w+"', text)
    assert text.splitlines()[0].startswith(pathlib.Path(deck).stem + " ")

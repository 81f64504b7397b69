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


# ------------------------------------------------------------------------------
# Trim pins of the slicer and the front end
# ------------------------------------------------------------------------------

TRIMMED = ("rx_slicer", "rx_front")


def cards(text):
    """Netlist cards with their + continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return [card.split() for card in joined]


def subckt_pins(text, name):
    for fields in cards(text):
        if fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise AssertionError(f"no subckt {name}")


def instance_nodes(text, name):
    """Node lists of every instance of a subckt in a deck."""
    found = []
    for fields in cards(text):
        if fields[0][0].lower() != "x":
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        if positional and positional[-1] == name:
            found.append(positional[:-1])
    return found


def test_trim_pins_are_seven_bits():
    slicer = subckt_pins((ROOT / "spice/rx_slicer.spice").read_text(), "rx_slicer")
    front = subckt_pins((ROOT / "spice/rx_front.spice").read_text(), "rx_front")
    assert [pin for pin in slicer if re.fullmatch(r"t\d", pin)] == [f"t{bit}" for bit in range(7)]
    for side in ("th", "tl"):
        assert [pin for pin in front if pin.startswith(side)] == [f"{side}{bit}" for bit in range(7)]


def test_every_instance_has_the_cell_pins():
    pins = {name: len(subckt_pins((ROOT / f"spice/{name}.spice").read_text(), name)) for name in TRIMMED}
    decks = sorted((ROOT / "bench").rglob("*.spice")) + sorted((ROOT / "spice").glob("*.spice"))
    seen = 0
    for deck in decks:
        text = deck.read_text()
        for name in TRIMMED:
            for nodes in instance_nodes(text, name):
                seen += 1
                assert len(nodes) == pins[name], f"{deck.relative_to(ROOT)}: {name} with {len(nodes)} nodes"
    assert seen >= 40


def test_six_bit_instance_is_caught():
    six = "xhigh sum_p sum_n clk t0 t1 t2 t3 t4 t5 q vdd vss rx_slicer\n"
    seven = "xhigh sum_p sum_n clk t0 t1 t2 t3 t4 t5 t6 q vdd vss rx_slicer\n"
    front = "xf a b z0 z1 z2 z3 z4 z5 bias clk\n+ " + " ".join(f"th{b}" for b in range(7)) + "\n+ " + \
            " ".join(f"tl{b}" for b in range(7)) + " h l op on vdd vss rx_front\n"
    assert [len(nodes) for nodes in instance_nodes(six, "rx_slicer")] == [12]
    assert [len(nodes) for nodes in instance_nodes(seven, "rx_slicer")] == [13]
    assert [len(nodes) for nodes in instance_nodes(front, "rx_front")] == [30]
    assert instance_nodes("* xhigh a b rx_slicer\n", "rx_slicer") == []

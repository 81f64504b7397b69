# ==============================================================================
# test_slicer_offsets.py        Slicer offsets, their devices and alter block
# ==============================================================================

import os
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import slicer_offsets as offsets  # noqa: E402


# ------------------------------------------------------------------------------
# Sigma and the committed draws
# ------------------------------------------------------------------------------

def test_device_sigma_known_answer():
    # 5.856 mV um over sqrt(0.15 um x 5.5 um) and over sqrt(0.15 um x 3.9 um)
    assert offsets.device_sigma_mv(5.856e-3, 1.0, 5.5) == pytest.approx(6.447, abs=1e-3)
    assert offsets.device_sigma_mv(5.856e-3, 1.0, 3.9) == pytest.approx(7.656, abs=1e-3)
    assert offsets.device_sigma_mv(5.856e-3, 2.0, 3.9) == pytest.approx(15.313, abs=1e-3)


def test_committed_offsets_read():
    found = offsets.read()
    assert found["seed"] == offsets.SEED
    assert found["sigma_mv"] == pytest.approx(10.375, abs=1e-3)
    assert list(found["offsets_mv"]) == offsets.SLICERS


def test_committed_offsets_match_their_generator(tmp_path):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is needed to read the kit's matching data"
    path = tmp_path / "slicer_offsets.txt"
    offsets.generate(os.environ["PDK_ROOT"], path)
    assert path.read_text() == offsets.OFFSETS.read_text()


def test_kit_parameter_must_be_single(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(".param mismatch_factor=1\n.param mismatch_factor=1\n+ other = 2\n")
    assert offsets.kit_parameter(path, "mismatch_factor") == 1.0
    path.write_text(".param mismatch_factor=1\n.param mismatch_factor=2\n")
    with pytest.raises(offsets.OffsetError):
        offsets.kit_parameter(path, "mismatch_factor")
    with pytest.raises(offsets.OffsetError):
        offsets.kit_parameter(path, "sw_mm_vth0_sky130_fd_pr__pfet_01v8")


def test_offsets_missing_or_garbled_fail(tmp_path):
    good = offsets.OFFSETS.read_text()
    path = tmp_path / "offsets.txt"
    for broken in (good.replace("offset_l2_mv", "offset_l2"),
                   re.sub(r"(?m)^offset_h3_mv\s+\S+", "offset_h3_mv x", good),
                   re.sub(r"(?m)^sigma_mv\s+\S+", "sigma_mv 10 11", good),
                   good + "offset_h0_mv 1.0\n",
                   re.sub(r"(?m)^offset_h3_mv\s+\S+", "offset_h3_mv 90.0", good)):
        path.write_text(broken)
        with pytest.raises(offsets.OffsetError):
            offsets.read(path)
    with pytest.raises(offsets.OffsetError):
        offsets.read(tmp_path / "missing.txt")


# ------------------------------------------------------------------------------
# Input devices of the drawn front end
# ------------------------------------------------------------------------------

PFET = "sky130_fd_pr__pfet_01v8"


def front_netlist(extra="", drop=None, swap=False):
    """An extraction-like rx_front: each input device drawn as two halves,
    in the renumbered order that an extraction gives them."""
    rows = [
        ("X12", "xhigh_drain_p", "outp", "xhigh_tail", 2.75),
        ("X7", "xhigh_tail", "outp", "xhigh_drain_p", 2.75),
        ("X30", "xhigh_drain_n", "outn", "xhigh_tail", 1.73),
        ("X3", "xhigh_tail", "outn", "xhigh_drain_n", 1.73),
        ("X41", "xlow_tail", "outn", "xlow_drain_p", 2.75),
        ("X40", "xlow_drain_p", "outn", "xlow_tail", 2.75),
        ("X9", "xlow_drain_n", "outp", "xlow_tail", 1.73),
        ("X2", "xlow_tail", "outp", "xlow_drain_n", 1.73),
    ]
    lines = [".subckt rx_front pad0 pad1 outp outn vdd vss"]
    for name, drain, gate, source, width in rows:
        if name == drop:
            continue
        if swap and name in ("X12", "X30"):
            width = 4.48 - width
        lines.append(f"{name} {drain} {gate} {source} vdd {PFET} ad=0.8 pd=6.08 as=0.8 ps=6.08 w={width} l=0.15")
    lines.append("X5 xhigh_latch_reset xhigh_latch_set xhigh_drain_p vdd " + PFET + " w=2 l=0.15")
    lines.append(extra)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_front_inputs_found_by_connection():
    found = offsets.front_inputs(front_netlist())
    assert sorted(found["high"]["inp"]) == ["x12", "x7"]
    assert sorted(found["high"]["inn"]) == ["x3", "x30"]
    assert sorted(found["low"]["inp"]) == ["x40", "x41"]
    assert sorted(found["low"]["inn"]) == ["x2", "x9"]


def test_front_inputs_missing_device_fails():
    with pytest.raises(offsets.OffsetError):
        offsets.front_inputs(front_netlist(drop="X9"))


def test_front_inputs_wrong_widths_fail():
    with pytest.raises(offsets.OffsetError):
        offsets.front_inputs(front_netlist(swap=True))


def test_front_inputs_stray_device_fails():
    stray = f"X99 xother outp vdd vdd {PFET} w=1 l=0.15"
    with pytest.raises(offsets.OffsetError):
        offsets.front_inputs(front_netlist(extra=stray))


def test_front_inputs_without_the_cell_fail():
    with pytest.raises(offsets.OffsetError):
        offsets.front_inputs(front_netlist().replace(".ends", ""))
    with pytest.raises(offsets.OffsetError):
        offsets.front_inputs("")


# ------------------------------------------------------------------------------
# Alter block
# ------------------------------------------------------------------------------

SLICER = f"""* rx_slicer
.subckt rx_slicer inp inn clk q vdd vss
xinp drain_p inp tail vdd {PFET} w=5.5 l=0.15
xinn drain_n inn tail vdd {PFET} w=3.46 l=0.15
xlatp latch_reset latch_set drain_p vdd {PFET} w=2 l=0.15
.ends rx_slicer
"""


def shifts(text):
    """{device: shift in V} of an alter block."""
    found = re.findall(r"^alter @(\S+)\[delvto\] = kit_delvto \+ \((\S+)\)$", text, re.M)
    return {device: float(value) for device, value in found}


def test_control_puts_half_the_offset_on_each_side():
    text = SLICER + front_netlist()
    placed = offsets.placements(text, ["h0=xfront/high", "l2=xlow2"])
    block = offsets.control({"h0": 6.0, "l2": -3.0}, placed, "test")
    found = shifts(block)
    assert found["m.xlow2.xinp.msky130_fd_pr__pfet_01v8"] == pytest.approx(-1.5e-3)
    assert found["m.xlow2.xinn.msky130_fd_pr__pfet_01v8"] == pytest.approx(1.5e-3)
    assert found["m.xfront.x12.msky130_fd_pr__pfet_01v8"] == pytest.approx(3e-3)
    assert found["m.xfront.x7.msky130_fd_pr__pfet_01v8"] == pytest.approx(3e-3)
    assert found["m.xfront.x30.msky130_fd_pr__pfet_01v8"] == pytest.approx(-3e-3)
    assert len(found) == 6
    assert block.startswith("*") and ".control" in block and block.rstrip().endswith(".endc")


def test_schematic_slicer_resized_fails():
    with pytest.raises(offsets.OffsetError):
        offsets.placements(SLICER.replace("w=3.46", "w=4.2"), ["h1=xhigh1"])


def test_bad_placements_fail():
    text = SLICER + front_netlist()
    for places in (["h9=xhigh1"], ["h1"], ["h1=xhigh1", "h1=xhigh2"], ["h0=xfront/middle"]):
        with pytest.raises(offsets.OffsetError):
            offsets.placements(text, places)


def test_command_line_fails_without_netlist(tmp_path):
    assert offsets.main(["control", "--netlist", str(tmp_path / "none.spice"),
                         "--out", str(tmp_path / "out.spice"), "h1=xhigh1"]) == 1
    assert not (tmp_path / "out.spice").exists()

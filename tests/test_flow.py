# ==============================================================================
# test_flow.py        Figures read from the OpenROAD flow's reports
# ==============================================================================

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "flow"
BASE = pathlib.Path("sky130hd", "menip_logic", "base")
SLACKS = pathlib.Path("reports") / BASE / "6_corner_slack.rpt"
SDC = pathlib.Path("results") / BASE / "6_1_fill.sdc"
ROUTE = pathlib.Path("logs") / BASE / "5_2_route.json"
FINISH = pathlib.Path("logs") / BASE / "6_report.json"


def figures(folder):
    result = subprocess.run(["tclsh", str(ROOT / "flow" / "flow.tcl"), "-report", str(folder)],
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        return None
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASE, folder)
    return folder


def write_slacks(folder, rows):
    lines = [f"{corner:<6} {check:<6} {slack:10.4f}" for corner, check, slack in rows]
    (folder / SLACKS).write_text("\n".join(lines) + "\n")


def replace(folder, path, old, new):
    text = (folder / path).read_text()
    assert old in text
    (folder / path).write_text(text.replace(old, new))


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_committed_case():
    assert figures(CASE) == {
        "setup_slack_ns": 0.4321,
        "hold_slack_ns": 0.0456,
        "derate_pct": 5.0,
        "route_violations": 0,
        "cell_area_um2": 207364.5,
    }


# ------------------------------------------------------------------------------
# Worst of the two corners, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast", [(0.31, 0.87), (0.87, 0.31)])
def test_setup_is_the_worse_corner(case, slow, fast):
    write_slacks(case, [("slow", "setup", slow), ("slow", "hold", 0.2),
                        ("fast", "setup", fast), ("fast", "hold", 0.2)])
    assert figures(case)["setup_slack_ns"] == 0.31


@pytest.mark.parametrize("slow, fast", [(0.12, 0.05), (0.05, 0.12)])
def test_hold_is_the_worse_corner(case, slow, fast):
    write_slacks(case, [("fast", "hold", fast), ("fast", "setup", 1.0),
                        ("slow", "hold", slow), ("slow", "setup", 1.0)])
    assert figures(case)["hold_slack_ns"] == 0.05


def test_negative_slack_keeps_its_sign(case):
    write_slacks(case, [("slow", "setup", -0.25), ("slow", "hold", 0.2),
                        ("fast", "setup", 0.9), ("fast", "hold", -0.0123)])
    values = figures(case)
    assert values["setup_slack_ns"] == -0.25
    assert values["hold_slack_ns"] == -0.0123


@pytest.mark.parametrize("early, late, percent", [("0.9700", "1.0500", 3.0),
                                                  ("0.9500", "1.0800", 5.0)])
def test_derate_is_the_smaller_side(case, early, late, percent):
    replace(case, SDC, "-early 0.9500", f"-early {early}")
    replace(case, SDC, "-late 1.0500", f"-late {late}")
    assert figures(case)["derate_pct"] == percent


def test_route_violations(case):
    replace(case, ROUTE, '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 17')
    assert figures(case)["route_violations"] == 17


# ------------------------------------------------------------------------------
# Reports that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", [SLACKS, SDC, ROUTE, FINISH])
def test_missing_report(case, path):
    (case / path).unlink()
    assert figures(case) is None


def test_missing_corner(case):
    write_slacks(case, [("slow", "setup", 0.4), ("slow", "hold", 0.1)])
    assert figures(case) is None


def test_wrong_corner(case):
    replace(case, SLACKS, "fast   setup", "typ    setup")
    assert figures(case) is None


def test_corner_given_twice(case):
    write_slacks(case, [("slow", "setup", 0.4), ("slow", "hold", 0.1), ("fast", "setup", 0.9),
                        ("fast", "hold", 0.2), ("slow", "setup", 0.5)])
    assert figures(case) is None


def test_garbled_slack(case):
    replace(case, SLACKS, "0.2100", "0.21oo")
    assert figures(case) is None


def test_missing_late_derate(case):
    replace(case, SDC, "set_timing_derate -late 1.0500\n", "")
    assert figures(case) is None


def test_derate_on_cells_only(case):
    replace(case, SDC, "-early 0.9500", "-early -cell_delay 0.9500")
    assert figures(case) is None


def test_missing_route_count(case):
    replace(case, ROUTE, '"detailedroute__route__drc_errors": 0,\n', "")
    assert figures(case) is None


def test_garbled_area(case):
    replace(case, FINISH, "207364.5", '"n/a"')
    assert figures(case) is None


def test_truncated_json(case):
    text = (case / FINISH).read_text()
    (case / FINISH).write_text(text[: len(text) // 2])
    assert figures(case) is None

# ==============================================================================
# test_make.py        Hand-run targets build what their benches read
# ==============================================================================

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def clean_tree(destination):
    """The committed files alone, as a fresh clone holds them."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True,
                            capture_output=True).stdout.decode().split("\0")
    for name in filter(None, listed):
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if (ROOT / name).is_file():
            shutil.copy2(ROOT / name, target)
    return destination


@pytest.mark.parametrize("target", ["lane", "lane_2g0", "budget"])
def test_bench_target_draws_the_front_end_first(tmp_path, target):
    tree = clean_tree(tmp_path / "clone")
    assert not (tree / "build").exists()
    plan = subprocess.run(["make", "-n", target, "CORNER=tt"], cwd=tree, check=True,
                          capture_output=True, text=True).stdout
    drawn = plan.find("layout/$cell.tcl")
    simulated = plan.find("signoff sim")
    assert drawn >= 0, plan
    assert simulated > drawn, plan
    for cell in ("rx_term", "rx_summer", "rx_slicer", "rx_front"):
        assert cell in plan[:simulated]


def test_unknown_target_fails(tmp_path):
    tree = clean_tree(tmp_path / "clone")
    result = subprocess.run(["make", "-n", "nolane"], cwd=tree, capture_output=True, text=True)
    assert result.returncode != 0

# ==============================================================================
# test_link.py        Options of the link and training scripts
# ==============================================================================

import os
import pathlib
import subprocess
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGIC = ROOT / "bench" / "logic"


def signoff_env(tmp_path, **extra):
    return dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt",
                SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                **extra)


@pytest.mark.parametrize("jobs", ["0", "17", "two"])
def test_link_refuses_a_bad_count(tmp_path, jobs):
    env = signoff_env(tmp_path, MENIP_JOBS=jobs)
    result = subprocess.run(["tclsh", str(ROOT / "bench" / "link.tcl"), "budget"], env=env,
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 1
    assert "MENIP_JOBS" in result.stderr


def test_training_refuses_a_missing_executable(tmp_path):
    result = subprocess.run(["tclsh", str(LOGIC / "train.tcl"),
                             "-tables", str(ROOT / "tests" / "cases" / "tables_tt_hand.txt"),
                             "-codes-in", str(ROOT / "bench" / "lane_codes_tt.txt"),
                             "-codes-out", str(tmp_path / "codes.txt"), "-dir", str(tmp_path),
                             "-executable", str(tmp_path / "missing")],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 1
    assert "not an executable" in result.stderr
    assert not (tmp_path / "codes.txt").exists()
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("arguments", [[], ["one", "two"]])
def test_compile_needs_one_folder(arguments):
    result = subprocess.run(["tclsh", str(LOGIC / "compile.tcl"), *arguments],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 1
    assert "usage" in result.stderr


def test_failed_step_stops_the_steps_beside_it(tmp_path):
    # The block runs fail at once on a missing header, while the Verilator
    # build beside them would take half a minute.
    result = subprocess.run(["tclsh", str(ROOT / "bench" / "link.tcl"), "budget"],
                            env=signoff_env(tmp_path, MENIP_JOBS="2"), capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "block_runs failed" in result.stderr
    time.sleep(0.5)
    table = subprocess.run(["ps", "-e", "-ww", "-o", "args="], capture_output=True, text=True, check=True).stdout
    assert str(tmp_path) not in table
    assert not (tmp_path / "training" / "build" / "obj" / "menip_logic_bench").exists()

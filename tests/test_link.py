# ==============================================================================
# test_link.py        Options of the link and training scripts
# ==============================================================================

import os
import pathlib
import subprocess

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

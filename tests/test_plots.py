# ==============================================================================
# test_plots.py        Plot scripts refuse a missing or garbled run
# ==============================================================================

import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPTS = [
    ["bench/plot_lane.py", "--corner", "ss"],
    ["doc/plots/plot_bathtub.py", "--corner", "tt"],
    ["bench/logic/plot_training.py", "--corner", "tt"],
    ["channel/plot_channel_loss.py"],
]


def run(script, folder, out):
    command = [sys.executable, str(ROOT / script[0]), str(folder), *script[1:], "--name", "test run", "--out", str(out)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda script: pathlib.Path(script[0]).stem)
def test_missing_run_fails(tmp_path, script):
    out = tmp_path / "plot.png"
    result = run(script, tmp_path / "no_run" / "build" / "signoff" / "menip", out)
    assert result.returncode != 0
    assert not out.exists()


def test_bathtub_of_another_corner_fails(tmp_path):
    folder = tmp_path / "build" / "signoff" / "menip"
    budget = folder / "spec" / "budget" / "tt" / "model" / "budget.json"
    budget.parent.mkdir(parents=True)
    curve = {"ber": [0.5, 1e-15], "left_ui": [0.2, 0.3], "right_ui": [0.8, 0.7]}
    record = {"corner": "ss", "assumed": {"noise_mv_rms": 2.0, "random_jitter_ps_rms": 5.0},
              "bathtub": {"twisted": curve, "untwisted": curve}}
    budget.write_text(json.dumps(record))
    out = tmp_path / "plot.png"
    assert run(SCRIPTS[1], folder, out).returncode != 0
    record["corner"] = "tt"
    budget.write_text(json.dumps(record))
    assert run(SCRIPTS[1], folder, out).returncode == 0
    assert out.stat().st_size > 1000
    budget.write_text(json.dumps(record)[:-20])
    assert run(SCRIPTS[1], folder, tmp_path / "garbled.png").returncode != 0

# ==============================================================================
# test_queue.py        Concurrent ngspice runs of the block benches
# ==============================================================================

import os
import pathlib
import subprocess
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
QUEUE = ROOT / "bench" / "runs" / "queue.tcl"

# A stand-in for ngspice: the deck's first line is the seconds it sleeps,
# the second its exit status. Starts and ends go to one shared file.
FAKE_NGSPICE = """#!/bin/bash
echo start >> "$EVENTS"
read -r seconds < "$2"
status=$(sed -n 2p "$2")
sleep "$seconds" &
trap 'kill $!; exit 143' TERM
wait $!
echo end >> "$EVENTS"
exit "$status"
"""

DRIVER = """
source {queue}
set queue::jobs [lindex $argv 0]
foreach {{name seconds status}} [lrange $argv 1 end] {{
    set folder [file join [pwd] $name]
    file mkdir $folder
    set out [open [file join $folder deck.spice] w]
    puts $out "$seconds\\n$status"
    close $out
    queue::add $name $folder deck.spice
}}
if {{[info exists env(STOP_AFTER)]}} {{
    after $env(STOP_AFTER) queue::stop
}}
foreach {{name seconds status}} [lrange $argv 1 end] {{
    set run [queue::wait $name]
    puts "$name [expr {{[dict get $run error] eq {{}} ? {{passed}} : {{failed}}}}]"
}}
"""


def run_queue(tmp_path, jobs, runs, stop_after=None):
    """Runs (name, seconds, status) through the queue; returns each run's outcome,
    the most runs seen at once and the wall time."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir(exist_ok=True)
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    driver = tmp_path / "driver.tcl"
    driver.write_text(DRIVER.format(queue=QUEUE))
    events = tmp_path / "events.txt"
    events.write_text("")
    env = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", EVENTS=str(events))
    if stop_after is not None:
        env["STOP_AFTER"] = str(stop_after)
    arguments = [str(jobs)] + [str(item) for run in runs for item in run]
    start = time.monotonic()
    result = subprocess.run(["tclsh", str(driver), *arguments], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=60)
    wall = time.monotonic() - start
    assert result.returncode == 0, result.stderr
    outcome = dict(line.split() for line in result.stdout.splitlines())
    running = most = 0
    for line in events.read_text().split():
        running += 1 if line == "start" else -1
        most = max(most, running)
    return outcome, most, wall


def test_runs_share_the_given_count_of_places(tmp_path):
    runs = [(f"run{index}", 0.4, 0) for index in range(6)]
    outcome, most, wall = run_queue(tmp_path, 3, runs)
    assert outcome == {name: "passed" for name, _, _ in runs}
    assert most == 3
    assert wall < 6 * 0.4
    for name, _, _ in runs:
        times = (tmp_path / name / "times.txt").read_text()
        assert times.count("s") == 4


def test_one_place_runs_one_at_a_time(tmp_path):
    outcome, most, _ = run_queue(tmp_path, 1, [("first", 0.2, 0), ("second", 0.2, 0), ("third", 0.2, 0)])
    assert set(outcome.values()) == {"passed"}
    assert most == 1


@pytest.mark.parametrize("order", [("bad", "good"), ("good", "bad")])
def test_failed_run_is_reported_as_failed_in_both_orders(tmp_path, order):
    status = {"bad": 1, "good": 0}
    outcome, _, _ = run_queue(tmp_path, 2, [(name, 0.2, status[name]) for name in order])
    assert outcome == {"bad": "failed", "good": "passed"}


def test_stop_ends_running_runs(tmp_path):
    runs = [("long", 30, 0), ("longer", 30, 0)]
    outcome, most, wall = run_queue(tmp_path, 2, runs, stop_after=500)
    assert outcome == {"long": "failed", "longer": "failed"}
    assert most == 2
    assert wall < 10


def test_wait_for_a_run_never_queued_fails(tmp_path):
    script = tmp_path / "never.tcl"
    script.write_text(f"source {QUEUE}\nqueue::wait nothing\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
    assert "never queued" in result.stderr


def test_run_queued_twice_fails(tmp_path):
    script = tmp_path / "twice.tcl"
    script.write_text(f"source {QUEUE}\nset queue::jobs 0\n"
                      f"queue::add same {tmp_path} deck.spice\nqueue::add same {tmp_path} deck.spice\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
    assert "queued twice" in result.stderr


@pytest.mark.parametrize("jobs", ["0", "17", "two", ""])
def test_block_runs_refuse_a_bad_count(jobs):
    result = subprocess.run(["tclsh", str(ROOT / "bench" / "runs" / "block_runs.tcl"), "-jobs", jobs],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 1
    assert "-jobs" in result.stderr

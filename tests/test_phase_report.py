"""Tests of tools/phase_report.py on the small runs in tests/cases/phase."""

import os
import subprocess
import sys

from conftest import CASES, ROOT

SCRIPT = os.path.join(ROOT, "tools", "phase_report.py")
PHASE = os.path.join(CASES, "phase")


def report(run):
    return subprocess.run(
        [sys.executable, SCRIPT, os.path.join(PHASE, run), "--command", "SWEEP", "--phases", "20=0,180"],
        capture_output=True, text=True, timeout=60)


def test_every_point_and_the_worst_phase_are_reported():
    proc = report("good")
    assert proc.returncode == 0, proc.stderr
    text = proc.stdout
    assert "    SWEEP" in text
    assert "ff_hot at -20 C, 20 us ramps, 2.5 ns steps" in text
    assert "180    106.1*      81.0" in text
    assert "* ff_hot at -20 C, 20 us ramps, 2.5 ns steps, VDD first: 106.1 nA at 180 degrees (above the limit)" in text
    assert "* tt at 27 C, 20 us ramps, 2.5 ns steps, VNEG first: 73.9 nA at 180 degrees\n" in text
    # the other rows of the bench are not reported
    assert "7.77" not in text


def test_missing_point_fails():
    proc = report("short")
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert "no figure at [(1, 180.0)]" in proc.stderr


def test_garbled_value_fails():
    proc = report("garbled")
    assert proc.returncode == 1
    assert "is not a number" in proc.stderr


def test_empty_folder_fails(tmp_path):
    proc = subprocess.run([sys.executable, SCRIPT, str(tmp_path), "--command", "SWEEP", "--phases", "20=0"],
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 1
    assert "holds no run folder" in proc.stderr


def test_ramp_without_phase_list_fails():
    proc = subprocess.run(
        [sys.executable, SCRIPT, os.path.join(PHASE, "good"), "--command", "SWEEP", "--phases", "1000=0"],
        capture_output=True, text=True, timeout=60)
    assert proc.returncode == 1
    assert "no phase list given for its ramp" in proc.stderr

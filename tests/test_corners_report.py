"""Tests of tools/corners_report.py on the small runs in tests/cases/corners."""

import os
import subprocess
import sys

from conftest import CASES, ROOT

SCRIPT = os.path.join(ROOT, "tools", "corners_report.py")
CORNERS = os.path.join(CASES, "corners")


def report(run="run", mismatch="mismatch", bias="bias.log"):
    return subprocess.run(
        [sys.executable, SCRIPT, os.path.join(CORNERS, run), os.path.join(CORNERS, mismatch),
         "--bias-log", os.path.join(CORNERS, bias), "--run-command", "RUN", "--mismatch-command", "MISMATCH",
         "--bias-command", "BIAS"],
        capture_output=True, text=True, timeout=60)


def test_every_corner_and_the_miss_are_reported():
    proc = report()
    assert proc.returncode == 0, proc.stderr
    text = proc.stdout
    assert "missed on the extracted netlist" in text
    assert "ff_hot_low" in text
    # tt has two points, 54.73 and 70.91; both ends must show, in order
    tt_line = next(line for line in text.splitlines() if line.startswith("vneg_rejection") and " tt " in line)
    assert tt_line.split()[2:4] == ["54.73", "70.91"]
    assert "The figures come from the extracted netlists," in text
    assert "ss_cold: ``ibias_ua=0.81, ramp20_start_us=12.1``" in text


def test_missing_run_fails():
    proc = report(run="absent")
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert "values.csv is missing" in proc.stderr


def test_garbled_value_fails():
    proc = report(run="garbled")
    assert proc.returncode == 1
    assert "is not a number" in proc.stderr


def test_bias_log_without_figures_fails():
    proc = report(bias="run/spec/table.md")
    assert proc.returncode == 1
    assert "no line of the bias bench" in proc.stderr

"""Shared fixtures: run a measure script as a subprocess and check its output contract."""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# The scripts import their sibling waveform.py; the tests import the scripts
# and the case generator the same way.
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, CASES)

FIGURE_LINE = re.compile(r"^([a-z_]+) = (-?\d+\.\d+)$")


def run_script(script, *args, cwd=ROOT, signoff_dir=None):
    """Run measure/<script> and check the contract of its output.

    On success: figure lines only, nothing on stderr. On failure: nothing on
    stdout, one line on stderr starting with the script name.
    Returns (exit code, {figure: value}, stderr).
    """
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = signoff_dir
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "measure", script), *args],
                          capture_output=True, text=True, cwd=cwd, env=env, timeout=60)
    if proc.returncode == 0:
        assert proc.stderr == ""
        figures = {}
        for line in proc.stdout.splitlines():
            match = FIGURE_LINE.match(line)
            assert match, f"not a figure line: {line!r}"
            figures[match.group(1)] = float(match.group(2))
        return 0, figures, ""
    assert proc.stdout == "", "a failing run printed figures"
    lines = proc.stderr.splitlines()
    assert len(lines) == 1, f"expected one stderr line, got {proc.stderr!r}"
    assert lines[0].startswith(f"{script}: ")
    return proc.returncode, {}, lines[0]


@pytest.fixture
def run():
    return run_script


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture
def cases_dir():
    return CASES


def generated_files(prefix):
    """The case files the generator writes for one script, against the committed ones."""
    import make_cases
    wanted = {name: text for name, text in make_cases.all_cases().items()
              if name.startswith(prefix) or name == "empty.txt"}
    on_disk = {}
    for name in wanted:
        with open(case(name)) as f:
            on_disk[name] = f.read()
    return wanted, on_disk

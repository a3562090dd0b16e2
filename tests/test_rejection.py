"""Tests of measure/rejection.py on the rej_*.txt cases of tests/cases/make_cases.py."""

import math

import numpy as np
import pytest

import rejection
from conftest import case, generated_files

SCRIPT = "rejection.py"
ARGS = ["--freq", "1e6", "--input", "v(vneg)", "--output", "v(out)"]


def test_case_files_match_generator():
    wanted, on_disk = generated_files("rej_")
    assert on_disk == wanted, "tests/cases is stale: run python3 tests/cases/make_cases.py"


def test_40_db(run):
    # 50 mV in, 0.5 mV out.
    code, figures, _ = run(SCRIPT, case("rej_40db.txt"), *ARGS)
    assert code == 0
    assert figures["rejection_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["vout_mv"] == pytest.approx(-500.0, abs=0.01)


def test_45_db_from_the_window_at_the_end(run):
    # Harmonics in the output, and a burst and a -450 mV mean before the window.
    code, figures, _ = run(SCRIPT, case("rej_45db.txt"), *ARGS)
    assert code == 0
    assert figures["rejection_db"] == pytest.approx(45.0, abs=0.1)
    assert figures["vout_mv"] == pytest.approx(-500.0, abs=0.01)


def test_swapping_input_and_output_flips_the_sign(run):
    code, figures, _ = run(SCRIPT, case("rej_40db.txt"), "--freq", "1e6",
                           "--input", "v(out)", "--output", "v(vneg)")
    assert code == 0
    assert figures["rejection_db"] == pytest.approx(-40.0, abs=0.1)
    assert figures["vout_mv"] == pytest.approx(-1500.0, abs=0.01)


def test_window_may_be_the_whole_record(run):
    code, figures, _ = run(SCRIPT, case("rej_40db.txt"), *ARGS, "--periods", "12")
    assert code == 0
    assert figures["rejection_db"] == pytest.approx(40.0, abs=0.1)


def test_record_shorter_than_the_window_fails(run):
    code, _, message = run(SCRIPT, case("rej_40db.txt"), *ARGS, "--periods", "13")
    assert code != 0
    assert "too short" in message


def test_flat_output_fails(run):
    code, _, message = run(SCRIPT, case("rej_flat_output.txt"), *ARGS)
    assert code != 0
    assert "no component" in message


def test_relative_path_resolves_against_signoff_dir(run, cases_dir, tmp_path):
    code, figures, _ = run(SCRIPT, "rej_40db.txt", *ARGS, cwd=str(tmp_path), signoff_dir=cases_dir)
    assert code == 0
    assert figures["rejection_db"] == pytest.approx(40.0, abs=0.1)


def test_relative_path_resolves_against_cwd_without_signoff_dir(run, cases_dir):
    code, figures, _ = run(SCRIPT, "rej_40db.txt", *ARGS, cwd=cases_dir)
    assert code == 0
    assert figures["rejection_db"] == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("name, args, words", [
    ("rej_missing.txt", ARGS, "no such file"),
    ("empty.txt", ARGS, "empty"),
    ("rej_header_only.txt", ARGS, "no data rows"),
    ("rej_no_header.txt", ARGS, "no header"),
    ("rej_40db.txt", ["--freq", "1e6", "--input", "v(vneg)", "--output", "v(vout)"], "no column 'v(vout)'"),
    ("rej_nonnumeric.txt", ARGS, "'1.2.3e-04' is not a number"),
    ("rej_nan.txt", ARGS, "v(out) is nan"),
    ("rej_truncated.txt", ARGS, "2 values for 3 columns"),
])
def test_bad_input_fails_with_a_message(run, name, args, words):
    code, _, message = run(SCRIPT, case(name), *args)
    assert code != 0
    assert words in message


@pytest.mark.parametrize("args", [
    ["--freq", "0", "--input", "v(vneg)", "--output", "v(out)"],
    ["--freq", "1e6", "--input", "v(vneg)"],
    ARGS + ["--periods", "0"],
])
def test_bad_options_fail_with_a_message(run, args):
    code, _, _ = run(SCRIPT, case("rej_40db.txt"), *args)
    assert code == 2


def test_dense_uniform_record_in_process():
    # 1 V in, 1 mV out at 100 kHz over 20 periods, 1000 samples a period: 60 dB.
    f = 1e5
    t = np.arange(20 * 1000 + 1) / (1000 * f)
    x_in = 1.8 + np.cos(2 * math.pi * f * t)
    x_out = -0.5 - 1e-3 * np.sin(2 * math.pi * f * t + 0.4)
    mean_out, db = rejection.rejection(t, x_in, x_out, f, 10)
    assert db == pytest.approx(60.0, abs=0.01)
    assert mean_out == pytest.approx(-0.5, abs=1e-9)
    # Half the output amplitude reads 6.02 dB more.
    _, db_half = rejection.rejection(t, x_in, -0.5 + 0.5e-3 * np.sin(2 * math.pi * f * t), f, 10)
    assert db_half - db == pytest.approx(20 * math.log10(2), abs=0.01)

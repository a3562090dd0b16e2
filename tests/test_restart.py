"""Tests of measure/restart.py on the rs_*.txt cases of tests/cases/make_cases.py."""

import pytest

import restart
import waveform
from conftest import case, generated_files

SCRIPT = "restart.py"
ARGS = ["--output", "v(out)", "--vdd", "v(vdd_prog)", "--vneg", "v(vneg_prog)"]
US = 1e-6


def test_case_files_match_generator():
    wanted, on_disk = generated_files("rs_")
    assert on_disk == wanted, "tests/cases is stale: run python3 tests/cases/make_cases.py"


def test_known_answer(run):
    # Expected answer worked out in make_cases.py beside the case.
    code, figures, _ = run(SCRIPT, case("rs_good.txt"), *ARGS)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(15.333, abs=0.2)
    assert figures["final_mv"] == pytest.approx(-500.0, abs=0.1)


def test_window():
    t, (vdd, vneg) = waveform.read_signals(case("rs_good.txt"), "time", "v(vdd_prog)", "v(vneg_prog)")
    t_drop, t_on, t_off = restart.restart_window(t, vdd, vneg, 1.62, -1.2)
    assert t_drop == pytest.approx(102.0 * US, abs=1e-9)
    assert t_on == pytest.approx(188.0 * US, abs=1e-9)
    assert t_off == pytest.approx((260.0 + 20 * 0.001 / 1.8) * US, abs=1e-9)


@pytest.mark.parametrize("name, words", [
    ("rs_vneg_lost.txt", "VNEG leaves its range"),
    ("rs_no_drop.txt", "no restart"),
    ("rs_not_regulating.txt", "not regulating when VDD dropped"),
    ("rs_no_return.txt", "no restart"),
    ("rs_no_powerdown.txt", "no power-down"),
    ("rs_wrong_final.txt", "final output -300.000 mV"),
    ("rs_stuck.txt", "stuck output"),
    ("rs_missing.txt", "no such file"),
    ("empty.txt", "empty"),
    ("rs_header_only.txt", "no data rows"),
    ("rs_no_header.txt", "no header"),
    ("rs_nonnumeric.txt", "'1.2.3e-04' is not a number"),
    ("rs_nan.txt", "v(out) is nan"),
    ("rs_truncated.txt", "2 values for 4 columns"),
])
def test_bad_record_fails_with_a_message(run, name, words):
    code, _, message = run(SCRIPT, case(name), *ARGS)
    assert code != 0
    assert words in message


def test_bad_final_range_fails(run):
    code, _, _ = run(SCRIPT, case("rs_good.txt"), *ARGS, "--final-min", "-0.4", "--final-max", "-0.5")
    assert code == 2

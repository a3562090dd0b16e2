"""Tests of measure/substrate.py on the sub_*.txt cases of tests/cases/make_cases.py."""

import numpy as np
import pytest

import substrate
import waveform
from conftest import case, generated_files

SCRIPT = "substrate.py"
ARGS = ["--substrate", "isub"]


def test_case_files_match_generator():
    wanted, on_disk = generated_files("sub_")
    assert on_disk == wanted, "tests/cases is stale: run python3 tests/cases/make_cases.py"


# Expected answers are worked out in make_cases.py beside each case.
@pytest.mark.parametrize("name, window_na, sample_na, tolerance", [
    ("sub_pulse.txt", 100.0, 100.0, 1.0),
    ("sub_edge.txt", 256.75, 260.0, 0.05),
    ("sub_edge_even.txt", 256.75, 260.0, 0.05),
    ("sub_larger_first.txt", 149.625, 150.0, 0.05),
    ("sub_larger_second.txt", 149.625, 150.0, 0.05),
])
def test_known_answers(run, name, window_na, sample_na, tolerance):
    code, figures, _ = run(SCRIPT, case(name), *ARGS)
    assert code == 0
    assert figures["substrate_na"] == pytest.approx(window_na, abs=tolerance)
    assert figures["substrate_sample_na"] == pytest.approx(sample_na, abs=0.01)


def test_edge_reads_at_least_250(run):
    code, figures, _ = run(SCRIPT, case("sub_edge.txt"), *ARGS)
    assert code == 0
    assert figures["substrate_na"] >= 250.0


def test_short_event_is_not_a_current(run):
    # 6 aC in 60 ps on 3 nA: 9 nA in the window, while the raw sample reads 203 nA.
    code, figures, _ = run(SCRIPT, case("sub_event.txt"), *ARGS)
    assert code == 0
    assert figures["substrate_na"] < 10.0
    assert figures["substrate_na"] == pytest.approx(9.0, abs=0.05)
    assert figures["substrate_sample_na"] == pytest.approx(203.0, abs=0.01)


def test_uneven_and_resampled_agree():
    values = []
    for name in ("sub_edge.txt", "sub_edge_even.txt"):
        t, (current,) = waveform.read_signals(case(name), "time", "isub")
        values.append(substrate.window_peak(t, current))
    assert values[0] == pytest.approx(values[1], rel=1e-6)


def test_window_option(run):
    # A 10 ns window over the 40 ns triangle: 260 * (1 - 5 / 20 / 2) = 227.5 nA.
    code, figures, _ = run(SCRIPT, case("sub_edge.txt"), *ARGS, "--window", "10e-9")
    assert code == 0
    assert figures["substrate_na"] == pytest.approx(227.5, abs=0.05)


def test_step_at_a_repeated_time():
    # 50 nA switched on at 1 us, written twice as ngspice writes a breakpoint.
    t = np.array([0.0, 1e-6, 1e-6, 2e-6])
    current = np.array([0.0, 0.0, 50e-9, 50e-9])
    assert substrate.window_peak(t, current) == pytest.approx(50e-9, rel=1e-9)
    # A window straddling the step holds only part of it.
    t = np.array([0.0, 1e-6, 1e-6, 1e-6 + 0.5e-9])
    current = np.array([0.0, 0.0, 50e-9, 50e-9])
    assert substrate.window_peak(t, current) == pytest.approx(25e-9, rel=1e-9)


@pytest.mark.parametrize("name, args, words", [
    ("sub_missing.txt", ARGS, "no such file"),
    ("empty.txt", ARGS, "empty"),
    ("sub_header_only.txt", ARGS, "no data rows"),
    ("sub_no_header.txt", ARGS, "no header"),
    ("sub_pulse.txt", ["--substrate", "i(vsub)"], "no column 'i(vsub)'"),
    ("sub_nonnumeric.txt", ARGS, "'1.2.3e-04' is not a number"),
    ("sub_nan.txt", ARGS, "isub is nan"),
    ("sub_truncated.txt", ARGS, "1 values for 2 columns"),
    ("sub_short.txt", ARGS, "less than one 1 ns window"),
])
def test_bad_input_fails_with_a_message(run, name, args, words):
    code, _, message = run(SCRIPT, case(name), *args)
    assert code != 0
    assert words in message


@pytest.mark.parametrize("value", ["0", "-1e-9", "nan"])
def test_bad_window_fails(run, value):
    code, _, _ = run(SCRIPT, case("sub_pulse.txt"), *ARGS, "--window", value)
    assert code == 2

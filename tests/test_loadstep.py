"""Tests of measure/loadstep.py on the ls_*.txt cases of tests/cases/make_cases.py."""

import pytest

import loadstep
import waveform
from conftest import case, generated_files

SCRIPT = "loadstep.py"
ARGS = ["--output", "v(out)", "--load", "i(vload)"]
US = 1e-6


def test_case_files_match_generator():
    wanted, on_disk = generated_files("ls_")
    assert on_disk == wanted, "tests/cases is stale: run python3 tests/cases/make_cases.py"


# Expected answers are worked out in make_cases.py beside each case.
@pytest.mark.parametrize("name, deviation_mv, settle_us", [
    ("ls_first_worse.txt", 60.0, 2.682759),   # both worst in step 1
    ("ls_second_worse.txt", 70.0, 3.185294),  # both worst in step 2
    ("ls_mixed.txt", 80.0, 2.460870),         # deviation from step 1, settling from step 2
    ("ls_ring.txt", 60.0, 1.411765),          # last exit from the band is on the overshoot
])
def test_known_answers(run, name, deviation_mv, settle_us):
    code, figures, _ = run(SCRIPT, case(name), *ARGS)
    assert code == 0
    assert figures["deviation_mv"] == pytest.approx(deviation_mv, abs=0.1)
    assert figures["settle_us"] == pytest.approx(settle_us, abs=0.01)


def test_band_option(run):
    # 20 mV band: step 1 is within it from 2.2 + 3.0 * 38/58 us: settle 2.165517 us.
    code, figures, _ = run(SCRIPT, case("ls_first_worse.txt"), *ARGS, "--band", "0.020")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(2.165517, abs=0.01)


def read(name):
    t, (out, load) = waveform.read_signals(case(name), "time", "v(out)", "i(vload)")
    return t, out, load


def test_steps_start_at_the_start_of_each_edge():
    # Edges run 2.0 to 2.1 us and 12.0 to 12.1 us; the starts, not the ends.
    t, _, load = read("ls_first_worse.txt")
    assert loadstep.find_steps(t, load) == pytest.approx([2.0 * US, 12.0 * US], abs=1e-9)
    # The same staircase upside down has its steps at the same times.
    assert loadstep.find_steps(t, -load) == pytest.approx([2.0 * US, 12.0 * US], abs=1e-9)


def test_flipped_output_gives_the_same_figures():
    t, out, load = read("ls_mixed.txt")
    flipped = -1.0 - out  # mirror about -0.5 V
    assert loadstep.loadstep(t, flipped, load, 0.010) == pytest.approx(loadstep.loadstep(t, out, load, 0.010))


@pytest.mark.parametrize("name, words", [
    ("ls_no_step.txt", "no load step"),
    ("ls_close_steps.txt", "shorter than 1 us"),
    ("ls_never_settles.txt", "settling undecidable"),
])
def test_unmeasurable_records_fail(run, name, words):
    code, _, message = run(SCRIPT, case(name), *ARGS)
    assert code != 0
    assert words in message


@pytest.mark.parametrize("name, args, words", [
    ("ls_missing.txt", ARGS, "no such file"),
    ("empty.txt", ARGS, "empty"),
    ("ls_header_only.txt", ARGS, "no data rows"),
    ("ls_no_header.txt", ARGS, "no header"),
    ("ls_first_worse.txt", ["--output", "v(out)", "--load", "i(iload)"], "no column 'i(iload)'"),
    ("ls_nonnumeric.txt", ARGS, "'1.2.3e-04' is not a number"),
    ("ls_nan.txt", ARGS, "i(vload) is nan"),
    ("ls_truncated.txt", ARGS, "2 values for 3 columns"),
])
def test_bad_input_fails_with_a_message(run, name, args, words):
    code, _, message = run(SCRIPT, case(name), *args)
    assert code != 0
    assert words in message


def test_bad_band_fails(run):
    code, _, _ = run(SCRIPT, case("ls_first_worse.txt"), *ARGS, "--band", "-0.01")
    assert code == 2

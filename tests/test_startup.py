"""Tests of measure/startup.py on the su_*.txt cases of tests/cases/make_cases.py."""

import pytest

import startup
import waveform
from conftest import case, generated_files

SCRIPT = "startup.py"
ARGS = ["--output", "v(out)", "--substrate", "i(vsub)", "--vdd", "v(vdd_prog)", "--vneg", "v(vneg_prog)"]
US = 1e-6


def test_case_files_match_generator():
    wanted, on_disk = generated_files("su_")
    assert on_disk == wanted, "tests/cases is stale: run python3 tests/cases/make_cases.py"


# Expected answers are worked out in make_cases.py beside each case.
@pytest.mark.parametrize("name, settle_us, substrate_na, peak_mv", [
    # VDD first; settles 12 us after t_on; substrate worst at start-up (-300 nA, then +120 nA).
    ("su_vdd_first_late.txt", 12.0, 300.0, 50.0),
    # VNEG first; settled before t_on; substrate worst at power-down (+80 nA, then -250 nA).
    ("su_vneg_first_early.txt", 0.0, 250.0, 30.0),
    # ss_cold: VDD final equals its 1.62 V edge, so t_on is the end of the VDD ramp, 50 us.
    ("su_edge_exact.txt", 9.75, 5.0, 0.0),
    ("su_edge_rounded.txt", 9.75, 5.0, 0.0),
])
def test_known_answers(run, name, settle_us, substrate_na, peak_mv):
    code, figures, _ = run(SCRIPT, case(name), *ARGS)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(settle_us, abs=0.2)
    assert figures["substrate_na"] == pytest.approx(substrate_na, abs=0.5)
    assert figures["vout_peak_mv"] == pytest.approx(peak_mv, abs=0.1)
    assert figures["final_mv"] == pytest.approx(-500.0, abs=0.1)


def test_band_option(run):
    # 20 mV band: within it from 48 + 12 * 4/6 = 56 us; t_on = 46 us.
    code, figures, _ = run(SCRIPT, case("su_vdd_first_late.txt"), *ARGS, "--band", "0.020")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(10.0, abs=0.2)


@pytest.mark.parametrize("name, t_on_us, t_off_us", [
    # t_off is 1 mV into the first power-down ramp
    ("su_vdd_first_late.txt", 46.0, 150.0 + 20 * 0.001 / 1.5),    # VNEG is in range last and falls first
    ("su_vneg_first_early.txt", 48.0, 150.0 + 20 * 0.001 / 1.8),  # VDD is in range last and falls first
    ("su_edge_exact.txt", 50.0, 150.0 + 20 * 0.001 / 1.62),
    ("su_edge_rounded.txt", 50.0, 150.0 + 20 * 0.001 / 1.6199998),
])
def test_supply_window(name, t_on_us, t_off_us):
    t, (vdd, vneg) = waveform.read_signals(case(name), "time", "v(vdd_prog)", "v(vneg_prog)")
    t_on, t_off = startup.supply_window(t, vdd, vneg, 1.62, -1.2)
    assert t_on == pytest.approx(t_on_us * US, abs=1e-9)
    assert t_off == pytest.approx(t_off_us * US, abs=1e-9)


@pytest.mark.parametrize("name, args, words", [
    ("su_stuck_pos.txt", ARGS, "final output 600.000 mV"),
    ("su_stuck_neg.txt", ARGS, "final output -300.000 mV"),
    # Stuck at a value inside the range: caught because it never moved.
    ("su_stuck_regulated.txt", ARGS, "stuck output"),
    # Stuck at -0.30 V with the range widened to take it: still stuck.
    ("su_stuck_neg.txt", ARGS + ["--final-min", "-0.35", "--final-max", "-0.25"], "stuck output"),
    # A good record with a range that excludes its final value.
    ("su_vdd_first_late.txt", ARGS + ["--final-min", "-0.45", "--final-max", "-0.40"], "final output -500.000 mV"),
    ("su_vneg_low.txt", ARGS, "VNEG never reaches -1.2 V"),
    ("su_no_powerdown.txt", ARGS, "no power-down"),
    # VDD and VNEG columns swapped.
    ("su_vdd_first_late.txt",
     ["--output", "v(out)", "--substrate", "i(vsub)", "--vdd", "v(vneg_prog)", "--vneg", "v(vdd_prog)"],
     "VDD never reaches 1.62 V"),
])
def test_no_regulation_or_no_window_fails(run, name, args, words):
    code, _, message = run(SCRIPT, case(name), *args)
    assert code != 0
    assert words in message


@pytest.mark.parametrize("name, args, words", [
    ("su_missing.txt", ARGS, "no such file"),
    ("empty.txt", ARGS, "empty"),
    ("su_header_only.txt", ARGS, "no data rows"),
    ("su_no_header.txt", ARGS, "no header"),
    ("su_vdd_first_late.txt", ARGS[:-1] + ["v(vneg)"], "no column 'v(vneg)'"),
    ("su_nonnumeric.txt", ARGS, "'1.2.3e-04' is not a number"),
    ("su_nan.txt", ARGS, "i(vsub) is nan"),
    ("su_truncated.txt", ARGS, "2 values for 5 columns"),
])
def test_bad_input_fails_with_a_message(run, name, args, words):
    code, _, message = run(SCRIPT, case(name), *args)
    assert code != 0
    assert words in message


def test_bad_final_range_fails(run):
    code, _, _ = run(SCRIPT, case("su_vdd_first_late.txt"), *ARGS, "--final-min", "-0.4", "--final-max", "-0.5")
    assert code == 2

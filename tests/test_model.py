"""Known answers for the regulator model, its fits and its parameter file."""

import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import extract, parameters, regulator  # noqa: E402


def quiet_parameters(**changes):
    """A regulator with one pole (the output), no supply paths and a unity mirror."""
    p = {
        "divider_ratio": 36 / 66, "divider_resistance": 66e3, "divider_c": 0.0,
        "amp_gm": 30e-6, "amp_pole_hz": 1e15, "amp_output_g": 0.0, "amp_output_c": 0.0,
        "diode_g": 20e-6, "diode_c": 0.0, "mirror_gain": 1.0, "mirror_pole_hz": 1e15,
        "gate_g": 1e-6, "gate_c": 0.0, "cc": 1e-30, "rz": 1.0,
        "pass_gm": 1e-3, "cascode_pole_hz": 1e15, "pass_output_g": 0.0, "pass_output_c": 0.0,
        "gate_out_c": 0.0, "tap_v": 0.0, "out_v": -0.5,
    }
    for name in parameters.INJECTIONS:
        p[f"{name}_c"] = 0.0
        p[f"{name}_g"] = 0.0
    p.update(changes)
    return p


def one_pole(p):
    """DC loop gain and pole of quiet_parameters: the 1 nF against the divider's conductance."""
    gain = (p["amp_gm"] * p["divider_ratio"] / p["diode_g"]) * (p["mirror_gain"] * p["diode_g"] / p["gate_g"]) \
        * p["pass_gm"] * p["divider_resistance"]
    pole = 1 / (2 * math.pi * p["divider_resistance"] * regulator.LOAD_CAPACITANCE)
    return gain, pole


def test_one_pole_phase_margin():
    p = quiet_parameters()
    gain, pole = one_pole(p)
    ugf = pole * math.sqrt(gain ** 2 - 1)
    margin, found = regulator.phase_margin(p)
    assert found == pytest.approx(ugf, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(ugf / pole)), abs=0.05)


def test_second_pole_takes_its_phase():
    p = quiet_parameters(amp_pole_hz=2e6)
    gain, pole = one_pole(p)
    margin, ugf = regulator.phase_margin(p)
    magnitude = gain / math.sqrt((1 + (ugf / pole) ** 2) * (1 + (ugf / 2e6) ** 2))
    assert magnitude == pytest.approx(1, rel=1e-3)
    expected = 180 - math.degrees(math.atan(ugf / pole) + math.atan(ugf / 2e6))
    assert margin == pytest.approx(expected, abs=0.05)
    assert margin < regulator.phase_margin(quiet_parameters())[0] - 10


def test_loop_that_never_crosses_fails():
    with pytest.raises(ValueError, match="does not cross unity"):
        regulator.phase_margin(quiet_parameters(amp_gm=1e-12))


def test_divider_ratio_sets_the_output():
    p = quiet_parameters()
    assert regulator.ideal_output(p) == pytest.approx(-0.5, abs=1e-12)
    assert regulator.ideal_output(quiet_parameters(divider_ratio=0.5)) == pytest.approx(-0.6)
    assert regulator.output_error(quiet_parameters(tap_v=1e-3)) == pytest.approx(66e-3 / 36, rel=1e-9)


def test_open_loop_feedthrough_and_its_sign():
    # loop gain far below 1: VOUT is the VNEG current over VOUT's own conductance
    p = quiet_parameters(amp_gm=1e-15, out_vneg_g=1e-6)
    gain = regulator.supply_gain(p, [10.0], "vneg")[0]
    assert gain.real == pytest.approx(-1e-6 * 66e3, rel=1e-3)
    assert regulator.rejection_db(p, [10.0])[0] == pytest.approx(-20 * math.log10(0.066), abs=0.01)


def test_loop_gain_divides_the_feedthrough():
    p = quiet_parameters(out_vneg_g=1e-6)
    gain, _ = one_pole(p)
    closed = abs(regulator.supply_gain(p, [1e-3], "vneg")[0])
    assert closed == pytest.approx(1e-6 * 66e3 / (1 + gain), rel=1e-3)


def test_white_density_over_the_band():
    f = np.logspace(1, 6, 51)
    rms = regulator.integrate_density(f, np.full(51, 100e-9))
    assert rms == pytest.approx(100e-9 * math.sqrt(1e6 - 10), rel=1e-9)


def test_flicker_density_over_the_band():
    f = np.logspace(0, 7, 71)
    rms = regulator.integrate_density(f, np.sqrt(1e-12 / f))
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(1e5)), rel=1e-9)


def test_density_that_misses_the_band_fails():
    with pytest.raises(ValueError, match="does not span"):
        regulator.integrate_density(np.logspace(2, 6, 41), np.ones(41))
    with pytest.raises(ValueError, match="non-finite"):
        regulator.integrate_density(np.logspace(1, 6, 3), [1.0, float("nan"), 1.0])


def test_correlated_ports_cancel():
    f = np.array([10.0, 1e3])
    transfers = regulator.noise_transfers(quiet_parameters(), f)
    density = np.full(2, 1e-12)
    quiet = {name: np.zeros(2) for name in regulator.NOISE_PORTS}
    for i, a in enumerate(regulator.NOISE_PORTS):
        for b in list(regulator.NOISE_PORTS)[i + 1:]:
            quiet[f"{a}_{b}"] = np.zeros(2)

    # the amplifier and the driver's diode both at IOUT, in opposite phase
    opposite = dict(quiet, amp=density, drv=density, amp_drv=np.zeros(2),
                    amp_gate=density, amp_pass=density, amp_div=density,
                    drv_gate=density, drv_pass=density, drv_div=density)
    assert np.allclose(regulator.output_noise_density(transfers, regulator.cross_spectra(opposite)), 0, atol=1e-18)

    # uncorrelated: the powers add
    apart = dict(opposite, amp_drv=density * math.sqrt(2))
    out = regulator.output_noise_density(transfers, regulator.cross_spectra(apart))
    assert out == pytest.approx(np.abs(transfers[:, 0]) * 1e-12 * math.sqrt(2), rel=1e-9)


def test_injection_fit_recovers_its_filters():
    f = np.logspace(1, 7, 121)
    s = 2j * np.pi * f
    y = s * 3e-15 + 2e-9 + 5e-8 / (1 + s / (2 * np.pi * 2e5)) - 3e-8 / (1 + s / (2 * np.pi * 3e6))
    fitted, error = extract.fit_injection(f, y, poles=2)
    assert error < 1e-3
    assert fitted["c"] == pytest.approx(3e-15, rel=0.02)
    assert sorted([fitted["pole1_hz"], fitted["pole2_hz"]]) == pytest.approx([2e5, 3e6], rel=0.02)


def test_compensation_fit_recovers_rz_and_cc():
    f = np.logspace(1, 7, 121)
    s = 2j * np.pi * f
    y = 1e-7 + s * 0.3e-12 + s * 20e-12 / (1 + s * 80e3 * 20e-12)
    fitted, error = extract.fit_compensation(f, y)
    assert fitted["cc"] == pytest.approx(20e-12, rel=0.05)
    assert fitted["rz"] == pytest.approx(80e3, rel=0.1)
    assert fitted["g"] == pytest.approx(1e-7, rel=0.05)


def test_parameter_file_round_trip(tmp_path):
    path = str(tmp_path / "parameters.json")
    parameters.save(path, quiet_parameters(), iload=0.0)
    assert parameters.load(path)["amp_gm"] == 30e-6


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError, match="no parameter file"):
        parameters.load(str(tmp_path / "absent.json"))


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"parameters": {"amp_gm": 3')
    with pytest.raises(parameters.ParameterError, match="not a JSON parameter file"):
        parameters.load(str(path))


@pytest.mark.parametrize("change, message", [
    ({"amp_gm": None}, "no parameter amp_gm"),
    ({"rz": "80k"}, "rz is not a finite number"),
    ({"pass_gm": float("nan")}, "pass_gm is not a finite number"),
    ({"cc": -20e-12}, "cc must be positive"),
])
def test_bad_parameter_fails(tmp_path, change, message):
    p = quiet_parameters()
    for name, value in change.items():
        if value is None:
            del p[name]
        else:
            p[name] = value
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({"parameters": p}))
    with pytest.raises(parameters.ParameterError, match=message):
        parameters.load(str(path))


def test_bench_outside_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_missing_port_record_fails(tmp_path):
    with pytest.raises(extract.MeasureError, match="no such file"):
        extract.read_ports(str(tmp_path))

"""Model parameters from the block runs: port admittances fitted to the model's forms."""

import itertools
import os

import numpy as np
from scipy.optimize import least_squares

from measure.waveform import MeasureError, read_table

PORTS = ("amp", "drv", "gate", "pass", "div")
SOURCES = ("vamp", "vdrv", "vgate", "vpass", "vdiv", "vvneg", "vvdd")
FIT_BAND_HZ = (10.0, 1e7)
GRID = np.logspace(3, 9, 61)


def on_grid(frequency, column, name):
    """column, the frequency column of the table name, checked against the grid read before it
    (frequency, None for the first table)."""
    if frequency is not None and (len(column) != len(frequency) or np.any(column != frequency)):
        raise MeasureError(f"{name} is on another frequency grid")
    return column


def read_ports(folder):
    """Port currents and TAP for each unit source: {(port, source): complex array}, f."""
    table = {}
    frequency = None
    for source in SOURCES:
        names, data = read_table(os.path.join(folder, f"ports_{source}.txt"))
        if names[0] != "frequency":
            raise MeasureError(f"ports_{source}.txt has no frequency column")
        frequency = on_grid(frequency, data[:, 0], f"ports_{source}.txt")
        for port in PORTS + ("tap",):
            try:
                real = data[:, names.index(f"{port}_re")]
                imag = data[:, names.index(f"{port}_im")]
            except ValueError:
                raise MeasureError(f"ports_{source}.txt has no {port} column")
            table[port, source] = real + 1j * imag
    return frequency, table


def drawn(table, ports, source):
    """Current drawn by the blocks from their ports: the held sources deliver it."""
    return -sum(table[port, source] for port in ports)


def _fit(f, y, columns):
    """Real coefficients of complex basis columns, least squares relative to |y|."""
    weight = 1 / np.maximum(np.abs(y), 1e-30)
    basis = np.array([column * weight for column in columns]).T
    target = y * weight
    stacked = np.vstack([basis.real, basis.imag])
    coefficients, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    fitted = sum(c * column for c, column in zip(coefficients, columns))
    error = np.sqrt(np.mean(np.abs(fitted - y) ** 2 * weight ** 2))
    return coefficients, error


def fit_conductance(f, y):
    """y = g + s C."""
    s = 2j * np.pi * f
    (g, c), error = _fit(f, y, [np.ones_like(s), s])
    return {"g": g, "c": c}, error


def fit_pole(f, y):
    """y = k / (1 + s / (2 pi fp)), the pole from a grid."""
    s = 2j * np.pi * f
    best = None
    for pole in GRID:
        (k,), error = _fit(f, y, [1 / (1 + s / (2 * np.pi * pole))])
        if best is None or error < best[2]:
            best = (k, pole, error)
    return {"k": best[0], "pole_hz": best[1]}, best[2]


def fit_compensation(f, y):
    """y = g + s C + s Cc / (1 + s Rz Cc), Rz Cc from a grid."""
    s = 2j * np.pi * f
    best = None
    for tau in 1 / (2 * np.pi * GRID):
        (g, c, cc), error = _fit(f, y, [np.ones_like(s), s, s / (1 + s * tau)])
        if cc > 0 and (best is None or error < best[1]):
            best = ({"g": g, "c": c, "cc": cc, "rz": tau / cc}, error)
    if best is None:
        raise MeasureError("GATE's admittance has no Rz Cc branch")
    return best


def _filtered_columns(s, poles_log):
    return [s, np.ones_like(s)] + [1 / (1 + s / (2 * np.pi * 10 ** q)) for q in poles_log]


def fit_injection(f, y, poles=3):
    """y = s C + g + sum of gk / (1 + s / (2 pi fk)): a capacitance and filtered conductances.

    The pole frequencies are fitted (from every start on a decade grid), the
    rest is linear in them.
    """
    s = 2j * np.pi * f
    weight = 1 / np.maximum(np.abs(y), 1e-30)

    def residual(poles_log):
        columns = _filtered_columns(s, poles_log)
        coefficients, _ = _fit(f, y, columns)
        error = (sum(c * column for c, column in zip(coefficients, columns)) - y) * weight
        return np.concatenate([error.real, error.imag])

    best = None
    for start in itertools.combinations(np.arange(3.5, 9.0, 1.0), poles):
        result = least_squares(residual, np.array(start), bounds=(2, 10))
        if best is None or result.cost < best.cost:
            best = result
    poles_log = np.sort(best.x)
    coefficients, error = _fit(f, y, _filtered_columns(s, poles_log))
    fitted = {"c": coefficients[0], "g": coefficients[1]}
    for k, (conductance, pole) in enumerate(zip(coefficients[2:], poles_log), start=1):
        fitted[f"g{k}"] = conductance
        fitted[f"pole{k}_hz"] = 10 ** pole
    return fitted, error


def parameters(folder, operating_point):
    """Every model parameter, and the relative rms error of each fit."""
    f, table = read_ports(folder)
    band = (f >= FIT_BAND_HZ[0] * 0.999) & (f <= FIT_BAND_HZ[1] * 1.001)
    f = f[band]
    y = {key: value[band] for key, value in table.items()}
    p = {}
    errors = {}

    # divider
    ratio = y["tap", "vdiv"]
    p["divider_ratio"] = float(ratio[0].real)
    divider, errors["divider"] = fit_conductance(f, drawn(y, ["div"], "vdiv"))
    p["divider_resistance"] = 1 / divider["g"]
    p["divider_c"] = divider["c"]

    # error amplifier
    amp, errors["amp_gm"] = fit_pole(f, drawn(y, ["amp"], "vdiv") / p["divider_ratio"])
    p["amp_gm"], p["amp_pole_hz"] = amp["k"], amp["pole_hz"]
    output, errors["amp_output"] = fit_conductance(f, drawn(y, ["amp"], "vamp"))
    p["amp_output_g"], p["amp_output_c"] = output["g"], output["c"]

    # gate driver
    diode, errors["diode"] = fit_conductance(f, drawn(y, ["drv"], "vdrv"))
    p["diode_g"], p["diode_c"] = diode["g"], diode["c"]
    mirror, errors["mirror"] = fit_pole(f, drawn(y, ["gate"], "vdrv"))
    p["mirror_gain"] = mirror["k"] / p["diode_g"]
    p["mirror_pole_hz"] = mirror["pole_hz"]
    gate, errors["gate"] = fit_compensation(f, drawn(y, ["gate"], "vgate"))
    p["gate_g"], p["gate_c"], p["cc"], p["rz"] = gate["g"], gate["c"], gate["cc"], gate["rz"]

    # pass device
    pass_gm, errors["pass_gm"] = fit_pole(f, drawn(y, ["pass"], "vgate"))
    p["pass_gm"], p["cascode_pole_hz"] = pass_gm["k"], pass_gm["pole_hz"]
    pass_output, errors["pass_output"] = fit_conductance(f, drawn(y, ["pass"], "vpass"))
    p["pass_output_g"], p["pass_output_c"] = pass_output["g"], pass_output["c"]
    feedback, errors["gate_out"] = fit_conductance(f, drawn(y, ["gate"], "vpass"))
    p["gate_out_c"] = feedback["c"]

    # supplies into each node
    nodes = {"iout": ["amp", "drv"], "gate": ["gate"], "out": ["pass", "div"]}
    for (node, ports), (supply, source) in itertools.product(nodes.items(), [("vneg", "vvneg"), ("vdd", "vvdd")]):
        fitted, errors[f"{node}_{supply}"] = fit_injection(f, drawn(y, ports, source))
        for key, value in fitted.items():
            p[f"{node}_{supply}_{key}"] = value

    p["tap_v"] = operating_point["v_tap"]
    p["out_v"] = operating_point["v_out"]
    return {key: float(value) for key, value in p.items()}, {key: float(value) for key, value in errors.items()}

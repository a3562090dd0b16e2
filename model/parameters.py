"""The model's parameter file: one JSON per corner and load, written by the model bench."""

import json
import math

REQUIRED = (
    "divider_ratio", "divider_resistance", "divider_c",
    "amp_gm", "amp_pole_hz", "amp_output_g", "amp_output_c",
    "diode_g", "diode_c", "mirror_gain", "mirror_pole_hz",
    "gate_g", "gate_c", "cc", "rz",
    "pass_gm", "cascode_pole_hz", "pass_output_g", "pass_output_c", "gate_out_c",
    "tap_v", "out_v",
)
INJECTIONS = tuple(f"{node}_{supply}" for node in ("iout", "gate", "out") for supply in ("vneg", "vdd"))
POSITIVE = ("divider_ratio", "divider_resistance", "amp_gm", "amp_pole_hz", "diode_g", "mirror_gain",
            "mirror_pole_hz", "cc", "rz", "pass_gm", "cascode_pole_hz")


class ParameterError(Exception):
    """A parameter file that is missing, unreadable or incomplete."""


def check(parameters, where="parameters"):
    """Fail on a missing, non-numeric or non-finite parameter, or a sign that makes no sense."""
    names = list(REQUIRED)
    for name in INJECTIONS:
        names += [f"{name}_c", f"{name}_g"]
        k = 1
        while f"{name}_g{k}" in parameters or f"{name}_pole{k}_hz" in parameters:
            names += [f"{name}_g{k}", f"{name}_pole{k}_hz"]
            k += 1
    for name in names:
        if name not in parameters:
            raise ParameterError(f"{where}: no parameter {name}")
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{where}: parameter {name} is not a finite number ({value!r})")
    for name in POSITIVE:
        if parameters[name] <= 0:
            raise ParameterError(f"{where}: parameter {name} must be positive ({parameters[name]!r})")
    return parameters


def save(path, parameters, **extra):
    check(parameters, path)
    with open(path, "w") as f:
        json.dump({**extra, "parameters": parameters}, f, indent=1, sort_keys=True)
        f.write("\n")


def load(path):
    """Parameters from a file that save wrote."""
    try:
        with open(path) as f:
            content = json.load(f)
    except FileNotFoundError:
        raise ParameterError(f"no parameter file {path}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path} is not a JSON parameter file: {error}")
    if not isinstance(content, dict) or not isinstance(content.get("parameters"), dict):
        raise ParameterError(f"{path} holds no 'parameters' table")
    return check(content["parameters"], path)

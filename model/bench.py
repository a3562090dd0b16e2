"""The model bench: block runs at one corner, the model from them, and the whole regulator beside it.

signoff runs it once a corner, in $SIGNOFF_DIR, with the corner's header and
the cells' netlists (extracted for the drawn ones). Exits non-zero when a
simulation fails or a result can't be read, and then prints no figure.
"""

import csv
import functools
import glob
import json
import os
import re
import subprocess
import sys

import numpy as np

from measure.waveform import MeasureError, read_table
from model import extract, mismatch, parameters, regulator

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
LOADS = (0.0, 2e-4)
MAIN_HZ = 1e6
SUPPLY_HZ = 1e5
CURVE_BAND_HZ = (1e4, 1e7)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; run this through signoff")
    return value


def ngspice(deck, folder):
    """Run one deck in folder; fail on a non-zero exit or an error line."""
    log = os.path.join(folder, os.path.basename(deck).replace(".sp", ".log"))
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                timeout=None)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH")
    with open(log, "w") as f:
        f.write(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{os.path.basename(deck)} failed in {folder}: "
                         + (errors[0].strip() if errors else f"exit {result.returncode}"))
    return result.stdout


def printed(output, names, deck):
    values = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)", output, re.MULTILINE)
        if not match:
            raise BenchError(f"{deck} printed no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise BenchError(f"{deck} printed {name} = {match.group(1)}, not a number")
    return values


def write_point(folder, iload, extra=""):
    netlist = environment("SIGNOFF_NETLIST")
    with open(os.path.join(folder, "point.spice"), "w") as f:
        f.write(f'.include "{environment("SIGNOFF_HEADER")}"\n')
        f.write(f'.include "{netlist}"\n')
        if not defines(netlist, "core"):
            f.write(f'.include "{os.path.join(ROOT, "spice", "core.spice")}"\n')
        f.write(f'.include "{os.path.join(ROOT, "spice", "ebewellbias.spice")}"\n')
        f.write(f".param iload={iload:g}\n{extra}")


def defines(path, cell):
    """Whether a netlist holds a subcircuit of this name, as signoff's does for a drawn core."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as error:
        raise BenchError(f"{path} can't be read: {error}")
    return re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE) is not None


SCHEMATICS = ("bias", "error_amp", "gate_driver", "pass_device", "divider", "wells")


def matched_devices(folder, iload):
    """gm and current of one unit of each matched group, from the schematics' operating point."""
    with open(os.path.join(folder, "point_schematic.spice"), "w") as f:
        f.write(f'.include "{environment("SIGNOFF_HEADER")}"\n')
        for cell in SCHEMATICS + ("core", "ebewellbias"):
            f.write(f'.include "{os.path.join(ROOT, "spice", cell + ".spice")}"\n')
        f.write(f".param iload={iload:g}\n")
    output = ngspice(os.path.join(DECKS, "devices.sp"), folder)
    devices = {}
    for match in re.finditer(r"^(\S+) gm = (\S+) id = (\S+)$", output, re.MULTILINE):
        try:
            devices[match.group(1)] = (float(match.group(2)), float(match.group(3)))
        except ValueError:
            raise BenchError(f"devices.sp printed {match.group(0)!r}")
    wanted = [mismatch.PAIR[0], mismatch.LOADS[0]] + [group[1] for group in mismatch.MIRRORS]
    missing = [name for name in wanted if name not in devices]
    if missing:
        raise BenchError(f"devices.sp printed no operating point for {', '.join(missing)}")
    return devices


def operating_point(folder, iload, vdd, vneg):
    write_point(folder, iload)
    output = ngspice(os.path.join(DECKS, "op.sp"), folder)
    point = printed(output, ["v_out", "v_tap", "v_iout", "v_gate", "v_run", "v_park"], "op.sp")

    # an operating point can settle with the park decision in the wrong state
    if point["v_run"] < 0.9 * (vdd - vneg) or point["v_park"] > 0.1 or abs(point["v_out"] + 0.5) > 0.05:
        raise BenchError(f"operating point at {iload:g} A is not the running state: "
                         f"RUN {point['v_run']:.3f} V and PARK {point['v_park']:.3f} V above VNEG, "
                         f"VOUT {point['v_out']:.4f} V")
    write_point(folder, iload, f".param v_iout={point['v_iout']:.10e} v_gate={point['v_gate']:.10e} "
                               f"v_out={point['v_out']:.10e}\n")
    return point


def transfer(folder, name):
    names, data = read_table(os.path.join(folder, name))
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def noise_densities(folder):
    densities = {}
    frequency = None
    for path in sorted(glob.glob(os.path.join(folder, "noise_*.txt"))):
        names, data = read_table(path)
        frequency = extract.on_grid(frequency, data[:, 0], path)
        densities[os.path.basename(path)[len("noise_"):-len(".txt")]] = data[:, 1]
    wanted = list(regulator.NOISE_PORTS)
    wanted += [f"{a}_{b}" for i, a in enumerate(wanted) for b in wanted[i + 1:]]
    missing = [name for name in wanted if name not in densities]
    if missing:
        raise BenchError(f"no noise record for {', '.join(missing)} in {folder}")
    return frequency, densities


# Fully-on nfet_g5v0d10v5 switches get a negative thermal noise from the kit,
# which ngspice shows as a NaN in its summary. These two sit between VNEG and
# a logic node (the VNEG sense's hysteresis short and the NOVDD inverter), so
# their noise reaches VOUT only through the gates of devices that are off.
OFF_PATH_SWITCHES = ({"sense_source", "vneg"}, {"novdd", "vneg"})
BOLTZMANN = 1.380649e-23


@functools.lru_cache(maxsize=None)
def instances():
    """Instance name to subcircuit, from the levels above the cells."""
    table = {}
    for name in ("core.spice", "ebewellbias.spice"):
        with open(os.path.join(ROOT, "spice", name)) as f:
            for line in f:
                words = line.split()
                if words and words[0].lower().startswith("x"):
                    table[words[0].lower()] = words[-1].lower()
    return table


def device_nets(path):
    """Drain and source nets of a device named as in ngspice's noise summary."""
    parts = path.split(".")
    hierarchy = [part for part in parts if part.startswith("x")]
    if len(hierarchy) < 2:
        raise BenchError(f"can't place the device {path}")
    cell = instances().get(hierarchy[-2])
    if cell is None:
        raise BenchError(f"no cell for the instance {hierarchy[-2]} of {path}")
    inside = False
    with open(environment("SIGNOFF_NETLIST")) as f:
        for line in f:
            words = line.lower().split()
            if words[:2] == [".subckt", cell]:
                inside = True
            elif inside and words and words[0] == ".ends":
                break
            elif inside and words and words[0] == hierarchy[-1]:
                return {inner_net(words[1]), inner_net(words[3])}
    raise BenchError(f"no device {hierarchy[-1]} in the cell {cell}")


def inner_net(net):
    """A net by its name in its own cell; a flat extraction of the core prefixes it with
    the cell's instance (xdriver_novdd)."""
    for instance in instances():
        if net.startswith(instance + "_"):
            return net[len(instance) + 1:]
    return net


def check_noise(folder, densities, p):
    """Fail on negative device noise in the noise path, or on noiseless divider resistors."""
    path = os.path.join(folder, "device_noise.txt")
    try:
        with open(path) as f:
            lines = [line.split() for line in f if line.strip()]
        names, values = lines[0], [float(word) for word in lines[1]]
    except (FileNotFoundError, IndexError, ValueError):
        raise BenchError(f"{path} is missing or not a noise summary")
    if len(lines) != 2 or len(names) != len(values) or "onoise_total" not in names:
        raise BenchError(f"{path} is not a noise summary")
    for name, value in zip(names, values):
        if not name.startswith("onoise_total.") or np.isfinite(value) and value >= 0:
            continue
        device = name[len("onoise_total."):]
        if device.endswith((".id", ".1overf", ".rd", ".rs")):
            continue
        if device_nets(device) not in OFF_PATH_SWITCHES:
            raise BenchError(f"{device} has a negative noise power in the noise path")
    temperature = float(environment("SIGNOFF_TEMP")) + 273.15
    expected = np.sqrt(4 * BOLTZMANN * temperature / p["divider_resistance"])
    measured = np.median(densities["div"])
    if abs(measured / expected - 1) > 0.1:
        raise BenchError(f"the divider's noise current is {measured:.3g} A/rtHz against "
                         f"{expected:.3g} from 4kT/R: its resistors do not make their noise")


def at(f, values, target):
    index = int(np.argmin(np.abs(np.log(f / target))))
    if abs(np.log(f[index] / target)) > 1e-6:
        raise BenchError(f"{target:g} Hz is not on the frequency grid")
    return values[index]


def one_load(folder, iload, vdd, vneg):
    os.makedirs(folder, exist_ok=True)
    point = operating_point(folder, iload, vdd, vneg)
    iout = printed(ngspice(os.path.join(DECKS, "ports.sp"), folder), ["iout_ua"], "ports.sp")["iout_ua"] * 1e-6
    for deck in ("port_noise.sp", "whole.sp"):
        ngspice(os.path.join(DECKS, deck), folder)
    devices = matched_devices(folder, iload)

    fitted, errors = extract.parameters(folder, point)
    path = os.path.join(folder, "parameters.json")
    parameters.save(path, fitted, iload=iload, fit_errors=errors)
    p = parameters.load(path)

    # rejection, model and transistors
    f, whole_vneg = transfer(folder, "whole_vneg.txt")
    _, whole_vdd = transfer(folder, "whole_vdd.txt")
    model_vneg = regulator.rejection_db(p, f, "vneg")
    model_vdd = regulator.rejection_db(p, f, "vdd")
    transistor_vneg = -20 * np.log10(np.abs(whole_vneg))
    transistor_vdd = -20 * np.log10(np.abs(whole_vdd))
    band = (f >= CURVE_BAND_HZ[0] * 0.999) & (f <= CURVE_BAND_HZ[1] * 1.001)
    gaps = np.abs(model_vneg - transistor_vneg)
    worst = int(np.argmax(np.where(band, gaps, -1)))

    # noise, model and transistors
    fn, densities = noise_densities(folder)
    check_noise(folder, densities, p)
    names, whole_noise = read_table(os.path.join(folder, "whole_noise.txt"))
    extract.on_grid(fn, whole_noise[:, 0], "whole_noise.txt")
    model_noise = regulator.output_noise_density(regulator.noise_transfers(p, fn),
                                                 regulator.cross_spectra(densities))
    margin, ugf = regulator.phase_margin(p)
    sigma, sigma_parts = mismatch.output_sigma(devices, p["amp_gm"], iout, p["divider_ratio"], p["out_v"])
    figures = {
        "rejection_db": at(f, model_vneg, MAIN_HZ),
        "transistor_rejection_db": at(f, transistor_vneg, MAIN_HZ),
        "rejection_gap_db": at(f, gaps, MAIN_HZ),
        "largest_gap_db": gaps[worst],
        "largest_gap_hz": f[worst],
        "vdd_rejection_db": at(f, model_vdd, SUPPLY_HZ),
        "transistor_vdd_rejection_db": at(f, transistor_vdd, SUPPLY_HZ),
        "noise_uvrms": regulator.integrate_density(fn, model_noise) * 1e6,
        "transistor_noise_uvrms": regulator.integrate_density(fn, whole_noise[:, 1]) * 1e6,
        "phase_margin_deg": margin,
        "ugf_hz": ugf,
        "dc_loop_gain_db": 20 * np.log10(regulator.dc_loop_gain(p)),
        "output_resistance_ohm": regulator.output_resistance(p),
        "tap_offset_mv": regulator.systematic_offset(p) * 1e3,
        "offset_mv": regulator.output_error(p) * 1e3,
        "ideal_output_mv": regulator.ideal_output(p) * 1e3,
        "output_mv": p["out_v"] * 1e3,
        "offset_sigma_mv": sigma * 1e3,
        **{f"sigma_mv {name}": part * 1e3 for name, part in sigma_parts.items()},
    }
    curves = {"freq_hz": f[band], "model_vneg_db": model_vneg[band], "transistor_vneg_db": transistor_vneg[band],
              "model_vdd_db": model_vdd[band], "transistor_vdd_db": transistor_vdd[band]}
    noise = {"freq_hz": fn, "model_nv_rthz": model_noise * 1e9, "transistor_nv_rthz": whole_noise[:, 1] * 1e9}
    return {key: float(value) for key, value in figures.items()}, p, errors, curves, noise


# worst over the loads: the lowest rejection and margin, the largest gap and noise
WORST = {"rejection_db": min, "transistor_rejection_db": min, "rejection_gap_db": max,
         "largest_gap_db": max, "vdd_rejection_db": min, "transistor_vdd_rejection_db": min,
         "noise_uvrms": max, "transistor_noise_uvrms": max, "phase_margin_deg": min}
PRINTED = ("rejection_db", "transistor_rejection_db", "rejection_gap_db", "largest_gap_db",
           "vdd_rejection_db", "noise_uvrms", "transistor_noise_uvrms", "phase_margin_deg")


def write_csv(path, rows_by_load, columns):
    with open(path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["iload"] + columns)
        for iload, table in rows_by_load:
            for k in range(len(table[columns[0]])):
                writer.writerow([f"{iload:g}"] + [f"{table[c][k]:.6g}" for c in columns])


def main():
    folder = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    vneg = float(environment("SIGNOFF_VNEG"))

    loads = {}
    for iload in LOADS:
        loads[iload] = one_load(os.path.join(folder, f"iload_{iload:g}"), iload, vdd, vneg)

    figures = {}
    for name, pick in WORST.items():
        figures[name] = pick(loads[iload][0][name] for iload in LOADS)
    largest = max(LOADS, key=lambda iload: loads[iload][0]["largest_gap_db"])
    figures["largest_gap_hz"] = loads[largest][0]["largest_gap_hz"]
    slowest = min(LOADS, key=lambda iload: loads[iload][0]["phase_margin_deg"])
    figures["ugf_hz"] = loads[slowest][0]["ugf_hz"]
    figures["offset_mv"] = max((loads[iload][0]["offset_mv"] for iload in LOADS), key=abs)
    figures["offset_sigma_mv"] = max(loads[iload][0]["offset_sigma_mv"] for iload in LOADS)

    summary = {"corner": corner, "figures": figures,
               "loads": {f"{iload:g}": loads[iload][0] for iload in LOADS},
               "parameters": {f"{iload:g}": loads[iload][1] for iload in LOADS},
               "fit_errors": {f"{iload:g}": loads[iload][2] for iload in LOADS}}
    with open(os.path.join(folder, "model.json"), "w") as f:
        json.dump(summary, f, indent=1)
        f.write("\n")
    write_csv(os.path.join(folder, "rejection.csv"), [(iload, loads[iload][3]) for iload in LOADS],
              ["freq_hz", "model_vneg_db", "transistor_vneg_db", "model_vdd_db", "transistor_vdd_db"])
    write_csv(os.path.join(folder, "noise.csv"), [(iload, loads[iload][4]) for iload in LOADS],
              ["freq_hz", "model_nv_rthz", "transistor_nv_rthz"])

    for name in PRINTED:
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, parameters.ParameterError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

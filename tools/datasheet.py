#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from the last sign-off run of both configurations."""

import argparse
import csv
import json
import math
import os
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import gdstk
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plots  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

LAYOUT_PICTURE = "doc/plots/core_layout.png"
MODEL_BENCH = "model"
# figures of the model bench that hold the model against the transistors
COMPARED = {"model.rejection_gap_db"}
MODEL_FIGURES = ("rejection_db", "transistor_rejection_db", "rejection_gap_db", "largest_gap_db",
                 "largest_gap_hz", "noise_uvrms", "transistor_noise_uvrms", "phase_margin_deg", "ugf_hz",
                 "offset_mv", "offset_sigma_mv", "vdd_rejection_db")
REJECTION_COLUMNS = ("iload", "freq_hz", "model_vneg_db", "transistor_vneg_db", "model_vdd_db",
                     "transistor_vdd_db")
NOISE_COLUMNS = ("iload", "freq_hz", "model_nv_rthz", "transistor_nv_rthz")

PINS = {
    "VDD": ("power", "Positive supply of the bias, the error amplifier and the gate driver"),
    "VSS": ("ground", "Analog ground and the tie of every deep n-well. The loop holds the divider's tap at VSS"),
    "VSUB": ("ground", "The p-substrate, taken to ground outside the IP. The substrate current flows here"),
    "VNEG": ("power", "Raw negative rail below the substrate, source of the pass device and the sink"),
    "VREF": ("input", "Reference at the top of the divider"),
    "VOUT": ("output", "Regulated body-bias rail, pulled down by the pass device against the load"),
}

DESCRIPTION = """\
ebewellbias is a negative linear regulator in SKY130 that holds the -0.50 V
reverse body-bias rail of deep-n-well logic. It regulates from VNEG, a raw
rail below the substrate, and sinks the load current through an isolated 5 V
NMOS pass device whose source sits on VNEG. Every device that goes below
ground is placed in an isolated p-well inside a deep n-well tied to VSS, so no
junction to the substrate can forward-bias in either supply order. The output
is set by a res_high_po divider from VREF, and the main figure is the
rejection of VNEG ripple at 1 MHz."""

# the substrate rows judge the current averaged over 1 ns; the benches log the raw sample beside it
SUBSTRATE_FIGURE = "substrate_na"
SUBSTRATE_SAMPLE = "substrate_sample_na"


def judges_substrate(row):
    return row["figure"].partition(".")[2] == SUBSTRATE_FIGURE

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class DatasheetError(Exception):
    pass


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{what}: {value!r} is not a number")
    return float(value)


# configurations

def load_config(root, path):
    """Rows and corners in the order signoff reads them: the included file first."""
    full = root / path
    if not full.is_file():
        raise DatasheetError(f"{full} is missing")
    try:
        config = tomllib.loads(full.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{full} is not valid TOML: {error}") from None
    rows, corners = [], []
    if "include" in config:
        included = load_config(root, config["include"])
        rows, corners = included["rows"], included["corners"]
    library = config.get("library", {})
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    if "layout" in library:
        drawn = list(library.get("cells", []))
    taken = {cell["name"] for cell in config.get("cell", []) if "netlist" in cell}
    undrawn = [name for name in library.get("cells", []) if name not in drawn and name not in taken]
    return {
        "path": str(path),
        "name": config.get("name", Path(path).stem),
        "rows": rows + config.get("spec", []),
        "corners": corners + config.get("corner", []),
        "drawn": drawn,
        "undrawn": undrawn,
    }


def transistor_source(config):
    if config["drawn"] and config["undrawn"]:
        return f"extracted core, {', '.join(config['undrawn'])} schematic"
    return "extracted" if config["drawn"] else "schematic"


def source(config, row, netlists):
    if row["figure"].partition(".")[0] == MODEL_BENCH:
        if row["figure"] in COMPARED:
            return "model against " + ("extracted" if config["drawn"] else "schematic")
        return "model"
    # "configured" is signoff's word, in a configuration of kind models, for a run in which no
    # cell is a schematic: the drawn cells from their extraction, the rest from their netlists
    if netlists and netlists <= {"layout", "configured"}:
        return "extracted"
    return transistor_source(config)


# sign-off results

def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make check first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not valid JSON: {error}") from None
    try:
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec.get("notes", []))
        figures = dict(report["figures"])
        verdict = report["verdict"]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path} has no spec check, verdict or figures ({error})") from None
    return {"path": path, "items": items, "notes": notes, "figures": figures, "verdict": verdict,
            "version": report.get("version")}


def read_values(folder):
    """Each row's netlists, and each row's values with the case that made them."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make check first")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path} does not start with the header row,where,value,unit,netlist")
    netlists, values = {}, {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5 or not all(fields):
            raise DatasheetError(f"{path} line {number} is garbled: {','.join(fields)!r}")
        name, where, value, _, netlist = fields
        try:
            value = float(value)
        except ValueError:
            pass
        finite(value, f"{path} line {number}, {name} at {where}")
        if netlist not in ("schematic", "layout", "configured"):
            raise DatasheetError(f"{path} line {number}: netlist {netlist!r} is not schematic, layout or "
                                 "configured")
        netlists.setdefault(name, set()).add(netlist)
        values.setdefault(name, []).append((value, where))
    return netlists, values


STRETCH_NOTE = re.compile(r"^stretch row (\w+), ([^:]+): (.*)$")
WORST_AT = re.compile(r"\) at (.+?)(?:; \d+ values.*)?$")


def stretch_notes(report):
    found = {}
    for note in report["notes"]:
        match = STRETCH_NOTE.match(note)
        if match:
            found[match.group(1)] = (match.group(2), match.group(3))
    return found


def point(text):
    """signoff's worst case, such as 'ff_hot iload=0.0002 vneg=-1.8', in words."""
    case, _, statistic = text.partition(", ")
    corner, *tokens = case.split()
    # a sample row ends its case with "sample N", two tokens that stay together
    settings = []
    for token in tokens:
        if settings and settings[-1] == "sample":
            settings[-1] = f"sample {token}"
        else:
            settings.append(token)
    words = [corner]
    for setting in settings:
        key, _, value = setting.partition("=")
        try:
            number = float(value)
        except ValueError:
            words.append(setting)
            continue
        if key == "iload":
            words.append("no load" if number == 0 else f"{number * 1e6:g} uA")
        elif key == "vneg":
            words.append(f"VNEG {number:g} V")
        elif key == "vdd":
            words.append(f"VDD {number:g} V")
        elif key == "temp":
            words.append(f"{number:g} C")
        elif key == "ramp_us":
            words.append(f"{number:g} us ramps")
        elif key == "vneg_first":
            words.append("VNEG first" if number else "VDD first")
        elif key == "power_down":
            words.append("with power-down" if number else "start-up only")
        elif key == "off_us":
            words.append(f"VDD off {number:g} us")
        elif key == "phase":
            words.append(f"ripple from {number:g} deg")
        elif key == "step_ns":
            words.append(f"{number:g} ns steps")
        else:
            words.append(setting)
    if statistic:
        words.append(statistic.replace("3sigma", "3 sigma"))
    return ", ".join(words)


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def figure_text(value):
    if abs(value) >= 10:
        return f"{value:.1f}"
    return f"{value:.3g}"


# Rows whose statistic gives mean - 3 sigma and mean + 3 sigma at each point, and whose name speaks of
# one end. signoff judges the value nearest either limit, which for output_low can be its highest
# mean + 3 sigma; the datasheet gives the end that the row names, over every point, with its case.
NAMED_END = {"output_high": (max, "gives the highest mean plus 3 sigma"),
             "output_low": (min, "gives the lowest mean minus 3 sigma")}

# A row that gives the highest figure of every row judging the same bench figure: the locked
# substrate_current starts VNEG's ripple at one phase, and the substrate_phase rows hold the worst
# phases that make substrate-phase found. Its status is met only when every such row is met.
HIGHEST_OF = {"substrate_current": "gives the highest substrate current of every row that judges the "
                                   "start-up bench's, over the ripple's phase as well, and is met only "
                                   "when all of them are"}


def spec_rows(config, report, netlists, values):
    """One entry a row of the configuration, joined with its result."""
    notes = stretch_notes(report)
    rows = []
    for row in config["rows"]:
        name = row["name"]
        stretch = bool(row.get("stretch"))
        key = f"spec.{name}"
        if key in report["figures"]:
            value = finite(report["figures"][key], f"{report['path']}: figure {key}")
        else:
            value = None
        if stretch:
            if name not in notes:
                raise DatasheetError(f"{report['path']} says nothing of stretch row {name}; "
                                     "the run is older than the configuration")
            state, text = notes[name]
            status = "met" if state.startswith("met") else "missed" if state.startswith("missed") else "not run"
            pending = False
        else:
            if name not in report["items"]:
                raise DatasheetError(f"{report['path']} has no item for row {name}; "
                                     "the run is older than the configuration")
            item = report["items"][name]
            text = item.get("text", "")
            status = {"pass": "met", "fail": "missed"}.get(item.get("status"))
            if status is None:
                raise DatasheetError(f"{report['path']}: row {name} has status {item.get('status')!r}")
            pending = "pending" in item
        if value is None:
            status = "not run"
        elif name not in netlists:
            raise DatasheetError(f"row {name} has a figure in {report['path']} but no line in values.csv")
        where = None
        if value is not None and name in NAMED_END:
            value, case = NAMED_END[name][0](values[name], key=lambda pair: pair[0])
            where = point(case)
        elif value is not None:
            match = WORST_AT.search(text)
            if not match:
                raise DatasheetError(f"{report['path']}: no worst case in the text of row {name}: {text!r}")
            where = point(match.group(1))
        rows.append({
            "name": name, "about": row.get("about", name), "limit": limit(row), "unit": row.get("unit", ""),
            "value": value, "where": where, "status": status, "stretch": stretch, "pending": pending,
            "reason": text if value is None else None, "figure": row["figure"],
            "source": source(config, row, netlists.get(name, set())),
        })
    return highest_of(rows, values)


def highest_of(rows, values):
    """Gives each HIGHEST_OF row the highest value, and its case, of the rows that share its figure."""
    for row in rows:
        if row["name"] not in HIGHEST_OF or row["value"] is None:
            continue
        group = [other for other in rows if other["figure"] == row["figure"] and not other["stretch"]
                 and other["value"] is not None]
        value, case, name = max((value, case, other["name"]) for other in group
                                for value, case in values[other["name"]])
        where = point(case)
        row.update({"value": value,
                    "where": where if name == row["name"] else f"{where} (row {name})",
                    "status": "met" if all(other["status"] == "met" for other in group) else "missed",
                    "pending": any(other["pending"] for other in group)})
    return rows


def substrate_samples(spec_folder, rows):
    """Largest raw substrate sample over every run of the benches behind the substrate rows.

    Returns (value in nA, bench and run), or None when no such row ran.
    """
    benches = sorted({row["figure"].partition(".")[0] for row in rows
                      if judges_substrate(row) and row["value"] is not None})
    found = []
    for bench in benches:
        folder = spec_folder / bench
        runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
        if not runs:
            raise DatasheetError(f"{folder} holds no run, but the {bench} bench has substrate rows")
        for run in runs:
            log = run / "post.log"
            lines = log.read_text().splitlines() if log.is_file() else []
            values = [line.partition("=")[2] for line in lines if line.partition("=")[0].strip() == SUBSTRATE_SAMPLE]
            if len(values) != 1:
                raise DatasheetError(f"{log} gives {len(values)} values of {SUBSTRATE_SAMPLE}, not one")
            try:
                value = float(values[0])
            except ValueError:
                raise DatasheetError(f"{log}: {SUBSTRATE_SAMPLE} {values[0].strip()!r} is not a number") from None
            found.append((finite(value, f"{log}: {SUBSTRATE_SAMPLE}"), f"{bench} {run.name}"))
    return max(found) if found else None


# model bench

def read_model_table(path, columns):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in columns):
            raise DatasheetError(f"{path} must have the columns {','.join(columns)}")
        lines = list(reader)
    if not lines:
        raise DatasheetError(f"{path} holds no line")
    by_load = {}
    for number, line in enumerate(lines, start=2):
        values = {}
        for name in columns:
            text = line.get(name)
            try:
                values[name] = float(text)
            except (TypeError, ValueError):
                values[name] = text
            finite(values[name], f"{path} line {number}, {name}")
        load = by_load.setdefault(values["iload"], {name: [] for name in columns})
        for name in columns:
            load[name].append(values[name])
    return {load: {name: np.array(series) for name, series in columns_by_name.items()}
            for load, columns_by_name in by_load.items()}


def read_model(folder, corners):
    """model.json and both tables of every corner, or None where the bench left no folder."""
    base = folder / "spec" / MODEL_BENCH
    if not base.is_dir():
        return None
    model = {}
    for corner in corners:
        path = base / corner / "model.json"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path} is not valid JSON: {error}") from None
        if not isinstance(data, dict) or data.get("corner") != corner:
            raise DatasheetError(f"{path} is not the model of corner {corner}")
        figures = data.get("figures")
        if not isinstance(figures, dict):
            raise DatasheetError(f"{path} has no figures")
        for name in MODEL_FIGURES:
            if name not in figures:
                raise DatasheetError(f"{path} has no figure {name}")
            finite(figures[name], f"{path}: figure {name}")
        model[corner] = {
            "figures": figures,
            "rejection": read_model_table(base / corner / "rejection.csv", REJECTION_COLUMNS),
            "noise": read_model_table(base / corner / "noise.csv", NOISE_COLUMNS),
        }
    return model


# operating conditions and pins

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def bench_conditions(deck):
    """Load capacitor, reference and VNEG source as the ripple testbench drives them."""
    if not deck.is_file():
        raise DatasheetError(f"{deck} is missing")
    found = {}
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) < 4:
            continue
        name = words[0].lower()
        try:
            if name == "cload":
                found["cload"] = spice_number(words[3])
            elif name == "vvref":
                found["vref"] = spice_number(words[-1])
            elif name == "rvref":
                found["rref"] = spice_number(words[3])
            elif name == "rvneg":
                found["rvneg"] = spice_number(words[3])
            elif name == "vvneg":
                sine = re.search(r"sin\(\s*\S+\s+(\S+)\s+(\S+)\s*\)", line, re.IGNORECASE)
                if sine:
                    found["ripple"] = spice_number(sine.group(1))
                    found["ripple_hz"] = spice_number(sine.group(2))
        except ValueError:
            raise DatasheetError(f"{deck}: cannot read the value in {line.strip()!r}") from None
    for name in ("cload", "vref", "rref", "rvneg", "ripple", "ripple_hz"):
        if name not in found:
            raise DatasheetError(f"{deck} has no line for {name}, which the operating conditions take from it")
    return found


def spread(config, key, corner_value):
    values = [corner_value(corner) for corner in config["corners"]]
    for row in config["rows"]:
        setting = row.get("at", {}).get(key)
        if setting is not None:
            values += list(setting) if isinstance(setting, list) else [setting]
    values = [finite(value, f"{config['path']}: {key}") for value in values if value is not None]
    if not values:
        raise DatasheetError(f"{config['path']} gives no value of {key}")
    return min(values), max(values)


def corner_setting(config, corner, key):
    value = corner.get("params", {}).get(key) if key == "vneg" else corner.get(key)
    return finite(value, f"{config['path']}: {key} of corner {corner.get('name')}")


def typical(config, key):
    for corner in config["corners"]:
        if corner.get("name") == "tt":
            return corner_setting(config, corner, key)
    raise DatasheetError(f"{config['path']} has no corner tt")


def fastest_ramp(config):
    """The fastest supply ramp, in us, on which a substrate row is run, or None if none is.

    The VDD n-wells charge from the substrate at C dV/dt, so the substrate rows hold for that ramp or
    slower, and the datasheet gives it as an operating condition.
    """
    ramps = [finite(ramp, f"{config['path']}: ramp_us of row {row['name']}") for row in config["rows"]
             if judges_substrate(row)
             for ramp in row.get("at", {}).get("ramp_us", [])]
    return min(ramps) if ramps else None


def conditions(config, bench):
    vdd, vneg, temp = (spread(config, key, lambda corner, key=key: corner_setting(config, corner, key))
                       for key in ("vdd", "vneg", "temp"))
    load = spread(config, "iload", lambda corner: None)
    lines = [
        ("VDD", f"{vdd[0]:g} to {vdd[1]:g} V, {typical(config, 'vdd'):g} V typical"),
        ("VNEG", f"{vneg[0]:g} to {vneg[1]:g} V, {typical(config, 'vneg'):g} V typical, "
                 f"through {bench['rvneg']:g} ohm with {bench['ripple'] * 1e3:g} mV of ripple at "
                 f"{bench['ripple_hz'] / 1e6:g} MHz"),
        ("Temperature", f"{temp[0]:g} to {temp[1]:g} C, {typical(config, 'temp'):g} C typical"),
        ("Load current", f"{load[0] * 1e6:g} to {load[1] * 1e6:g} uA"),
        ("Output capacitor", f"{bench['cload'] * 1e9:g} nF"),
        ("VREF", f"{bench['vref']:g} V through {bench['rref'] / 1e3:g} kohm"),
    ]
    ramp = fastest_ramp(config)
    if ramp is not None:
        lines.append(("Supply ramps", f"VDD and VNEG each {ramp:g} us or slower from 0 V to the final value"))
    corners = [(corner["name"], corner.get("process", "tt"),
                *(f"{corner_setting(config, corner, key):g} {unit}"
                  for key, unit in (("vdd", "V"), ("vneg", "V"), ("temp", "C"))),
                corner.get("res", "typical"))
               for corner in config["corners"]]
    return lines, corners


def corner_sentence(config):
    every = {corner["name"] for corner in config["corners"]}
    fewer = {}
    for row in config["rows"]:
        named = tuple(row.get("corners", ()))
        if named and set(named) != every:
            fewer.setdefault(named, []).append(f"`{row['name']}`")
    if not fewer:
        return "Every row is run at each of these corners."
    parts = [f"{' and '.join(names)} at {' and '.join(named)} alone" for named, names in fewer.items()]
    return "Every row is run at each of these corners, except " + ", ".join(parts) + "."


def top_pins(netlist):
    if not netlist.is_file():
        raise DatasheetError(f"{netlist} is missing")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "ebewellbias":
            pins = words[2:]
            if sorted(pins) != sorted(PINS):
                raise DatasheetError(f"{netlist}: the pins {' '.join(pins)} are not those the datasheet "
                                     f"describes ({' '.join(PINS)})")
            return pins
    raise DatasheetError(f"{netlist} has no .subckt ebewellbias")


# area

def gds_box(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make layout first")
    library = gdstk.read_gds(str(path))
    tops = [cell for cell in library.top_level() if cell.name == path.stem] or library.top_level()
    if len(tops) != 1 or tops[0].bounding_box() is None:
        raise DatasheetError(f"{path} has no single top cell with a shape in it")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    return x1 - x0, y1 - y0


def areas(config, core_report, core_run, layout_folder, layout_label):
    lines = []
    for cell in dict.fromkeys(config["drawn"] + ["core"]):
        key = f"{cell}.area_um2"
        if key in core_report["figures"]:
            area = finite(core_report["figures"][key], f"{core_report['path']}: figure {key}")
            lines.append((cell, f"{area:.0f}", f"LVS in `{core_run}`"))
        else:
            path = layout_folder / f"{cell}.gds"
            width, height = gds_box(path)
            lines.append((cell, f"{width * height:.0f}",
                          f"bounding box of {layout_label}/{cell}.gds, {width:.1f} x {height:.1f} um"))
    return lines


# document

def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def table(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in body]
    return lines


def frequency(hz):
    if hz >= 1e6:
        return f"{hz / 1e6:.3g} MHz"
    if hz >= 1e3:
        return f"{hz / 1e3:.3g} kHz"
    return f"{hz:.3g} Hz"


def status_text(row):
    text = row["status"]
    if row["pending"] and row["status"] == "missed":
        text += ", pending"
    if row["stretch"]:
        text += " (stretch)"
    return text


def draw(runs, model, plots_folder, layout_picture, transistors):
    os.makedirs(plots_folder, exist_ok=True)
    drawn = {}
    label = f"the model bench, model and {transistors}"
    if model is not None:
        rejection = {corner: data["rejection"] for corner, data in model.items()}
        noise = {corner: data["noise"] for corner, data in model.items()}
        drawn["rejection_vneg"] = plots.against_frequency(
            rejection, plots_folder, "rejection_vneg.png", "VNEG rejection (dB)", "model_vneg_db",
            "transistor_vneg_db", label)
        drawn["rejection_vdd"] = plots.against_frequency(
            rejection, plots_folder, "rejection_vdd.png", "VDD rejection (dB)", "model_vdd_db",
            "transistor_vdd_db", label)
        drawn["noise"] = plots.against_frequency(
            noise, plots_folder, "noise.png", "output noise (nV/rtHz)", "model_nv_rthz", "transistor_nv_rthz",
            label, log=True)
    drawn["startup"] = plots.startup(str(runs), plots_folder)
    drawn["loadstep"] = plots.loadstep(str(runs), plots_folder)
    drawn["ripple"] = plots.ripple(str(runs), plots_folder)
    if not layout_picture.is_file():
        raise DatasheetError(f"{layout_picture} is missing; run make layout first")
    drawn["layout"] = str(layout_picture)
    return drawn


def spec_intro(config):
    text = ("Each figure is the worst case that signoff found over the corners and the points that the row "
            "names, and the source says which netlist made it.")
    ends = [f"`{row['name']}`, which {NAMED_END[row['name']][1]}" for row in config["rows"]
            if row["name"] in NAMED_END]
    ends += [f"`{row['name']}`, which {HIGHEST_OF[row['name']]}" for row in config["rows"]
             if row["name"] in HIGHEST_OF]
    if ends:
        listed = ends[0] if len(ends) == 1 else "; ".join(ends[:-1]) + "; and " + ends[-1]
        text += (f" The {'exception is' if len(ends) == 1 else 'exceptions are'} {listed}, over "
                 "every point that the row names. signoff judges whichever end of such a row's spread lies "
                 "nearer a limit, and its status stands.")
    if config["drawn"] and config["undrawn"]:
        undrawn = words(config["undrawn"]) + (" block is" if len(config["undrawn"]) == 1 else " blocks are")
        text += (f" signoff's own table calls the rows of {config['path']} \"on the schematic\" because the "
                 f"{undrawn} not drawn. The cells {words(config['drawn'])} carry layout keys there, so those rows "
                 f"run on their extraction and are marked \"{transistor_source(config)}\".")
    return text + " Rows marked pending stand in signoff/pending with their analysis, and stretch rows gate nothing."


def write(args):
    root = Path(args.root).resolve()
    build = root / args.build
    config = load_config(root, args.config)
    core_config = load_config(root, args.core_config)
    main_folder = build / "signoff" / config["name"]
    core_folder = build / "signoff" / core_config["name"]

    # inputs, all read before anything is drawn
    report = read_report(main_folder)
    core_report = read_report(core_folder)
    rows = spec_rows(config, report, *read_values(main_folder))
    rows += spec_rows(core_config, core_report, *read_values(core_folder))
    model = read_model(main_folder, [corner["name"] for corner in config["corners"]])
    model_rows = [row for row in rows if row["figure"].partition(".")[0] == MODEL_BENCH]
    if model is None and any(row["value"] is not None for row in model_rows):
        raise DatasheetError(f"{report['path']} has figures of the model bench, but "
                             f"{main_folder / 'spec' / MODEL_BENCH} is missing")
    sample = substrate_samples(main_folder / "spec", rows)
    pins = top_pins(root / "spice" / "ebewellbias.spice")
    condition_lines, corner_lines = conditions(config, bench_conditions(root / "benches" / "ripple.sp"))
    main_run = f"signoff run {config['path']}"
    core_run = f"signoff run {core_config['path']}"
    area_lines = areas(config, core_report, core_run, build / "layout", f"{args.build}/layout")

    out = Path(root / args.out)
    plots_folder = root / args.plots
    try:
        drawn = draw(main_folder / "spec", model, str(plots_folder), root / LAYOUT_PICTURE,
                     transistor_source(config))
    except plots.RecordError as error:
        raise DatasheetError(str(error)) from None
    picture = {name: os.path.relpath(path, out.parent) for name, path in drawn.items()}

    text = ["# ebewellbias datasheet", ""]
    text.append(f"Generated by `make datasheet` (tools/datasheet.py) from the reports that `{main_run}` "
                f"(verdict {report['verdict']}) and `{core_run}` (verdict {core_report['verdict']}) left in "
                f"{args.build}/signoff at the last `make check` (signoff {report['version']}), with their "
                "values.csv and bench records. Change the generator, not this file.")
    text += ["", DESCRIPTION, ""]

    text += ["## Pins", ""]
    text += table(["Pin", "Direction", "Function"], [(pin, *PINS[pin]) for pin in pins])
    text += ["", "## Operating conditions", ""]
    text += table(["Condition", "Range"], condition_lines)
    text += ["", corner_sentence(config), ""]
    text += table(["Corner", "Process", "VDD", "VNEG", "Temperature", "Resistors and capacitors"], corner_lines)

    text += ["", "## Specification", ""]
    text.append(spec_intro(config))
    text.append("")
    body = []
    for row in rows:
        figure = "not run" if row["value"] is None else figure_text(row["value"])
        body.append((f"`{row['name']}` {row['about']}", row["limit"], figure, row["unit"],
                     row["where"] or "", status_text(row), row["source"]))
    text += table(["Row", "Limit", "Figure", "Unit", "Worst at", "Status", "Source"], body)
    reasons = {}
    for row in rows:
        if row["value"] is None:
            reasons.setdefault(row["reason"], []).append(f"`{row['name']}`")
    for reason, names in reasons.items():
        verb = "was" if len(names) == 1 else "were"
        text += ["", f"{' and '.join(names)} {verb} not run, and signoff gives the reason: {reason}."]
    if sample is not None:
        text += ["", "The substrate rows judge the current into VSUB averaged over 1 ns windows, which is the "
                 "charge that crosses in each nanosecond. That keeps the supply ramps, the ripple and every "
                 "edge the circuit makes, the fastest of which lasts about 40 ns. A single simulator step "
                 "carries a few electrons and is not a current, so the largest raw sample of the same "
                 f"records, {figure_text(sample[0])} nA ({sample[1]}), is logged by the benches as "
                 f"`{SUBSTRATE_SAMPLE}` and judged by no row."]
    text += ["", "## Area", ""]
    text += table(["Block", "Area (um2)", "Taken from"], area_lines)

    text += ["", "## Model", ""]
    if model is None:
        reason = next((row["reason"] for row in model_rows if row["reason"]), "the configuration has no model rows")
        text.append(f"The model bench was not run, so the model has no figure here ({reason}).")
    else:
        text.append(f"The model bench runs in `{main_run}` at each corner. Its transistor figures come from .ac and "
                    f".noise runs of the whole regulator ({transistor_source(config)}), and each figure is the "
                    "worst over the loads of the bench. The largest gap is taken from 10 kHz to 10 MHz, and the "
                    "noise is integrated from 10 Hz to 1 MHz.")
        text.append("")
        body = []
        for corner, data in model.items():
            figures = data["figures"]
            body.append((
                corner, figure_text(figures["rejection_db"]), figure_text(figures["transistor_rejection_db"]),
                figure_text(figures["rejection_gap_db"]),
                f"{figure_text(figures['largest_gap_db'])} at {frequency(figures['largest_gap_hz'])}",
                figure_text(figures["noise_uvrms"]), figure_text(figures["transistor_noise_uvrms"]),
                figure_text(figures["phase_margin_deg"]),
                f"{figure_text(figures['offset_mv'])} (sigma {figure_text(figures['offset_sigma_mv'])})"))
        text += table(["Corner", "VNEG rejection at 1 MHz, model (dB)", "Transistors (dB)", "Gap (dB)",
                       "Largest gap (dB)", "Noise, model (uVrms)", "Noise, transistors (uVrms)",
                       "Phase margin, model (deg)", "Systematic offset and sigma at VOUT, model (mV)"], body)

    text += ["", "## Plots", ""]
    if model is not None:
        text.append("Rejection against frequency from the model bench, the model solid and the transistors "
                    "dashed, at each corner:")
        text += ["", f"![VNEG rejection]({picture['rejection_vneg']})", "",
                 f"![VDD rejection]({picture['rejection_vdd']})", "",
                 "Output noise density from the same bench:", "", f"![output noise]({picture['noise']})", ""]
    else:
        text += ["The model's plots against frequency are left out, because the model bench was not run.", ""]
    text += [f"VNEG ripple at tt, 200 uA and VNEG -1.2 V, from `{main_run}` (ripple bench, "
             f"{transistor_source(config)}):", "", f"![ripple at tt]({picture['ripple']})", ""]
    text += [f"Start-up and power-down at tt with 20 us ramps in both supply orders, with the substrate "
             f"current, from the startup bench of the same run:", "", f"![start-up at tt]({picture['startup']})", ""]
    text += ["Load steps of 10 to 200 uA and back at tt, from the loadstep bench of the same run:", "",
             f"![load step at tt]({picture['loadstep']})", ""]
    text += ["The core as drawn by `make layout`:", "", f"![core layout]({picture['layout']})", ""]

    text = [textwrap.fill(line, 78, break_on_hyphens=False, break_long_words=False)
            if line[:1] not in ("|", "#", "!") else line for line in text]
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".part")
    partial.write_text("\n".join(text))
    partial.replace(out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=str(ROOT), help="project root; the other paths are relative to it")
    parser.add_argument("--config", default="signoff/ebewellbias.toml")
    parser.add_argument("--core-config", default="signoff/ebewellbias_core.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    args = parser.parse_args(argv)
    try:
        write(args)
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

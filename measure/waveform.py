"""Reader for ngspice wrdata tables, shared by the measure scripts."""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A problem with the input or the result. The script prints no figure."""


class ArgumentParser(argparse.ArgumentParser):
    """argparse, except that a usage error is one stderr line starting with the script name."""

    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


def positive(text):
    """argparse type: a finite number above zero."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"must be a positive number, not {text}")
    return value


def table_parser(prog, description):
    """Parser with the table file and its time column, shared by the measure scripts."""
    parser = ArgumentParser(prog=prog, description=description)
    parser.add_argument("file", help="wrdata table; relative paths resolve against $SIGNOFF_DIR if set")
    parser.add_argument("--time", default="time", help="time column (default time)")
    return parser


def resolve_path(path):
    """Resolve a relative path against SIGNOFF_DIR when that is set, else the current directory."""
    base = os.environ.get("SIGNOFF_DIR")
    if os.path.isabs(path) or not base:
        return path
    return os.path.join(base, path)


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_table(path):
    """Read a wrdata table. Returns (names, data), where data has one row per data line.

    Fails on a missing or empty file, a missing header, a header with no rows,
    a row of the wrong length, a token that is not a number, and NaN or inf.
    """
    full = resolve_path(path)
    try:
        with open(full, encoding="ascii") as f:
            text = f.read()
    except FileNotFoundError:
        raise MeasureError(f"no such file: {full}")
    except UnicodeDecodeError:
        raise MeasureError(f"{full} is not a text table")
    except OSError as e:
        raise MeasureError(f"cannot read {full}: {e.strerror}")

    # Keep each line's number for the messages; skip blank lines.
    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{full} is empty")
    _, names = lines[0]
    if all(_is_number(token) for token in names):
        raise MeasureError(f"{full} has no header line of column names (line 1 holds numbers)")
    if len(lines) == 1:
        raise MeasureError(f"{full} has a header but no data rows")

    data = np.empty((len(lines) - 1, len(names)))
    for row, (n, tokens) in enumerate(lines[1:]):
        if len(tokens) != len(names):
            raise MeasureError(
                f"{full} line {n} has {len(tokens)} values for {len(names)} columns (truncated or garbled)")
        try:
            data[row] = [float(token) for token in tokens]
        except ValueError:
            bad = next(token for token in tokens if not _is_number(token))
            raise MeasureError(f"{full} line {n}: {bad!r} is not a number")

    # float() accepts "nan" and "inf"; neither is a usable sample.
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, col = bad[0]
        raise MeasureError(f"{full} line {lines[row + 1][0]}: {names[col]} is {data[row, col]}, not a finite number")
    return names, data


def column(names, data, name):
    """The column called name. ngspice writes names in lower case, so case is ignored."""
    found = [i for i, n in enumerate(names) if n.lower() == name.lower()]
    if not found:
        raise MeasureError(f"no column {name!r} (columns: {' '.join(names)})")
    if len(found) > 1:
        raise MeasureError(f"column {name!r} appears {len(found)} times in the header")
    return data[:, found[0]]


def read_signals(path, time_name, *names):
    """Read the time column and the named columns. Returns (t, [columns])."""
    header, data = read_table(path)
    t = column(header, data, time_name)
    signals = [column(header, data, name) for name in names]
    if len(t) < 2:
        raise MeasureError("record too short: fewer than two time points")
    back = np.nonzero(np.diff(t) < 0)[0]
    if back.size:
        raise MeasureError(f"time goes backwards after t = {t[back[0]]:g} s (data row {back[0] + 2})")
    if t[-1] <= t[0]:
        raise MeasureError("record too short: it spans no time")
    return t, signals


def interp(t, y, at):
    """y at the times at, linear between samples.

    Where a time point repeats (a breakpoint), the last sample at that time wins,
    so the value just after the breakpoint is used.
    """
    keep = np.append(t[1:] != t[:-1], True)
    return np.interp(at, t[keep], y[keep])


def section(t, y, start, stop):
    """Samples of y from start to stop, with the interpolated values at start and stop as end points."""
    inside = (t > start) & (t < stop)
    ts = np.concatenate(([start], t[inside], [stop]))
    ys = np.concatenate(([interp(t, y, start)], y[inside], [interp(t, y, stop)]))
    return ts, ys


def last_time_outside(t, error, band):
    """Last moment at which |error| > band, or None if it never is.

    Between the last sample outside the band and the next one, the moment is
    where the line between them crosses the band edge. If the last sample is
    outside, the answer is t[-1].
    """
    outside = np.nonzero(np.abs(error) > band)[0]
    if not outside.size:
        return None
    k = outside[-1]
    if k == len(t) - 1:
        return t[-1]
    edge = math.copysign(band, error[k])
    fraction = (error[k] - edge) / (error[k] - error[k + 1])
    return t[k] + (t[k + 1] - t[k]) * fraction


def format_figure(value):
    """Plain decimal with 6 significant digits, never exponent notation."""
    return np.format_float_positional(value + 0.0, precision=6, unique=False, fractional=False, trim="0")


def report(prog, compute):
    """Run compute(), which returns [(name, value), ...], and print the figures.

    On a MeasureError, or if any figure is not finite, print one line on stderr
    starting with prog and return 1, having printed no figure.
    """
    try:
        figures = compute()
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}; result undecidable")
    except MeasureError as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {format_figure(value)}")
    return 0

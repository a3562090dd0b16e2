"""Substrate current: the largest charge per window crossing into VSUB, and the raw peak."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402

PROG = "substrate.py"
WINDOW = 1e-9  # s


def window_peak(t, current, window=WINDOW):
    """Largest |charge in any window of the given length| / window, over every window start.

    The record is taken as piecewise linear between its samples, so the charge
    is the trapezoidal integral and the answer does not depend on where the
    simulator put its time points. Between two neighbouring breakpoints (a
    sample time, or a sample time less the window) the window's charge is a
    quadratic in its start, so its extremes lie at the breakpoints or where the
    current at both ends of the window is equal.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if not window > 0:
        raise MeasureError(f"window must be positive, not {window:g} s")
    if t[-1] - t[0] < window:
        raise MeasureError(f"record spans {(t[-1] - t[0]) * 1e9:g} ns, less than one {window * 1e9:g} ns window")

    # A repeated time (a breakpoint) holds the current before and after a step:
    # each interval runs from the last sample at its left time to the first at its right.
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))
    last = np.append(t[1:] != t[:-1], True)
    first = np.insert(t[1:] != t[:-1], 0, True)
    times, cumulative = t[last], charge[last]
    leaving, arriving = current[last], current[first]

    def interval(x):
        k = np.clip(np.searchsorted(times, x, side="right") - 1, 0, len(times) - 2)
        return k, (x - times[k]) / (times[k + 1] - times[k])

    def current_at(x):
        k, fraction = interval(x)
        return leaving[k] + (arriving[k + 1] - leaving[k]) * fraction

    def charge_at(x):
        k, _ = interval(x)
        return cumulative[k] + (x - times[k]) * (leaving[k] + current_at(x)) / 2

    starts = np.concatenate((times, times - window))
    starts = np.unique(starts[(starts >= times[0]) & (starts <= times[-1] - window)])

    # equal-current points between breakpoints
    left, right = starts[:-1], starts[1:]
    gap_left = current_at(left + window) - current_at(left)
    gap_right = current_at(right + window) - current_at(right)
    crossing = (gap_left * gap_right < 0)
    fraction = gap_left[crossing] / (gap_left[crossing] - gap_right[crossing])
    inner = left[crossing] + (right[crossing] - left[crossing]) * fraction
    starts = np.concatenate((starts, inner))

    average = (charge_at(starts + window) - charge_at(starts)) / window
    return float(np.max(np.abs(average)))


def sample_peak(current):
    """Largest |current| at any sample; no row judges it."""
    return float(np.max(np.abs(current)))


def figures(t, current, window=WINDOW):
    return [("substrate_na", window_peak(t, current, window) * 1e9),
            ("substrate_sample_na", sample_peak(current) * 1e9)]


def parse_args(argv):
    parser = waveform.table_parser(PROG, __doc__)
    parser.add_argument("--substrate", required=True, help="column of the substrate current, A")
    parser.add_argument("--window", type=waveform.positive, default=WINDOW, help="averaging window, s (default 1e-9)")
    args = parser.parse_args(argv)
    return args


def main(argv=None):
    args = parse_args(argv)

    def compute():
        t, (current,) = waveform.read_signals(args.file, args.time, args.substrate)
        return figures(t, current, args.window)

    return waveform.report(PROG, compute)


if __name__ == "__main__":
    sys.exit(main())

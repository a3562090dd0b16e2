"""Ripple rejection at one frequency, from one DFT bin over whole periods."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402

PROG = "rejection.py"
MIN_POINTS_PER_PERIOD = 256


def tone(t, y, freq, start, stop, points):
    """Amplitude of y at freq over [start, stop], and the mean of y over that window.

    y is resampled onto `points` uniform times ending at stop. The amplitude is
    2/M |sum x e^{-j w t}|. The window holds whole periods, so the mean adds
    exactly nothing to that sum; it is taken off only to spare the rounding.
    """
    offsets = (stop - start) * np.arange(1, points + 1) / points
    x = waveform.interp(t, y, start + offsets)
    mean = x.mean()
    phasor = np.sum((x - mean) * np.exp(-2j * np.pi * freq * offsets))
    return 2.0 / points * abs(phasor), mean


def rejection(t, x_in, x_out, freq, periods):
    """Returns (output mean in V, rejection in dB) over the last `periods` periods."""
    stop = t[-1]
    span = periods / freq
    if stop - t[0] < span * (1 - 1e-9):
        raise MeasureError(
            f"record too short: it spans {(stop - t[0]) * freq:.3f} periods of {freq:g} Hz, "
            f"and {periods} are asked for")
    start = stop - span

    # At least 256 points per period, more where the record itself is denser.
    samples = np.count_nonzero((t >= start) & (t <= stop))
    points = periods * max(MIN_POINTS_PER_PERIOD, math.ceil(samples / periods))

    a_in, _ = tone(t, x_in, freq, start, stop, points)
    a_out, mean_out = tone(t, x_out, freq, start, stop, points)
    # An amplitude below a 1e-10 share of the signal is below what the
    # 9-digit table resolves; a ratio to it means nothing.
    if a_out <= 1e-10 * np.max(np.abs(x_out)):
        raise MeasureError(f"output has no component at {freq:g} Hz (amplitude {a_out:.3g} V); rejection undecidable")
    if a_in <= 1e-10 * np.max(np.abs(x_in)):
        raise MeasureError(f"input has no component at {freq:g} Hz (amplitude {a_in:.3g} V); rejection undecidable")
    return mean_out, 20 * math.log10(a_in / a_out)


def parse_args(argv):
    parser = waveform.table_parser(PROG, __doc__)
    parser.add_argument("--freq", type=waveform.positive, required=True, help="ripple frequency, Hz")
    parser.add_argument("--input", required=True, help="column of the ripple source")
    parser.add_argument("--output", required=True, help="column of the regulator output")
    parser.add_argument("--periods", type=int, default=10, help="whole periods at the record's end (default 10)")
    args = parser.parse_args(argv)
    if args.periods < 1:
        parser.error(f"--periods must be at least 1, not {args.periods}")
    return args


def main(argv=None):
    args = parse_args(argv)

    def compute():
        t, (x_in, x_out) = waveform.read_signals(args.file, args.time, args.input, args.output)
        mean_out, db = rejection(t, x_in, x_out, args.freq, args.periods)
        return [("vout_mv", mean_out * 1e3), ("rejection_db", db)]

    return waveform.report(PROG, compute)


if __name__ == "__main__":
    sys.exit(main())

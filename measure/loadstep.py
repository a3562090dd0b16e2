"""Output deviation and settling time on load steps."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402

PROG = "loadstep.py"
STEP_SHARE = 0.05      # a step leaves the plateau by more than this share of the swing
STILL_SHARE = 1e-6     # a change smaller than this share of the swing is no movement
MIN_SEGMENT = 1e-6     # s
TAIL_SHARE = 0.02      # v_final is the mean over this last share of the segment


def find_steps(t, load):
    """Start times of the load steps.

    A step is found where the load first lies more than 5 % of the swing away
    from its plateau. Its start is where the load began to move that way: walk
    back while the load keeps moving in the step's direction. The new plateau
    is where it stops moving: walk forward the same way.
    """
    swing = np.max(load) - np.min(load)
    if swing <= 0:
        return []
    still = STILL_SHARE * swing
    starts = []
    level = load[0]
    i = 0
    while True:
        away = np.nonzero(np.abs(load[i:] - level) > STEP_SHARE * swing)[0]
        if not away.size:
            return starts
        k = i + away[0]
        direction = math.copysign(1.0, load[k] - level)
        j = k
        while j > i and direction * (load[j] - load[j - 1]) > still:
            j -= 1
        starts.append(t[j])
        while k + 1 < len(load) and direction * (load[k + 1] - load[k]) > still:
            k += 1
        level = load[k]
        i = k


def measure_step(t, out, start, stop, band):
    """Returns (deviation in V, settling time in s) for the segment [start, stop]."""
    ts, vs = waveform.section(t, out, start, stop)
    v_before = vs[0]
    deviation = np.max(np.abs(vs - v_before))
    tail = np.linspace(stop - TAIL_SHARE * (stop - start), stop, 101)
    v_final = np.mean(waveform.interp(t, out, tail))
    last = waveform.last_time_outside(ts, vs - v_final, band)
    if last is None:
        return deviation, 0.0
    if last >= stop:
        # Still outside the band at the segment's end: no settling time to give.
        raise MeasureError(
            f"step at {start * 1e6:.3f} us: output is still more than {band * 1e3:g} mV from its final "
            f"{v_final * 1e3:.3f} mV at the end of the segment ({stop * 1e6:.3f} us); settling undecidable")
    return deviation, last - start


def loadstep(t, out, load, band):
    """Returns (worst deviation in V, worst settling time in s) over all load steps."""
    starts = find_steps(t, load)
    if not starts:
        raise MeasureError("no load step found: the load column never leaves its first plateau by more than 5 %")
    stops = starts[1:] + [t[-1]]
    results = []
    for start, stop in zip(starts, stops):
        if stop - start < MIN_SEGMENT:
            raise MeasureError(
                f"step at {start * 1e6:.3f} us: segment to {stop * 1e6:.3f} us is shorter than 1 us")
        results.append(measure_step(t, out, start, stop, band))
    return max(r[0] for r in results), max(r[1] for r in results)


def parse_args(argv):
    parser = waveform.table_parser(PROG, __doc__)
    parser.add_argument("--output", required=True, help="column of the regulator output")
    parser.add_argument("--load", required=True, help="column of the load current")
    parser.add_argument("--band", type=waveform.positive, default=0.010, help="settling band, V (default 0.010)")
    args = parser.parse_args(argv)
    return args


def main(argv=None):
    args = parse_args(argv)

    def compute():
        t, (out, load) = waveform.read_signals(args.file, args.time, args.output, args.load)
        deviation, settle = loadstep(t, out, load, args.band)
        return [("deviation_mv", deviation * 1e3), ("settle_us", settle * 1e6)]

    return waveform.report(PROG, compute)


if __name__ == "__main__":
    sys.exit(main())

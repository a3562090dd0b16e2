"""Start-up settling, substrate current and output peak."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import substrate  # noqa: E402
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402

PROG = "startup.py"
EDGE_TOLERANCE = 1e-6  # V; at some corners a supply's final value is the edge itself
POWER_DOWN_STEP = 1e-3  # V below a plateau that marks the start of power-down


def first_time(t, margin, start, strict=False):
    """First moment, from sample `start` on, at which margin >= 0 (> 0 if strict).

    Returns (time, index of the first sample that meets it), or (None, None).
    Between that sample and the one before, the time is where the line between
    them crosses zero; the clip keeps it on the interval when a sample sits
    within the tolerance of the edge.
    """
    met = margin[start:] > 0 if strict else margin[start:] >= 0
    hits = np.nonzero(met)[0]
    if not hits.size:
        return None, None
    i = start + hits[0]
    if i == start:
        return t[i], i
    fraction = np.clip(margin[i - 1] / (margin[i - 1] - margin[i]), 0.0, 1.0)
    return t[i - 1] + (t[i] - t[i - 1]) * fraction, i


def supply_window(t, vdd, vneg, vdd_edge, vneg_edge):
    """Returns (t_on, t_off) from the programmed supply ramps."""
    # Margins into the range: >= 0 means in range, within the tolerance.
    in_vdd = vdd - (vdd_edge - EDGE_TOLERANCE)
    in_vneg = (vneg_edge + EDGE_TOLERANCE) - vneg
    if in_vdd[0] >= 0 or in_vneg[0] >= 0:
        raise MeasureError(
            f"a supply is already in range at the record's start (VDD {vdd[0]:g} V, VNEG {vneg[0]:g} V); "
            "not a start-up record")

    t_vdd, i_vdd = first_time(t, in_vdd, 0)
    if t_vdd is None:
        raise MeasureError(f"VDD never reaches {vdd_edge:g} V (highest {np.max(vdd):g} V)")
    t_vneg, i_vneg = first_time(t, in_vneg, 0)
    if t_vneg is None:
        raise MeasureError(f"VNEG never reaches {vneg_edge:g} V (lowest {np.min(vneg):g} V)")
    t_on, i_on = max((t_vdd, i_vdd), (t_vneg, i_vneg))
    if in_vdd[i_on] < 0 or in_vneg[i_on] < 0:
        raise MeasureError(f"VDD and VNEG are never in range together (t_on would be {t_on * 1e6:.3f} us)")

    # Power-down starts when either programmed supply first falls from its
    # plateau. The output is judged there, since VREF follows VDD down.
    t_off_vdd, _ = fall_from_plateau(t, vdd, np.max(vdd), i_on)
    t_off_vneg, _ = fall_from_plateau(t, -vneg, -np.min(vneg), i_on)
    offs = [x for x in (t_off_vdd, t_off_vneg) if x is not None]
    if not offs:
        raise MeasureError(f"no supply falls from its plateau after t_on = {t_on * 1e6:.3f} us: no power-down in the record")
    t_off = min(offs)
    if t_off <= t_on:
        raise MeasureError(f"supplies are in range for no time (t_on = {t_on * 1e6:.3f} us)")
    return t_on, t_off


def fall_from_plateau(t, x, top, start):
    """First moment after x's highest point from sample `start` on at which x is more than
    POWER_DOWN_STEP below top. Returns (time, index) as first_time does."""
    i_top = start + int(np.argmax(x[start:]))
    return first_time(t, (top - POWER_DOWN_STEP) - x, i_top, strict=True)


def startup(t, out, vdd, vneg, vdd_edge, vneg_edge, band, final_min, final_max):
    """Returns (settle in s, final output in V)."""
    t_on, t_off = supply_window(t, vdd, vneg, vdd_edge, vneg_edge)
    final = regulated(t, out, t_off, "t_off", final_min, final_max)

    # An output already at its final value before the supplies are in range
    # does not follow them: it is stuck, and must not read as settled.
    moves(t, out, t[0], t_on, final, band,
          f"the record's start to t_on = {t_on * 1e6:.3f} us", "the supplies")
    return settle_time(t, out, t_on, t_off, final, band), final


def regulated(t, out, at, name, final_min, final_max,
              what="final output", why="the regulator did not reach regulation"):
    """The output at time `at`, which must lie in [final_min, final_max]."""
    value = waveform.interp(t, out, at)
    if not final_min <= value <= final_max:
        raise MeasureError(
            f"{what} {value * 1e3:.3f} mV at {name} = {at * 1e6:.3f} us is outside "
            f"[{final_min * 1e3:g}, {final_max * 1e3:g}] mV: {why}")
    return value


def moves(t, out, start, stop, final, band, span, cause):
    """Fails if the output stays within band of final from start to stop: a stuck output."""
    _, vs = waveform.section(t, out, start, stop)
    if np.max(np.abs(vs - final)) <= band:
        raise MeasureError(
            f"output stays within {band * 1e3:g} mV of its final {final * 1e3:.3f} mV from {span}: "
            f"it does not follow {cause} (stuck output?)")


def settle_time(t, out, t_on, t_off, final, band):
    """Time from t_on after which the output stays within band of final up to t_off."""
    ts, vs = waveform.section(t, out, t_on, t_off)
    last = waveform.last_time_outside(ts, vs - final, band)
    return 0.0 if last is None else last - t_on


def add_arguments(parser):
    """The columns, range edges, band and final range that start-up and restart share."""
    parser.add_argument("--output", required=True, help="column of the regulator output")
    parser.add_argument("--vdd", required=True, help="column of the programmed VDD ramp")
    parser.add_argument("--vneg", required=True, help="column of the programmed VNEG ramp")
    parser.add_argument("--vdd-edge", type=float, default=1.62, help="VDD range edge, V (default 1.62)")
    parser.add_argument("--vneg-edge", type=float, default=-1.2, help="VNEG range edge, V (default -1.2)")
    parser.add_argument("--band", type=waveform.positive, default=0.010, help="settling band, V (default 0.010)")
    parser.add_argument("--final-min", type=float, default=-0.530, help="lowest final output, V (default -0.530)")
    parser.add_argument("--final-max", type=float, default=-0.470, help="highest final output, V (default -0.470)")


def check_arguments(parser, args):
    for name in ("vdd_edge", "vneg_edge", "final_min", "final_max"):
        if not math.isfinite(getattr(args, name)):
            parser.error(f"--{name.replace('_', '-')} must be a finite number")
    if args.final_min >= args.final_max:
        parser.error(f"--final-min ({args.final_min}) must be below --final-max ({args.final_max})")
    return args


def parse_args(argv):
    parser = waveform.table_parser(PROG, __doc__)
    add_arguments(parser)
    parser.add_argument("--substrate", required=True, help="column of the substrate current, A")
    return check_arguments(parser, parser.parse_args(argv))


def main(argv=None):
    args = parse_args(argv)

    def compute():
        t, (out, current, vdd, vneg) = waveform.read_signals(
            args.file, args.time, args.output, args.substrate, args.vdd, args.vneg)
        settle, final = startup(t, out, vdd, vneg, args.vdd_edge, args.vneg_edge,
                                args.band, args.final_min, args.final_max)
        return [("settle_us", settle * 1e6),
                *substrate.figures(t, current),
                ("vout_peak_mv", np.max(out) * 1e3),
                ("final_mv", final * 1e3)]

    return waveform.report(PROG, compute)


if __name__ == "__main__":
    sys.exit(main())

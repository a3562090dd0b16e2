"""Restart settling: the output after VDD drops and comes back while VNEG is held."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import startup  # noqa: E402
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402

PROG = "restart.py"


def restart_window(t, vdd, vneg, vdd_edge, vneg_edge):
    """Returns (t_drop, t_on, t_off) of the first VDD drop in the record.

    t_drop: VDD first leaves its range after both supplies were in range.
    t_on: VDD is back in range. t_off: VDD next falls from its plateau.
    VNEG must stay in range from the first moment both were in range to t_off.
    """
    in_vdd = vdd - (vdd_edge - startup.EDGE_TOLERANCE)
    in_vneg = (vneg_edge + startup.EDGE_TOLERANCE) - vneg
    t_up, i_up = startup.first_time(t, np.minimum(in_vdd, in_vneg), 0)
    if t_up is None:
        raise MeasureError("VDD and VNEG are never in range together: the regulator never starts")
    t_drop, i_drop = startup.first_time(t, -in_vdd, i_up, strict=True)
    if t_drop is None:
        raise MeasureError(f"VDD never leaves its range after both supplies are in range at {t_up * 1e6:.3f} us: no drop")
    t_on, i_on = startup.first_time(t, in_vdd, i_drop)
    if t_on is None:
        raise MeasureError(f"VDD leaves its range at {t_drop * 1e6:.3f} us and never comes back to {vdd_edge:g} V: "
                           "no restart in the record")
    t_off, i_off = startup.fall_from_plateau(t, vdd, np.max(vdd[i_on:]), i_on)
    if t_off is None:
        raise MeasureError(f"VDD does not fall from its plateau after t_on = {t_on * 1e6:.3f} us: no power-down in the record")
    out_of_range = np.nonzero(in_vneg[i_up:i_off] < 0)[0]
    if out_of_range.size:
        at = t[i_up + out_of_range[0]]
        raise MeasureError(f"VNEG leaves its range at {at * 1e6:.3f} us: not a restart with VNEG held")
    return t_drop, t_on, t_off


def restart(t, out, vdd, vneg, vdd_edge, vneg_edge, band, final_min, final_max):
    """Returns (settle in s, final output in V)."""
    t_drop, t_on, t_off = restart_window(t, vdd, vneg, vdd_edge, vneg_edge)
    startup.regulated(t, out, t_drop, "t_drop", final_min, final_max,
                      what="output before the drop", why="the regulator was not regulating when VDD dropped")
    final = startup.regulated(t, out, t_off, "t_off", final_min, final_max)

    # An output that stays at its final value through the drop did not restart,
    # and must not read as settled.
    startup.moves(t, out, t_drop, t_on, final, band,
                  f"t_drop = {t_drop * 1e6:.3f} us to t_on = {t_on * 1e6:.3f} us", "VDD")
    return startup.settle_time(t, out, t_on, t_off, final, band), final


def parse_args(argv):
    parser = waveform.table_parser(PROG, __doc__)
    startup.add_arguments(parser)
    return startup.check_arguments(parser, parser.parse_args(argv))


def main(argv=None):
    args = parse_args(argv)

    def compute():
        t, (out, vdd, vneg) = waveform.read_signals(args.file, args.time, args.output, args.vdd, args.vneg)
        settle, final = restart(t, out, vdd, vneg, args.vdd_edge, args.vneg_edge,
                                args.band, args.final_min, args.final_max)
        return [("settle_us", settle * 1e6), ("final_mv", final * 1e3)]

    return waveform.report(PROG, compute)


if __name__ == "__main__":
    sys.exit(main())

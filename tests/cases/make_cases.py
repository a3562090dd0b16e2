"""Generates every .txt case file in tests/cases/ (run it after editing it).

The files mimic ngspice wrdata tables on an uneven time grid. The expected
answers are given in the comments beside each case.
"""

import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
US = 1e-6


def uneven_grid(t_end, step, corners=(), repeats=()):
    """Times from 0 to t_end at uneven steps of 0.6 to 1.4 times step, plus the corners.

    The times in repeats appear twice, as ngspice writes breakpoints.
    The step pattern is a fixed formula, so the files do not depend on a random generator.
    """
    times = [0.0]
    k = 0
    while times[-1] < t_end:
        k += 1
        times.append(times[-1] + step * (1.0 + 0.4 * math.sin(2.39996 * k)))
    grid = np.array(times[:-1] + [t_end] + list(corners))
    grid = np.unique(grid[grid <= t_end])
    return np.sort(np.concatenate((grid, np.array(list(repeats), dtype=float))))


def pwl(points, t):
    """Piecewise linear waveform through points [(t, v), ...] at times t."""
    xs, ys = zip(*points)
    return np.interp(t, xs, ys)


def corners_of(*waveforms):
    return sorted({x for points in waveforms for x, _ in points})


def table(names, columns):
    """A wrdata table: a header of names, then one row per time point."""
    rows = [" ".join(names)]
    for values in zip(*columns):
        rows.append(" ".join(f"{v: .8e}" for v in values))
    return "\n".join(rows) + "\n"


def garble(text, prefix):
    """The garbled and short versions of a good table, keyed by file name."""
    lines = text.splitlines()
    header, rows = lines[0], lines[1:]
    middle = len(rows) // 2

    def with_token(token):
        tokens = rows[middle].split()
        tokens[-1] = token
        return "\n".join([header] + rows[:middle] + [" ".join(tokens)] + rows[middle + 1:]) + "\n"

    return {
        f"{prefix}_header_only.txt": header + "\n",
        f"{prefix}_no_header.txt": "\n".join(rows) + "\n",
        f"{prefix}_nonnumeric.txt": with_token("1.2.3e-04"),
        f"{prefix}_nan.txt": with_token("nan"),
        # A run killed while writing: the last row stops part way.
        f"{prefix}_truncated.txt": "\n".join([header] + rows[:-1] + [rows[-1][:20]]) + "\n",
    }


def rejection_cases():
    """1 MHz ripple, 12 us record, so the default window is the last 10 periods (2 to 12 us)."""
    f = 1e6
    w = 2 * math.pi * f
    t = uneven_grid(12 * US, 1 / f / 48, corners=[2 * US], repeats=[2 * US])
    vneg = -1.5 + 0.050 * np.sin(w * t)
    cases = {}

    # 50 mV in, 0.5 mV out: 40.0 dB; output mean -500 mV.
    out = -0.5 + 0.0005 * np.sin(w * t + 1.0)
    cases["rej_40db.txt"] = table(["time", "v(vneg)", "v(out)"], [t, vneg, out])

    # 45.0 dB: 0.28117 mV out, with 2nd and 3rd harmonics (orthogonal to the bin
    # over whole periods), and, before 2 us only, a 10 mV burst at 1 MHz and a
    # -450 mV mean. A window not at the record's end would read about 32 dB.
    # The step at 2 us is a repeated time point with two values.
    a45 = 0.050 / 10 ** (45 / 20)
    out = (-0.5 + a45 * np.sin(w * t - 2.1) + 0.001 * np.sin(2 * w * t) + 0.0007 * np.cos(3 * w * t + 0.3))
    early = t < 2 * US
    early[np.nonzero(t == 2 * US)[0][0]] = True  # the first of the two points at 2 us is still "before"
    out[early] += 0.050 + 0.010 * np.sin(w * t[early])
    cases["rej_45db.txt"] = table(["time", "v(vneg)", "v(out)"], [t, vneg, out])

    # Output held flat: no component at 1 MHz, so no rejection figure.
    cases["rej_flat_output.txt"] = table(["time", "v(vneg)", "v(out)"], [t, vneg, np.full_like(t, -0.5)])

    cases.update(garble(cases["rej_40db.txt"], "rej"))
    return cases


# Load staircase: 10 uA, up to 200 uA at 2.0 us in 100 ns, back to 10 uA at 12.0 us in 100 ns, end at 22 us.
LOAD = [(0, 10e-6), (2.0, 10e-6), (2.1, 200e-6), (12.0, 200e-6), (12.1, 10e-6), (22.0, 10e-6)]


def loadstep_table(out_points, load_points=LOAD, t_end=22.0):
    load_points = [(x * US, v) for x, v in load_points]
    out_points = [(x * US, v) for x, v in out_points]
    edges = [x for x, _ in load_points]
    t = uneven_grid(t_end * US, 0.05 * US, corners=corners_of(load_points, out_points),
                    repeats=edges[1:-1])
    return table(["time", "v(out)", "i(vload)"], [t, pwl(out_points, t), pwl(load_points, t)])


def loadstep_cases():
    cases = {}
    # Step 1 (2.0 us): -500 to -560 mV in 0.2 us, back to -502 mV by 5.2 us.
    #   deviation 60 mV; within 10 mV of -502 from (2.2 + 3.0 * 48/58) us: settle 2.682759 us.
    # Step 2 (12.0 us): -502 to -462 mV in 0.2 us, back to -500 mV by 13.7 us.
    #   deviation 40 mV; settle 0.2 + 1.5 * 28/38 = 1.305263 us.
    # Worst: 60 mV, 2.682759 us, both from step 1.
    cases["ls_first_worse.txt"] = loadstep_table(
        [(0, -0.5), (2.0, -0.5), (2.2, -0.560), (5.2, -0.502), (12.0, -0.502),
         (12.2, -0.462), (13.7, -0.500), (22.0, -0.500)])
    # Step 1: to -530 mV, back to -502 by 3.7 us: 30 mV, settle 0.2 + 1.5 * 18/28 = 1.164286 us.
    # Step 2: to -432 mV, back to -500 by 15.7 us: 70 mV, settle 0.2 + 3.5 * 58/68 = 3.185294 us.
    # Worst: 70 mV, 3.185294 us, both from step 2.
    cases["ls_second_worse.txt"] = loadstep_table(
        [(0, -0.5), (2.0, -0.5), (2.2, -0.530), (3.7, -0.502), (12.0, -0.502),
         (12.2, -0.432), (15.7, -0.500), (22.0, -0.500)])
    # Step 1: to -580 mV, back to -502 by 3.2 us: 80 mV, settle 0.2 + 1.0 * 68/78 = 1.071795 us.
    # Step 2: to -477 mV, back to -500 by 16.2 us: 25 mV, settle 0.2 + 4.0 * 13/23 = 2.460870 us.
    # Worst: 80 mV from step 1, 2.460870 us from step 2.
    cases["ls_mixed.txt"] = loadstep_table(
        [(0, -0.5), (2.0, -0.5), (2.2, -0.580), (3.2, -0.502), (12.0, -0.502),
         (12.2, -0.477), (16.2, -0.500), (22.0, -0.500)])
    # Step 1 rings: down to -560 mV, over to -485 mV at 3.0 us (17 mV above the final -502),
    #   back to -502 by 4.0 us. The last exit from the band is on the overshoot:
    #   3.0 + 1.0 * 7/17 = 3.411765 us, settle 1.411765 us; deviation 60 mV.
    # Step 2 stays inside the band (-502 to -495 to -500): deviation 7 mV, settle 0.
    cases["ls_ring.txt"] = loadstep_table(
        [(0, -0.5), (2.0, -0.5), (2.2, -0.560), (3.0, -0.485), (4.0, -0.502), (12.0, -0.502),
         (12.2, -0.495), (12.5, -0.500), (22.0, -0.500)])
    # Load flat at 10 uA: no step.
    cases["ls_no_step.txt"] = loadstep_table(
        [(0, -0.5), (22.0, -0.5)], load_points=[(0, 10e-6), (22.0, 10e-6)])
    # Steps 0.5 us apart: the first segment is shorter than 1 us.
    cases["ls_close_steps.txt"] = loadstep_table(
        [(0, -0.5), (2.0, -0.5), (2.2, -0.53), (3.0, -0.5), (22.0, -0.5)],
        load_points=[(0, 10e-6), (2.0, 10e-6), (2.1, 200e-6), (2.5, 200e-6), (2.6, 10e-6), (22.0, 10e-6)])
    # After step 2 the output oscillates +-50 mV (1 us period) to the record's end,
    # ending on a peak: it never settles, so there is no settling time.
    ring = [(12.0 + 0.5 * k, -0.5 + (0.05 if k % 2 else -0.05)) for k in range(1, 21)]
    cases["ls_never_settles.txt"] = loadstep_table(
        [(0, -0.5), (2.0, -0.5), (2.2, -0.53), (3.0, -0.5), (12.0, -0.5)] + ring)

    cases.update(garble(cases["ls_first_worse.txt"], "ls"))
    return cases


def startup_table(vdd, vneg, out, sub, t_end=200.0):
    """A start-up record from PWL points in us (volts, amperes)."""
    waves = [[(x * US, v) for x, v in points] for points in (vdd, vneg, out, sub)]
    supply_corners = corners_of(waves[0], waves[1])
    t = uneven_grid(t_end * US, 0.5 * US, corners=corners_of(*waves), repeats=supply_corners[1:-1])
    return table(["time", "v(vdd_prog)", "v(vneg_prog)", "v(out)", "i(vsub)"],
                 [t] + [pwl(points, t) for points in waves])


def bump(at, height, width=2.0, base=0.0):
    """Triangle pulse points centred at `at` us."""
    return [(at - width / 2, base), (at, height), (at + width / 2, base)]


# VDD first: VDD 0 -> 1.8 V over 5-25 us (1.62 V at 23 us), down over 175-195 us;
# VNEG 0 -> -1.5 V over 30-50 us (-1.2 V at 46 us), up over 150-170 us.
# t_on = 46 us, t_off = 150.013 us (1 mV into the VNEG ramp down).
VDD_FIRST = dict(
    vdd=[(0, 0), (5, 0), (25, 1.8), (175, 1.8), (195, 0), (200, 0)],
    vneg=[(0, 0), (30, 0), (50, -1.5), (150, -1.5), (170, 0), (200, 0)])
# VNEG first: VNEG 0 -> -1.5 V over 5-25 us (at -1.2 V at 21 us), up over 175-195 us;
# VDD 0 -> 1.8 V over 30-50 us (1.62 V at 48 us), down over 150-170 us.
# t_on = 48 us, t_off = 150.011 us (1 mV into the VDD ramp down).
VNEG_FIRST = dict(
    vdd=[(0, 0), (30, 0), (50, 1.8), (150, 1.8), (170, 0), (200, 0)],
    vneg=[(0, 0), (5, 0), (25, -1.5), (175, -1.5), (195, 0), (200, 0)])


def startup_cases():
    cases = {}
    # VDD first, settles late: out rises to +50 mV at 32 us, falls to -560 mV at 48 us,
    # recovers to -500 mV at 60 us: within 10 mV from 48 + 12 * 5/6 = 58 us, settle 12.0 us.
    # (With --band 0.020: 48 + 12 * 4/6 = 56 us, settle 10.0 us.)
    # Substrate: -300 nA at start-up, +120 nA at power-down, 2 nA between: 300 nA.
    # Output peak +50 mV; final -500 mV.
    cases["su_vdd_first_late.txt"] = startup_table(
        **VDD_FIRST,
        out=[(0, 0), (30, 0), (32, 0.05), (34, 0), (48, -0.56), (60, -0.5), (160, -0.5), (170, 0), (200, 0)],
        sub=[(0, 0)] + bump(40, -300e-9) + [(50, 2e-9), (150, 2e-9)] + bump(165, 120e-9, base=0) + [(200, 0)])
    # VNEG first, settled at -500 mV by 30 us, before t_on = 48 us: settle 0.
    # Substrate: +80 nA at start-up, -250 nA at power-down: 250 nA.
    # Output peak +30 mV during power-down at 170 us; final -500 mV.
    cases["su_vneg_first_early.txt"] = startup_table(
        **VNEG_FIRST,
        out=[(0, 0), (5, 0), (25, -0.52), (30, -0.5), (160, -0.5), (170, 0.03), (175, 0), (200, 0)],
        sub=[(0, 0)] + bump(20, 80e-9) + bump(185, -250e-9) + [(200, 0)])

    # ss_cold corner: VDD final 1.62 V and VNEG final -1.2 V, the range edges themselves.
    # VNEG first (0 -> -1.2 V over 5-25 us), VDD last (0 -> 1.62 V over 30-50 us): t_on = 50 us,
    # the end of the VDD ramp. VDD goes down first, from 150 us: t_off = 150.012 us.
    # Output -450 mV at 50 us, -540 mV at 53 us, -500 mV at 62 us:
    # within 10 mV from 53 + 9 * 3/4 = 59.75 us, settle 9.75 us. Substrate 5 nA, peak 0.
    edge_out = [(0, 0), (5, 0), (25, -0.3), (50, -0.45), (53, -0.54), (62, -0.5), (160, -0.5), (170, 0), (200, 0)]
    edge_sub = [(0, 0), (20, 5e-9), (180, 5e-9), (200, 0)]
    cases["su_edge_exact.txt"] = startup_table(
        vdd=[(0, 0), (30, 0), (50, 1.62), (150, 1.62), (170, 0), (200, 0)],
        vneg=[(0, 0), (5, 0), (25, -1.2), (175, -1.2), (195, 0), (200, 0)],
        out=edge_out, sub=edge_sub)
    # The same with the finals 0.2 uV short of the edges, as a simulator's rounding may leave them.
    cases["su_edge_rounded.txt"] = startup_table(
        vdd=[(0, 0), (30, 0), (50, 1.6199998), (150, 1.6199998), (170, 0), (200, 0)],
        vneg=[(0, 0), (5, 0), (25, -1.1999998), (175, -1.1999998), (195, 0), (200, 0)],
        out=edge_out, sub=edge_sub)

    # Outputs that never regulate. All must fail.
    sub = [(0, 0), (200, 1e-9)]
    cases["su_stuck_pos.txt"] = startup_table(**VDD_FIRST, out=[(0, 0.6), (200, 0.6)], sub=sub)
    cases["su_stuck_neg.txt"] = startup_table(**VDD_FIRST, out=[(0, -0.3), (200, -0.3)], sub=sub)
    cases["su_stuck_regulated.txt"] = startup_table(**VDD_FIRST, out=[(0, -0.5), (200, -0.5)], sub=sub)
    # VNEG reaches only -1.1 V.
    cases["su_vneg_low.txt"] = startup_table(
        vdd=VDD_FIRST["vdd"], vneg=[(0, 0), (30, 0), (50, -1.1), (150, -1.1), (170, 0), (200, 0)],
        out=[(0, 0), (50, -0.5), (200, -0.5)], sub=sub)
    # Record ends with both supplies up: no t_off.
    cases["su_no_powerdown.txt"] = startup_table(
        vdd=[(0, 0), (5, 0), (25, 1.8), (100, 1.8)], vneg=[(0, 0), (30, 0), (50, -1.5), (100, -1.5)],
        out=[(0, 0), (50, -0.5), (100, -0.5)], sub=[(0, 0), (100, 1e-9)], t_end=100.0)

    cases.update(garble(cases["su_vdd_first_late.txt"], "su"))
    return cases


def restart_table(vdd, vneg, out, t_end=300.0):
    """A restart record from PWL points in us (volts)."""
    waves = [[(x * US, v) for x, v in points] for points in (vdd, vneg, out)]
    supply_corners = corners_of(waves[0], waves[1])
    t = uneven_grid(t_end * US, 0.5 * US, corners=corners_of(*waves), repeats=supply_corners[1:-1])
    return table(["time", "v(vdd_prog)", "v(vneg_prog)", "v(out)"], [t] + [pwl(points, t) for points in waves])


# VNEG 0 -> -1.5 V over 0-20 us and held; VDD 0 -> 1.8 V over 30-50 us, down over
# 100-120 us (below 1.62 V from 102 us), off to 170 us, back over 170-190 us
# (1.62 V at 188 us), down for good over 260-280 us (t_off 260.011 us).
RESTART_VDD = [(0, 0), (30, 0), (50, 1.8), (100, 1.8), (120, 0), (170, 0), (190, 1.8), (260, 1.8), (280, 0), (300, 0)]
RESTART_VNEG = [(0, 0), (20, -1.5), (300, -1.5)]


def restart_cases():
    cases = {}
    # Regulates at -500 mV from 55 us; after the drop it rises to +8 mV, falls to
    # -560 mV at 195 us and is back at -500 mV at 205 us: within 10 mV from
    # 195 + 10 * 5/6 = 203.333 us, so 15.333 us after t_on = 188 us; final -500 mV.
    good = [(0, 0), (40, 0), (55, -0.5), (105, -0.5), (125, 0.008), (185, 0.008),
            (195, -0.56), (205, -0.5), (265, -0.5), (280, 0), (300, 0)]
    cases["rs_good.txt"] = restart_table(RESTART_VDD, RESTART_VNEG, good)
    # VNEG rises to -1.0 V while VDD is off.
    cases["rs_vneg_lost.txt"] = restart_table(
        RESTART_VDD, [(0, 0), (20, -1.5), (140, -1.5), (145, -1.0), (150, -1.5), (300, -1.5)], good)
    # VDD never drops.
    cases["rs_no_drop.txt"] = restart_table(
        [(0, 0), (30, 0), (50, 1.8), (260, 1.8), (280, 0), (300, 0)], RESTART_VNEG,
        [(0, 0), (55, -0.5), (265, -0.5), (280, 0), (300, 0)])
    # The output is still at 0 V when VDD drops: the regulator never started.
    cases["rs_not_regulating.txt"] = restart_table(
        RESTART_VDD, RESTART_VNEG, [(0, 0), (185, 0), (195, -0.5), (265, -0.5), (280, 0), (300, 0)])
    # VDD stays off.
    cases["rs_no_return.txt"] = restart_table(
        [(0, 0), (30, 0), (50, 1.8), (100, 1.8), (120, 0), (300, 0)], RESTART_VNEG,
        [(0, 0), (55, -0.5), (105, -0.5), (125, 0.008), (300, 0.008)])
    # VDD comes back and stays to the record's end: no t_off.
    cases["rs_no_powerdown.txt"] = restart_table(
        [(0, 0), (30, 0), (50, 1.8), (100, 1.8), (120, 0), (170, 0), (190, 1.8), (300, 1.8)], RESTART_VNEG, good)
    # The output stays at -500 mV through the drop: no restart to time.
    cases["rs_stuck.txt"] = restart_table(RESTART_VDD, RESTART_VNEG, [(0, 0), (55, -0.5), (300, -0.5)])
    # The output after the restart settles at -300 mV.
    cases["rs_wrong_final.txt"] = restart_table(
        RESTART_VDD, RESTART_VNEG,
        [(0, 0), (55, -0.5), (105, -0.5), (125, 0.008), (185, 0.008), (195, -0.3), (265, -0.3), (280, 0), (300, 0)])
    cases.update(garble(cases["rs_good.txt"], "rs"))
    return cases


def substrate_table(points, t_end, step, resample=None):
    """A substrate-current record from PWL points in s and A, on ngspice-like or even time points."""
    corners = corners_of(points)
    if resample is None:
        t = uneven_grid(t_end, step, corners=corners, repeats=corners[1:-1])
    else:
        t = np.linspace(0.0, t_end, resample)
    return table(["time", "isub"], [t, pwl(points, t)])


def substrate_cases():
    cases = {}
    # 100 nA for 1 us, 20 ns edges: 100 nA.
    cases["sub_pulse.txt"] = substrate_table(
        [(0, 0), (1e-6, 0), (1.02e-6, 100e-9), (2.02e-6, 100e-9), (2.04e-6, 0), (3e-6, 0)], 3e-6, 5e-9)
    # A 40 ns triangle edge of 260 nA: a 1 ns window centred on the top holds
    # 260 * (1 - 0.5 / 20 / 2) = 256.75 nA.
    edge = [(0, 0), (0.5e-6, 0), (0.52e-6, 260e-9), (0.54e-6, 0), (1e-6, 0)]
    cases["sub_edge.txt"] = substrate_table(edge, 1e-6, 2e-9)
    # The same edge resampled on an even 1 ns grid: the same figure.
    cases["sub_edge_even.txt"] = substrate_table(edge, 1e-6, None, resample=1001)
    # A 60 ps triangle of 200 nA on 3 nA: 6 aC in 1 ns plus the baseline, 9 nA.
    # Its raw sample reads 203 nA.
    cases["sub_event.txt"] = substrate_table(
        [(0, 3e-9), (1e-6, 3e-9), (1e-6 + 30e-12, 203e-9), (1e-6 + 60e-12, 3e-9), (2e-6, 3e-9)], 2e-6, 20e-9)
    # Two triangles 200 ns wide, -150 nA first and +90 nA later, and the other way round:
    # 150 * (1 - 0.5 / 100 / 2) = 149.625 nA both times, sign ignored.
    first = [(0, 0), (1e-6, 0), (1.1e-6, -150e-9), (1.2e-6, 0), (3e-6, 0), (3.1e-6, 90e-9), (3.2e-6, 0), (4e-6, 0)]
    second = [(0, 0), (1e-6, 0), (1.1e-6, 90e-9), (1.2e-6, 0), (3e-6, 0), (3.1e-6, -150e-9), (3.2e-6, 0), (4e-6, 0)]
    cases["sub_larger_first.txt"] = substrate_table(first, 4e-6, 10e-9)
    cases["sub_larger_second.txt"] = substrate_table(second, 4e-6, 10e-9)
    # shorter than one window
    cases["sub_short.txt"] = substrate_table([(0, 0), (0.5e-9, 1e-9)], 0.5e-9, 0.1e-9)
    cases.update(garble(cases["sub_pulse.txt"], "sub"))
    # A two-column row cut after its first value.
    lines = cases["sub_pulse.txt"].splitlines()
    cases["sub_truncated.txt"] = "\n".join(lines[:-1] + [lines[-1][:15]]) + "\n"
    return cases


def all_cases():
    cases = {"empty.txt": ""}
    for make in (rejection_cases, loadstep_cases, startup_cases, restart_cases, substrate_cases):
        cases.update(make())
    return cases


def main():
    for name, text in all_cases().items():
        with open(os.path.join(HERE, name), "w") as f:
            f.write(text)
        print(f"{name}: {len(text)} bytes")


if __name__ == "__main__":
    main()

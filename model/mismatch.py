"""Output sigma from mismatch: Pelgrom's law on each matched group, through the class-A balance.

A current ratio error d in any mirror between the error amplifier's IOUT and
the sink moves TAP by d I(IOUT) / Gm; the pair and its loads move TAP
directly. TAP's error reaches VOUT through the divider's noise gain.
"""

import math

# A(VT) of a pair's difference, mV um, from the kit's mismatch models
AVT_MV_UM = {"nfet_01v8": 3.4, "pfet_01v8": 5.9, "nfet_g5v0d10v5": 8.2, "pfet_g5v0d10v5": 12.0}
# res_high_po, percent um, for a pair's difference
AR_PERCENT_UM = 2.1

# matched units of one side: device (as devices.sp prints it), W, L, degeneration
# resistor (ohm, w, l) or None
PAIR = ("xcore.xamp.xinput_tap", "pfet_01v8", 96, 1)
LOADS = ("xcore.xamp.xload_tap", "nfet_01v8", 8, 4)
MIRRORS = (
    # name, device, type, W, L, resistor, units on the input side, units on the copy side
    ("IOUT copies against the diode load", "xcore.xamp.xload_ground", "nfet_01v8", 8, 4, None, 1, 2),
    ("tail against the beta multiplier's PMOS mirror", "xcore.xamp.xtail1", "pfet_01v8", 16, 16, None, 1, 4),
    ("NMOS unit against its PBIAS5 copy", "xbias.xmn_unit", "nfet_01v8", 12, 6, None, 1, 1),
    ("PBIAS5 diode against the ISINK cells", "xbias.xmp5_diode", "pfet_g5v0d10v5", 16, 2,
     (200e3, 0.35, 215), 1, 2),
    ("sink reference against the sink", "xcore.xdriver.xsink_diode", "nfet_g5v0d10v5", 4, 2,
     (50e3, 0.35, 53.5), 1, 4),
    ("driver diode against its mirror", "xcore.xdriver.xdiode1", "pfet_g5v0d10v5", 32, 2,
     (50e3, 0.35, 53.5), 2, 4),
)
DIVIDER_UNIT = (2.85, 42.6)
R1_UNITS, R2_UNITS = 7, 6
R1_OHM, SOURCE_OHM = 35e3, 1e3


def vt_sigma(kind, width, length):
    """One device's threshold sigma, V: half the pair's variance."""
    return AVT_MV_UM[kind] * 1e-3 / math.sqrt(2 * width * length)


def resistor_sigma(width, length):
    return AR_PERCENT_UM * 1e-2 / math.sqrt(2 * width * length)


def unit_current_sigma(gm, current, kind, width, length, resistor):
    """Relative current sigma of one mirror unit, with its source resistor if any."""
    if resistor is None:
        return gm / current * vt_sigma(kind, width, length)
    ohms, resistor_width, resistor_length = resistor
    loop = gm * ohms
    threshold = gm / current * vt_sigma(kind, width, length) / (1 + loop)
    ratio = resistor_sigma(resistor_width, resistor_length) * loop / (1 + loop)
    return math.hypot(threshold, ratio)


def tap_sigmas(devices, amp_gm, iout):
    """Each group's sigma at TAP, V. devices maps a device to (gm, id)."""
    gm_pair = devices[PAIR[0]][0]
    sigmas = {"input pair": math.sqrt(2) * vt_sigma(PAIR[1], PAIR[2], PAIR[3])}
    gm_load = devices[LOADS[0]][0]
    sigmas["diode loads"] = math.sqrt(2) * vt_sigma(LOADS[1], LOADS[2], LOADS[3]) * gm_load / gm_pair
    for name, device, kind, width, length, resistor, inputs, copies in MIRRORS:
        gm, current = devices[device]
        unit = unit_current_sigma(gm, abs(current), kind, width, length, resistor)
        ratio = unit * math.sqrt(1 / inputs + 1 / copies)
        sigmas[name] = ratio * iout / amp_gm
    return sigmas


def divider_sigma(vout):
    """VOUT's sigma from R2 / (R1 + 1 kohm), V."""
    unit = resistor_sigma(*DIVIDER_UNIT)
    r1 = unit / math.sqrt(R1_UNITS) * R1_OHM / (R1_OHM + SOURCE_OHM)
    r2 = unit / math.sqrt(R2_UNITS)
    return abs(vout) * math.hypot(r1, r2)


def output_sigma(devices, amp_gm, iout, divider_ratio, vout):
    """VOUT's sigma, V, and each group's part of it at VOUT."""
    parts = {name: sigma / divider_ratio for name, sigma in tap_sigmas(devices, amp_gm, iout).items()}
    parts["divider"] = divider_sigma(vout)
    return math.sqrt(sum(part ** 2 for part in parts.values())), parts

"""Small-signal model of the regulator: three nodes (IOUT, GATE, VOUT) and two supplies.

Every admittance is the current drawn by a block from a node per volt, with
s = j 2 pi f. GATE is written against VNEG (e = v(GATE) - v(VNEG)), because
that difference is what the pass device sees.
"""

import numpy as np

LOAD_CAPACITANCE = 1e-9
BAND_HZ = (10.0, 1e6)


def laplace(f):
    return 2j * np.pi * np.asarray(f, dtype=float)


def injection(p, name, s):
    """A supply's current into a node: a capacitance, a conductance, and conductances behind filters.

    The filters are the bias nodes behind the path, for example Cf on the
    sink's reference and BIAS_OK's capacitor for VNEG into GATE, or Ccas on
    VCAS for VNEG into VOUT.
    """
    current = s * p[f"{name}_c"] + p[f"{name}_g"]
    k = 1
    while f"{name}_g{k}" in p:
        current = current + p[f"{name}_g{k}"] / (1 + s / (2 * np.pi * p[f"{name}_pole{k}_hz"]))
        k += 1
    return current


# divider, with the reference's 1 kohm in R1

def divider_ratio(p):
    """TAP over VOUT: (R1 + 1 kohm) / (R1 + 1 kohm + R2)."""
    return p["divider_ratio"]


def divider_admittance(p, s):
    return 1 / p["divider_resistance"] + s * p["divider_c"]


def ideal_output(p, vref=0.6):
    """VOUT with TAP exactly on VSS: -VREF R2 / (R1 + 1 kohm)."""
    ratio = divider_ratio(p)
    return -vref * (1 - ratio) / ratio


# error amplifier

def amp_transconductance(p, s):
    """IOUT current per volt at TAP, with one pole for the pair's mirror and TAP's RC."""
    return p["amp_gm"] / (1 + s / (2 * np.pi * p["amp_pole_hz"]))


def amp_output_admittance(p, s):
    return p["amp_output_g"] + s * p["amp_output_c"]


# gate driver

def diode_admittance(p, s):
    """The driver's PMOS diode, degenerated, as IOUT sees it."""
    return p["diode_g"] + s * p["diode_c"]


def mirror_transadmittance(p, s):
    """GATE current per volt at IOUT: the diode's conductance times the mirror ratio."""
    return p["mirror_gain"] * p["diode_g"] / (1 + s / (2 * np.pi * p["mirror_pole_hz"]))


def gate_admittance(p, s):
    """GATE against VNEG: sink and mirror conductance, GATE's capacitance, Rz in series with Cc."""
    compensation = s * p["cc"] / (1 + s * p["rz"] * p["cc"])
    return p["gate_g"] + s * p["gate_c"] + compensation


def compensation_zero_hz(p):
    return 1 / (2 * np.pi * p["rz"] * p["cc"])


# pass device under its cascode

def pass_transconductance(p, s):
    """VOUT current per volt of GATE against VNEG, with the cascode's pole."""
    return p["pass_gm"] / (1 + s / (2 * np.pi * p["cascode_pole_hz"]))


def output_admittance(p, s):
    """VOUT's own conductance and capacitance: cascoded pass device, clamps, divider, load."""
    own = p["pass_output_g"] + s * p["pass_output_c"]
    return own + divider_admittance(p, s) + s * LOAD_CAPACITANCE


def gate_feedback(p, s):
    """GATE current per volt at VOUT, through the cascode's and pass device's overlap."""
    return s * p["gate_out_c"]


# the three node equations

def node_matrix(p, s):
    """Rows: IOUT, GATE, VOUT. Columns: v(IOUT), e, v(VOUT)."""
    ratio = divider_ratio(p)
    return np.array([
        [amp_output_admittance(p, s) + diode_admittance(p, s), 0, amp_transconductance(p, s) * ratio],
        [mirror_transadmittance(p, s), gate_admittance(p, s), gate_feedback(p, s)],
        [0, pass_transconductance(p, s), output_admittance(p, s)],
    ], dtype=complex)


def supply_currents(p, s, supply):
    """Currents drawn from IOUT, GATE and VOUT per volt of VNEG or VDD."""
    return np.array([injection(p, f"iout_{supply}", s),
                     injection(p, f"gate_{supply}", s),
                     injection(p, f"out_{supply}", s)], dtype=complex)


def supply_gain(p, f, supply):
    """VOUT per volt of VNEG or VDD, against frequency."""
    gains = []
    for s in laplace(np.atleast_1d(f)):
        voltages = np.linalg.solve(node_matrix(p, s), -supply_currents(p, s, supply))
        gains.append(voltages[2])
    return np.array(gains)


def rejection_db(p, f, supply="vneg"):
    return -20 * np.log10(np.abs(supply_gain(p, f, supply)))


# loop

def loop_gain(p, f):
    """Loop gain broken at TAP: divider, amplifier, IOUT node, mirror, GATE, pass device, VOUT."""
    s = laplace(f)
    iout = amp_transconductance(p, s) * divider_ratio(p) / (amp_output_admittance(p, s) + diode_admittance(p, s))
    gate = mirror_transadmittance(p, s) / gate_admittance(p, s)
    out = pass_transconductance(p, s) / output_admittance(p, s)
    return iout * gate * out


def phase_margin(p, f_low=10.0, f_high=1e9, points=4000):
    """Phase margin and unity-gain frequency. Fails if the gain never crosses 1."""
    f = np.logspace(np.log10(f_low), np.log10(f_high), points)
    gain = loop_gain(p, f)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise ValueError("loop gain does not cross unity between %g and %g Hz" % (f_low, f_high))
    crossing = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0][-1]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    k = (np.log(magnitude[crossing])) / (np.log(magnitude[crossing]) - np.log(magnitude[crossing + 1]))
    ugf = np.exp(np.log(f[crossing]) + k * (np.log(f[crossing + 1]) - np.log(f[crossing])))
    phase_at_ugf = phase[crossing] + k * (phase[crossing + 1] - phase[crossing])
    return 180 + phase_at_ugf, ugf


# static errors

def dc_loop_gain(p):
    return abs(loop_gain(p, 1e-3))


def output_resistance(p):
    """Closed-loop output resistance at DC, from the open-loop one over 1 + T."""
    open_loop = 1 / output_admittance(p, 0).real
    return open_loop / (1 + dc_loop_gain(p))


def systematic_offset(p):
    """TAP at the operating point: what the amplifier needs to carry the driver's IOUT."""
    return p["tap_v"]


def output_error(p):
    """VOUT less its ideal value, from the systematic offset through the divider's noise gain."""
    return systematic_offset(p) / divider_ratio(p)


# noise

def noise_transfers(p, f):
    """VOUT per ampere pushed into IOUT, GATE and VOUT, against frequency."""
    transfers = []
    for s in laplace(np.atleast_1d(f)):
        inverse = np.linalg.inv(node_matrix(p, s))
        transfers.append(inverse[2, :])
    return np.array(transfers)


NOISE_PORTS = {"amp": 0, "drv": 0, "gate": 1, "pass": 2, "div": 2}


def cross_spectra(densities):
    """Real cross spectra of the port noise currents, from each port's density and each pair's sum.

    densities maps "amp" and "amp_gate" and so on to A/rtHz. The sum of two
    gives only the real part of their cross spectrum, which is all of it
    where one source (the bias block's) reaches both in or out of phase.
    """
    ports = list(NOISE_PORTS)
    size = len(densities[ports[0]])
    spectra = np.zeros((len(ports), len(ports), size))
    for i, a in enumerate(ports):
        spectra[i, i] = np.asarray(densities[a]) ** 2
    for i, a in enumerate(ports):
        for j in range(i + 1, len(ports)):
            b = ports[j]
            both = np.asarray(densities[f"{a}_{b}"]) ** 2
            spectra[i, j] = spectra[j, i] = (both - spectra[i, i] - spectra[j, j]) / 2
    return spectra


def output_noise_density(transfers, spectra):
    """VOUT noise density: the ports' cross spectra through their nodes' transfers."""
    nodes = list(NOISE_PORTS.values())
    power = np.zeros(transfers.shape[0])
    for i, node_i in enumerate(nodes):
        for j, node_j in enumerate(nodes):
            power += (transfers[:, node_i] * np.conj(transfers[:, node_j])).real * spectra[i, j]
    if np.any(power < 0):
        raise ValueError("output noise power is negative: the cross spectra are not consistent")
    return np.sqrt(power)


def integrate_density(f, density, band=BAND_HZ):
    """RMS of a noise density over a band, exact for a power law between grid points."""
    f = np.asarray(f, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if np.any(~np.isfinite(power)) or np.any(np.asarray(density) < 0):
        raise ValueError("noise density has a negative or non-finite point")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise ValueError("noise density does not span %g to %g Hz" % band)
    total = 0.0
    for f1, f2, p1, p2 in zip(f[:-1], f[1:], power[:-1], power[1:]):
        low, high = max(f1, band[0]), min(f2, band[1])
        if high <= low:
            continue
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (high - low)
            continue
        slope = np.log(p2 / p1) / np.log(f2 / f1)
        scale = p1 / f1 ** slope
        if abs(slope + 1) < 1e-9:
            total += scale * np.log(high / low)
        else:
            total += scale * (high ** (slope + 1) - low ** (slope + 1)) / (slope + 1)
    return np.sqrt(total)

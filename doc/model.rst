The regulator's model
=====================

The model in model/ describes the regulator as three nodes, IOUT, GATE and
VOUT, driven by two supplies, VNEG and VDD. Each block is a set of
admittances between those nodes, and the model solves the three node
equations at each frequency. GATE is written against VNEG, because the pass
device only sees that difference. The equations, in model/regulator.py, are
the following (every admittance is the current a block draws from a node per
volt, and s = j 2 pi f):

- IOUT: (g_oa + s C_oa + g_d + s C_d) v_iout + Gm(s) beta v_out = -i_iout(v_neg, v_dd)
- GATE: A g_d / (1 + s / w_m) v_iout + Y_gate(s) e + s C_go v_out = -i_gate(v_neg, v_dd)
- VOUT: gm(s) e + (g_o + s C_o + 1 / R_div + s C_div + s C_L) v_out = -i_out(v_neg, v_dd)

where beta is the divider ratio (R1 + 1 kohm) / (R1 + 1 kohm + R2),
Gm(s) = Gm / (1 + s / w_a) the amplifier's transconductance, g_d the driver
diode's conductance, A the mirror ratio, Y_gate = g_g + s C_g + s Cc / (1 + s
Rz Cc) the admittance of GATE against VNEG, gm(s) the pass device's
transconductance with the cascode's pole, and C_L the 1 nF load. A supply
reaches each node as i(s) = s C + g + sum of g_k / (1 + s / w_k), a
capacitance and conductances behind the filters of the bias nodes on its way
(Cf on the sink's reference, BIAS_OK's 0.8 pF, Ccas on VCAS).

From the same equations the model gives the loop gain broken at TAP and its
phase margin, the closed-loop output resistance, VNEG and VDD rejection
against frequency, and the output noise. The systematic offset is TAP at the
operating point, carried to VOUT by 1 / beta. The mismatch sigma
(model/mismatch.py) applies Pelgrom's law to each matched group: a current
ratio error d in any mirror between IOUT and the sink moves TAP by
d I(IOUT) / Gm, the pair and its loads move TAP directly, and the divider's
ratio moves VOUT. Each group's gm/ID comes from the schematics' operating
point, A(VT) from the figures in doc/mismatch.rst.

Where the parameters come from
------------------------------

The model bench (`model` in signoff/ebewellbias.toml, `python3 -m
model.bench`) runs at each corner through signoff, so the drawn cells come in
as their extraction. At each load (0 and 200 uA) it runs, in
build/.../spec/model/CORNER/iload_*:

1. benches/model/op.sp: the whole regulator's operating point. The bench
   fails unless it is the running state (RUN high, PARK at VNEG, VOUT within
   50 mV of -0.5 V).
2. benches/model/ports.sp: every block at its ports. IOUT and VOUT are split
   into one node per block, each held at the operating point by its own
   source, and GATE is held from VNEG. A unit AC source on each held node and
   on each supply in turn gives the columns of the blocks' admittances.
3. benches/model/port_noise.sp: each held port's noise current, and the noise
   of each pair of ports summed, for their cross spectra.
4. benches/model/whole.sp: the whole regulator's .ac from the VNEG pin and
   from VDD, and its .noise, which the model is held against.
5. benches/model/devices.sp: the matched devices' gm and current, on the
   schematics.

model/extract.py fits each admittance to its form in the equations, from
10 Hz to 10 MHz, relative to its size, and writes parameters.json. The fit
errors are kept beside the parameters. The supply paths need three filters
each to come within a few percent; with one filter, VNEG into GATE was 25
percent off at 1 MHz and the model 6 dB away from the transistors.

Results
-------

From `make model` (`signoff sim signoff/ebewellbias.toml model --corner
tt,ss_cold,ff_hot`), with the core extracted and the bias block as a schematic
(before the bias block was drawn), the worst of the two loads:

=========  ==========  ===========  ========  ===============  ===========  ============  ========  ==============
Corner     VNEG rej.   Transistors  Gap at    Largest gap,     Noise,       Noise,        Phase     Sigma at
           1 MHz,      (dB)         1 MHz     10 kHz to        model        transistors   margin,   VOUT, model
           model (dB)               (dB)      10 MHz (dB)      (uVrms)      (uVrms)       model     (mV)
=========  ==========  ===========  ========  ===============  ===========  ============  ========  ==============
tt         52.8        53.3         0.66      0.68 (1.1 MHz)   247          250           50.5      4.56
ss_cold    60.8        60.6         0.40      2.91 (2.2 MHz)   235          237           47.6      4.87
ff_hot     51.7        52.0         0.29      0.59 (1.6 MHz)   249          252           53.7      3.96
=========  ==========  ===========  ========  ===============  ===========  ============  ========  ==============

The model's phase margin at ss_cold, 200 uA (47.6 deg) is within 0.2 deg of
the stability bench's 47.8 deg. Its sigma is 4 to 4.9 mV, against 5 to 7 mV
from 30 mismatch samples of the dc bench: the groups it leaves out (the
beta multiplier's wide units, the cascodes, the resistors' heads) carry the
rest. The bench runs at each corner's own VNEG (-1.5 V at tt). Where that is a
point of the ripple row, the transistors' .ac rejection matches the ripple
bench's transient figure within 0.1 dB (60.6 against 60.7 dB at ss_cold,
200 uA, VNEG -1.2 V, and 52.0 against 52.0 dB at ff_hot, 200 uA, VNEG -1.8 V).

Noise
-----

The noise is integrated from 10 Hz to 1 MHz, exactly for a power law between
the points of the .noise grid. Below the loop's crossover it is the
amplifier's and the gate driver's noise at TAP times 1 / beta. It misses the
stretch row's 200 uV at every corner, on the model and on the transistors
alike.

The bias block's noise reaches both the amplifier (through the tail) and the
sink, and the class-A balance cancels part of it. Summing the ports' noise as
uncorrelated gave 229 uV at tt, no load, against 194 uV on the transistors; with
the bias outputs held noiseless both read 142 to 144 uV, which showed the
cause. The ports' cross spectra, taken from the noise of their sums, bring
the model to 191 uV. A sum gives only the real part of a cross spectrum, which
is all of it where one source drives both ports in or out of phase.

The bench holds two checks that the tool notes ask for. The divider's
noise current must be within 10 percent of sqrt(4kT / R), so its poly
resistors make their noise. And the kit gives a fully-on nfet_g5v0d10v5 a
negative thermal noise, which ngspice's summary shows as NaN. Two such
switches are on in regulation: the VNEG sense's hysteresis short
(xsense_hyst, RUN at VDD) and the NOVDD inverter's NMOS (xinvert_n). Both sit
between VNEG and a logic node and reach VOUT only through the gates of
devices that are off, so their error is negligible. The bench fails if any
other device shows a negative noise power.

Limits of the model
-------------------

The couplings between ports that the equations leave out (for example VOUT
into IOUT through the amplifier) are below 1e-8 S at 1 MHz. The VDD
rejection reads about 1 dB below the transistors at 100 kHz. The fits are
made from 10 Hz to 10 MHz and the curves are not used above 10 MHz.

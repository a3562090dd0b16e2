VNEG sense release edge
=======================

In the start-up bench on 20 us ramps, VDD first, the highest substrate figure
at tt was 82.4 nA, at VNEG of about -1.01 V. That is where the VNEG sense lets
go of the park. The release is regenerative through xsense_hyst, and
sense_mid, REQ and headroom_mid drop by about 0.6 V in about 100 ns. Their
capacitance to VSUB, with the inner nodes of the resistor chains on them,
pushes 45 to 55 nA into the substrate on top of VNEG's ripple.

We slowed the edge with a MIM from REQ to VNEG. To try it before redrawing
the cell, the capacitor was added to the extracted gate_driver netlist of the
present layout, in a scratch copy of the models configuration. These are the
startup substrate_na figures on 20 us ramps:

===================  ==============  =============  =============
Capacitor            Corner          VDD first      VNEG first
===================  ==============  =============  =============
none (layout)        tt              82.43 nA       65.96 nA
none (layout)        ss_cold         55.73 nA       61.77 nA
none (layout)        ff_hot          71.48 nA       75.61 nA
REQ, 22 x 22 um      tt              60.93 nA       67.85 nA
REQ, 22 x 22 um      ss_cold         57.27 nA       60.17 nA
REQ, 22 x 22 um      ff_hot          72.34 nA       75.83 nA
REQ, 11 x 11 um      tt              60.59 nA       (not run)
sense_mid, 22 x 22   tt              61.56 nA       (not run)
===================  ==============  =============  =============

Either node works, and
an 11 x 11 um MIM (about 0.25 pF) is already enough at tt. With the release
edge slowed, the VDD-first case at tt falls to the VDD ramp's own level
(about 61 nA), while the VNEG-first case rises by 1.9 nA to 67.9 nA, and startup_time at ss_cold on the VNEG-first ramp stays at 25.3 us.

At ff_hot the capacitor does not help. There the worst case, 75.6 nA with
VNEG first, is not the sense release. It comes at VDD of about 1.68 V, about
1 us after PARK has already fallen to VNEG. At that point PBIAS5 drops from
1.25 to 0.9 V over about 0.6 us as the bias and the loop settle, on top of
the VDD ramp's n-well current and VNEG's ripple on REQ, sense_mid and
headroom_mid. A smaller edge in the park decision cannot bring that case
below 75 nA.

The capacitor was never drawn. With the ripple's phase swept, even 2 pF
on REQ and sense_mid together left 86 nA at the release at ff, -20 C, and a
weaker hysteresis switch now slows the edge instead
(ripple-phase-substrate.rst).

Planted faults
==============

The sign-off plants three slips in copies of the project and expects each to
be caught. The layout fault (the pass device's p-well taps left out) sits in
signoff/ebewellbias_core.toml and is caught by LVS. The two circuit faults
below sit in signoff/ebewellbias.toml. For each, signoff applies the patch
from tests/faults with ``patch -p1``, runs the entry's build, and reruns the
named row at every corner and every ``at`` point of that row. The row must
then fail with a figure, because a crash or a failed measure is no catch.

Both slips keep the netlist and the layout in agreement, so neither DRC nor
LVS sees them, and only the simulated rows can.

=================  ==========================  ===============  ==============
Fault              Slip                        Row (bench)      Build
=================  ==========================  ===============  ==============
cf_plate_on_vss    Cf's bottom plate on VSS    vneg_rejection   make layout
                   in gate_driver                (ripple)
bias_degen_chain   beta multiplier's source    quiescent        make layout
                   resistor one unit short       (quiescent)
=================  ==========================  ===============  ==============

Cf on VSS
---------

Cf (xcf, 8.2 pF) holds SINK_REF to VNEG at 1 MHz, so the four sinks see no
gate-source ripple and GATE follows VNEG. The patch puts its bottom plate on
VSS in spice/gate_driver.spice and in layout/gate_driver.py. In the layout the
plate's met4 strip then climbs to the channel's VSS track, the VNEG guard ring
round the top plate is closed on its own met4, and the GATE shields reach
VNEG through Cc's plate alone. The faulted layout is clean in
``signoff run signoff/ebewellbias_core.toml --only drc`` and ``--only lvs``.
SINK_REF looks like any other bias node, and a bias node's filter capacitor
usually goes to ground, so VSS is the plate a designer reaches for. Here it
must go to the sinks' own source rail instead.

With SINK_REF held to VSS, VNEG's ripple appears across the sinks'
gate-source and goes into GATE as current, and the output follows VNEG almost
one for one. The figures below are from ``signoff sim
signoff/ebewellbias.toml ripple --corner tt -j 2``, clean and in a patched
copy after ``make layout`` (extracted core, bias schematic).

=========  ======  ==============  ================
Load       VNEG    clean (dB)      Cf on VSS (dB)
=========  ======  ==============  ================
0          -1.2 V  68.6            21.7
0          -1.8 V  67.4            21.7
200 uA     -1.2 V  55.0            1.0
200 uA     -1.8 V  52.5            1.0
=========  ======  ==============  ================

The output's mean stays at -499.4 mV at 200 uA, so the function rows do not
see the fault. The fault moves the model's figure too, because the model bench
fits VNEG's current into GATE from the faulted gate driver's extraction
(``signoff sim signoff/ebewellbias.toml model --corner tt`` in the patched
copy): the model's rejection at 1 MHz falls from 52.8 to -0.4 dB at 200 uA and
from 67.4 to 16.5 dB at no load, with the transistors' .ac at -0.4 and
17.0 dB. ``signoff run signoff/ebewellbias.toml --only faults`` reads the
row at -0.09 dB worst (ss_cold, 200 uA, VNEG -1.2 V), with all 12 points below
45 dB.

Source resistor one unit short
------------------------------

The beta multiplier's source resistor in spice/bias.spice is a chain of four
res_high_po units from DEGEN to VSS. In the patch the third unit ends on VSS
instead of degen3 (``xr_degen3 degen2 VSS VSS``), so the fourth hangs from
degen3 to VSS and the resistor is three units. The four lines differ only in
their nets, and the last one ends in ``VSS VSS``, so the slip is easily copied
in. ngspice accepts it, since degen3 still has a path to VSS. The bias block
is drawn, so the patch makes the same slip in layout/bias.py (the third unit's
end climbs to the VSS trunk) and LVS still matches.

The bias current rises by about a third, and with it the error amplifier's
tail, the driver's class-A current and every PBIAS5 cell of the gate driver.
The quiescent bench at tt (``signoff sim signoff/ebewellbias.toml quiescent
--corner tt`` in a patched copy after ``make layout``, every block extracted)
reads 67.7 uA against 55.3 uA clean, which fails the row quiescent.

The row was phase_margin while the gate driver had its first drawing: the
loop's crossover moves up with the bias current, and at ss_cold, 200 uA the
margin fell from 47.8 to 40.1 deg. With the gate driver's VDD side redrawn
(driver cells W=16 L=1) the clean margin there is 54.7 deg and the patched
one 48.7 deg, which the row passes, so the fault now names the quiescent row.
The quiescent bench is one short transient at tt.

VNEG rejection
==============

At full load the loop crosses over at 1.1 to 1.3 MHz, so at the 1 MHz ripple
it gives almost no help and the rejection is the open-loop feedthrough of
VNEG into the pass current. That current flows into the 1 nF on VOUT, about
160 ohm at 1 MHz, so 58 dB needs the pass current to move by no more than
about 8 uA per volt of VNEG, and 45 dB by no more than 36 uA per volt.

The pass current has two paths from VNEG. The gm path is GATE's error against
VNEG times the pass device's gm (about 3 mS at 200 uA). The gds path is the
pass drain's error against VNEG times its gds. The two errors have different
phases, so the paths add or partly cancel depending on the corner, and each
has to be small on its own. With no load both are small, because the pass
device runs at 15 uA (gm 0.33 mS), and every no-load case is above 65 dB.

The drain path
--------------

The cascode above the pass device has its gate on VCAS, which follows VNEG
through Ccas, so the pass drain follows VNEG too. The ripple that is left is
the cascoded output conductance, gds of the pass device times gds/gm of the
cascode, plus VCAS's own error. The first cut's VCAS left the pass device
0.12 V of VDS at ss_cold (gds 0.69 mS, a quarter of gm). The cascode is now
W=200 L=1 for gain and the VCAS resistor is 250 kohm, which shares the
headroom as follows at 200 uA (values from the feedthrough bench, schematic).
The ripple's crest takes another 50 mV, mostly from the cascode.

=======  ======  ====================  ========================
Corner   VNEG    pass VDS (VDS(sat))   cascode VDS (VDS(sat))
=======  ======  ====================  ========================
ss_cold  -1.2 V  0.235 V (0.092 V)     0.463 V (0.109 V)
ss_cold  -1.8 V  0.237 V (0.092 V)     1.061 V (0.108 V)
tt       -1.2 V  0.291 V (0.103 V)     0.410 V (0.127 V)
tt       -1.8 V  0.294 V (0.103 V)     1.008 V (0.125 V)
ff_hot   -1.2 V  0.390 V (0.122 V)     0.313 V (0.158 V)
ff_hot   -1.8 V  0.394 V (0.122 V)     0.909 V (0.155 V)
=======  ======  ====================  ========================

The drain's error is now 2.6 to 3.8 % at ss_cold and tt and 6.8 % at ff_hot
with VNEG -1.2 V, and nearly all of it is VCAS's error, which the cascode's
Cgd to the quiet VOUT causes against Ccas. The gds path is 6 to 8 uA per volt
at ss_cold and tt and 11 uA per volt at ff_hot, VNEG -1.2 V. A larger Ccas
would lower it, but slows start-up (notes/ccas-size.rst).

The GATE path
-------------

At 1 MHz GATE's impedance to VNEG is about Rz (80 kohm, near 94 kohm at ss_cold),
because Cc's 8 kohm is small beside it. Any current that enters GATE and does
not come from VNEG itself becomes GATE's error through Rz, so one nA per volt
is about 0.01 % of error and 0.3 uA per volt of pass current. Rz cannot be
lowered, because the phase margin at no load rests on it (notes/rz-halved.rst),
and a capacitor from GATE to VNEG makes the loop peak
(notes/gate-vneg-capacitor.rst). The currents into GATE are therefore reduced
or cancelled where they start.

=============================  ==================================================
Source                         Mechanism
=============================  ==================================================
sink                           SINK_REF's error times the sink's transconductance;
                               the error comes from VNEG's ripple on PBIAS5,
                               which ISINK turns into current into SINK_REF
                               (notes/pbias5-ripple.rst)
mirror output switch           READY follows VNEG, and the switch's channel charge
                               reaches GATE through the cascode as a current of
                               j omega C times VNEG
quiet wiring and junctions     cwire_gate_quiet, the mirror cascode's drain
                               junction to the VDD n-well and the PNP at GATE's
                               p+ drain, minus j omega C times VNEG
=============================  ==================================================

The last two are both capacitive, opposite in sign, and close to the same
size. The mirror switch is W=10 (was W=8) so that its charge cancels the
quiet capacitance with GATE routed over the VNEG p-well. We assume 8 fF from
GATE to quiet nets for such a route (cwire_gate_quiet, which the schematic
carried until the gate driver was drawn), since GATE runs from
the mirror in the VDD n-well to the pass gate and the sink in the p-well and
cannot be shielded at its n-well end. The sink's share is real, so nothing
capacitive cancels it, and at VNEG -1.8 V it set the figure. It came from
the bias-present section: BIAS_OK followed VNEG's ripple by 6 to 21 %, and the
pull-up cell's Cgd carried that onto PBIAS5. A 0.8 pF MIM capacitor from
BIAS_OK to VDD now holds BIAS_OK (xcbias_ok). A PCAS5 cascode on the pull-up
cell instead, tried first, changed nothing (51.98 against 52.05 dB at
ss_cold, 200 uA, VNEG -1.8 V), so the coupling is not the cell's Cgd alone.

These are the currents into GATE per volt of VNEG at ss_cold, 200 uA, VNEG
-1.8 V, with GATE's node free (loop open). The first cut had 2 fF of quiet
wiring, W=8 for the switch and the old cascode.

=====================  ===================  ===================
Current into GATE      First cut (nA)       Now (nA)
=====================  ===================  ===================
sink                   66.3 - 42.0j         66.2 - 42.0j
mirror output          2.0 + 43.0j          3.1 + 63.0j
cwire_gate_quiet       0.0 - 12.6j          -0.2 - 50.5j
PNP at the p+ drain    0.0 - 2.5j           0.0 - 2.5j
pass gate (load)       -4.3 - 19.3j         -5.3 - 12.5j
through Rz (load)      -63.8 + 33.7j        -63.5 + 44.8j
=====================  ===================  ===================

GATE's error there is 0.73 % (0.68 % in the first cut, with 6 fF less
wiring), and the pass current moves by 18.8 uA per volt.

The feedthrough bench
---------------------

``benches/blocks/feedthrough.sp`` builds the regulator from its leaf blocks
with the loop opened at TAP as in ``benches/stability.sp``, drives VNEG with
1 V of AC through its 10 ohm, and at 1 MHz prints for both VNEG ends and both
loads: the headroom above, GATE's, the drain's, SINK_REF's and VCAS's error,
the gm and gds paths in uA per volt, and each current into GATE in nA per
volt. Currents that no terminal shows directly are taken from node voltages:
the sink's from its source resistors, Rz's from its head resistor and the
wiring's from its capacitance. The mirror output is what is left by KCL, so
it also holds the park devices, which are off. The bench then closes the loop
and sweeps an extra capacitor from GATE to VSS. Run it at one corner with::

    benches/blocks/run.sh benches/blocks/feedthrough.sp ss_cold

``run.sh`` writes the corner's kit includes and supplies as signoff does and
runs plain ngspice in ``build/blocks/feedthrough/CORNER``. The closed-loop
.ac agrees with the ripple bench's transient within 0.5 dB.

Tolerance to GATE's wiring
--------------------------

Closed-loop rejection at 1 MHz and 200 uA against the total capacitance from
GATE to quiet nets (feedthrough bench, schematic). The first row is the
assumed 8 fF.

========  ===========  ===========  ===========  ===========  ===========  ===========
GATE to   ss_cold      ss_cold      tt           tt           ff_hot       ff_hot
quiet     -1.2 V (dB)  -1.8 V (dB)  -1.2 V (dB)  -1.8 V (dB)  -1.2 V (dB)  -1.8 V (dB)
========  ===========  ===========  ===========  ===========  ===========  ===========
8 fF      58.5         51.9         55.6         50.1         56.2         51.5
2 fF      64.1         54.2         59.1         51.3         62.0         52.4
4 fF      65.3         53.7         58.4         51.0         59.9         52.2
6 fF      61.9         52.9         57.1         50.6         57.9         51.9
10 fF     55.8         50.9         54.1         49.5         54.7         51.0
12 fF     53.6         49.8         52.8         48.9         53.4         50.4
16 fF     50.5         47.9         50.5         47.6         51.3         49.3
20 fF     48.1         46.3         48.6         46.4         49.5         48.2
28 fF     44.7         43.6         45.6         44.3         46.8         46.1
38 fF     41.7         41.0         42.9         42.0         44.2         43.9
========  ===========  ===========  ===========  ===========  ===========  ===========

Near 8 fF each fF costs 0.3 to 1.5 dB. The 45 dB row holds up to about
24 fF (ss_cold and tt, VNEG -1.8 V). At VNEG -1.2 V the 58 dB target needs at
most about 8 fF at ss_cold, 4 fF at tt and 5 fF at ff_hot, and at VNEG
-1.8 V no value in the table reaches it. The extracted core must list GATE's
capacitance to every net other than VNEG against this table.

Results
-------

Ripple bench, transient, schematic, with cwire_gate_quiet at 8 fF
(``signoff sim signoff/ebewellbias.toml ripple --corner CORNER``):

=======  =============  ===============  =============  ===============
Corner   -1.2 V, 0 uA   -1.2 V, 200 uA   -1.8 V, 0 uA   -1.8 V, 200 uA
=======  =============  ===============  =============  ===============
ss_cold  71.5 dB        58.5 dB          67.4 dB        52.0 dB
tt       69.2 dB        55.6 dB          65.8 dB        50.1 dB
ff_hot   67.0 dB        56.2 dB          67.2 dB        51.4 dB
=======  =============  ===============  =============  ===============

The 45 dB row is met with about 5 dB to spare at VNEG -1.8 V. The 58 dB
design target is missed at VNEG -1.8 V by 6 to 8 dB and at VNEG -1.2 V by up
to 2.4 dB (tt). With the first cut and the same 8 fF the closed-loop .ac
gives 48.8 to 53.8 dB at 200 uA. The changes are worth 2.4 to 9.7 dB at
VNEG -1.2 V and within 1.1 dB either way at -1.8 V, where the sink path sets
the figure.

With the 0.8 pF on BIAS_OK, at 200 uA (``signoff sim signoff/ebewellbias.toml
ripple --corner ss_cold,tt,ff_hot --at iload=2e-4 --at vneg=-1.2,-1.8``,
schematic):

=======  ===============  ===============
Corner   -1.2 V, 200 uA   -1.8 V, 200 uA
=======  ===============  ===============
ss_cold  61.4 dB          58.2 dB
tt       58.7 dB          54.9 dB
ff_hot   56.6 dB          55.0 dB
=======  ===============  ===============

The 58 dB target is now met at ss_cold and missed by up to 3.1 dB at tt and
ff_hot with VNEG -1.8 V.

On the wired core GATE has 6.0 fF to nets other than VNEG in the gate
driver, 0.6 fF in the pass device beside its drain and 0.3 fF on the route
between them, against the 8 fF assumed above, and ``signoff run
signoff/ebewellbias_core.toml`` gives 55.3 dB worst for core_vneg_rejection
(ff_hot, 200 uA, VNEG -1.8 V) and 70.8 dB best (ss_cold, VNEG -1.2 V), on
the core's own extraction.


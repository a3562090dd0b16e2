Bias block
==========

The bias block makes the reference current of ebewellbias and hands it to the
other blocks as gate voltages. It is a 1.8 V constant-gm beta multiplier with a
start-up circuit, a cascoded nfet_01v8 copy of its current into a 5 V PMOS
diode, and three replica branches that set the cascode gates. The netlist is
``spice/bias.spice`` and its testbench is ``benches/blocks/bias.sp``.

Operation
---------

The beta multiplier has an nfet_01v8 pair of one unit (W=8 L=4) against eight
units whose common source goes to ground through about 74 kohm of
res_high_po. A pfet_01v8 mirror of W=8 L=8 sits on top. This PMOS is the
PBIAS unit, so a W=8 L=8 device with its source on VDD and its gate on PBIAS
carries the bias current (1.0 uA at tt). The NMOS units run in weak to
moderate inversion (gm/ID 20 for the unit, 24 for each of the eight), so the
current is close to n VT ln 8 / R and rises with temperature.

The start-up circuit detects the zero-current state with a sense device, a
copy of the NMOS unit that pulls the node START low once current flows. A
long 5 V PMOS pulls START high. Its gate is on NCAS, which stays near 0 V while
the loop is off and rises to about 0.9 V once it runs, so the pull-up is
strong from cold and leaks only nanoamps afterwards. While START is high, a
small nfet_01v8 passes current from PBIAS into the NMOS diode and kicks both
halves of the loop. Once the loop runs, START sits within a millivolt of
ground and the injector is off.

PBIAS5 comes from a copy of the NMOS unit, cascoded by a W=8 L=1 on NCAS, into
the ISINK cell: a pfet_g5v0d10v5 of W=16 L=2 over 200 kohm of res_high_po
(w=0.35 l=215) at 1 uA. The gate driver builds ISINK, ICAS and the
bias-present pull-up from the same cell, so their currents follow the unit
over process and temperature. The cascode keeps PBIAS5's swing with VDD off
the copy's drain.

Each cascode gate comes from a branch of half the unit current with a
replica of the cascode it drives and a resistor. For PCAS and PCAS5 the
resistor hangs from VDD above a diode-connected replica and a sink copied
from NBIAS, so the gate sits one cascode VSG plus the resistor drop below VDD.
For NCAS a source of two PBIAS units in series feeds a diode-connected NMOS
replica with the resistor below it. The resistor drop becomes the VDS of the
mirror under the cascode. Because the branch current is the beta
multiplier's, the drop is a resistor ratio times n VT ln 8, which is free of
process and rises with absolute temperature. The replicas are stacks of L=1
devices in series, so they run at the current density of one cascode:

=====  ===========================  ====================================
Gate   Replica                      Stands for
=====  ===========================  ====================================
PCAS   eight pfet_01v8 W=8 L=1      W=8 L=1 at 4 uA (the amplifier tail)
NCAS   eight nfet_01v8 W=4 L=1      W=4 L=1 at 4 uA
PCAS5  four pfet_g5v0d10v5 W=8 L=1  W=8 L=1 at 2 uA (ISINK)
=====  ===========================  ====================================

A single narrow replica would not match, because the current per micron of
these devices depends on W. For the same reason every ratio inside the block
is made of repeated or stacked unit devices.

Every 1.8 V NMOS and every resistor except the ISINK cell's has its body on
VSS, a p-well inside the deep n-well, so none of its signal nodes couples
into the substrate and VSUB is not used. The ISINK cell's resistor sits on
VDD, as in the gate driver. Each output carries a 10 fF wire estimate to its
quiet rail inside the block.

The block draws 4.46 uA from VDD at tt: about 2.0 uA in the beta multiplier,
1.0 uA in the PBIAS5 branch, 0.5 uA in each cascode branch and 2.6 nA in the
start-up.

Ports
-----

======  ========  ======================================================
Port    Kind      Function
======  ========  ======================================================
VDD     supply    1.8 V supply, n-well of every PMOS
VSS     supply    analog ground, 0 V, p-well of every NMOS
VSUB    body      p-substrate, not connected inside the block
PBIAS   output    gate of the pfet_01v8 W=8 L=8 unit (1 uA)
PCAS    output    gate of the pfet_01v8 L=1 cascodes on PBIAS mirrors
NCAS    output    gate of the nfet_01v8 L=1 cascodes on NMOS mirrors
PBIAS5  output    gate of the ISINK cell (1 uA)
PCAS5   output    gate of the pfet_g5v0d10v5 L=1 cascodes on ISINK cells
======  ========  ======================================================

Every output is a gate bias and must not be loaded with DC current.

Testbench
---------

The testbench places the block and, on a separate supply so that the
block's own current can be read, the loads that the error amplifier and the
gate driver put on its outputs:

* a PBIAS unit into 0.6 V (``ibias_ua``),
* the error amplifier tail, four PBIAS units with a W=8 L=1 cascode on PCAS,
  into 1.05 V,
* the amplifier's 4 pF PBIAS filter,
* an nfet_01v8 W=8 L=4 diode load fed 2 uA by two PBIAS units, and IOUT as two
  copies of it with a W=16 L=1 cascode on NCAS, into 0.34 V,
* ISINK, two ISINK cells with a W=8 L=1 cascode on PCAS5, into 0.27 V.

The held drain voltages are the worst cases that the whole regulator
reaches at no load, all at ss_cold: the pair's n-well at its highest, the
IOUT node at its lowest, and the ISINK switch node at its highest. The other
gates on PBIAS5 and PCAS5 (ICAS, the bias-present pull-up and the driver's
cascodes) only add capacitance and are left out.

The deck prints the figures from ``.op``, then after a 20 us VDD ramp from 0 V
with a 30 us hold, then after a 1000 us ramp with a 30 us hold (prefixes
``ramp20_`` and ``ramp1000_``). The start-up time is the first moment the
PBIAS unit current comes within 10 % of its final value, counted from the
start of the ramp, and ``start_vdd_v`` is VDD at that moment. ``istart_na``
is the current of the start-up pull-up and injector together. Tail VSD and
IOUT VDS are taken across the mirror devices under the cascodes. The ISINK
cell VSD is taken from VDD to the cell's drain, so it includes the 0.2 V
resistor drop.

The transient uses Gear integration. With the trapezoidal default the 4 pF
filter rings and the final currents alternate from step to step.

Run it with ``signoff sim CONFIG bias --corner tt`` from a configuration that
lists the cell ``bias`` with ``schematic = "spice/{cell}.spice"`` and this
deck as bench ``bias``. Temperatures are set with ``--at temp=-20,105``.

Results
-------

These figures are from ``signoff sim`` of bench ``bias`` in configuration
``biasdev2``, schematic (ngspice 45). After both ramps every figure matches
its ``.op`` value to four digits, so the ``.op`` (which needed gmin stepping
at tt and ff_hot) lands in the running state.

=========================  ===========  =====  =========  =========  =========  =========
Figure                     Target       tt     ss_cold    ff_hot     tt, -20 C  tt, 105 C
=========================  ===========  =====  =========  =========  =========  =========
Unit current (uA)          1.0          1.007  0.780      1.390      0.886      1.198
VDD current (uA)           5.5 max      4.46   3.38       6.23       3.91       5.32
Start-up current (nA)      200 max      2.6    0.005      66         0.76       8.7
Tail VSD (V)               0.2 to 0.4   0.273  0.225      0.348      0.237      0.338
IOUT mirror VDS (V)        0.15 to 0.3  0.255  0.215      0.299      0.220      0.298
ISINK cell VSD (V)         0.3 to 0.5   0.405  **0.287**  **0.518**  0.350      **0.501**
Tail current (uA)          4 units      3.90   3.01       5.42       3.41       4.68
IOUT current (uA)          4 units      3.92   3.00       5.46       3.41       4.70
ISINK current (uA)         2 units      1.93   1.44       2.72       1.67       2.34
Start, 20 us ramp (us)                  25.2   35.9       20.7       26.1       23.8
VDD at start, 20 us (V)                 1.80   1.62       1.98       1.80       1.80
Start, 1000 us ramp (us)                732    882        640        783        696
VDD at start, 1000 us (V)               1.32   1.43       1.27       1.41       1.25
=========================  ===========  =====  =========  =========  =========  =========

The VDD current limit applies at tt only. At tt the outputs sit at PBIAS
0.599 V, PCAS 0.350 V, NCAS 0.899 V, PBIAS5 0.468 V and PCAS5 0.193 V.

On the 20 us ramp the bias comes up only after VDD has reached its final
value, because the loop must first pull PBIAS down against the 4 pF
filter. Without the filter the unit current is up at 19.5 us at tt and at
24.9 us at ss_cold. The load currents sit 3 to 4 % below their unit ratios at
tt because the loads run at a lower VDS than the PBIAS unit and the diode
load. A PBIAS unit at the tail's 0.273 V carries 0.976 uA, which is a quarter
of the tail current. At ss_cold ISINK falls 8 % short, since the cell's PMOS
is left with about 0.12 V of VSD.

Open points
-----------

The ISINK cell VSD misses its window at ss_cold (0.287 V), at ff_hot
(0.518 V) and just at tt, 105 C (0.501 V). The lower edge is the 0.2 V
resistor drop plus about 0.1 V for the PMOS to stay saturated. At ss_cold the
W=8 L=1 ISINK cascode needs about 1.28 V of VSG at 1.62 V, and PCAS5 is
already down at 55 mV, where the PCAS5 sink has only about 50 mV across it,
so the VSD cannot rise there. At the other corners the VSD follows the PCAS5
resistor drop, which is about 20 mV too high at ff_hot. A wider ISINK cascode
in the gate driver, with its replica widened to match, would lower that VSG
and free PCAS5 at ss_cold, and the PCAS5 resistor could then be shortened to
clear the top edge.

The NCAS replica still stands for a W=4 L=1 cascode at 4 uA, while the
cascodes on NCAS are now a W=16 L=1 at 4 uA (IOUT) and a W=8 L=1 at 1 uA (the
PBIAS5 copy). They run at a quarter and an eighth of the replica's density
and need less VGS, so the IOUT mirror gets 50 to 60 mV more than the NCAS
resistor drop (0.194 V at tt) and sits at the top of its window at ff_hot
(0.299 V) and at 105 C (0.298 V). A replica made of W=16 L=1 units would bring
the VDS down to the resistor drop, 0.16 to 0.25 V over the corners.

Matching of the resistors and mirrors has not been checked with mismatch
samples.

Bias block
==========

The bias block makes the reference current of ebewellbias and hands it to the
other blocks as gate voltages. It is a 1.8 V constant-gm beta multiplier with a
start-up circuit, an nfet_01v8 copy of its current into a 5 V PMOS diode, and
three replica branches that set the cascode gates. The netlist is
``spice/bias.spice`` and its testbench is ``benches/blocks/bias.sp``.

Operation
---------

The beta multiplier has an nfet_01v8 pair of one unit (W=8 L=4) against eight
units whose common source goes to ground through about 74 kohm of
res_high_po. A pfet_01v8 mirror of W=2 L=4 sits on top. This PMOS is the PBIAS
unit itself, so a W=2 L=4 device with its source on VDD and its gate on PBIAS
carries the bias current (1.0 uA at tt). The NMOS units run in weak to
moderate inversion (gm/ID 20 for the unit, 24 for each of the eight), so the
current is close to n VT ln 8 / R and rises with temperature.

The start-up circuit detects the zero-current state with a sense device, a
copy of the NMOS unit that pulls the node START low once current flows. A
long 5 V PMOS pulls START high. Its gate is on NCAS, which stays near 0 V while
the loop is off and rises to about 0.9 V once it runs, so the pull-up is
strong from cold and leaks only nanoamps afterwards. While START is high, a
small nfet_01v8 passes current from PBIAS into the NMOS diode and kicks both
halves of the loop. Once the loop runs, START sits near ground and the
injector is reverse biased. A first version that injected from PBIAS without
a detector did not start on a 1000 us ramp at ss_cold, because VDD there is
below the sum of the two diode voltages and the injector's threshold.

PBIAS5 comes from an exact copy of the NMOS unit into a pfet_g5v0d10v5 diode
of W=4 L=2, so the 5 V mirrors and the 1.8 V tail keep their ratio over
process and temperature.

Each cascode gate comes from a branch of half the unit current with a
replica of the cascode it drives and a resistor. For PCAS and PCAS5 the
resistor hangs from VDD above a diode-connected replica and a sink copied
from NBIAS, so the gate sits one cascode VSG plus the resistor drop below VDD.
For NCAS a PBIAS source feeds a diode-connected NMOS replica with the resistor
below it. The resistor drop becomes the mirror device's VDS. Because the
branch current is the beta multiplier's, the drop is a resistor ratio times
n VT ln 8, which is free of process and rises with absolute temperature. The
replicas are stacks of the real cascode geometry in series (eight W=8 L=1 for
PCAS, eight W=4 L=1 for NCAS, four 5 V W=8 L=1 for PCAS5) so that their current
density matches the cascodes in the other blocks. A single narrow replica
would not match, because the current per micron of these devices depends on
W (see below).

The block draws 4.47 uA from VDD at tt: 2.0 uA in the beta multiplier, 1.0 uA
in the PBIAS5 branch, 0.5 uA in each cascode branch and 2.7 nA in the start-up.
No wire capacitance is modelled in the block. The testbench puts 50 fF on each
output net.

Ports
-----

======  ========  ====================================================================
Port    Kind      Function
======  ========  ====================================================================
VDD     supply    1.8 V supply, n-well of every PMOS
VSS     supply    analog ground, 0 V
VSUB    body      p-substrate, body of every NMOS and of the poly resistors
PBIAS   output    gate of the pfet_01v8 W=2 L=4 unit (1 uA), mirrors with L=4
PCAS    output    gate of the pfet_01v8 L=1 cascodes of PBIAS mirrors (W=8 at 4 uA)
NCAS    output    gate of the nfet_01v8 L=1 cascodes of NMOS mirrors (W=4 at 4 uA)
PBIAS5  output    gate of the pfet_g5v0d10v5 W=4 L=2 unit (1 uA), mirrors with L=2
PCAS5   output    gate of the pfet_g5v0d10v5 cascodes, W=4 L=1 per microamp
======  ========  ====================================================================

Every output is a gate bias and must not be loaded with DC current.

Testbench
---------

The testbench instantiates the block and, on a separate supply so that the
block's own current can be read, the loads that the other blocks will place:

* a PBIAS unit into 0.6 V (``ibias_ua``),
* the error amplifier tail, pfet_01v8 W=8 L=4 with a W=8 L=1 cascode on PCAS, into 0.7 V,
* an nfet_01v8 W=2 L=4 diode fed 2 uA from a PBIAS mirror, mirrored into W=4 L=4 with a
  W=4 L=1 cascode on NCAS whose drain is held at 0.45 V,
* the ISINK mirror, pfet_g5v0d10v5 W=8 L=2 with a W=8 L=1 cascode on PCAS5, into -1 V.

It prints the figures from ``.op``, then after a 20 us VDD ramp from 0 V
with a 30 us hold, then after a 1000 us ramp with a 30 us hold (prefixes
``ramp20_`` and ``ramp1000_``). The start-up time is the first moment the
PBIAS unit current comes within 10 % of its final value, counted from the
start of the ramp, and ``start_vdd_v`` is VDD at that moment. ``istart_na`` is
the current of the start-up pull-up and injector together. Run it with
``signoff sim CONFIG bias --corner tt`` from a configuration that lists the
cell ``bias`` with ``schematic = "spice/{cell}.spice"`` and this deck as bench
``bias``.

Results
-------

These figures are from ``signoff sim`` of bench ``bias`` on the schematic
netlist (configuration ``biasdev``, ngspice 45). In every ``.op`` the direct
Newton iteration converged, with no gmin, source or transient stepping in the
logs. An ``.op`` started from the zero-current state (by ``.nodeset``) also
lands in the running state at all three corners. After both ramps every
figure matches its ``.op`` value to four digits.

=========================  ===========  =====  =======  =========  =========  =========
Figure                     Target       tt     ss_cold  ff_hot     tt, -20 C  tt, 105 C
=========================  ===========  =====  =======  =========  =========  =========
Unit current (uA)          1.0          1.004  0.786    1.377      0.886      1.191
VDD current (uA)           5.5 max      4.47   3.42     6.22       3.94       5.32
Start-up current (nA)      200 max      2.7    0.005    69         0.77       9.5
Tail VSD (V)               0.2 to 0.4   0.290  0.244    0.362      0.254      0.353
IOUT mirror VDS (V)        0.15 to 0.3  0.199  0.166    0.254      0.171      0.248
ISINK mirror VSD (V)       0.3 to 0.5   0.417  0.300    **0.526**  0.363      **0.512**
Start, 20 us ramp (us)                  18.3   22.2     14.6       19.7       16.3
VDD at start, 20 us (V)                 1.65   1.62     1.45       1.77       1.47
Start, 1000 us ramp (us)                745    843      658        762        716
VDD at start, 1000 us (V)               1.34   1.37     1.30       1.37       1.29
=========================  ===========  =====  =======  =========  =========  =========

The VDD current limit applies at tt only. At tt the outputs sit at PBIAS
0.563 V, PCAS 0.352 V, NCAS 0.896 V, PBIAS5 0.657 V and PCAS5 0.195 V.

Open points
-----------

The ISINK mirror's VSD misses its window at ff_hot (0.526 V) and at tt, 105 C
(0.512 V), and sits on the lower edge at ss_cold (0.300 V). At ss_cold the
W=8 L=1 cascode needs 1.27 V of VSG at 1.62 V, so even with PCAS5 at ground
the mirror gets at most 0.35 V, and the PCAS5 sink needs about 50 mV to keep
its current. The lower edge is therefore met only by pulling PCAS5 to about
50 mV, and the proportional-to-temperature drop that does this at -20 C
overshoots at 105 C. A wider cascode in the gate driver would lower that VSG,
and either that or a window starting at 0.25 V would give room at both ends.

The load currents in the testbench fall short of their nominal ratios:

=================================  =======  ====  =======  ======
Load (uA)                          Nominal  tt    ss_cold  ff_hot
=================================  =======  ====  =======  ======
Tail, one W=8 L=4                  4 units  2.95  2.17     4.30
IOUT, W=4 L=4 off a W=2 L=4 diode  4 units  3.52  2.76     4.79
ISINK, one 5 V W=8 L=2             2 units  1.62  1.17     2.37
=================================  =======  ====  =======  ======

The main cause is the models' width dependence. At L=4 a pfet_01v8 of W=8
carries about 0.74 times the current of four W=2 units at the same bias, and
a 5 V PMOS of W=8 L=2 about 0.85 times two W=4 units. Mirrors that need their
ratio should repeat the unit device (four W=2 L=4 instances for the tail)
rather than widen it. Inside this block every ratio is made of repeated or
stacked unit devices for this reason.

The resistors total about 1.84 Mohm of 0.35 um res_high_po (74 kohm in the
beta multiplier, 555, 402 and 812 kohm in the PCAS, NCAS and PCAS5 branches).
Matching has not been checked with mismatch samples yet.

Bias block
==========

The bias block makes the reference current of ebewellbias and hands it to the
other blocks as gate voltages. It is a 1.8 V constant-gm beta multiplier with a
start-up circuit, a cascoded copy of its current into a 5 V PMOS diode
(PBIAS5), and three replica branches that set the cascode gates. The netlist
is ``spice/bias.spice`` and its testbench is ``benches/blocks/bias.sp``.

Operation
---------

The beta multiplier has one nfet_01v8 unit (W=12 L=6) against eight of the
same, whose common source returns to VSS through four res_high_po segments
(w=0.35 l=17.95, about 75 kohm in all). A pfet_01v8 mirror of W=8 L=8 sits
on top. This PMOS is the PBIAS unit, so any W=8 L=8 device with its source on
VDD and its gate on PBIAS carries the bias current, 1.0 uA at tt. The unit
runs at gm/ID 10, as the W=16 L=16 unit before it did at the same W/L, and
the tail of the error amplifier is built from the same unit. The smaller unit
takes a quarter of the n-well, which matters because every VDD n-well charges
from the substrate on a VDD ramp. The NMOS units sit at gm/ID 20 (the single
one) and 24 (each of the eight), so the current is close to n VT ln 8 / R and
rises with temperature. We kept the NMOS units at W=12 L=6 because more area
there costs VDD rejection.

The start-up circuit finds the zero-current state with a sense device, a copy
of the NMOS unit that pulls the node START low once current flows. A long
5 V PMOS (W=0.42 L=8) pulls START up. Its gate is on NCAS, which stays near
0 V while the loop is off and rises to about 0.9 V once it runs, so the
pull-up is strong from cold and leaks at most about 90 nA afterwards (ff_hot,
a few nanoamps at tt). While START is
high, a small nfet_01v8 (W=0.42 L=2) passes current from PBIAS into the NMOS
diode and kicks both halves of the loop. Once the loop runs, START sits within
a few millivolts of VSS and the injector is reverse biased.

A drop of VDD leaves NCAS charged near 0.4 V, where the NCAS replica stops
discharging it, and there the pull-up would be too weak to start the loop
quickly. Two nfet_g5v0d10v5 of W=0.42 L=20 in series clear NCAS to VSS with
their gates on PBIAS. While the loop is off PBIAS follows VDD up, so they
conduct before START rises; once it runs PBIAS sits a unit VSG below VDD
(0.37 to 0.86 V), and they take 17 nA of NCAS's 0.69 uA at ff_hot, where NCAS
is 10 mV lower for it, and nothing measurable at tt or ss_cold. The row
restart_time holds the restart after a drop of 10 us to 1 ms
(doc/notes/restart-ncas.rst).

PBIAS5 comes from a third copy of the NMOS unit, cascoded by a W=8 L=1 on
NCAS, into the ISINK cell: a pfet_g5v0d10v5 of W=16 L=2 over 200 kohm of
res_high_po (w=0.35 l=215), about 0.2 V of drop at 1 uA. The gate driver
builds ISINK, ICAS and the bias-present pull-up from the same cell, so their
currents follow the unit over process and temperature. The copy's cascode
keeps PBIAS5's swing with VDD off the copy's drain.

The diode cell has a cascode of its own (xmp5_diode_cas, pfet_g5v0d10v5 W=8
L=1 on PCAS5) between its drain and PBIAS5. The ISINK cells in the gate
driver sit under a W=8 L=1 cascode on PCAS5, and without the same on the
diode the two saw different VSD and ISINK ran 1.8 to 2.9 % below twice the
diode's current. With it, ISINK lands within 0.4 % of twice the diode at
tt, ss_cold and ff_hot.

Each cascode gate comes from a branch of about half the unit current with a
replica of the cascode it drives and a resistor. For PCAS and PCAS5 the
resistor hangs from VDD above a diode-connected replica, and a sink of two
NMOS units in series pulls the branch current, so the gate sits one cascode
VSG plus the resistor drop below VDD. For NCAS a single pfet_01v8 W=4 L=10 on
PBIAS feeds a diode-connected NMOS replica with the resistor below it. That source is not a matched copy, since NCAS needs no matching,
and its small gate leaves PBIAS lighter, which shortens the start at ss_cold. The resistor drop becomes the VDS of the mirror under the cascode.
Because the branch current is the beta multiplier's, the drop is a resistor
ratio times n VT ln 8, which is free of the process and rises with absolute
temperature. The replicas are stacks of L=1 devices in series, so they run at
the current density of one cascode:

=====  ====================  ==============================  ===============================
Gate   Resistor (w=0.35)     Replica                         Stands for
=====  ====================  ==============================  ===============================
PCAS   6 x l=92 from VDD     8 x pfet_01v8 W=8 L=1           W=8 L=1 at 4 uA (tail cascode)
NCAS   4 x l=100 to VSS      8 x nfet_01v8 W=4 L=1           W=4 L=1 at 4 uA
PCAS5  8 x l=101 from VDD    4 x pfet_g5v0d10v5 W=8 L=1      W=8 L=1 at 2 uA (ISINK cascode)
=====  ====================  ==============================  ===============================

A single narrow replica would not match, because the current per micron of
these devices depends on W. For the same reason every ratio inside the block
is made of repeated or stacked unit devices, never of one wider device.

Every NMOS and every resistor has its body on VSS, a p-well inside the deep
n-well, so none of their nodes couples into the substrate. Only the PMOS sit
in n-wells on VDD, and the drawing keeps those small (see the Bias section of
the layout page). The block is simulated from its extraction, so its outputs
carry their own capacitance, and the routes to the core are estimated in
``spice/ebewellbias.spice``.

The block draws 4.45 uA from VDD at tt: about 2.0 uA in the beta multiplier,
0.98 uA in the PBIAS5 branch, about 0.5 uA in each cascode branch and a few
nanoamps in the start-up.

Ports
-----

======  ========  ==========================================================
Port    Kind      Function
======  ========  ==========================================================
VDD     supply    1.8 V supply, n-well of every PMOS
VSS     supply    analog ground, 0 V, p-well of every NMOS
VSUB    body      p-substrate, only the drawn cell's substrate ring
PBIAS   output    gate of the pfet_01v8 W=8 L=8 unit (1 uA)
PCAS    output    gate of the pfet_01v8 L=1 cascodes on PBIAS mirrors
NCAS    output    gate of the nfet_01v8 L=1 cascodes on NMOS mirrors
PBIAS5  output    gate of the ISINK cell (1 uA)
PCAS5   output    gate of the pfet_g5v0d10v5 L=1 cascodes on ISINK cells
======  ========  ==========================================================

Every output is a gate bias and must not be loaded with DC current.

Testbench
---------

The testbench places the block and, on a separate supply so that the block's
own current can be read, copies of the loads that the error amplifier and the
gate driver put on its outputs:

* a PBIAS unit with its drain at 0.6 V (``ibias_ua``),
* the amplifier's PBIAS filter, 150 kohm (w=0.35 l=161) and 4 pF,
* the tail, four units on the filtered PBIAS with a W=8 L=1 cascode on PCAS,
* the ground-side diode load (nfet_01v8 W=8 L=4) under its W=8 L=1 cascode on
  NCAS, fed 2 uA by two more units on the filtered PBIAS,
* IOUT, two copies of the load under a W=16 L=1 cascode on NCAS,
* ISINK, two ISINK cells under a W=8 L=1 cascode on PCAS5.

The drains of the three cascodes are held at the worst voltage that the whole
regulator gives them, at no load and at 200 uA, over every corner of
``corners/crossings.toml`` at which it regulates. The tail's is the pair's
n-well (``xdut.NWELL``) at its highest, the IOUT copies' is the IOUT node
(``xdut.xcore.IOUT``) at its lowest, and the ISINK cascode's is the switch
node below it (``xdut.xcore.xdriver.isink_switch``) at its highest. IOUT
hangs a driver VSG and its resistor drop below VDD, so its hold follows VDD:

=============  ============  ===========================================
Drain          Held at       Worst in the regulator
=============  ============  ===========================================
tail           1.04 V        1.031 V (ss_cold_rc_low_vneg_deep)
IOUT           VDD - 1.31 V  VDD - 1.308 V (ss_cold_rc_low_vneg_deep)
ISINK          0.26 V        0.254 V (ss_cold, 200 uA)
=============  ============  ===========================================

At ss_cold itself the regulator gives 1.015 V, VDD - 1.286 V and 0.254 V.
We read these nodes from a copy of ``benches/quiescent.sp`` (VDD ramped in
20 us, VNEG 10 us later) that saves them at no load and again after the load
has ramped to 200 uA, run with ``signoff sim`` on the schematic at tt,
ss_cold, ff_hot and the seven crossings. The corner ss_cold_rc_low gives no
holds, because there the regulator never leaves the parked state (see Open
points). With these holds the bench reproduces the regulator's own tail VSD,
IOUT mirror VDS and ISINK cell VSD to within 4 mV at tt, ss_cold and ff_hot.
The other gates on PBIAS5 and PCAS5 (ICAS, the bias-present pull-up and the
driver's cascodes) and the tap-side load only add capacitance and are left
out.

The deck prints the figures from ``.op``, then after a 20 us VDD ramp from 0 V
with a 100 us hold, then after a 1000 us ramp with a 30 us hold (prefixes
``ramp20_`` and ``ramp1000_``). The start-up time is the first moment the
PBIAS unit current comes within 10 % of its final value, counted from the
start of the ramp, and ``start_vdd_v`` is VDD at that moment.
``start_node_mv`` is START, which stays near VSS once the injector is off.
The deck no longer prints the start-up leg's current or the PBIAS5 diode's,
because the bias block is simulated from its extraction and its devices
have no schematic names to probe. ISINK's copy (``isink_ua``) still shows
the PBIAS5 reference. Tail VSD and the load and IOUT VDS are
taken across the mirror devices under the cascodes. The ISINK cell VSD and
the PBIAS5 diode's (``diode_vsd_v``) are taken from VDD to the cell's drain,
so they include the 0.2 V resistor drop. The ``_drop_v`` figures are the drops
across the PCAS, NCAS and PCAS5 resistors.

The hold after the 20 us ramp is 100 us because at ss_cold the loop starts
about 14 us after VDD is up and is still 11 % short 30 us after the ramp.
The transient uses Gear integration, because with the trapezoidal default the
4 pF filter rings and the final currents alternate from step to step.

The bench is listed as ``bias`` in ``corners/crossings.toml``, which takes in
the sign-off configuration. Run it with::

    signoff sim corners/crossings.toml bias --corner tt,ss_cold,ff_hot -j 2

Results
-------

Extracted bias block, ngspice 45, from the command above. The start-up
current and the PBIAS5 diode current are read by device name, which the
extracted netlist does not keep, so those two rows come from the same
command on a copy of the configuration with the bias block as a schematic.
Every other ``.op`` figure is the same in both to five digits, since the
extraction adds only capacitance.

=============================  ===========  ======  =========  =========
Figure                         Window       tt      ss_cold    ff_hot
=============================  ===========  ======  =========  =========
Unit current (uA)              1.0          0.961   0.746      1.326
VDD current (uA)               5.5 max, tt  4.40    3.37       6.12
Start-up current (nA)          200 max      3.7     0.007      84
START node (mV)                             0.16    0.0004     3.6
Tail current (uA)              4 units      3.72    2.88       5.16
IOUT current (uA)              4 units      3.84    2.98       5.31
PBIAS5 diode current (uA)      1 unit       0.976   0.747      1.358
ISINK current (uA)             2 diodes     1.970   1.505      2.743
Tail VSD (V)                   0.2 to 0.4   0.277   0.230      0.351
Load VDS (V)                                0.241   0.210      0.296
IOUT mirror VDS (V)            0.15 to 0.3  0.240   0.208      0.297
PBIAS5 diode VSD (V)                        0.438   0.314      0.555
ISINK cell VSD (V)             0.3 to 0.5   0.406   **0.286**  **0.517**
PCAS resistor drop (V)                      0.272   0.227      0.344
NCAS resistor drop (V)                      0.180   0.156      0.222
PCAS5 resistor drop (V)                     0.394   0.284      0.500
Start, 20 us ramp (us)                      36.6    50.9       28.8
VDD at start, 20 us (V)                     1.80    1.62       1.98
Start, 1000 us ramp (us)                    733     913        638
VDD at start, 1000 us (V)                   1.32    1.48       1.26
=============================  ===========  ======  =========  =========

The bench loads PBIAS with W=8 L=8 units (the measuring unit, the tail and
the two feed units), the same as the block's own unit and the error
amplifier's tail. The figures in the table above were taken while the bench
still held the older W=16 L=16 units, which carry about 3.5 % less at the same
W/L, and are not rerun here. They also predate the NCAS reset, which in a
scratch copy of the bench (schematic, ``.op``) leaves tt and ss_cold unchanged
and at ff_hot lowers NCAS by 10 mV and raises the start-up current from 84
to 89 nA. The extraction adds
about 4 us to the start on the 20 us ramp at ss_cold (46.9 us as a
schematic), because PBIAS now carries its drawn capacitance.

After both ramps every figure matches its ``.op`` value to at least five
digits at all three corners, so the start-up lands in the running state at
ss_cold and ff_hot as well as at tt (the ``.op`` needed gmin stepping at
ff_hot). At tt the outputs sit at PBIAS 0.600 V, PCAS 0.349 V, NCAS 0.877 V,
PBIAS5 0.461 V and PCAS5 0.191 V.

On the 20 us ramp the bias comes up only after VDD has reached its final
value, because the injector must first pull PBIAS down against the gates of
the units and, through 150 kohm, the 4 pF filter. The unit and the two feed
units of the bench are not in the regulator and add to that load, so the
regulator's own bias starts a few microseconds sooner than these figures.

The tail sits 3 % below four units at tt because its units run at 0.27 V of
VSD against 1.2 V on the measuring unit. In a copy of the deck with the
unit's drain at the tail's VSD, the unit carries exactly a quarter of the
tail at tt, so this is output conductance and not a ratio error. The load and
IOUT cascodes run at the same density, so the IOUT copies see the load's VDS
to within 3 mV and IOUT comes within 0.3 % of four units.

Open points
-----------

The ISINK cell VSD misses its window at ss_cold (0.286 V) and at ff_hot
(0.517 V). The lower edge is the 0.2 V resistor drop plus about 0.1 V for
the PMOS to stay saturated. At ss_cold the W=8 L=1 ISINK cascode needs about
1.28 V of VSG at 1.62 V, and PCAS5 is already down at 53 mV, where the PCAS5
sink has only that much across it, so the VSD cannot rise there. At the other
corners the VSD follows the PCAS5 resistor drop, which is about 20 mV too
high at ff_hot. A wider ISINK cascode in the gate driver, with its replica
widened to match, would lower that VSG and free PCAS5 at ss_cold, and the
PCAS5 resistor could then be shortened to clear the top edge.

Because the diode cell sits under a cascode too, the miss moves ISINK and its
reference nearly together. They do not see exactly the same VSD, though. The
diode's cascode carries 1 uA against 2 uA in the ISINK cascode of the same
size, so it needs less VSG and leaves the diode cell 28 to 38 mV more VSD
than the ISINK cells. ISINK still comes within 0.4 % of twice the diode.

The NCAS replica still stands for a W=4 L=1 cascode at 4 uA, while the
cascodes on NCAS are W=16 L=1 at 4 uA (IOUT), W=8 L=1 at 2 uA (the two diode
loads) and W=8 L=1 at 1 uA (the PBIAS5 copy). They run at a quarter or an
eighth of the replica's density and need less VGS, so the load and IOUT
mirrors get 50 to 80 mV more than the NCAS resistor drop. With the NCAS
source at W=4 L=10 the drop is low enough that they stay inside the window
at ff_hot too (0.297 V), but a replica made of W=16 L=1 units would bring the
VDS down to the resistor drop at every corner.

At ss_cold_rc_low (ss, -20 C, 1.62 V, low passives, VNEG -1.2 V) the whole
regulator once stayed parked after power-up, because the old driver-headroom
detector held HEADROOM too close to VNEG there. The present detector compares
currents (doc/notes/park-loop-headroom.rst) and, with its replica and copy
resized against mismatch (doc/notes/park-release-mismatch.rst), releases at
VDD of 1.551 V at that corner on average over 30 samples and 1.565 V at mean
plus 3 sigma (the release bench, every block extracted). The bias block itself
runs normally there.

Matching of the resistors and mirrors inside the block is covered by the
regulator's mismatch runs in ``doc/mismatch.rst``, not by this bench.

Layout
======

Every analog block of the regulator (divider, error_amp, bias, gate_driver
and pass_device) is drawn with gdstk by its own script in ``layout/``. We do
not draw device interiors ourselves. The kit's own Magic generators draw every
transistor, resistor and MIM capacitor, and our scripts place them, wire them
on li1 to met4, add the wells and rings and label the ports. Each leaf cell
is its own GDS with its ports labelled on metal in its top cell.
``layout/core.py`` places the four cells of the core (divider, error_amp,
gate_driver and pass_device), routes the nets between them and labels the
core's ports, and the core is matched and extracted as one cell (see Core
below). The bias block stays outside the core, as in ``spice/ebewellbias.spice``.
Only the wells cell, which holds the vertical PNPs and the p-well's DC
junction that no extraction gives, stays a netlist.

VDD n-wells and the substrate
-----------------------------

Every n-well on VDD is a junction to the substrate, and a VDD ramp charges it
from VSUB. At 1.98 V in 20 us each 100 fF carries about 10 nA, so the VDD
side is drawn for the least n-well that its devices allow. The extracted
capacitance from VDD to VSUB, summed from the C elements between the two nets
in ``build/extracted/CELL.spice`` after ``signoff extract
signoff/ebewellbias_core.toml``, is below. The budget is 450 fF over every
drawn block.

============  ===============  ==============  =========================================
Block         VDD n-well       VDD to VSUB     What holds it
============  ===============  ==============  =========================================
bias          621 um2          77.9 fF         the PBIAS pair and cascode replicas
                                               (379 um2, 1.8 V) and the 5 V PMOS
                                               (242 um2)
error_amp     444 um2          106.3 fF        four W=8 L=8 tail units in two small
                                               wells and the tail cascode, and
                                               Cbias's bottom plate on VDD
gate_driver   1603 um2         213.8 fF        the driver and PBIAS5 row, the VDD
                                               logic row and the output pair
pass_device   none             0
divider       none             0
core routes   none             6.6 fF          the VDD route above the amplifier and
                                               the VDD lines beside BIAS_OK
total         2668 um2         404.6 fF        6400 um2 and about 900 fF before
============  ===============  ==============  =========================================

The pair's own n-well (NWELL, 69.4 fF to VSUB) steps when the tail starts near
the top of a fast VDD ramp. Cnwell, 10 x 10 um from VDD to NWELL, lifts it
with the ramp beforehand (see Error amplifier).

``make layout`` runs each cell's script and then ``python3 layout/core.py``,
in about 5 s, and writes:

=====================================  ==================================================
File                                   Contents
=====================================  ==================================================
build/layout/devices/CELL/NAME.gds     every generated device of a cell, from one Magic run
build/layout/CELL.gds                  each drawn leaf cell with its devices
build/layout/core.gds                  the core, its four cells placed and wired
doc/plots/core_layout.png              picture of the core
=====================================  ==================================================

.. image:: plots/core_layout.png

Nothing under build/ is committed, and neither is any GDS, .mag or extraction
output.

Drawing a block
---------------

A block is a script beside ``core.py`` with a ``DEVICES`` table, a
``draw(devices)`` function and a main that calls ``devices.build``, which
generates the devices in one batch run of Magic, draws the cell and writes
``build/layout/NAME.gds``. ``LEAVES`` in the Makefile lists the scripts that
``make layout`` runs. The core reads the cells back from their GDS and never
imports a cell's script. Device cell names must be unique over the whole
core, since core.gds holds every cell's devices, so we prefix them with the
block's name (``divider_units``). ``layout/divider.py`` is the example to
copy.

The shared helpers are in ``layout/devices.py``. Coordinates are in um and are
snapped to the 5 nm grid. A box is ``(x0, y0, x1, y1)``.

====================================================  ===========================================================
Function                                              Use
====================================================  ===========================================================
``generate(devices, folder)``                         ``devices`` maps a cell name to ``(generator, parameters)``,
                                                      and one batch Magic run returns gdstk cells by name
``build(name, devices, draw)``                        generate a leaf's devices, draw it and write its GDS
``res_high_po(width)``                                generator name of a res_high_po of that width
``shapes(cell, layer)``                               boxes of a generated device's shapes on one layer, to find
                                                      its terminals
``rect(cell, layer, x0, y0, x1, y1)``                 one rectangle
``cuts(cell, layer, box, size, spacing, margin)``     array of square cuts centred in a box, ``margin`` inside its edge
``stack(cell, box, bottom, top)``                     metal on every level from ``bottom`` to ``top`` (li1, met1,
                                                      met2, met3, met4) over the box, with mcon and via arrays
``label(cell, text, layer, x, y)``                    port label on li1 to met4
``ring_pin(cell, net, ring_side, x, edge)``           a ring's net out to a cell edge on met2, labelled there
``tap_ring(cell, box, kind)``                         contacted n (``"n"``) or p (``"p"``) tap ring with li1 and
                                                      met1 over it
``isolation(cell, inner, fill, margin)``              deep n-well, n-well ring with its n-tap and the substrate
                                                      p-tap ring around ``inner``, and the boxes drawn
``move(cell, dx, dy)``                                shift a cell's contents, to put its corner on the origin
``finish(cell, ports, outline)``                      check that exactly the ports are labelled, then move
                                                      the outline's corner to the origin
``write(path, cell)``                                 write a cell and its subcells to a GDS
``Unit``, ``row(cell, devices, y)``                   a generated device placed by its diffusion's centre, with
                                                      its met1 strips and gate contacts; a row of them
``Block``, ``ring_around``, ``tap_strip``, ``side``   a group of shapes moved as one, tap rings and strips
``connect``, ``track``, ``gate_pad``, ``tie``         met2 tracks over strips, gate vias, gate-to-strip ties
``common_centroid``, ``interleave``                   unit orders for matched groups
====================================================  ===========================================================

Every cell script imports its helpers from ``devices.py`` alone and never from
another cell's script.

``stack`` passed drc from li1 to met4 on boxes of 0.5 x 0.5 um and larger.
A box too small for one cut of a level raises an error rather than drawing an
unconnected stack.

Generator parameters are merged into the generator's defaults and passed
straight to its draw procedure, as Magic's own device menu would do, except
that the menu's range check is skipped. Note that the generators' ``w`` is the
width of one finger, while our schematics give the total width, so a
schematic ``w=100 nf=10`` is ``w 10 nf 10``.

Devices
-------

Each device below was generated alone through ``devices.generate``, placed in
a top cell with its terminals labelled, and checked in a scratch
configuration of kind analog with ``signoff run CONFIG --only drc,lvs,pex``.
The nf=10 device was checked for drc only, because its fingers are not strapped
by the generator. Strapped in the pass device (see below), it passes lvs and
pex as well.

=====================================  ===============================  ===========  ===============
Schematic device                       Generator parameters             Area (um2)   Checks passed
=====================================  ===============================  ===========  ===============
nfet_g5v0d10v5 w=4 l=2                 w 4 l 2                          28.3         drc, lvs, pex
nfet_g5v0d10v5 w=100 l=0.5 nf=10       w 10 l 0.5 nf 10                 124.6        drc
pfet_g5v0d10v5 w=32 l=2                w 32 l 2                         160.2        drc, lvs, pex
nfet_01v8 w=8 l=4                      w 8 l 4                          58.4         drc, lvs, pex
pfet_01v8 w=8 l=8                      w 8 l 8                          101.5        drc, lvs, pex
pfet_01v8 w=48 l=1                     w 48 l 1                         148.6        drc, lvs, pex
res_high_po w=0.35 l=53.5              w 0.35 l 53.5                    112.5        drc, lvs, pex
res_high_po w=2.85 l=42.6, 15 units    w 2.85 l 42.6 nx 15 guard 0      2352         in the divider
cap_mim_m3_1 w=45 l=45                 w 45 l 45                        2127         drc, lvs, pex
isolated nfet_g5v0d10v5 w=4 l=2        w 4 l 2, inside ``isolation``    244.9        drc, lvs, pex
=====================================  ===============================  ===========  ===============

The generator names are ``sky130_fd_pr__`` followed by the device name, and
``sky130_fd_pr__res_high_po_0p35`` or ``_2p85`` for the resistors, which
``res_high_po(width)`` returns. The transistors and the 0.35 um resistor come
with their guard ring (the default ``guard 1``). The ring is li1 only and
carries the body, so the body label goes on li1. Magic extracts the
resistors as ``res_high_po_0p35`` or ``_2p85`` and they match the schematic's
``sky130_fd_pr__res_high_po`` with its w.

The MIM generator's menu limits w and l to 30 um, but its draw procedure
draws 45 and 64 um, and both pass drc and lvs. Its bottom plate is met3, brought up
to a met4 strip along one side, and its top plate is met4. Magic adds 175 fF
of plate to plate wiring capacitance beside the 45 x 45 um device.

Isolation rings
---------------

Every device that goes below VSS sits in an isolated p-well inside a deep
n-well on VSS, and a p-tap ring on VSUB surrounds the deep n-well.
``isolation`` draws these sizes, all of which passed drc, lvs and pex around
the isolated 5 V nfet and around the divider.

=============================  =============================================================
Layer                          Size that passed
=============================  =============================================================
deep n-well (64/18)            3.0 um beyond the devices (the default), 2.0 um for the divider
n-well (64/20)                 ring from 0.4 um outside to 1.03 um inside the deep n-well's
                               edge, or with ``fill`` over the whole deep n-well
n-tap to VSS                   0.6 um tap in the middle of that ring, licon 0.17 um on a
                               0.34 um pitch, li1 and met1 0.6 um over it, nsdm 0.125 um
                               beyond the tap
p-tap to VSUB                  0.6 um tap 1.0 um outside the n-well's outer edge, contacted
                               the same way, psdm 0.125 um beyond the tap
cell outline                   the outer edge of the p-tap's psdm
=============================  =============================================================

A 0.46 um tap broke li.5 and licon.7 at the corners of such a ring in an
earlier trial. Magic extracts the well junctions as capacitors between the
port nets (12.5 fF from B to VSS for the isolated nfet, 359 fF from VSS to
VSUB for the divider). A drawn block therefore carries its own deep n-well's
capacitance, and the area given to ``spice/wells.spice`` must not count it a
second time once that block is simulated from its layout.

Port labels
-----------

Every port is a text label on the metal it names, in the cell's top cell.
Magic attaches a label to the shape under its origin on the label's layer.

=========  ===========  =========================================
Metal      Label layer  Used for
=========  ===========  =========================================
li1        67/5         device bodies on generator guard rings
met1       68/5         device terminals, the NWELL and VSUB rings, the bias
                        block's VDD and VSS
met2       69/5         GATE of the gate driver, the VDD and VSS pins at the core
                        cells' edges, the bias block's signal ports
met3       70/5         the other signal ports of the drawn cells
met4       71/5         MIM plates
=========  ===========  =========================================

Divider
-------

The divider holds 15 res_high_po units of w=2.85 l=42.6 drawn by one
generator call (``nx 15``), so the kit spaces them and merges their rpm and psdm.
The 13 active units are interleaved, R1 on the odd places and R2 on the even
ones, with a dummy at each end::

    dummy R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 dummy

R1 runs from VREF on the top of the first unit to the right, and R2 runs back
from TAP to VOUT, so the two chains meet at the right end and TAP stays short.
The series links between non-adjacent units run on met2 tracks laid over the
units' met1 end pads, two tracks at each end. The dummies are tied to the
n-tap ring on met1. An n-well covers the whole deep n-well, so the units' body
is the n-well on VSS, as in the schematic. W, L and the unit counts are the
constants at the top of ``layout/divider.py``, and the tracks and ports follow
them.

=========  =====  ======================================================
Port       Metal  Place (cell origin at the lower left)
=========  =====  ======================================================
VREF       met3   top edge, x = 9.08 um
TAP        met3   bottom edge, x = 45.71 um
VOUT       met3   bottom edge, x = 12.41 um
VSS        met2   bottom edge, x = 29.06 um, down from the n-tap ring
VSUB       met1   p-tap ring
=========  =====  ======================================================

The cell is 58.12 x 55.41 um (3220 um2, ``divider.area_um2``). Its extracted
netlist carries 3.2 fF on TAP, 2.2 fF on VREF and 2.7 fF on VOUT, 400 fF of
wiring in all, most of it the deep n-well from VSS to VSUB.

Error amplifier
---------------

The error amplifier is drawn in three parts. The input pair has its own n-well
on NWELL at the upper left. The NMOS diode loads, the IOUT copies and all three
NMOS cascodes sit at the lower left in a p-well at VSS inside a deep n-well,
which ``isolation`` draws with its n-tap ring on VSS and its p-tap ring on
VSUB. The tail and its cascode are at the right in two small n-wells on VDD,
one a row, with the PBIAS filter resistor (xrpbias) between them on an n-well
at VSS. The 64 x 64 um capacitor (xcbias) lies over all three. A p-tap ring on
VSUB surrounds the cell and is joined to the deep n-well's own p-tap ring on
met1. The tail's n-wells and the VSS n-well keep 4.5 um from the deep n-well
(nwell.7), and it is this spacing, not the pair's 1.5 um, that sets how far
right they sit.

Each side of the pair is split into eight W=12 L=1 units, placed with a dummy
at each end::

    dummy A B B A A B B A A B B A A B B A dummy

A is xinput_tap and B is xinput_ground. The B units are mirrored top to
bottom, so a met1 bar joins the A gates to TAP along the top and another joins
the B gates to VSS along the bottom. The dummies are tied to NWELL. LVS merges
the units back into one W=96 device a side, but the extracted netlist keeps
them as W=12 devices, and at 2 uA eight W=12 units need 4.0 mV less VSG than
one W=96 device (ngspice operating point, tt, 27 C). The shift is the same on
both sides, so it moves the NWELL node and not the offset. TAP leaves the A
bar on met2 and reaches the left edge on met3 about 6.5 um later, away from
every other signal route.

The loads block has two rows of six columns. Each cascode stands straight above
the device it cascodes, and each row has a dummy at each end::

    dummy  iout_cas  load_tap_cas  load_ground_cas  iout_cas  dummy     W=8 L=1
    dummy  iout      load_tap      load_ground      iout      dummy     W=8 L=4

xiout_cas (W=16) is drawn as two W=8 units of the load cascodes' own cell, one
above each IOUT copy, so the copies and the loads see identical cascodes at the
same current. A load's drain reaches its cascode's source on a met1 link just
beside the drain strip, because the strip itself ends 0.05 um from the gate
contact's met1. The diode connection runs on met1 from each load's gate up to
its cascode's drain, and the pair's drains come straight down on met3 onto those
two cascode drains. Below the cascodes, load_ground runs on met2 over the gate
contacts of load_ground and both IOUT copies, with iout_source on a second
track above it. IOUT joins the two IOUT cascode drains on met2 and leaves on
met3 from the right-hand one, and NCAS leaves the cascode gate bar on met3
beside it.

The tail is laid out around the PBIAS filter, from top to bottom::

    upper ring (VDD)
    PCAS  cascode  upper row, W=8 L=8 x 2, gates down
    upper ring
                                                 gap 1.27 um
    VSS n-tap  xrpbias, four units along the channel    VSS n-well
                                                 gap 1.27 um
    lower ring
                   lower row, W=8 L=8 x 2, gates up
    lower ring (VDD)

Each row is one generator call of two W=8 L=8 fingers that share the drain
strip in the middle, so each finger has one end of the row beside it and all
four see the same surroundings. The rows have no dummies. A dummy at one end
only makes the two fingers of a row unlike each other, and a dummy at each end
would not help the match that matters either, which is the tail against the
bias cell's PBIAS device in another cell. ``TAIL_DUMMIES`` puts them back at
the right end of each row. The units were W=16 L=16 until the VDD n-wells were
halved. At W=8 L=8 the two tail wells hold 444 um2 (1342 um2 before) and
VDD has 79.9 fF to VSUB (177.8 fF before), with its pin. The unit in the bias block went to
W=8 L=8 at the same time, so the ratio still rests on identical devices.
With the smaller rows the tail cascode and its PCAS landing reach further
down than the row's own gates, so the upper ring is placed for the deeper of
the two, and the resistor's VSS n-tap stands above the deep n-well's ring. It
is reached on met2 at the ring's top and a short met1 climb, because PBIAS
leaves on met2 right beside it (notes/tail-units-small.rst).

Each row has its own n-well and a full n-tap ring. A 16 um row needs a tap
along both long sides to keep every p-diffusion within 15 um of one (LU.3), so
a ring costs little more than one tap strip shared between the rows would.
The rings keep 0.3 um from the diffusion and the gate contacts, and the n-well
ends 0.18 um beyond the tap (diff/tap.10). The rings are joined on met1 across
the channel at their right-hand sides.

xrpbias is four res_high_po units of w=0.35 l=40.25 in series, turned to run
along the channel, and LVS merges them into the schematic's l=161. They lie on
an n-well at VSS, 1.27 um from both tail wells (nwell.2a), so the resistor's
body is VSS and its poly leaves the VDD n-well. The VSS n-well is not inside
the deep n-well, because a deep n-well must keep 4.5 um from each tail well
(nwell.7), which would more than double the channel and lengthen
pbias_filtered. Its n-tap stands at the resistor's left end and reaches the
deep n-well's n-tap ring on met2.

With an even count both ends of xrpbias come out at the left. There a met2
bridge, 9.6 um long, joins the two gate bars across both ring sides and lands
on the upper unit's end on the way. From the bridge, 2.4 um of met2 takes
pbias_filtered to a met2 to met4 stack for the capacitor's top plate, just
below the PCAS landing. PBIAS leaves the lower unit's end on met2 and rises to
the top edge on met3 beside PCAS, both columns inside the upper well's left
end. The tail cascode stands at the upper row's left end, next to the pair,
mirrored so that its gate and the PCAS landing face down, and its drain reaches
the pair's NWELL track after a few um of met2.

xcbias sits as far left as the PCAS and PBIAS columns allow (1.5 um from capm)
and covers both tail wells and the VSS n-well. Where it overhangs the tail on
the right, the VSS n-well runs on beneath it, 1.27 um from the tail wells, so
its bottom plate lies over VDD or VSS except in the three 1.27 um gaps and a
0.65 um rim at the top and bottom. The bottom plate reaches VDD through a met1
to met3 stack on the lower ring's left side, beside capm, because no via2 may
lie under capm (capm.8, notes/mim-via2.rst).

Cnwell (10 x 10 um, VDD to NWELL) lies over the right end of the pair, 1.5 um
from the pair's met3 drops, so its bottom plate sits over NWELL's own n-well.
The bottom plate takes NWELL from the pair's met2 track through a via2 in the
margin beside its met4 strip, 0.5 um from capm. The top plate reaches VDD on
met4 from a via3 on the tail's bottom-plate landing at the lower ring's left
side.

W, L, unit and dummy counts are the constants at the top of
``layout/error_amp.py``, and the placement follows them. An earlier resized
copy of the pair and the loads (pair W=96 in four units a side, loads W=10 L=6
with two dummies a side) passed ``signoff run CONFIG --only drc,lvs,pex``
against a schematic of the same sizes.

=========  =====  ======================================================
Port       Metal  Place (cell origin at the lower left)
=========  =====  ======================================================
TAP        met3   left edge, y = 48.66 um
PCAS       met3   top edge, x = 45.58 um
PBIAS      met3   top edge, x = 44.48 um
IOUT       met3   bottom edge, x = 30.17 um
NCAS       met3   bottom edge, x = 32.09 um
VDD        met2   top edge, x = 46.58 um, up from the tail's ring
VSS        met2   bottom edge, x = 21.53 um, down from the deep n-well's n-tap
                  ring
NWELL      met1   the pair's n-tap ring
VSUB       met1   outer p-tap ring
=========  =====  ======================================================

The cell is 114.87 x 67.85 um (7794 um2, ``error_amp.area_um2``). Its
extracted netlist carries 1041 fF of wiring in all. Of that, 375 fF lies from
pbias_filtered to VDD, most of it the capacitor's own plate to plate wiring
(see Devices). These are the signal nets that matter, extracted by
``signoff extract signoff/ebewellbias_core.toml error_amp``:

=========  =========  =====================================================
Net        Extracted  Largest parts
=========  =========  =====================================================
TAP        21.3 fF    13.1 fF to NWELL, 6.1 fF to load_tap, 0.8 fF to VSUB,
                      0.6 fF to load_ground, 0.6 fF to VSS
IOUT       8.2 fF     2.4 fF to VSS, 2.2 fF to NCAS, 1.6 fF to iout_source
NWELL      152.5 fF   69.1 fF to VSUB (the n-well junction), 23.0 fF to
                      load_tap, 21.8 fF to load_ground, 12.1 fF to VSS,
                      besides Cnwell itself
=========  =========  =====================================================

Most of TAP's capacitance couples inside the pair's units to their own sources,
drains and n-well. It doubled with the pair's width (10.7 fF at W=48), and only
1.4 fF goes to VSUB and VSS.

Every net's capacitance to VSUB in the same extraction is listed below. VDD
has the largest share that moves on a supply ramp, and at 0.1 V/us its 79 fF
carries 8 nA into the substrate. It was 287 fF when the tail, its dummies and
the resistor shared one n-well, and 178 fF with W=16 L=16 tail units. Beyond
the n-wells' own junction, VDD's figure is the fringe of the rings and of the
bottom plate near the wells' edges. VSS includes the VSS n-well under the
resistor, and like the deep n-well it stays at the substrate's potential, so
it draws no current on a ramp.

======================  =========  ==============================================
Net                     To VSUB    Where it comes from
======================  =========  ==============================================
VSS                     225.0 fF   the deep n-well, its n-well ring and the VSS
                                   n-well of the resistor
VDD                     79.9 fF    the two tail n-wells, the rings' and the bottom
                                   plate's fringe, the pin
NWELL                   69.1 fF    the pair's n-well
pbias_filtered          5.47 fF    mostly the top plate (notes/ccas-substrate.rst)
PBIAS                   1.22 fF
NCAS                    0.86 fF
tail_drain              0.83 fF
TAP                     0.79 fF
load_ground             0.56 fF
IOUT                    0.53 fF
PCAS                    0.41 fF
======================  =========  ==============================================

Like the divider, the cell carries its wells' junctions as capacitors. Once
error_amp is simulated from its layout, ``spice/wells.spice`` must leave these
areas out of its capacitance:

=====================  ==========  ===========  ======================================
Junction               Area        Edge         Extracted
=====================  ==========  ===========  ======================================
NWELL n-well to VSUB   601 um2     109 um       69.1 fF
VDD n-wells to VSUB    444 um2     about 90 um  79.9 fF, 243 um2 upper and 202 um2
                                                lower
VSS n-well to VSUB     911 um2     not taken    225.0 fF from VSS for these two and
deep n-well to VSUB    856 um2     119 um       the deep n-well's n-well ring
=====================  ==========  ===========  ======================================

Bias
----

The bias block is drawn in two parts. Every NMOS and every resistor sits in
one p-well at VSS inside a deep n-well, which ``isolation`` draws with its
n-tap ring on VSS and its p-tap ring on VSUB. The PMOS stand above it in two
small n-wells on VDD, one for the 1.8 V devices and one for the 5 V devices,
4.5 um clear of the deep n-well (nwell.7). A p-tap ring on VSUB surrounds the
cell and is joined to the deep n-well's own p-tap ring on met1. From top to
bottom, with the two n-wells side by side::

    1.8 V n-well   xmp_ncas, xmp_diode | xmp_mirror, PCAS replica
    5 V n-well     PBIAS5 diode, its cascode, PCAS5 replica, start-up pull-up
    deep n-well    resistors lying along x: r5 (4 x 53.75), pcas5 (8 x 101),
                   pcas (6 x 92), ncas (4 x 100), degen (4 x 17.95) and
                   beside it the NCAS reset (two 5 V NMOS W=0.42 L=20)
                   channel of 15 met2 trunks
                   NMOS row of 17 W=12 L=6 units, then the start injector,
                   the copy's cascode and the NCAS replica

Every W=12 L=6 unit of the schematic stands in one row under a common NBIAS
gate bar, with a dummy at each end::

    dummy pcas_low pcas_high sense W W W W unit copy W W W W pcas5_high pcas5_low dummy

W is one of the eight wide units (xmn_wide1 to 8), unit is xmn_unit and copy
is xmn_copy. The unit and the copy stand on either side of the middle, so the
eight wide units are centred between them and each of the two sees the same
neighbours in mirror image. The unit's drain is tied to the bar, which makes
it the diode. The wide units' drains (PBIAS) and sources (DEGEN) each join on
a met2 track that runs from the first wide unit to the last. The units stand
1.0 um apart rather than the 0.5 um of ``row``, so that risers from the
facing strips of two neighbours keep the met3 spacing.

The PBIAS pair is one generator call of two W=8 L=8 fingers that share their
VDD source strip in the middle. xmp_diode is the left finger and xmp_mirror
the right one, so each finger has one end of the row beside it, as in the
error amplifier's tail rows, which it is matched against. Each series stack of
the schematic is one multi-finger device whose inner strips are the stack's
inner nodes: the PCAS replica (nf 8, W=8 L=1), the PCAS5 replica (nf 4) and
the NCAS replica (nf 8, W=4 L=1). LVS matches the fingers to the schematic's
devices one by one.

Each resistor chain is one generator call with the schematic's unit length,
turned to lie along x. The series links alternate between the two ends on
met1, and with an even number of units both ends of every chain come out on
the left. The poly lies over the p-well at VSS, so the body is VSS as in the
schematic and no resistor sits over a VDD n-well. ``RESISTORS`` gives each
unit's left and right net, and ``DEGEN_UNITS`` spells out the source
resistor's chain.

The NCAS reset's two devices lie end to end in the space right of the
source resistor, under the NCAS resistor, 1.2 um apart so that their hvntm
keep 0.7 um. A p-tap on VSS runs along their top and down their left end,
which keeps every n-diffusion within 15 um of a tap (LU.2.1), and one
thick-oxide marker covers the devices and the tap. Their gates join on met1
and rise to the PBIAS trunk right of the risers that come down over them;
NCAS leaves the far end and VSS the near end.

Every net that leaves its row rises on met3 to its own met2 trunk in the
channel between the NMOS row and the resistors, at a 0.8 um pitch. The
PMOS wells' risers come down over the resistors, and the resistors' ends run
left on met1, each to a riser of its own. ``Router`` raises an error if two
risers come closer than the met3 spacing. The trunks of PBIAS, PCAS and NCAS
run on to the left edge, toward the error amplifier, and those of PBIAS5 and
PCAS5 to the right edge, toward the gate driver. The VSS trunk ends on both
sides of the n-tap ring, and the NMOS row's p-tap ring is joined to that ring
on met1.

Neither PMOS well has a ring. The 1.8 V row is 8 um tall, so one n-tap strip
along its bottom keeps every p-diffusion within 15 um of a tap (LU.3). The
5 V well has its strip up its right side, since the PBIAS5 diode is 16 um
tall, and the start-up pull-up (W=0.42 L=8) lies under the cascode and the
replica beside the diode. The 5 V well keeps 0.2 um beyond the generators'
own n-wells and 0.33 um beyond its tap (diff/tap.19), and the thick-oxide
marker covers it 0.2 um wide.

=========  =====  ======================================================
Port       Metal  Place (cell origin at the lower left)
=========  =====  ======================================================
NCAS       met2   left edge, y = 28.37 um
PBIAS      met2   left edge, y = 29.97 um
PCAS       met2   left edge, y = 30.77 um
PBIAS5     met2   right edge, y = 31.57 um
PCAS5      met2   right edge, y = 32.37 um
VDD        met1   the 1.8 V well's n-tap strip
VSS        met1   the deep n-well's n-tap ring
VSUB       met1   outer p-tap ring
=========  =====  ======================================================

The cell is 161.38 x 92.48 um (14924 um2, ``bias.area_um2``). It is not
part of the core, and its routes to the core's ports are estimates in
``spice/ebewellbias.spice``. The row of
seventeen units sets the width, so the deep n-well is larger than its
contents need above the channel on the right. Its extracted netlist carries
1739 fF of wiring in all, 1240 fF of it the deep n-well from VSS to VSUB.
These are the nets that matter, extracted by ``signoff extract CONFIG bias``:

=========  =========  =====================================================
Net        Extracted  Largest parts
=========  =========  =====================================================
PBIAS      90.1 fF    29.9 fF to VSS, 17.3 fF to VDD, 14.4 fF to nbias,
                      7.3 fF to degen, 6.1 fF to VSUB, 4.3 fF to PCAS
nbias      105.1 fF   45.7 fF to VSS, 14.4 fF to PBIAS, 13.9 fF to degen,
                      8.8 fF to start, 6.7 fF to ncas_foot
NCAS       47.5 fF    10.5 fF to VSS, 10.2 fF to ncas_foot, 7.7 fF to VDD
PBIAS5     33.8 fF    9.2 fF to PCAS5, 5.2 fF to VSS, 4.4 fF to
                      pbias5_source, 3.8 fF to start
PCAS5      30.0 fF    9.2 fF to PBIAS5, 5.9 fF to VSS, 2.6 fF to VSUB
PCAS       29.6 fF    4.6 fF to VSS, 4.3 fF to PBIAS, 3.4 fF to nbias
=========  =========  =====================================================

The trunks are sorted by the rail their nets follow: DEGEN, copy_drain,
START, NBIAS, NCAS_FOOT and NCAS below the VDD trunk, and PBIAS, PCAS, PBIAS5,
PCAS5 and the resistor nodes above it. PBIAS's capacitance to the VSS side
costs VDD rejection (notes/bias-pbias-coupling.rst). The rest of it lies in
the NMOS row, where the wide units' drains are PBIAS, and under PBIAS's
risers; 14 fF of the 29.9 fF to VSS lies along the NCAS reset's gates,
between their p-tap and the p-well.

The n-wells on VDD charge from the substrate on every VDD ramp, so they are
kept as small as the rules allow. Magic books 120 aF per um2 of n-well:

=====================  ==========  ==========  ======================================
Junction               Area        Edge        Extracted
=====================  ==========  ==========  ======================================
1.8 V n-well to VSUB   379 um2     98 um       77.9 fF from VDD for both, 3.5 fF of
5 V n-well to VSUB     242 um2     63 um       it VDD's wiring
deep n-well to VSUB    9912 um2    436 um      1240 fF from VSS with its n-well ring
=====================  ==========  ==========  ======================================

The 77.9 fF stays under the 80 fF that the bias block may add to the
regulator's 450 fF from VDD to VSUB. The PBIAS pair at its earlier W=16 L=16
would have been a 16 um tall row on its own, twice the 1.8 V row's height.

``signoff extract CONFIG bias`` takes 1.3 s and ``signoff run CONFIG --only
drc,lvs,pex`` 5 s on this cell (drc 4 s, lvs and pex 1 s each).

Pass device
-----------

The pass device, its cascode, the VCAS reference and the three VOUT clamps
share one deep n-well on VSS, drawn by ``isolation``, and Ccas lies over most
of it. An n-well strip across the deep n-well splits its p-well in two. The
lower p-well holds the pass device and the cascode inside their own VNEG p-tap
ring, and the upper one holds xrcas, the VCAS diode and the NMOS clamp inside a
second VNEG ring. The rings are joined on met1 at their left sides. The two
PMOS clamps lie along the top in an n-well that merges with the deep n-well's
n-tap ring, so they need no ring of their own and their drains rise straight
into it. Every device is a 5 V one, so a thick-oxide marker (hvi, 75/20)
covers the deep n-well and its n-well ring, 0.2 um past the ring, and every
tap inside it counts as 5 V diffusion. The marker stops in the 1 um gap to the
substrate's p-tap ring, 0.8 um short of that tap, which is a 1.8 V tap as
in the bias block and the gate driver; the kit's rule hvdifftap.22 wants the
marker 0.18 um past any tap that it covers::

    n-tap ring (VSS)
    xclamp_run        xclamp_idle        PMOS, lying, in the VSS n-well
    VOUT bus  ------------------------+
    diode, xclamp     xrcas           |
    n-well strip (VSS)                |  VOUT trunk
    VNEG bus          ICAS bar        |
    pass              cascode         |
    GATE bar          VOUT bus  ------+-- VOUT

The generator leaves the fingers unstrapped, so we strap them ourselves. The
pass device (ten W=10 fingers) has its gates at the bottom and the cascode
(twenty W=10 fingers) has them at the top. Both end strips of each device are
sources. The pass device's sources rise into a met1 VNEG bus over the device,
which also runs down its left side and meets the ring. Its drains and the
cascode's sources share one 1 um met2 track across the middle of both
devices, and that track and the strips under it are the whole drain net. The
cascode's drains drop into a 2 um met1 and met2 VOUT bus below it. The bus
leaves through the ring's right side into a 2 um met2 trunk that climbs to the
PMOS clamps' VOUT bus, and VOUT leaves the trunk for the right edge on met3.
GATE arrives on met3 at a landing just inside the ring and runs on met1 under
the pass gates, over the VNEG p-well. Where it crosses the n-tap and p-tap
rings a 3 um VNEG met2 strip, tied to the pass band's ring, lies under it.
ICAS leaves the cascode's gate bar on met2 over the VNEG bus, and from its
landing climbs the pass band's ring on met2 to the diode.

xrcas is ten res_high_po units of w=0.35 l=26.8 turned to run along the band,
which LVS merges into the schematic's l=268. With an even count both ends are
on the left, where the lowest unit meets the diode's source and the top unit
meets the ring on VNEG. The diode and the NMOS clamp stand in a column at the
band's left end. The clamp's drain goes left to the n-tap ring and its source
up to the PMOS clamps' VOUT bus. The PMOS clamps have one W=16 finger each and
lie end to end with their gate contacts at their left ends. RUN reaches its
clamp directly, and BIAS_OK crosses over the RUN clamp on met2 to the gap
between the two.

Ccas sits as far left as the met3 of the left ports allows (1.5 um from
capm, for Magic's 1.34 um capm.11), which the GATE landing sets. Its top plate reaches the ICAS
landing on met4, and its bottom plate meets the pass band's ring on VNEG
through a via stack in the plate's right margin. That margin is 1.66 um of
met3 beyond capm, which carries the generator's met4 strip, so the VOUT
landing keeps 0.4 um from the plate's edge rather than 1.5 um from capm
(notes/mim-plate-margin.rst). All the W, L, finger and unit counts are the
constants at the top of ``layout/pass_device.py``.

=========  =====  ======================================================
Port       Metal  Place (cell origin at the lower left)
=========  =====  ======================================================
GATE       met3   left edge, y = 6.32 um
VNEG       met3   left edge, y = 11.73 um, 2 um wide
ICAS       met3   left edge, y = 17.14 um
PARK       met3   left edge, y = 24.04 um
RUN        met3   left edge, y = 34.15 um
BIAS_OK    met3   left edge, y = 35.15 um
VOUT       met3   right edge, y = 5.53 um, 2 um wide
VSS        met2   bottom edge, x = 22.45 um, down from the deep n-well's n-tap
                  ring
VSUB       met1   outer p-tap ring
=========  =====  ======================================================

The cell is 44.89 x 38.50 um (1728 um2, ``pass_device.area_um2``). Its
extracted netlist carries 598.3 fF of wiring in all
(``pass_device.wiring_fF``), of which 185.0 fF lies from VSS to VSUB, 149.6 fF
from VNEG to VSS (the two p-wells) and 109.8 fF from ICAS to VNEG beside
Ccas's own 2 pF. These are the nets that matter for VNEG rejection, extracted
by ``signoff run CONFIG --only drc,lvs,pex``:

=========  =========  =====================================================
Net        Extracted  Parts
=========  =========  =====================================================
GATE       12.85 fF   8.15 fF to VNEG, 4.12 fF to drain, 0.26 fF to VSUB,
                      0.22 fF to ICAS, 0.08 fF to VSS, 0.01 fF to VOUT
drain      58.75 fF   26.98 fF to VNEG, 13.90 fF to VOUT, 13.76 fF to ICAS,
                      4.12 fF to GATE
ICAS       141.86 fF  109.83 fF to VNEG, 13.76 fF to drain, 13.53 fF to VOUT,
                      2.75 fF to VSUB, 1.41 fF to VSS, 0.22 fF to GATE,
                      0.18 fF to PARK
VOUT       70.73 fF   31.29 fF to VNEG, 13.90 fF to drain, 13.53 fF to ICAS,
                      9.05 fF to VSS, 1.31 fF to VSUB, 0.76 fF to BIAS_OK,
                      0.57 fF to RUN, 0.15 fF to PARK
=========  =========  =====================================================

GATE has 0.36 fF to quiet nets here (VSUB, VSS and VOUT), against the 8 fF
that doc/rejection.rst assumes for its whole route. An earlier version
without the shield had 0.72 fF to VSUB and VSS alone. GATE's 4.12 fF to drain
lies inside the pass device, between its poly and its drain strips. In the
same way most of ICAS's capacitance to drain and to VOUT lies inside the
cascode, and it adds to the cascode's Cgd, which sets VCAS's error against
Ccas. About 1.6 fF of ICAS's 2.75 fF to VSUB comes with Ccas's top plate
(notes/ccas-substrate.rst). The drain's capacitance to VOUT and ICAS is also
mostly inside the cascode. A 2 um drain track gave it 2.0 fF more than the
1 um one, and a 0.5 um track 1.0 fF less.

The cell carries its wells' junctions as capacitors. Once pass_device is
simulated from its layout, ``spice/wells.spice`` must leave these areas out of
its p-well and deep n-well areas, while keeping the p-wells of the sink and
the sense:

=====================  ==========  ==========  ======================================
Well                   Area        Edge        Extracted
=====================  ==========  ==========  ======================================
VNEG p-well (pass)     603 um2     108 um      149.6 fF from VNEG to VSS for both
VNEG p-well (VCAS)     514 um2     104 um
deep n-well            1392 um2    150 um      185.0 fF from VSS to VSUB, with the
                                               n-well's outer edge
VSS n-well             335 um2     371 um      275 um2 of it inside the deep n-well
=====================  ==========  ==========  ======================================

The two p-wells come to 1117 um2.

Gate driver
-----------

The gate driver has a VDD side on the left and a deep n-well on VSS on the
right. On the VDD side only the 5 V PMOS with their bodies on VDD sit in VDD
n-wells, and there are three of them under the thick-oxide marker: the row of
driver and PBIAS5 cells, the output switch and cascode beside the deep n-well,
and the VDD logic row under the channel. Between them the row's source
resistors, the REQ pull-up and three MIMs lie in the resistor band, an n-well
on VSS 2.0 um from the VDD n-wells (nwell.8). The band runs on to the right
into the deep n-well's n-well ring, which carries VSS, and the deep n-well's
p-tap ring is left open where it enters. We keep the resistors off the VDD
n-wells because every um2 of VDD n-well is junction to the substrate, and it
charges on every VDD ramp (120 aF/um2 in Magic's extraction, about 10 nA per
100 fF on a 20 us ramp to 1.98 V).

For the same reason a VDD n-well is nothing more than the devices' own
n-wells. The generator draws each transistor with its n-well 0.33 um beyond
its guard ring, and we place the devices side by side and fill the gaps
between neighbours with n-well as high as both reach. No well has a tap ring
of its own. The guard rings keep every p-diffusion within a micron of an
n-tap, far inside the 15 um of LU.3, and a ring round the well with its
spacing would add 20 to 190 percent to each well's area. The body reaches VDD
through mcons on one side of a guard ring under VDD met1.

The deep n-well is drawn as ``isolation`` draws it, apart from that opening,
and its p-well is VNEG. It holds the isolated NMOS, the resistors on VNEG and
Cf and Cc, and an n-well band merged with its ring on the right carries the two
parts on VSS, xrheadroom_ref and xinvert_p. The VDD n-wells keep 4.5 um from
the deep n-well (nwell.7). A p-tap ring on VSUB surrounds both sides and the
channel and is joined to the deep n-well's own p-tap ring on met1.

====================  =============================================================
Place                 Contents
====================  =============================================================
VDD side, bottom      xdiode_cas, the driver cells and the PBIAS5 cells in one
                      row, xmirror_switch and xmirror_cas in their own n-well at
                      the right end, and Cbias_ok between them on a foot of the
                      resistor band
resistor band         the cells' source resistors and xreq_load (40 units of
                      53.75 um), with Cpark (xcpark) over the driver resistors
                      and Crun (xcrun) over xreq_load, 22 x 22 um each
VDD side, top         the VDD logic row: headroom replica and copy, Schmitt PMOS,
                      xpark_p, xready_load, the READY inverter's pull-up,
                      xmirror_keep, the ISINK and ICAS cascodes and switches
deep n-well, left     the sink row under Cf (64 x 64 um), and xrz (2 units of 43 um)
                      between Cf and Cc
deep n-well, right    Cc (100 x 100 um) over xrsense_hyst (2 units of 37.5 um),
                      xrheadroom (10 units of 53.75 um), xrheadroom_hyst (2 units
                      of 26.875 um) and, in the VSS band, xrheadroom_ref (18 units
                      of 50 um)
deep n-well, top      the VNEG logic row (with the headroom comparator's two
                      diodes) over Cf and the left part of Cc, and
                      xinvert_p in the VSS band
top edge              the channel, met3 tracks over both sides, on an n-well at VSS
====================  =============================================================

Every transistor is the generator's device with its guard ring, so each body
is a li1 ring. A driver or PBIAS5 cell is a column, the PMOS at the bottom
with its gate contact underneath and its source resistor straight above its
source strip in the resistor band. The source reaches its resistor on met2
across the space to the band. The columns are interdigitated, the driver cells
first and the PBIAS5 cells on to the right, all 18.62 um tall, so the row's
n-well is one rectangle::

    diode_cas mirror1 diode1 mirror2 mirror3 diode2 mirror4    W=16 L=1 under 53.5 um
    isink1 icas bias_ok isink2 dummy                           W=16 L=2 under 4 x 53.75 um

The row has one dummy, at its right end. At the left end the diode cascode
stands beside mirror1, and it is a W=16 L=1 PMOS like the driver cells, and
the driver cells and the PBIAS5 cells close each other's inner ends. Every
driver and PBIAS5 cell therefore has a W=16 neighbour on both sides. The
driver cells were W=32 L=2 and twice as tall as the PBIAS5 cells. At W=16 L=1
they have the same W/L, so the same VSG within 20 mV at every corner (gm/ID
tables at 125 nA/um), on a quarter of the gate area and about 40 percent of
the n-well.

The sink row is built the same way with the gate contacts on top, so each
source reaches its resistor on met2 over the SINK_REF gate bar, and the two
park pull-downs follow it::

    dummy sink1 sink2 sink_diode sink3 sink4 dummy park_vneg park_vdd    W=4 L=2 under 53.5 um

A dummy has its gate, source and drain tied to its own guard ring, and its
resistor runs from that to VDD, so LVS drops both. For example xicas is the
second PBIAS5 column: its drain is on the icas_drain track at 7.5 um above the
row's diffusion, its source climbs on met2 into the first of its four resistor
units, and the chain ends at the bottom of the fourth, from where met1 drops to
the VDD track. That track is a met1 line along the top sides of the row's
guard rings, with mcons into each of them, so it also ties the row's n-well.
It runs on over Cbias_ok's foot and drops onto the top side of xmirror_cas's
ring, which ties the output pair's well. A met1 strap over the left side of
the diode cascode's ring joins the track to the VDD bar over the resistor tops
and to the left side of the first logic device's ring, and VDD leaves the
strap for the channel on met4 just above the logic row
(notes/source-links-vdd.rst). The resistor band reaches out to the left under
the strap, so that the strap lies over VSS and not over the substrate.
Cbias_ok stands 2.4 um above the output pair's n-well, so that its foot of the
resistor band keeps 2.0 um from it, and the VDD lines beside the BIAS_OK climb
start above its link to the top plate (notes/vdd-wells-ringless.rst).

The single transistors stand in two logic rows under a channel of met3 tracks
along the top of the cell, and each terminal rises to its net's track: on met2
from the logic rows and the resistor ends, on met4 where the way up crosses
other met2 or a device (the PBIAS5 drains, the output switch's and cascodes'
gates, the REQ pull-up, SINK_REF, PARK and NOVDD from under Cf, and the MIMs'
plates). Each gate contact in a logic row is carried past its drain to a riser
beyond the guard ring, so the three risers of a device are at least 0.79 um
apart. The VNEG logic row stands along the top of the deep n-well to keep its
risers short, and xrsense_hyst stands under Cc between the row's end and
xrheadroom, so that both its ends climb past the row. The row had only
0.03 um to spare there, so Cc and the resistors under it move right by
whatever a longer VNEG logic row needs. Both logic rows are built from their
lists in ``layout/gate_driver.py``, and with a PMOS added to the VDD row and
two NMOS to the VNEG row the cell still passed drc, 13.6 um wider.

Nets share tracks where their spans allow, except five. BIAS_OK runs between
two VDD tracks, and SINK_REF, ICAS, RUN and PARK each between two VNEG tracks,
each group over a met1 plate of its shield net, and a VSS met1 floor lies under
the ordinary tracks (notes/channel-coupling.rst). RUN, PARK and BIAS_OK swing
by up to 3.8 V, so their risers are guarded too: the BIAS_OK climb from the
PBIAS5 cells runs between two VDD met4 lines, and the rises of the Crun and
Cpark top plates and of PARK above Cf each between two VNEG met4 lines
(notes/swing-nets-substrate.rst).

The channel lies on an n-well at VSS, tied by an n-tap strip under the VSS
floor. Over the VDD side it keeps 2.0 um from the top of the VDD logic row and
reaches down round its lower devices to 2.3 um from their wells, so that
their risers do not climb over bare substrate (notes/vdd-wells-ringless.rst).
Within 4.5 um of the deep n-well (nwell.7) it stays above that space, and
further right it reaches down to 4.5 um from the deep n-well, under the logic
risers. The channel starts 1 um above the deep n-well's p-tap ring, so its
lowest track lies over bare substrate, and the VSS floor's own net takes it.
With sense_mid on it, sense_mid had 4.08 fF to VSUB against 1.08 fF now, and
its regenerative edge at the park release pushes that into the substrate
(notes/vdd-wells-ringless.rst).
Inside the deep n-well, VSS met1 lies under Cc, Cf and the risers above the
VNEG logic row, joined to the deep n-well's n-tap ring. It keeps 2 um from
other met1, from transistor gates, from Rz and the sink resistors, from
GATE's route and its shields and from SINK_REF's climb, and any piece that
cannot reach the ring is left out. Magic books metal over the deep n-well to
VSUB, and the two took VNEG's capacitance to VSUB from 120 to 34 fF
(notes/substrate-shields.rst).

GATE leaves the output cascode's drain at mid-height on met2, crosses into the
p-well, turns down beside the sink row and runs along the bottom of the deep
n-well, under Cf and Cc, to the right edge. It is 0.2 um wide, and VNEG met2
lines follow it 1.0 um away on both sides and are held by via2 on the strip
sides of the Cf and Cc bottom plates (notes/gate-route-shield.rst). The sink,
park and Rz drains come down to it on met1. A VNEG met4 ring surrounds Cf's
top plate, and VNEG lines follow SINK_REF's climb to the channel.

W, L, counts and resistor lengths are the constants at the top of
``layout/gate_driver.py``. A resistor of N units gets l = length / N from its
generator, and the series units are merged by LVS.

=========  =====  ======================================================
Port       Metal  Place (cell origin at the lower left)
=========  =====  ======================================================
IOUT       met3   left edge, y = 10.12 um
PBIAS5     met3   left edge, y = 27.87 um
PCAS5      met3   left edge, y = 114.25 um
GATE       met2   right edge, y = 8.45 um
BIAS_OK    met3   right edge, y = 123.05 um, between VDD tracks
VNEG       met3   right edge, y = 124.65 um
ICAS       met3   right edge, y = 127.05 um
RUN        met3   right edge, y = 128.65 um
PARK       met3   right edge, y = 130.25 um, each of the three between VNEG
                  tracks
VDD        met2   left edge, y = 60.00 um, from the strap's climb
VSS        met2   bottom edge, x = 243.84 um, down from the deep n-well's n-tap
                  ring
VSUB       met1   outer p-tap ring
=========  =====  ======================================================

The cell is 341.76 x 133.38 um (45582 um2, ``gate_driver.area_um2``), about
a third of it the five capacitors. Its extracted netlist carries 10673 fF of
wiring in all, most of it the well junctions below and the capacitors' own
plate to plate wiring (855 fF beside Cc and much of the 416 fF from SINK_REF
to VNEG beside Cf). These are the nets that matter, extracted by
``signoff run CONFIG --only drc,lvs,pex``:

=========  =========  =====================================================
Net        Extracted  Parts
=========  =========  =====================================================
GATE       49.7 fF    43.2 fF to VNEG, 2.06 fF to VSUB, 1.30 fF to SINK_REF,
                      0.72 fF to VDD, 0.40 fF to VSS, 0.46 fF to
                      mirror_switch, 0.44 fF to PCAS5, 0.32 fF to zero,
                      0.64 fF to the four sink sources, 0.2 fF to others
SINK_REF   442.4 fF   424.5 fF to VNEG, 6.24 fF to VSS, 1.67 fF to
                      isink_switch, 1.53 fF to PARK, 1.33 fF to VDD, 1.43 fF
                      to READY, 1.30 fF to GATE, 4.4 fF to others
IOUT       20.7 fF    4.9 fF to VDD, 4.2 fF to mirror_drain, 3.4 fF to
                      diode_drain, 0.9 to 1.2 fF to each driver source,
                      1.2 fF to VSUB, 1.0 fF to PCAS5
ICAS       50.3 fF    43.6 fF to VNEG, 6.7 fF to others
=========  =========  =====================================================

So GATE has 6.5 fF to nets other than VNEG. Its way from the output pair
into the deep n-well grows with the VDD logic row, the widest part of the VDD
side, which the READY inverter and the mirror keeper lengthened by 44 um, and
that added 0.7 fF to VSUB and 3.8 fF to VNEG. Of the 6.5 fF, VDD,
VSUB, VSS, PCAS5 and mirror_switch hold still against VNEG's ripple (4.1 fF),
while SINK_REF, the sink sources, zero, PARK and NOVDD follow it. Without the
output pair's tap ring GATE leaves the cascode's n-well 1.4 um sooner, which
moved 0.2 fF from VDD to VSUB. Both are below the 8 fF of quiet
wiring that xmirror_switch was sized against (doc/rejection.rst), and most of
what is left lies inside the devices, where the output cascode's drain strip
runs beside its source and gate and the sinks' drains end near their gate bar.
SINK_REF gained 1.7 fF to VSS from the met1 under Cf, which Magic couples to
the top plate through the bottom plate. The 43.2 fF to VNEG is more than the
8 fF the schematic assumed, mostly the shields and the bottom plates above,
and far below the 0.5 pF that made the loop peak
(notes/gate-vneg-capacitor.rst). Most of IOUT's capacitance lies along the
driver's gate bar beside the drain and source strips, and it halved with the
driver cells' length.

RUN, PARK and BIAS_OK swing between VNEG and VDD, and each edge pushes their
capacitance to VSUB into the substrate. Their extracted figures are:

=========  ==========  ==========  =============================================
Net        To VSUB     To VNEG     Of the VSUB share
=========  ==========  ==========  =============================================
RUN        2.06 fF     135.5 fF    risers over the VNEG p-well
PARK       2.99 fF     147.9 fF    risers over the VNEG p-well
BIAS_OK    2.40 fF     7.3 fF      risers over the VNEG p-well and beside
                                   Cbias_ok's top plate
=========  ==========  ==========  =============================================

Before the resistors moved they had 5.8, 6.1 and 6.7 fF, 2.52, 3.13 and
4.57 fF before the channel's n-well and the VSS met1 went in, and 1.56, 2.30
and 3.70 fF while the VDD n-wells still had tap rings. Magic books the
fringe of metal over the isolated p-well to VSUB, although that p-well is VNEG
and the field ends on it, so the share over the p-well is VNEG capacitance in
silicon. RUN's and PARK's capacitance to VNEG is mostly the plate to plate
wiring beside their own 1 pF MIMs.

The cell carries its wells' junctions as capacitors. Once gate_driver is
simulated from its layout, ``spice/wells.spice`` must leave these areas out of
its capacitance:

=====================  ==========  ==========  ======================================
Junction               Area        Edge        Extracted
=====================  ==========  ==========  ======================================
VDD n-wells to VSUB    1603 um2    490 um      213.8 fF from VDD, with the VDD
                                               wiring over the substrate
deep n-well to VSUB    19007 um2   570 um      4006 fF from VSS for all three
VSS n-well to VSUB     7017 um2    1378 um
channel n-well         6601 um2    669 um
VNEG p-well to VSS     16503 um2   562 um      2865 fF with the VSS met1
=====================  ==========  ==========  ======================================

The VDD n-wells are 899 um2 for the row of driver and PBIAS5 cells, 627 um2
for the logic row and 77 um2 for the output pair. With a tap ring round each
well and the driver cells at W=32 L=2 they were 2653, 1109 and 146 um2
(3908 um2 and 493.5 fF), and 11725 um2 and 1461 fF in a single n-well before
that. Of the 213.8 fF, 192 fF is the wells' own junction at 120 aF/um2. Most
of the rest is the fringe of the guard rings' li1 along the wells' edges,
which lies 0.39 um inside them. A lone W=8 L=2 PMOS from the generator,
extracted in Magic, has 6.59 fF from its ring to VSUB against 5.83 fF for its
48.6 um2 of n-well. Widening a well to keep its edge further from the rings
costs more junction than the fringe it saves. The VSS n-well row counts only the part outside
the deep n-well (the resistor band), and the n-well on VSS inside the deep
n-well (its ring and the VSS band) is another 2504 um2; the p-well is the
deep n-well less that. The wells cell
gives none of these areas, since every block now carries its own wells in
its extraction.

With the driver cells at W=16 L=1 and the VDD n-wells as above, the ripple
bench on signoff/ebewellbias.toml, which takes every drawn cell from its
extraction and bias as a schematic (``signoff sim signoff/ebewellbias.toml
ripple --corner CORNER``), gave these rejections at 200 uA:

=======  ==========  ==========
Corner   -1.2 V      -1.8 V
=======  ==========  ==========
tt       70.31 dB    60.60 dB
ss_cold  61.59 dB    67.98 dB
ff_hot   61.32 dB    58.46 dB
=======  ==========  ==========

``signoff sim signoff/ebewellbias_core.toml ripple --corner ff_hot`` gives the
same 61.32 and 58.46 dB for core_vneg_rejection, against 55.15 and 52.00 dB
with the W=32 L=2 cells. Each is above the 45 dB of the row. The gain comes
from the mirror output switch. Its charge reaches GATE through a mirror drain
node that now has half the junction and a quarter of the driver cells' Cgd,
so it cancels more of GATE's quiet capacitance. In the feedthrough bench
(ss_cold, schematic) its current into GATE rose by about 5 nA per volt, and
the best cquiet of the tolerance table moved from 3 to 4 fF up to 4 to 6 fF,
nearer the drawn GATE. Near such a null the figure is sensitive to a few fF,
so the gain is not margin to be spent elsewhere.

The stability bench in the same configuration
(``signoff sim signoff/ebewellbias.toml stability --corner CORNER``,
extracted) gave these phase margins:

=======  ==========  ==========
Corner   0 uA        200 uA
=======  ==========  ==========
tt       59.9 deg    60.3 deg
ss_cold  62.8 deg    56.5 deg
ff_hot   56.6 deg    63.1 deg
=======  ==========  ==========

The worst was 47.8 deg (ss_cold, 200 uA) with the W=32 L=2 cells. We take the
gain to come from IOUT, whose gate capacitance the shorter cells cut to a
quarter.

Core
----

``layout/core.py`` reads the four cells back from their GDS and places them
side by side over a 5 um routing channel, the divider, the error amplifier,
the gate driver and the pass device, with 6, 6 and 10 um between them. The
cells' bottom edges lie on one line, so one met1 bar along their outer p-tap
rings joins VSUB, and each cell's VSS pin comes down onto a VSS met2 floor
that fills the channel. The core is 584.13 x 138.38 um (80829 um2,
``core.area_um2``). It is matched against ``spice/core.spice`` and extracted
as one cell, and the whole regulator takes it from that extraction.

=========  ==================================================================
Net        Route
=========  ==================================================================
TAP        divider's bottom edge, the channel's upper track, then up the first
           gap to the amplifier's left edge, on met3
IOUT       amplifier's bottom edge, the upper track, then up the second gap
           to the driver's left edge, on met3
VOUT       divider's bottom edge, the channel's lower track (1 um wide) to the
           pass device's right edge, on met3
VDD        amplifier's top edge to the driver's left edge, on met2 above the
           amplifier
GATE       the driver's met2 line with its VNEG shields across the third gap,
           then met3 down to the pass device over a VNEG met2 plate that
           continues the pass device's own
bundle     ICAS, PARK, RUN, BIAS_OK and VNEG down the third gap from the
           driver's channel to the pass device's left edge, as met2 lines 0.4
           um wide at a 0.8 um pitch, VNEG between ICAS, RUN and PARK and VDD
           either side of BIAS_OK as in the driver's channel, over a VSS met1
           floor
=========  ==================================================================

Every route in the channel and in the first two gaps runs between VSS met3
lines on vias to the floor, and each entry into the pass device has a line
of its shield net beside it. Magic books most of a long line's fringe to the
substrate unless neighbours on its own metal take it (notes/core-routes.rst).

=========  =====  ==============================================================
Port       Metal  Place (core origin at the lower left)
=========  =====  ==============================================================
VREF       met3   above the divider, x = 9.08 um
PBIAS      met3   above the amplifier, x = 108.60 um
PCAS       met3   above the amplifier, x = 109.70 um
NCAS       met3   on the amplifier's NCAS pin at its bottom edge, x = 96.22 um
PBIAS5     met3   left of the driver, y = 32.87 um
PCAS5      met3   left of the driver, y = 119.25 um
VDD        met2   the route above the amplifier
VSS        met2   the channel's floor
VSUB       met1   the bar along the cells' bottom rings
VNEG       met3   the bundle's VNEG entry into the pass device
GATE       met3   GATE's drop to the pass device
VOUT       met3   the climb to the pass device's right edge
=========  =====  ==============================================================

These are the routes' shares, from ``signoff extract signoff/ebewellbias.toml
core divider error_amp gate_driver pass_device`` (extracted), the core's
extraction against the sum of its cells' own:

=========  =======  =======  ===================================================
Net        Core     Cells    What the routes add
=========  =======  =======  ===================================================
GATE       64.3 fF  62.5 fF  1.5 fF to VNEG, 0.3 fF to VSUB
TAP        39.2 fF  24.5 fF  13.9 fF to VSS, 0.9 fF to VSUB
IOUT       55.8 fF  28.9 fF  26.4 fF to VSS, 0.5 fF to VSUB
VOUT       261 fF   73 fF    187 fF to VSS, 0.5 fF to VSUB
ICAS       225 fF   192 fF   18 fF to VNEG, 14 fF to VSS, none to VSUB
RUN        223 fF   195 fF   15 fF to VNEG, 12 fF to VSS, 0.1 fF to VSUB
PARK       210 fF   179 fF   17 fF to VNEG, 14 fF to VSS, 0.1 fF to VSUB
BIAS_OK    189 fF   163 fF   14 fF to VDD, 11 fF to VSS, 0.04 fF to VSUB
=========  =======  =======  ===================================================

GATE's share outside VNEG grows by 0.3 fF, far below the 8 fF of quiet
wiring that xmirror_switch was sized against. The VDD route and the VDD lines
beside BIAS_OK add 6.6 fF from VDD to VSUB, and the bundle 2.6 fF from VNEG
to VSUB. The stability bench, which builds the loop from the cells, carries the
routes on TAP, IOUT and VOUT as capacitors of these sizes, and the model's
cut bench carries those and the routes on ICAS and GATE.

``signoff run signoff/ebewellbias_core.toml`` runs core_vneg_rejection on the
core's extraction at 200 uA. In the clean-clone ``.ci/run`` of 5c5dcb2, and
again in that of ac2ad08 with the pass device's hvi marker as it is now, it
gave:

=======  ==========  ==========
Corner   -1.2 V      -1.8 V
=======  ==========  ==========
tt       59.98 dB    55.97 dB
ss_cold  70.72 dB    67.26 dB
ff_hot   58.80 dB    55.17 dB
=======  ==========  ==========

Checking a cell
---------------

A scratch configuration of kind analog under build/ lists the cells to check
against their schematics::

    include = "signoff/ebewellbias_core.limits.toml"

    [library]
    cells = ["divider"]
    layout = "build/layout/{cell}.gds"
    schematic = "spice/{cell}.spice"

``signoff extract CONFIG divider`` runs the match and writes
build/extracted/divider.spice, and ``signoff run CONFIG --only drc,lvs,pex``
runs Magic's and KLayout's rules, the LVS and the extraction. The
core_vneg_rejection row of the included limits does not run in such a
configuration. These are the times on this machine:

====================================================  ==========
Run                                                   Time
====================================================  ==========
``make layout``, all five cells and the core          5 s
``signoff extract CONFIG core``, with its four cells  4.8 s
``signoff extract CONFIG divider``                    1.2 s
``signoff extract CONFIG error_amp``                  1.5 s
``signoff extract CONFIG pass_device``                1.5 s
``signoff extract CONFIG gate_driver``                4.0 s
``signoff run CONFIG --only drc,lvs,pex``, divider    5.8 s (drc 4.0 s, lvs 0.8 s, pex 0.8 s)
the same on error_amp                                 5.1 s (drc 4.6 s, lvs 1.3 s, pex 1.2 s)
the same on pass_device                               6.1 s (drc 5.5 s, lvs 0.9 s, pex 0.9 s)
the same on gate_driver                               14.3 s (drc 14 s, lvs 5 s, pex 4 s)
the same on the eight device cells                    7.2 s (drc 6.4 s, lvs 1.0 s, pex 1.0 s)
====================================================  ==========

GATE's route over the VNEG p-well
=================================

The first drawn gate driver put 11.6 fF on GATE to nets other than VNEG
(``signoff extract``, extracted), 5.2 fF of it to VSUB, although GATE ran on
met2 over the VNEG p-well and under the bottom plates of Cf and Cc for all but
14 um of its 190 um. Moving the end of the route showed 0.022 fF per um to
VSUB from inside the deep n-well.

A test cell settled it. A 36 um met2 line over an isolated p-well had 0.60 fF
to VSUB in Magic's extraction (17 aF per um) whatever the p-well's size, and
still 0.60 fF with a 1 um met1 plate on VNEG under it. With a VNEG met2 line
on each side the VSUB share fell to 0.009 fF. Magic gives a line's fringe to
the substrate unless neighbours on its own metal take it.

GATE now runs between two VNEG met2 lines from the output cascode to the right
edge, and GATE's share outside VNEG fell to 5.7 fF (0.7 fF to VSUB). The
shields add to GATE's capacitance to VNEG, which slows the pole at GATE: 51.4
fF with a 0.4 um route 0.3 um from its shields, 44.6 fF at 0.6 um, and with
44.6 fF the stability bench's margin at ss_cold and 200 uA was 49.5 deg
against 51.9 deg on the schematic with the old wire estimates (scratch
configuration with only gate_driver drawn, extracted). The route is now 0.2 um
wide with 1.0 um to each shield, which leaves 37.8 fF to VNEG and 5.45 fF to
the other nets, and the margin is 49.8 deg.

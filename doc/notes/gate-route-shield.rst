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
edge, and GATE's share outside VNEG fell to 5.7 fF (0.7 fF to VSUB). A gap of
0.3 um between the route and its shields gave 51.4 fF to VNEG, 0.6 um gives
44.6 fF, and 1.0 um only 41.4 fF with 0.15 fF more to the other nets, so the
gap is 0.6 um.

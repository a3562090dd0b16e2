Via stack pads in the gate driver
=================================

Three rule failures came from the pads of single-cut stacks.

A stack that passes through met3 or met4 without a wire on that level leaves a
0.37 or 0.38 um square, under the 0.24 um2 minimum area (m3.6 and m4.4a in
KLayout, met3.6 and met4.4a in Magic, 18 places in the first VDD region). The
gate driver's ``via`` now draws met3 and met4 pads of at least 0.5 um, while
the channel's junctions, which sit on a track, keep the narrow pad.

The PBIAS5 route first left the cell gates on met3 at their own height and
passed 0.01 um from the met3 pad of the diode cascode's gate stack (met3.2).
It now climbs on met2 above that cascode before it turns left.

In the VNEG logic row a source strip tied to its guard ring failed met1.2 at
four places: the tie and the riser's via pad on the same strip were 0.035 um
apart and left a notch. The tie is now drawn at the pad's height and as tall
as the pad.

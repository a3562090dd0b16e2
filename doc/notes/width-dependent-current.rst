Current per micron depends on width
===================================

A single pfet_01v8 of W=8 L=4 carries about 0.74 times the current of four
W=2 L=4 units at the same gate voltage, and a 5 V PMOS of W=8 L=2 about 0.85
times two W=4 units. The models scale threshold with width (the delvto terms
in ``sky130_fd_pr__pfet_01v8``), so a mirror ratio made by widening one device
is off by tens of percent. The first tail was one W=8 device on a W=2 PBIAS
unit and ran at 2.95 uA instead of 4 uA, which unbalanced the class-A driver
and put TAP 49 mV off zero. Every ratio in the class-A path is now built from
repeated identical devices: the tail is four PBIAS units, IOUT two copies of
the load, ISINK and ICAS copies of the PBIAS5 cell, the sink four copies of
its diode.

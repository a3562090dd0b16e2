VDD n-wells charge into the substrate
=====================================

With error_amp drawn and extracted, the start-up substrate current on 20 us
ramps rose from 40 to 74 nA at tt and from 48 to 100 nA at ff_hot (failing),
from the schematic wells cell plus the extracted error_amp. The drawn cell had
287 fF from VDD to VSUB, most of it the tail's n-well (2301 um2 for four
W=16 L=16 units and their dummies), and the drawn gate driver had 1461 fF
(11,725 um2 of VDD n-well, most of it under the source resistors of its 5 V
PMOS cells). Every farad of that carries C dV/dt on a VDD ramp, about 0.1 V/us
on 20 us. The plan's budget was 3000 um2 of VDD n-well for the whole
regulator.

Two changes follow. The resistors of the VDD-side cells, and the error
amplifier's PBIAS filter resistor, now have their bodies on VSS and lie over
VSS n-wells, whose junction to the substrate sits on the quiet VSS. The tail
is drawn in two small VDD n-wells with no dummies, 1342 um2 in all, which
gives 178 fF from VDD to VSUB. Going back to W=8 L=8 for the tail and the
PBIAS units would save about 800 um2 more at about 0.3 mV of output sigma;
that was tried on the schematic and dropped, because the drawn tail would have
needed another layout pass.

Bias start-up kicks current into the substrate
==============================================

The first full start-up run read 2.1 uA of substrate current for 0.2 us
while VDD crossed about 1.66 V on a 20 us ramp, and 0.4 uA on a 1000 us
ramp. The beta multiplier starts abruptly there, and every 1.8 V NMOS had its
body and every resistor its body on VSUB, so their junctions carried the
displacement current into the substrate. The NMOS bodies of bias and
error_amp now sit in a p-well at VSS inside the deep n-well and the poly over
it, which left 0.43 uA from the pair's n-well, whose junction to the substrate
charges when the tail turns on. A 4 pF MIM capacitor from PBIAS to VDD then
slowed the tail's turn-on to 71 nA at tt and 82 nA at ff_hot on 20 us ramps.

The remaining peak was found by giving each element of the wells cell its own
0 V source to VSUB in a scratch copy of the tt start-up run (20 us ramps,
VDD first). All of the 71 nA at 20.9 us came from the pair's n-well, which
rises from 0.15 to 0.9 V in about 0.4 us once the tail turns on. The drawn
n-well is larger than the schematic's 150 um2, so this would grow on the
extracted core. A 500 kohm resistor now sits between the bias block's PBIAS
and the tail's filter capacitor, which makes a 2 us time constant, and the
same run gives 24 nA.

With all four core cells drawn and extracted the row reads 74 to 442 nA over
its twelve cases (``signoff run signoff/ebewellbias.toml``, extracted), and
it is on the pending list. The ramp share is set by about 840 fF from VDD to
VSUB, 688 fF of it in the drawn cells, which carries about 83 nA at ff_hot on
a 20 us ramp; the rest are spikes at the edges of the park logic's inner
nodes. notes/tail-nwell-area.rst and notes/park-slew.rst describe the two
later attempts, and notes/substrate-shields.rst the fourth, which took the
row to 208 nA.

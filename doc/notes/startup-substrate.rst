Bias start-up kicks current into the substrate
==============================================

The first full start-up run read 2.1 uA of substrate current for 0.2 us
while VDD crossed about 1.66 V on a 20 us ramp, and 0.4 uA on a 1000 us
ramp. The beta multiplier starts abruptly there, and every 1.8 V NMOS had its
body and every resistor its body on VSUB, so their junctions carried the
displacement current into the substrate. The NMOS bodies of bias and
error_amp now sit in a p-well at VSS inside the deep n-well and the poly over
it, which left 0.43 uA from the pair's n-well, whose junction to the substrate
charges when the tail turns on. A 4 pF MIM capacitor from PBIAS to VDD now
slows the tail's turn-on. With 2 pF the tt figure was 97 nA on 20 us ramps
and 14 nA on 1000 us ramps. With 4 pF, and the pw2dn leak mended, the last
full run gave 71 nA at tt and 82 nA worst (ff_hot), both on 20 us ramps.

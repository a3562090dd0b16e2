VCAS resistor raised alone
==========================

The first cut left the pass device 0.12 V of VDS at 200 uA (ss_cold, VNEG
-1.2 V) and its gds at 0.69 mS, a quarter of its gm. Raising the VCAS
resistor from 100 to 300 kohm gave the pass device 0.29 V (gds 0.20 mS) and
lifted that case from 51.4 to 65.4 dB, but the worst case moved to VNEG
-1.8 V and fell there from 56.4 to 54.1 dB (closed-loop .ac of
benches/blocks/feedthrough.sp, ss_cold, schematic).

At VNEG -1.8 V the two paths into the pass current were of similar size and
nearly opposite phase (gm path 20.3 uA/V, gds path 18.9 uA/V, sum 10.1 uA/V),
so removing the gds path exposed the larger GATE path. The pass drain's error
also stayed at 4 to 5 %, because it is set by the cascode's own gds/gm at
L=0.5 and by VCAS's error, not by the pass device's VDS.

Fix: the cascode is now W=200 L=1 and the resistor 250 kohm, which cuts the
cascoded output conductance by nearly four. The GATE path then has to come
down as well, and at VNEG -1.8 V it still sets the figure (see
pbias5-ripple.rst).

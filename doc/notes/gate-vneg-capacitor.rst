Capacitor from GATE to VNEG
===========================

A 0.5 pF capacitor from GATE to VNEG was meant to tie GATE harder to VNEG at
1 MHz and shrink its error against VNEG. In the ripple bench (ss_cold, 200 uA,
VNEG -1.2 V, schematic) the rejection fell from 51.4 to 47.2 dB instead.

The capacitor moves the pole at GATE (about Rz against the gate's own
capacitance) down towards the 1.1 MHz crossover at full load, and the loop
then peaks by 2.7 dB at 1 MHz. GATE's impedance at 1 MHz drops by only a
quarter, because 0.5 pF is 320 kohm there against Rz's 90 kohm, so the
peaking costs more than the capacitor saves. Dropped. The currents into GATE
were reduced at their sources instead (doc/rejection.rst).

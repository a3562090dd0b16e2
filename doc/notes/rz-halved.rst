Rz halved
=========

With Rz at 40 kohm instead of 80 kohm, GATE's impedance to VNEG at 1 MHz
halves and so does its error for a given current, but the phase margin of
the stability bench at ff_hot with no load fell from 54 to 31 deg.

Above the Rz Cc zero the loop gain at no load is Gm Rz gm over the output
capacitor, so halving Rz halves the no-load crossover (0.16 MHz) and moves it
towards the zero near 100 kHz, which then gives back much less phase. Keeping
the margin would need Cc about four times larger (80 pF) and would slow the
Rz Cc tail of the load step, which settles in 3.5 of the allowed 5 us at
ss_cold. Dropped. Rz and Cc stay at 80 kohm and 20 pF.

IOUT squeezed by the driver diode
=================================

Degenerating the driver's 5 V PMOS diode with 100 kohm (0.2 V) to improve its
matching left the IOUT node at VDD - 0.2 V - VSG = 0.36 V at tt, below what
the error amplifier's NMOS output mirror and its cascode need, and below zero
margin at ss_cold. The driver diode and mirror now run undegenerated at low
density (W=32 L=2 cells at 2 uA, VSG 0.93 V at tt), which puts IOUT at
0.74 V. Degeneration stays on the ISINK cells and the PBIAS5 diode, whose
drains have volts of room.

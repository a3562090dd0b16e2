IOUT squeezed by the driver diode
=================================

Degenerating the driver's 5 V PMOS diode with 100 kohm (0.2 V) to improve its
matching left the IOUT node at VDD - 0.2 V - VSG = 0.36 V at tt, below what
the error amplifier's NMOS output mirror and its cascode need, and below zero
margin at ss_cold. The driver cells now run at low density (W=32 L=2 at 2 uA,
VSG 0.93 V at tt) over only 50 kohm (0.1 V), which puts IOUT at 0.60 V at tt.
The full 0.2 V of degeneration stays on the ISINK cells and the PBIAS5 diode,
whose drains have volts of room.

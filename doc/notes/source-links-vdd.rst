Driver sources shorted to VDD
=============================

Once the VDD-side resistors had moved out of the rows' n-well into the
resistor band on VSS, the first LVS of gate_driver (``signoff extract CONFIG
gate_driver``, extracted) found all six driver cells and four PBIAS5 cells
with their sources on VDD, and the ten VDD ends of their resistors missing
from the VDD port. The sources now reach their resistors on met2, because the
rows' n-tap ring (met1) lies between them, and the met2 VDD track along the
ends of the PBIAS5 chains still ran at the height of the resistors' bottom
pads, where every met2 link ends. The track is now met1, in the gap between
the ring and the pads, and the links cross it on met2.

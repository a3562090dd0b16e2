VNEG leaking to ground through the kit's pw2dn subcircuit
=========================================================

Three symptoms had one cause. The quiescent bench read a VNEG current that
changed sign with the time step, the pin currents of an operating point did
not add up to zero (45 uA went missing at VNEG), and in the undriven bench
VNEG rose on its own from 0 V to +0.53 V, where the p-well junctions clamped
it, and the run then took tens of minutes.

A three-element deck showed it: 1.5 V through 10 ohm onto the combined
library's ``sky130_fd_pr__model__parasitic__diode_pw2dn`` subcircuit, under
the ``scale=1e-6`` option that every SKY130 run uses, draws 146 uA from the
source while the diode itself reports 1.5 pA. Without the scale option the
deck is correct. That subcircuit's model carries a series resistance of
900e-12 ohm, against 900 ohm in the kit's ngspice parasitics file of the same
name, and the ngspice parasitics model gives the right 1.5 pA under scale.

The wells cell now wraps the parasitics folder's pw2dn model in its own
``pwell_diode`` subcircuit, as it does for ps2nw, and the configuration
includes that model file. The operating point's pin currents now add up to
zero and an undriven VNEG stays within 0.1 mV of VSS. The ps2dn subcircuit of
the combined library was checked the same way at 1.5 V and does not leak.

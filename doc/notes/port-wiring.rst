Driver diode and VCAS left unconnected
======================================

The first netlist held VOUT at +0.6 V with the pass device off. The operating
point showed IOUT at 0 V and VCAS at VNEG. In gate_driver the PMOS diode's
gate had its own internal name and was never joined to the IOUT port, and in
pass_device the cascode reference sat on an internal VCAS net while ICAS
arrived on the port of that name. Both were renamed to their ports; the
diode's gate is now IOUT and VCAS is the ICAS node.

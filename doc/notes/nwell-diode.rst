n-well diode refused as a kit subcircuit
========================================

The kit's n-well to substrate junction, ps2nw, is a bare ``.model`` in the
ngspice parasitics folder. signoff rewrites a D element whose model carries
a kit name into a subcircuit call, so the first run of the wells cell failed
with an unknown subcircuit. The wells cell now wraps the model in its own
``nwell_diode`` subcircuit and is given to signoff as a netlist, which is
included as it stands. The model file comes in through ``[spice] include``.
The two scale factors that the kit sets only in its ngspice corner files are
nominal (1.0) here at every corner; the kit's own range is 0.85 to 1.12.

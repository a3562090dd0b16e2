Sources fed through the p-well
==============================

The first LVS of the gate driver reported that xpark_vneg and xpark_vdd
reached the rest of their net only through the well or substrate. Their
sources were tied to their own guard rings, which is VNEG through the p-well,
and signoff counts such a source as open. Each source now climbs on met2 to
the VNEG bar on the sink resistors. A tie to the ring remains right for the
dummies, whose terminals are all on the body, and for the logic row's VNEG
sources, which also reach VNEG on metal through the channel.

The same run found three dummy resistors with one free end: the dummy columns'
chain ends had been kept under the column's name, and both dummies of a row
and the PBIAS5 row's dummies share it. They are now kept per column.

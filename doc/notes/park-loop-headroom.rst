Park after the loop had let go at skewed corners
================================================

With VDD swept slowly to 0.8 V and back (the sweep bench), the crossing
sf_hot_low (sf, 105 C, VDD 1.62 V, VNEG -1.2 V) read VOUT up to +433 mV on
the schematic, ff_hot_low_vneg_shallow +398 mV and ff_hot +234 mV. At all of
them the loop let go between VDD of 1.23 and 1.33 V, while the headroom
comparator held the regulator running down to about 1.06 to 1.16 V. The
cold corners parked in time.

The cause was the comparator's threshold, not the replica. The copy of the
replica's current lifted HEADROOM through 2.7 Mohm until the comparator, a
5 V NMOS, conducted. That trip sat at the NMOS threshold, which falls by
about 0.2 V from -20 to 105 C, so the park came later as the die got hotter.
The loop needs the opposite. IOUT must clear the error amplifier's NMOS
output stack and the driver's own cascodes, and at 105 C at the ff and fs
corners it let go with IOUT still at 0.19 to 0.25 V, against 0.13 V at
sf_hot_low and tt. In terms of the replica's node HEADROOM_REF the loop let
go at 0.31 V at tt, 0.35 V at -20 C and up to 0.45 V at 105 C, while at
sf_cold_low HEADROOM_REF is only 0.41 V at VDD 1.62 V, so no fixed threshold
on HEADROOM_REF parks the hot corners in time and still releases the cold
ones below 1.62 V.

The comparator now compares currents. The copy feeds a wide NMOS diode (two
W=8 L=1) over HEADROOM's resistor, and the comparator (W=2 L=1) mirrors the
diode against REQ's 2 Mohm pull-up. Both run in weak inversion, so their
threshold cancels, and the regulator runs once the resistor drop exceeds
n kT/q times the log of the mirror ratio times the pull-up current over the
copy's. That drop is proportional to absolute temperature, so the trip on
HEADROOM_REF rises from about 0.36 V at -20 C to about 0.47 V at 105 C. The
replica's resistor went from 1 to 2 Mohm and HEADROOM's from 2.7 Mohm to
0.55 Mohm, and the replica pair is unchanged.

Two details matter. The hysteresis is mostly the Schmitt trigger's own,
because REQ moves only about 7 V per volt of VDD near the trip and its
thresholds are 0.8 V apart, which is 85 to 105 mV of VDD. With a switch on
PARK shorting 15 percent of the resistor while parked, as before,
sf_cold_low released only at 1.615 V. The switch now sits on RUN and shorts
54 um of the resistor while running, which lowers the release without moving
the park. A replica with the density of the mirror's output cascode (W=1
L=1) was also tried, and it widened the gap between the ff and sf corners
instead of closing it, because the ff PMOS shows a small VSG at any
density.

In the drawn cell the short resistor first had one unit, and both its ends
then climbed to the channel at the same x, where their met2 risers collided.
It has two units of 26.9 um.

With this, the sweep bench parks at VDD of 1.26 to 1.52 V and releases 50 to
70 mV higher, and VOUT stays within 10 mV of -0.50 V until the park at every
corner run. The figures are in the table below (schematic gate driver, the
other core cells extracted, bias as a schematic).

=========================  ======  ========  =========================
Corner                     Park    Release   Highest VOUT, VDD sweep
=========================  ======  ========  =========================
tt                         1.41 V  1.46 V    35 mV
ss_cold                    1.48 V  1.54 V    56 mV
ff_hot                     1.30 V  1.36 V    30 mV
ss_cold_rc_low             1.50 V  1.56 V    62 mV
sf_cold_low                1.52 V  1.57 V    32 mV
sf_hot_low                 1.41 V  1.47 V    36 mV
fs_cold_low                1.37 V  1.43 V    65 mV
fs_hot_low                 1.26 V  1.33 V    48 mV
ff_hot_low                 1.31 V  1.36 V    31 mV
ff_hot_low_vneg_shallow    1.29 V  1.35 V    39 mV
=========================  ======  ========  =========================

The drawn gate driver takes the change through its device tables: the two
diodes and the narrower comparator in the VNEG logic row, a new channel track
for headroom_gate, and the resistor arrays at 40, 10 and 2 units. It is clean
in DRC and LVS. With it extracted, ``signoff sim`` of the sweep bench reads
at most 70.6 mV over tt, ss_cold, ff_hot and the six low-supply crossings
(fs_cold_low, VDD sweep), where the schematic gate driver read 433 mV
before at sf_hot_low.

The substrate current rose slightly. In the start-up bench at ss_cold
(20 us ramps, VNEG first, extracted) the row reads 100.6 nA against 98.8 nA
before, with its new worst at VDD 1.42 V on the way down, where REQ steps
back as the resistor switch opens. With the switch on PARK instead it reads
99.6 nA, so about half of the rise is that step. The undriven bench at
ff_hot reads 128.7 nA against 125.4 nA. The rest of both rises is not traced.
The drawn cell's extracted capacitance to VSUB is unchanged in total
(4531 fF), with 4 fF more on VNEG. Both rows were already on the pending
list at ff_hot.

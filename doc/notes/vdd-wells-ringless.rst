VDD n-wells without tap rings
=============================

The gate driver's VDD n-wells had 493.5 fF to VSUB (``signoff extract CONFIG
gate_driver``, extracted), about half of the C dV/dt that the start-up's
substrate row saw on a 20 us VDD ramp. The driver cells went from W=32 L=2 to
W=16 L=1, the driver and PBIAS5 cells stand in one row, and every VDD n-well
is now only the devices' own n-wells joined across their gaps, with the guard
rings as taps. That gave 180.3 fF. Four faults came up on the way.

The first LVS shorted VDD to BIAS_OK. Cbias_ok had moved down with the
shorter row, below the start of the BIAS_OK climb from the PBIAS5 cells, and
the met4 link from the climb to its top plate now crossed the VDD met4 line
beside the climb. The VDD lines now start above the link.

Magic then reported nwell.8 (2.0 um between HV n-wells) between the VDD logic
row and the fingers of the channel's VSS n-well that reach down round its
lower devices, although they were drawn exactly 2.0 um apart. Magic builds
the HV n-well with ``grow-min 840``, which widens every horizontal strip
thinner than 0.84 um, and the logic row steps by 0.58 um between two device
heights (3.62 and 3.04 um). The finger mirrors that step, so both wells grew
by 0.13 um towards each other. The fingers keep 2.3 um from the logic row.

Cbias_ok's foot of the resistor band was then run on to the band's right end,
over the output pair, and Magic reported nwell.7: the foot's lower edge came
within 4.5 um of the deep n-well, although the band it joins merges with the
deep n-well's own n-well ring further up. The foot now stops in line with the
output pair, which already keeps that space.

Without the logic row's ring, RUN, PARK, REQ, schmitt_p and sense_mid had
gained 0.2 to 0.8 fF each to VSUB, because the risers above the row's short
devices climbed over bare substrate where the ring's well had been. The
start-up bench at ff_hot on 20 us ramps, VDD first, showed it at the park
release as VNEG passed -0.93 V: 137.6 nA against 131.3 nA before, while the
VDD ramp's own peaks fell by about 31 nA. The fingers brought RUN and PARK
back to 1.81 and 2.72 fF and that event to 136.4 nA. Raising the channel above
the deep n-well's nwell.7 space, so that every track lay over its n-well,
took sense_mid from 4.08 to 5.48 fF and was dropped. The rest of sense_mid's
rise came from the channel itself. With the VDD side now lower than the deep
n-well side, the channel starts just above the deep n-well's p-tap ring, and
sense_mid had the lowest track, 147 um of met3 over bare substrate beside the
VSS floor's lower edge. The floor's own net, VSS, now takes the lowest track.
That left sense_mid 1.08 fF to VSUB, against 3.38 fF with the old drawing, and
the park release event 109.8 nA.

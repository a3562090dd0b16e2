RUN, PARK and BIAS_OK against the substrate
===========================================

With the VDD-side resistors in the resistor band on VSS, RUN, PARK and BIAS_OK
first had 8.3, 8.7 and 8.3 fF to VSUB (``signoff extract CONFIG gate_driver``,
extracted), more than the 5.8, 6.1 and 6.7 fF before, because the slew MIMs on
the left stretch their channel tracks to the left edge. Putting RUN and PARK
between VNEG tracks and a VSS met1 floor under the ordinary tracks brought
them to 3.8, 5.3 and 6.9 fF. The tracks alone were then down to 0.06 fF each,
and the rest came from the risers.

Test cells in Magic's extraction showed why. A lone met2 line 50 um long has
4.08 fF to VSUB over the substrate, still 0.83 fF over a tapped n-well, 1.92
fF over a 6 um met1 plate and 0.75 fF with a met2 line on each side 0.54 um
away. Over the isolated p-well Magic sees substrate except near taps and
n-diffusion, so it books the whole fringe of a riser there to VSUB, although
that p-well is VNEG. A well or a plate underneath therefore helps little in
the extraction, and neighbours on the same metal take most of the fringe.

The VNEG logic row now stands along the top of the deep n-well, which halves
its risers, the BIAS_OK climb from the PBIAS5 cells runs between two VDD met4
lines, and the rises of the Crun and Cpark top plates and of PARK above Cf each
run between two VNEG met4 lines. That leaves 2.52, 3.13 and 4.57 fF, of which
1.87, 1.47 and 2.25 fF are risers over the p-well. About 1.4 fF of BIAS_OK's
remainder comes with Cbias_ok's top plate.

The floor first stopped 0.24 um below the VDD group's plate and failed Magic's
met1.3b and KLayout's m1.3ab (0.28 um beside met1 wider than 3 um). It now
stops 0.3 um below.

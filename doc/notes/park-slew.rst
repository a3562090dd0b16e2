Fast park edges into the substrate
==================================

Once pass_device was extracted, every edge of PARK and RUN showed in the
start-up bench as a substrate current spike of 260 to 385 nA (ss_cold and
ff_hot, schematic gate driver, other cells extracted). Giving each block its
own 0 V source to VSUB in a scratch copy of the run put it all in pass_device,
whose PARK and RUN routes have about 0.2 fF each to the substrate. The Schmitt
trigger and its buffer swung those nets by 3 V in a few nanoseconds. The drawn
gate driver adds 6 fF more on each. PARK and RUN now carry 1 pF each to VNEG,
driven by long-channel devices, and the same case reads 66 nA, which is the
n-wells' share on the 20 us ramp.

At the same time the VNEG sense had no hysteresis of its own, so the
start-up's 50 mV of ripple toggled PARK at 1 MHz for about 50 us while VNEG
ramped through the threshold on a 1000 us ramp. A 70 kohm resistor under the
sense, shorted by RUN once running, now gives 145 to 195 mV of hysteresis; the
sweep bench releases at VNEG of -1.02 V at ss_cold and parks again at
-0.88 V.

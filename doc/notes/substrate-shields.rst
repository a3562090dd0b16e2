VNEG's ripple and the sense edge in the substrate
================================================

On the first extracted core the start-up bench read 74 to 442 nA of substrate
current against 100 nA. Splitting VSUB per block in a copy of the ff_hot run
(20 us ramps, VDD first) gave three parts. The VDD ramp carried about 90 nA
through the VDD n-wells all the way up. VNEG's 1 MHz ripple added a band of
about 50 nA, which is present in every order because the bench's ripple runs
from the start. The 442 nA came in 40 ns when the VNEG sense released at
VNEG of -0.88 V, all of it in gate_driver.

The ripple share was 120 fF from VNEG to VSUB in gate_driver, which Magic
books for metal over the deep n-well: half of it the bottom plates of Cc and
Cf, half the VNEG shield plate under the channel's VNEG group, which lies
over bare substrate. In silicon the plates over the deep n-well face the VNEG
p-well, but a VSS n-well or p+ tap drawn under them changed nothing in the
extraction (a tap fill even added 65 fF of its own). Two things do move it:

* a VSS n-well under the channel, tied by an n-tap under the VSS floor. Right
  of the VDD logic well it reaches down to 4.5 um from the deep n-well, under
  the logic risers.
* VSS met1 under Cc, Cf and the risers above the VNEG logic row, joined to the
  deep n-well's n-tap ring and kept 2 um from other met1, from transistor
  gates, from Rz, from the sink resistors, from GATE's route and from
  SINK_REF's climb. The first version ran under GATE's route and gave GATE
  25.7 fF to VSS, which took core_vneg_rejection from 52.9 to 43.7 dB at tt
  (200 uA, VNEG -1.8 V). With those kept out GATE has 0.56 fF to VSS. The top
  plates of Cc and Cf still see the met1 through their bottom plates in Magic
  (zero and SINK_REF gained about 2 fF each to VSS), which is below what
  moves the rejection.

VNEG to VSUB fell from 120 to 34 fF and sense_mid from 7.8 to 3.4 fF
(``signoff extract CONFIG gate_driver``), and the ripple band from about 50
to about 25 nA.

The sense edge is regenerative. RUN shorts the 70 kohm under the sense, the
sense pulls sense_mid and REQ down harder, and the Schmitt trigger drives RUN
further. With Schmitt output devices of W=1 L=1 RUN rose at 15 V/us and
sense_mid, REQ and headroom_mid fell 0.9 V in 40 ns. The output pair is now
W=0.42 L=4 (the thresholds stay with p1 and n1 against the feedback pair),
and that edge gives 131 nA instead of 260 nA on the shielded layout (ff_hot,
20 us ramps, VDD first, extracted).

After both changes ``signoff run signoff/ebewellbias.toml`` (extracted core)
gives 42 to 208 nA. On 20 us ramps the worst are 145 and 148 nA at ff_hot,
108 and 110 nA at tt and 99 nA at ss_cold. They are the VDD ramp (about
90 nA at ff_hot, where VDD rises by 1.98 V in 20 us), the ripple band, and
the pair's n-well stepping when the tail starts near the end of the ramp
(about 30 nA). The 1000 us figures at ff_hot, 208 and 199 nA, are single
events 20 to 30 ps wide at VDD of 0.38 V in power-down, inside error_amp.
Outside 50 ns around them the same records peak at 81 and 36 nA.

The VDD ramp alone is near the limit at ff_hot. The drawn cells and the
bias block's estimate hold about 6400 um2 of VDD n-well (gate_driver 3908,
error_amp 1342, bias 1200) against the 3000 um2 that the budget allowed, so
the row needs the VDD side drawn much tighter, for example the driver and
PBIAS5 columns sharing one guard ring instead of one each.

With VNEG's source open
-----------------------

The undriven bench has no ripple, so its figure is the VDD ramp and the pair's
n-well alone. Splitting VSUB per block in a copy of the ff_hot run gave about
88 nA during the ramp (gate_driver 54, error_amp 18, the bias block's
estimated n-well 15) and 37 nA more at 19 us, when the tail starts at VDD of
1.75 V and the pair's n-well (69 fF to VSUB) rises by 0.56 V in about 1.5 us.
The shields took the row from 130.2 to 125.4 nA. Raising the PBIAS filter
resistor to two and four times its 150 kohm, by editing the extracted
netlist in a copy of that run, gave 120.9 and 96.1 nA. That change was not
kept, because 500 kohm had left 26.9 dB of VDD rejection against the 26 dB
row at ss_cold (notes in spice/error_amp.spice), so four times would fail
it. Here too the VDD n-well area is what is left to shrink.

Two DRC faults on the way
-------------------------

The channel's n-well was first drawn as two boxes with the n-tap in the left
one only, and Magic flagged the right one (nwell.4, no metal-connected n-tap
in the well). The n-tap now runs the whole width under the VSS floor.

With the longer Schmitt devices the VDD logic row grew, and a VDD plate via
in the channel landed 0.135 um from another net's met2 riser (met2.2 in Magic
and KLayout). The plates' vias were placed clear of their own group's risers
only. They now keep clear of every met2 riser, as the floor's vias did, and
``layout/core.py`` raises if a plate finds no room.

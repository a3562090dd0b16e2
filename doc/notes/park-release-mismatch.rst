Parts that stayed parked at the low end of VDD
==============================================

At ss_cold (ss, -20 C, VDD 1.62 V, passives high, VNEG -1.2 V) a few parts in
a hundred never left the park: RUN and GATE stayed at VNEG and VOUT at
+10.4 mV. With every block extracted and the kit's mismatch, samples 50 and
83 of 90 did so after a start-up on 20 us ramps with VNEG first, and the same
parts regulated when VDD came up first in 2 us, as in ``benches/dc.sp``. With
VDD raised at 1 V/ms and VNEG at -1.2 V the park let go at a VDD whose 30
samples gave a sigma of 36 to 37 mV at tt, ss_cold and ff_hot, and mean plus
3 sigma 1655.5 mV at ss_cold against the 1.62 V at which the part must run.

Why the rows passed
-------------------

output_high and output_low draw their samples in ``benches/dc.sp``, where
VDD comes up first in 2 us and the park lets go even in parts whose slow-ramp
release lies above 1.62 V. The start-up and sweep benches, which run both
orders and slow ramps, carried no mismatch.

Cause
-----

The release sits where the copy of the replica's current, through HEADROOM's
resistor, makes the comparator out-pull REQ's pull-up. A copy error e moves
it by e times the part of VDD left on HEADROOM_REF there, and a comparator
offset by that part over the resistor drop. With the W=8 L=2 replica and copy
at gm/ID 20 (ss_cold, 26 nA/um) and 2 Mohm, HEADROOM_REF held 0.41 V at the
release, so both errors counted fully. Scratch copies of the gate driver's
schematic (the other blocks extracted, 30 samples at ss_cold,
``signoff sim CONFIG release --corner ss_cold --samples 30``) split the
36 mV sigma:

==========================================================  ==========  ========
Change in the scratch copy                                  Sigma       Mean
==========================================================  ==========  ========
none (schematic)                                            35.1 mV     1522 mV
replica and copy W=32 L=8                                   18.0 mV     1569 mV
comparator W=8 L=4, diodes W=32 L=4                         29.3 mV     1502 mV
Schmitt trigger's input pair W=4 L=4                        35.1 mV     1524 mV
==========================================================  ==========  ========

The replica and copy set most of it, the comparator and diodes less, and the
Schmitt trigger nothing.

Fix
---

Replica and copy are W=4 L=16. At about 0.2 uA they run at gm/ID 9.5, so a
millivolt of threshold mismatch is half the current error, on four times the
gate area. Their larger VSG (1.32 V at ss_cold) leaves 0.19 V on
HEADROOM_REF at the release, so both errors count for less, and the
reference resistor is 900 um (0.84 Mohm) instead of 2150 um, which puts the
release back where it was at ss_cold. The comparator is W=4 L=4 and the
diodes W=16 L=4, eight times the gate area at the same W/L. The scratch
copies on the way, 30 samples at ss_cold:

==========================================================  ==========  ========
Replica and copy, comparator and diodes, reference          Sigma       Mean
==========================================================  ==========  ========
W=8 L=8; W=4 L=4 and W=16 L=4; 1500 um                      11.7 mV     1528 mV
W=4 L=8; W=4 L=4 and W=16 L=4; 1300 um                      12.0 mV     1523 mV
W=4 L=16; W=2 L=1 and W=8 L=1; 1000 um                      11.5 mV     1520 mV
W=4 L=16; W=2 L=2 and W=8 L=2; 1000 um                      9.2 mV      1531 mV
W=4 L=16; W=4 L=4 and W=16 L=4; 1000 um                     6.6 mV      1528 mV
W=2 L=16; W=4 L=4 and W=16 L=4; 900 um                      7.1 mV      1576 mV
==========================================================  ==========  ========

W=2 L=16 flattened the release over the corners (ff_hot rose from 1359 to
1525 mV at 900 um), so it would have needed a much smaller resistor. For the
chosen sizes 900 um rather than 1000 um keeps the schematic's release without
mismatch at or below 1567 mV over the eleven corners run
(ss_cold_rc_low_vneg_deep), with no hot corner more than 11 mV below where it
was (fs_hot_low, 1314 against 1325 mV).

The park must still assert before the loop lets go. A scratch copy whose
comparator gate sits on VDD never parks on headroom, and in the sweep bench
it reads the VDD at which VOUT has moved 10 mV with no park. Against that,
the schematic gate driver's park came 5.5 mV of VDD before it at
ff_hot_low_vneg_shallow with the old sizes, and at least 42 mV before it
at every corner of make corners with the new ones (fs_cold_low), since the
hot corners' park rose by 11 to 56 mV.

Runs on the drawn cell
----------------------

With every block extracted (``signoff sim signoff/ebewellbias.toml release
--corner tt,ss_cold,ff_hot --samples 30``), the release's sigma is 4.6 mV at
each locked corner and park_release_vdd reads 1522.7 mV at ss_cold. Over
tt, ss and ff at -20, 27 and 105 C and VNEG -1.2 and -1.8 V (``--at
temp=-20,27,105 --at vneg=-1.2,-1.8``) mean plus 3 sigma is at most 1533.3 mV
(ss, -20 C, VNEG -1.8 V), and over the eleven crossings of
``corners/crossings.toml`` at each end of VNEG at most 1583.1 mV (sf_cold_low,
VNEG -1.8 V). startup_output reads
-515.6 to -486.1 mV over all 90 samples in both orders, and a copy of the
sweep bench that prints the VDD at the park reads 1.26 to 1.53 V over the 14
corners. At those 14 corners (``signoff sim corners/crossings.toml sweep
undriven``) sweep_vout_peak reads at most 83.4 mV (fs_cold_low), the
undriven rows at most 59.3 nA (ff_hot) and 102.2 mV of VOUT (ss_cold_rc_low),
all met.

The cost is n-well. The VDD logic row's n-well grew from 375 to 520 um2,
which took the gate driver's VDD-to-VSUB capacitance from 180.3 to 198.9 fF,
and the two long PMOS made the logic row the widest on the VDD side, so the
cell is 25 um wider (doc/layout.rst). layout/core.py places the cells at
fixed x, and the wider gate driver first overlapped the pass device by 20 um
in core.gds, which no check looked at since each cell is checked on its own;
the pass device now stands at x = 652.5 um, 4.9 um clear. In ``signoff run
signoff/ebewellbias.toml`` substrate_current at ff_hot rose from 75.6 to
80.3 nA (20 us ramps, VNEG first), while tt fell from 82.4 to 80.5 nA
(1000 us ramps, VDD first, the VNEG sense's release). GATE's longer way into
the deep n-well moved the 1 MHz cancellation at GATE: vneg_rejection at
ss_cold, 200 uA, VNEG -1.2 V went from 52.9 to 67.3 dB and its worst is now
55.2 dB at ff_hot, 200 uA, VNEG -1.8 V, with model_agreement at 0.84 dB.

The same run read output_high at -473.2 mV (ff_hot, -20 C, 30 samples)
against -476.6 mV before. With 300 samples at ff_hot (``signoff sim
corners/crossings.toml dc --corner ff_hot --samples 300``) the two accuracy
rows read -476.0 and -476.4 mV, against -476.2 and -476.5 mV before, so the
change at 30 samples is the scatter of a 30-sample estimate rather than a
shift of the output.

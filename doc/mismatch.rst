Output error budget
===================

The output sits at -500 mV because the loop holds TAP at VSS, so every error
the loop sees appears at TAP and is multiplied by the divider's noise gain,
(R1 + 1 kohm + R2) / (R1 + 1 kohm) = 1.83, on the way to VOUT. The specification
allows -530 to -470 mV for the mean plus or minus 3 sigma of 30 mismatch
samples, over line, load and temperature at every corner (rows output_high
and output_low), untrimmed.

How a current error becomes an output error
-------------------------------------------

Most of the error is not the pair's own offset. The gate driver is class A, so
the 8 uA mirrored from IOUT into GATE must equal the 8 uA of the sink, and any
ratio error between the two paths is a current the amplifier has to make up
by moving TAP. Both currents come from the beta multiplier through chains of
mirrors:

- mirror side: PBIAS unit, tail (4 units), pair, load and IOUT copies (x2),
  driver diode and mirror cells (x2)
- sink side: beta multiplier PMOS mirror, NMOS unit and its PBIAS5 copy,
  PBIAS5 diode and ISINK cells (x2), sink reference and sink (x4)

The TAP error for a relative imbalance d is d x I(GATE) / Gm = 2 d / (gm/ID of
the pair), because I(GATE) is twice the tail current and Gm is twice the
pair's gm. With the pair at gm/ID 17.5 a 1 percent imbalance moves TAP by
1.14 mV and VOUT by 2.1 mV. Raising the tail current does not help, and only
a pair further into weak inversion would, which the pfet_01v8 knee puts out of
reach (see the note on the pfet_01v8 gm/ID knee). Each mirror therefore has
to match to a few tenths of a percent, and a mirror's current error is
gm/ID x A(VT) / sqrt(W L), with A(VT) from the kit's mismatch models:

==============  ================
Device          A(VT), mV um
==============  ================
nfet_01v8       3.4
pfet_01v8       5.9
nfet_g5v0d10v5  8.2
pfet_g5v0d10v5  12
==============  ================

res_high_po matches to 2.1 percent um / sqrt(W L), plus its head.

Ranking of the contributors
---------------------------

We ranked the groups by making one group at a time four times larger (W and
L both doubled, so the current density stays) and rerunning the same 30
fixed-seed samples on the schematic::

    signoff sim signoff/ebewellbias.toml dc --corner tt --samples 30 --at temp=27 --at vneg=-1.5

Resizing keeps each device's random draw, so the change of each sample is
half of that group's own part of it. The table gives that part as a sigma at
VOUT. The design before these changes had a sigma of 7.15 mV at this point, and
with every group at four times its area it fell to 3.64 mV, almost exactly
half, so these groups hold all of the mismatch.

=====  ==============================================  ================  ===============
Rank   Group (devices)                                 Own sigma (mV)    Sigma with the
                                                                         group at 4x (mV)
=====  ==============================================  ================  ===============
1      NMOS unit, wide units and PBIAS5 copy (bias)    3.5               6.58
2      sink reference and sink x4 (gate_driver)        3.0               6.72
3      diode loads and IOUT copies (error_amp)         2.6               6.58
4      beta multiplier PMOS mirror (bias)              2.1               6.62
5      PBIAS5 diode and ISINK cells                    1.9               6.75
6      input pair                                      1.9               6.80
7      driver PMOS diode and mirror cells              1.2               6.93
8      tail units                                      0.9               7.24
9      divider units                                   0.5               7.11
=====  ==============================================  ================  ===============

The figures are estimates from 30 samples and carry roughly 15 percent
uncertainty each. The PBIAS unit that sets PBIAS (xmp_diode) cancels out,
because the tail and the PBIAS5 copy both follow its current, so the PMOS
term is the mirror of the unit branch (xmp_mirror) against the tail.

The same runs on an intermediate design (loads at W=6 L=6, NMOS units at
W=24 L=12, sigma 4.93 mV) put the sink first (2.5 mV), then the PBIAS5 diode
(1.8 mV), the loads and IOUT copies (1.8 mV), the driver cells (1.6 mV) and
the pair (1.0 mV).

Systematic part
---------------

The mean is spent from the same 30 mV. Without mismatch (``signoff sim
signoff/ebewellbias.toml dc --samples 0``) the class-A balance showed two
errors that moved with corner, both from drain voltages that differed
between a mirror's input and its copies:

- ISINK ran 1.8 percent (tt) to 2.9 percent (ss_cold) below the PBIAS5 diode,
  because the diode sat at VSD = VSG and the ISINK cells sit under a cascode.
  The diode now has its own cascode on PCAS5.
- The IOUT copies ran with about 0.25 V across them against 0.6 V on the
  diode loads. The loads now have cascodes on NCAS too.

The divider adds about 1.5 mV in each direction between the res corners,
because the 1 kohm reference source is part of R1 and does not follow the
poly.

Results
-------

The changes are the PBIAS units (W=16 L=16, tail included), the beta
multiplier's NMOS units and every copy of them (W=12 L=6), the pair (W=96
L=1) and the two cascodes above. Every figure is from the schematic netlists:

============================================  ==================  ==================
Figure                                        Before              Now
============================================  ==================  ==================
Output sigma, every corner                    6.6 to 7.4 mV       5.05 to 5.79 mV
Mean + 3 sigma, worst (ff_hot, -20 C)         -472.5 mV           -478.7 mV
Mean - 3 sigma, worst (ss_cold, -20 C)        -523.9 mV           -519.5 mV
Mean, ff_hot to ss_cold                       \-                  -494.5 to -502.1 mV
============================================  ==================  ==================

These come from ``signoff sim signoff/ebewellbias.toml dc --samples 30``. The
design target was a sigma of 4.5 mV and mean plus or minus 3 sigma within
-515 to -485 mV, and both are still missed. The attempts that did not make it
are in doc/notes/mismatch-attempts.rst.

The remaining budget is held by the other margins, checked after each change
(schematic, ``signoff sim signoff/ebewellbias.toml BENCH`` at tt, ss_cold and
ff_hot):

==================================================  ========  ========
Figure                                              Before    Now
==================================================  ========  ========
Phase margin, worst                                 54.4 deg  55.1 deg
VDD rejection, ss_cold, no load                     28.8 dB   30.7 dB
VNEG rejection, tt, 200 uA, VNEG -1.8 V             53.4 dB   53.5 dB
VNEG rejection, worst (ss_cold, 200 uA, -1.2 V)     51.4 dB   52.0 dB
Quiescent current, tt                               57.1 uA   57.3 uA
Start-up time, worst (ss_cold, 20 us, VNEG first)   23.8 us   34.6 us
==================================================  ========  ========

The quiescent current rose because ISINK now matches its diode and so runs
about 2 percent higher. The start-up is slower because of the larger bias
devices, and the open start-up row startup_vout_peak moved from 328.4 to
347.0 mV (ss_cold, 1000 us ramps, VNEG first).

What is left
------------

The sink and its reference are now the largest term, and two PBIAS5 diode
cells fed by two copies would halve the diode's term at the cost of 1 uA.
The loads and the driver cells are held by their poles, and the NMOS units
by VDD rejection.

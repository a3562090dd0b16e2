Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the requirements and the plan. Each finding below came with a failing case
worked through the plan; the plan was changed and no requirement was eased.
A second pass over the plan and specification added cases R2-1 to R2-4. The
last column names the run that covers each finding and whether that run meets
it today. Every figure is from ``signoff run signoff/ebewellbias.toml``
(``make check``) on the schematic netlists, worst over the three corners.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 26 26

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by, and state
   * - 1
     - At 200 uA and 1 MHz the pass device's Cgd (about 30 fF) to the quiet
       VOUT puts ripple on GATE, and rejection lands at 43 to 49 dB.
     - High
     - An isolated cascode sits between the pass drain and VOUT, its gate on
       VCAS, which follows VNEG through Ccas. Cc, Cf and Ccas have their bottom
       plates on VNEG and Rz lies over the VNEG p-well.
     - ``ripple`` at every corner (rows vneg_rejection, function_*). Met:
       51.4 dB worst, ss_cold, 200 uA, VNEG -1.2 V.
   * - 2
     - ISINK's output conductance and wire on the sink reference put ripple
       into the sink diode; with Cf of 2 pF the sink path alone is -45 to
       -51 dB.
     - High
     - ISINK is cascoded and switched beside the diode, Cf is 8.2 pF
       (64 x 64 um MIM), and sink and reference are degenerated alike.
     - ``ripple`` (met, as above); the model's rejection terms once the model
       exists (pending).
   * - 3
     - ISINK from a 5 V PMOS mirrored off the 1.8 V tail PMOS falls about 25 %
       against the tail at ss_cold, 33 mV at the output.
     - High
     - A cascoded nfet_01v8 copy of the bias current feeds a degenerated
       5 V PMOS cell (PBIAS5), and ISINK and ICAS are copies of that cell.
       Every ratio in the class-A path is built from repeated identical
       devices, and the driver cells are degenerated too.
     - ``dc`` with 30 mismatch samples at every corner (output_high,
       output_low). Met: -472.5 to -523.9 mV at mean and 3 sigma.
   * - 4
     - Uncascoded tail and IOUT inject VDD ripple into GATE that loop gain
       does not remove; about 25 dB at 100 kHz.
     - Medium
     - Tail, IOUT and ISINK are cascoded.
     - ``supply`` at every corner (vdd_rejection). Met: 28.8 dB worst,
       ss_cold, no load.
   * - 5
     - Losing a supply leaves GATE on Cc above a dead VDD, and the mirror's
       p+ drain injects about 2 uA into the substrate; an undriven VNEG takes
       18 uA from VDD.
     - High
     - A VNEG-present sense (NOVNEG) switches off ISINK and ICAS and parks
       GATE at VNEG; the mirror only runs once the sink is up (READY). A
       bias-present detector powered from VSS and VNEG parks GATE when VDD or
       the bias is gone. The wells cell holds a PNP at GATE's p+ drain.
     - ``startup`` (up and down in both orders, substrate_current, met at
       82.1 nA) and ``undriven`` (undriven_substrate, met at 61.6 nA).
   * - 6
     - Start-up time counted from the supply entering its range is negative
       on slow ramps, and never starts at ss_cold.
     - Medium
     - Time counts from the programmed ramp's crossing of its range edge; the
       figure is the last time outside the band, or zero.
     - ``startup`` (startup_time, met at 23.8 us); tests of
       ``measure/startup.py``.
   * - 7
     - Gm of 110 uS is out of reach at 105 C.
     - Medium
     - Budgeted at 80 uS hot. The schematic gives 64 uS at tt (pair gm/ID 17,
       see the note on the pfet_01v8 knee), and the error budgets use it.
     - ``dc``, ``ripple`` and ``stability`` at ff_hot. Met; phase margin
       54.4 deg worst, ff_hot, no load.
   * - R2-1
     - With VDD up and VNEG missing, the divider charges VOUT towards +0.6 V
       and holds it there.
     - High
     - While NOVNEG is high an isolated 5 V NMOS clamps VOUT to VSS; its gate
       sits at VNEG in regulation, and a poly pull-up makes NOVNEG follow VDD
       from 0 V. While VNEG is up and the bias is not, a 5 V PMOS gated by
       BIAS_OK clamps VOUT. Rows startup_vout_peak and undriven_vout limit
       the positive peak to 300 mV.
     - ``undriven`` (met, 23.5 mV). ``startup``: 328 mV at ss_cold with
       1000 us ramps, VNEG first, on the way down; still open and listed.
   * - R2-2
     - A regulator that never starts reads a start-up time of zero, since the
       output never leaves a band around its own stuck value.
     - High
     - ``measure/startup.py`` fails unless the output just before power-down
       lies within -530 to -470 mV, and fails an output that never moved.
     - pytest cases su_stuck_pos, su_stuck_neg and su_stuck_regulated. Met.
   * - R2-3
     - The undriven row cannot see substrate current, because pw2dn returns
       all forward p-well current to VSS.
     - Medium
     - The wells cell adds kit pnp_05v5 devices from the VNEG p-well (emitter)
       through the deep n-well (base) to VSUB (collector).
     - ``undriven`` (undriven_substrate, undriven_vneg; met).
   * - R2-4
     - The sense cannot switch off ICAS, which is made in pass_device, so an
       undriven VNEG is lifted above VSS.
     - High
     - ICAS is made in gate_driver behind the same NOVNEG switch as ISINK and
       reaches pass_device through its ICAS port, which replaces PBIAS5.
     - ``undriven`` (undriven_vneg; met, 0.53 mV).

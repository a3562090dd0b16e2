Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the requirements and the plan. Each finding below came with a failing case
worked through the plan; the plan was changed and no requirement was eased.
A second pass over the plan and specification added cases R2-1 to R2-4, a
review of the first cut on transistors added R3-1 to R3-7, and a review of
the drawn core added R4-1 to R4-4, a mismatch run R5-1, the wired core
R5-2, a restart after a VDD drop R5-3, the datasheet's output and
supply-ramp statements R5-4, the ripple's phase in start-up R5-5, and the
dc bench's reading time R5-6. The
last column
names the run that covers each finding and whether that run meets it today.
Rows 1 to R2-4 give figures of the first cut from ``signoff run
signoff/ebewellbias.toml`` on the schematic netlists, worst over the three
corners. Rows R3-1 to R5-6 give the run that made each figure and whether it
was the schematic or the extracted netlist. "Every block extracted" is
``signoff run signoff/ebewellbias.toml`` with bias, error_amp, gate_driver,
pass_device and divider all drawn, since R5-2 with the core taken from its
own extraction.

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
     - ``ripple`` (met, as above), and the ``model`` bench, which fits
       VNEG's current into GATE, the sink's reference filter included, from
       the gate driver's extraction at every corner (doc/model.rst). Met:
       the model's rejection at 1 MHz is within 0.29 to 0.66 dB of the
       transistors' (model_agreement, extracted).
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
   * - R3-1
     - At ss_cold, 200 uA and 1 MHz the loop gives no help, so rejection is
       the open-loop feedthrough: GATE's error times the pass gm and the pass
       drain's error times a gds made high by 0.12 V of pass VDS. Extra GATE
       wiring to quiet nets loses about 0.5 dB per fF.
     - High
     - Cascode W=200 L=1 and a 250 kohm VCAS resistor share the headroom at
       every corner; the mirror switch's charge cancels GATE's quiet
       capacitance; 0.8 pF holds BIAS_OK, whose ripple reached GATE through
       PBIAS5 and the sink. GATE is routed between VNEG shields. The 58 dB
       design target is met at ss_cold and missed by up to 4 dB at tt and
       ff_hot with VNEG -1.8 V.
     - ``ripple`` (vneg_rejection) and ``core_vneg_rejection`` on the
       extracted core; ``benches/blocks/feedthrough.sp`` for the
       decomposition and the tolerance sweep (doc/rejection.rst). Met:
       52.0 dB worst, extracted (ff_hot, 200 uA, VNEG -1.8 V).
   * - R3-2
     - Mismatch took 21 of the 30 mV: sigma 6.6 to 7.4 mV.
     - High
     - Contributors ranked by runs with one group at four times the area
       (doc/mismatch.rst); the pair, the PBIAS units, the beta multiplier's
       NMOS and their copies were enlarged and the loads cascoded. Sigma
       5.05 to 5.79 mV on the schematic; the 4.5 mV design target is missed
       after three recorded attempts (doc/notes/mismatch-attempts.rst).
     - ``dc`` with 30 samples at every corner (output_high, output_low);
       300 samples in ``make corners``. Met: -476.6 and -521.2 mV with 30
       samples, every block extracted; -476.2 and -512.7 mV with 300 (ff_hot, ``make corners``). The model's
       Pelgrom estimate gives a sigma of 4.0 to 4.9 mV (doc/model.rst).
   * - R3-3
     - VOUT reached 328 mV at ss_cold, 1000 us ramps, VNEG first, as VDD
       fell through 1.35 to 1.05 V with the loop out of headroom and the bias
       still running.
     - High
     - A driver-headroom comparator (a 5 V PMOS replica of the driver's
       diode) asserts the park below about 1.47 V at ss_cold, with
       hysteresis (doc/notes/vout-positive-peak.rst,
       doc/notes/headroom-release.rst).
     - ``startup`` (startup_vout_peak) and ``sweep`` (sweep_vout_peak).
       Missed: 388.1 mV with every block extracted (ss_cold, 1000 us, VDD
       first), 343.2 mV at tt in the same case; listed as pending.
   * - R3-4
     - The worst substrate current came from the pair's n-well stepping when
       the bias starts, and drawn wells add to it.
     - Medium
     - 150 kohm in series with the tail's filter; the resistor bodies of the
       VDD-side cells on VSS so that poly leaves the VDD n-wells; PARK and
       RUN slew-limited, since their edges into a few fF to the substrate
       gave 260 to 385 nA (doc/notes/startup-substrate.rst,
       tail-nwell-area.rst, park-slew.rst). The wells cell holds a PNP at
       the VOUT clamps' p+. On the extracted core, VSS met1 under Cc, Cf
       and the logic risers and a VSS n-well under the channel took VNEG's
       capacitance to VSUB from 120 to 34 fF, and long Schmitt output
       devices slowed the sense's regenerative edge
       (doc/notes/substrate-shields.rst).
     - ``startup`` (substrate_current) and ``undriven``
       (undriven_substrate), every block extracted. Met: 91.2 and 66.6 nA
       (see R4-1 to R4-3).
   * - R3-5
     - A VNEG window in which GATE was parked and VOUT not clamped gave
       +600 mV in a DC sweep; the start-up bench's ripple hid it.
     - High
     - One Schmitt-triggered PARK drives the park, both VOUT clamps (an NMOS
       on PARK and a PMOS on RUN) and the ISINK and ICAS switches, with
       about 150 mV of VNEG hysteresis.
     - ``sweep``: VNEG and VDD swept over 2 ms each way without ripple
       (sweep_vout_peak). The first cut reads 507 and 594 mV there. Met:
       at most 75.6 mV at the locked corners and 83.4 mV at the crossings,
       every block extracted (see R4-4).
   * - R3-6
     - Thin margins: quiescent 57.1 uA, VDD rejection 28.8 dB, phase margin
       54.4 deg.
     - Medium
     - The sense pull-up went from 1 to 2 Mohm. The quiescent and VDD
       rejection design targets (55 uA, 30 dB) are missed narrowly.
     - ``quiescent``, ``supply``, ``stability``. Met: 55.6 uA, 28.1 dB and
       54.6 deg, every block extracted. Cnwell (R4-1) costs about 2 dB of
       the VDD rejection.
   * - R3-7
     - The pfet_01v8 knee note gave the pair as W=24 L=1 while the netlist
       had W=48 L=1.
     - Low
     - The note now describes the W=96 L=1 pair.
     - Read against spice/error_amp.spice.
   * - R4-1
     - The substrate row's worst on 20 us ramps was three terms that add: at
       ff_hot about 90 nA for the whole VDD ramp (about 0.9 pF from VDD to
       VSUB), VNEG's 1 MHz ripple (+/-20 nA), and the pair's n-well (69 fF)
       stepping by 0.5 V as the tail starts near the ramp's top (about
       30 nA): 145 to 148 nA.
     - High
     - The VDD side halved (R4-3), and Cnwell, 10 x 10 um from VDD to NWELL,
       so NWELL follows a quarter of the ramp and the step falls to about
       8 nA (doc/notes/tail-units-small.rst, spice/error_amp.spice). The
       VNEG sense's release, now the largest single term, was slowed with a
       capacitor on REQ in a scratch copy: tt fell to 61 nA, ff_hot stayed
       at 75.6 nA, and it was not drawn (doc/notes/sense-release-edge.rst).
     - ``startup`` and ``undriven``, every block extracted. Met: 91.2 nA
       (tt, 1000 us, VDD first, at the sense's release; 87.7 nA at ff_hot)
       and 66.6 nA against 100. The release's peak moves with the ripple's
       phase, 71.5 to 96.1 nA at tt on the cells alone
       (doc/notes/core-routes.rst). At the crossings of ``make corners``,
       before R5-1, at most 75.6 nA except 104.5 nA at fs_cold_low (1000 us,
       VDD first), the same release edge, 60.1 nA there on the wired core;
       listed as pending. The 80 nA design target is missed at tt and
       ff_hot.
   * - R4-2
     - The row's figure was a single simulator step: at ff_hot, 1000 us,
       VDD first, 208.4 nA was about 100 nA for 60 ps, some 6 aC, whose
       height followed the time step.
     - Medium
     - measure/substrate.py reports the current averaged over 1 ns windows
       (the charge per nanosecond from the trapezoidal integral), used by
       the startup and undriven benches; the raw sample peak is printed
       beside it as substrate_sample_na and judged by no row.
     - tests/test_substrate.py (known pulses, a 40 ns edge, a 60 ps event,
       both orders, uneven against resampled records, garbled files), all
       passing. The 1000 us case at ff_hot now reads 76.6 nA.
   * - R4-3
     - The VDD n-wells were about 6400 um2 against the plan's 3000, and the
       bias block's were an estimate.
     - High
     - Driver cells W=16 L=1 in ringless wells on one row (gate_driver
       493.5 to 180.2 fF), tail units W=8 L=8 (error_amp 177.8 to 79.0 fF),
       the bias block drawn with its PMOS in two small wells (77.9 fF).
     - ``signoff extract signoff/ebewellbias_core.toml`` per block,
       doc/layout.rst: 364.9 fF over every block and the core's routes
       against the 450 fF budget;
       ``signoff run signoff/ebewellbias_core.toml`` passes with bias among
       the drawn cells.
   * - R4-4
     - The park decision did not track the loop at a skewed corner: with VDD
       swept to 0.8 V and back, the loop let go at about 1.3 V on the error
       amplifier's NMOS side while the replica of the driver's PMOS VSG kept
       the regulator running to 1.17 V; VOUT reached +417 mV at sf_hot_low.
     - High
     - The headroom comparator compares currents: the replica's current is
       mirrored through a weak-inversion diode against a copy, so the 5 V
       NMOS threshold cancels and the trip rises with temperature as the
       loop's need does (doc/notes/park-loop-headroom.rst). Four crossings,
       sf and fs at -20 and 105 C, VDD 1.62 V, VNEG -1.2 V.
     - ``sweep`` at every corner and crossing (sweep_vout_peak), every block
       extracted. Met: at most 75.6 mV at the locked corners and 83.4 mV
       over all 14 corners of ``make corners`` (fs_cold_low), so VOUT never
       sits above +100 mV in either sweep. The new crossing sf_cold_low
       misses vdd_rejection (24.3 dB on the wired core, no load), listed as
       pending.
   * - R5-1
     - About 2 % of parts stayed parked at ss_cold, VDD 1.62 V.
     - High
     - Replica and copy W=4 L=16, comparator and diodes at L=4
       (doc/notes/park-release-mismatch.rst).
     - park_release_vdd and startup_output rows, every block extracted: met,
       1522.7 mV at ss_cold.
   * - R5-2
     - The core's cells were placed without routes, so the core was never
       matched or extracted whole.
     - Medium
     - Routes between shield lines, ports labelled (doc/layout.rst, Core).
     - ebewellbias_core lvs, pex and core_vneg_rejection on the core's
       extraction: met.
   * - R5-3
     - After a VDD drop with VNEG held, NCAS stayed near 0.4 V: the restart
       took 50.9 us at ss_cold.
     - Medium
     - PBIAS-gated 5 V NMOS clear NCAS while the loop is off
       (doc/notes/restart-ncas.rst).
     - restart_time, extracted: met, 21.3 us.
   * - R5-4
     - The datasheet gave output_low as -477.7 mV and no supply ramp limit.
     - Low
     - Lowest mean minus 3 sigma; ramps of 20 us or slower.
     - tests/test_datasheet.py; run of c4dea5d, extracted: -520.2 mV, ss_cold.
   * - R5-5
     - Ripple at other phases, 2.5 ns steps: start-up put up to 174 nA into
       the substrate at ff, -20 C.
     - High
     - Weak hysteresis switch, mirror keeper, 8.2 pF PBIAS filter
       (doc/notes/ripple-phase-substrate.rst).
     - substrate_phase rows, extracted: met, 99.4 nA.
   * - R5-6
     - output_high read a part still starting (-468.3 mV at ss_cold).
     - Medium
     - dc bench reads 114 us after the ramps, only once VOUT has settled
       (doc/notes/ripple-phase-substrate.rst).
     - output_high, run of 5c5dcb2, extracted: met, -473.2 mV, ff_hot.

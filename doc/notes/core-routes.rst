Routes of the core and the substrate
====================================

The first wired core ran its channel tracks over a VSS met2 floor and its
bundle from the gate driver to the pass device as met2 lines with VNEG and
VDD between the signals, with nothing under them. Its extraction
(``signoff run signoff/ebewellbias_core.toml --only drc,lvs,pex``) put 28.6
fF from VOUT to VSUB, 6.4 fF from TAP and 5.5 fF from IOUT, against 2.0, 2.0
and 1.8 fF in the cells alone, and RUN, PARK and BIAS_OK gained 1.9, 2.3 and
1.5 fF to VSUB. Magic books the fringe of a long line to the substrate even
over a floor on the metal below, unless neighbours on its own metal take it,
as the earlier test cells showed (swing-nets-substrate.rst).

Each route now runs between VSS met3 lines tied to the floor, the bundle
lies over a VSS met1 floor fed from the channel beside the pass device, and
each entry into the pass device has lines of its shield nets beside it. The
routes now add 0.5 fF to VOUT's share, 0.8 fF to TAP's, 0.5 fF to IOUT's and
less than 0.1 fF to each of RUN, PARK and BIAS_OK.

The substrate figure did not follow. ``signoff sim signoff/ebewellbias.toml
startup --corner tt`` at 1000 us ramps, VDD first, read 80.5 nA with the
cells joined through ``spice/core.spice`` and 90.5 nA on the first wired
core, and 91.2 nA once the lines above were in. The peak is the VNEG sense's
release, 60 ns later on the wired core. We probed the deck of the cells
alone (ngspice on signoff's run.sp, every net with more than 0.3 fF to VSUB
saved) with VNEG's ripple started at other phases: -20, 0, +20 and +40
degrees gave 71.5, 80.2, 90.5 and 96.1 nA. The release is set by VNEG's
ramp plus its ripple, and the ripple's slope at that moment sets how sharply
sense_mid, REQ and headroom_mid fall. On the wired core the release comes 60
ns later, and 91.2 nA lies inside the spread that the phase alone gives on
the cells, so we take the change to come from the moment of the release. The
figure on any netlist is one sample of that spread, which reaches at least
96 nA at tt. The rows' benches start the ripple at zero phase, and no bench
sweeps it.

The model's cut bench builds the loop from the cells, so it needs the routes
as capacitors. With only TAP's there, model_agreement read 2.62 dB at
ss_cold in the clean-clone ``.ci/run`` of the wired core (68.1 dB from the
model against 70.7 dB extracted). With the routes on IOUT, VOUT, ICAS and
GATE's quiet share added, ``signoff sim signoff/ebewellbias.toml model
--corner ss_cold`` read 0.70 dB.

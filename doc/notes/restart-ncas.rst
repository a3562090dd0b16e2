Restart after a VDD drop held back by a charged NCAS
====================================================

**Symptom.** With VNEG held, VDD fell to 0 V in 20 us, stayed off and came
back in 20 us. At ss_cold the output took 50.89 us to settle after 100 us
off at VNEG -1.8 V, against about 25 us from cold (row restart_time,
``signoff sim signoff/ebewellbias.toml restart --corner ss_cold``, every
block extracted).

**Cause.** The start-up pull-up has its gate on NCAS, which is near 0 V from
cold. When VDD drops, the NCAS replica stack stops discharging NCAS near its
threshold and leaves it at about 0.4 V. When VDD comes back, the pull-up's
VSG at ss_cold is 1.2 V instead of 1.6 V, and it carries 39 nA instead of
322 nA. START then rises only at the top of the ramp and stays lower, so the
injector lifts NBIAS less and PBIAS falls three times slower. A scratch copy
of the bias block's bench (benches/blocks/bias.sp, schematic, VDD dropped
and brought back, the unit current timed into 10 % of its final value from
the top of the ramp) gives 40.2 us after 100 us off at ss_cold, against
15.0 us from cold.

**Attempts** (that scratch bench, ss_cold, 100 us off):

- The pull-up made 4 and 8 times wider: 32.9 and 31.3 us. With its gate on
  a charged NCAS it still starts only near the top of the ramp.
- NCAS cleared by an NMOS gated from START: the block latched at ss_cold,
  with START high and 0.107 uA of bias current instead of 0.775 uA. NCAS
  rising with the loop's current is what lets START go, and the reset held
  it down.
- NCAS cleared by one nfet_g5v0d10v5 W=0.42 L=20 gated from PBIAS: 15.6 us
  against 14.6 us from cold, but at ff_hot, where PBIAS sits at 0.86 V, it
  took 36 nA from NCAS and lowered it by 21 mV.

**Fix.** Two such devices in series, xmn5_ncas_reset1 and 2. PBIAS follows
VDD while the loop is off, so they clear NCAS before START rises. Once the
loop runs, PBIAS sits a unit VSG below VDD, and they take 17 nA at ff_hot
(NCAS 10 mV lower) and nothing measurable at tt or ss_cold. In the bench the
restart takes 15.8 us and the cold start 14.7 us.
Whole regulator, every block extracted (``signoff sim
signoff/ebewellbias.toml restart --corner tt,ss_cold,ff_hot``): restart_time
worst 21.31 us (ss_cold, 1000 us off, VNEG -1.8 V). From the start-up bench at
the same corners, startup_time is 23.70 us. Against the cold start in the
same order (VNEG first, 20 us ramps: 23.7, 13.3 and 7.6 us at ss_cold, tt
and ff_hot in the clean-clone ``.ci/run`` of 9abca8c), every restart is
quicker at ss_cold and tt. At ff_hot the restarts after 100 us to 1 ms off
take 7.6 to 7.8 us. After 10 us off the output leaves 0 V about 1 us sooner
than from cold, but it undershoots to -524 mV and settles at 8.2 us.

**Cost.** In the clean-clone ``.ci/run`` of commit 9abca8c, every block
extracted, the other rows moved as follows. VDD rejection at ss_cold fell
from 28.0 to 27.6 dB (24.6 to 24.3 dB at the crossing sf_cold_low,
``signoff sim corners/crossings.toml supply``). The reset's gates and their
met1 add 14 fF from PBIAS to VSS in the bias block's extraction, the kind of
load that notes/bias-pbias-coupling.rst describes. The substrate current with
VNEG's source open rose from 61.1 to 66.6 nA at ff_hot. Output mean plus and
minus 3 sigma moved by about 1.3 mV at ff_hot, -20 C. Those two changes were
not analysed. The substrate row (91.2 nA), the start-up VOUT peak (388.8 mV)
and quiescent current (55.6 uA) are unchanged.

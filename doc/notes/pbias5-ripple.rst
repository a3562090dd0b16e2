VNEG ripple on PBIAS5
=====================

SINK_REF tracked VNEG only to 0.25 % at VNEG -1.8 V (0.12 % at -1.2 V,
ss_cold), where Cf alone should hold it within a few hundredths of a
percent, and the sink's share of the current into GATE was 78 nA per volt of
VNEG (benches/blocks/feedthrough.sp, ss_cold, 200 uA, schematic). At VNEG
-1.8 V this is now the largest term in GATE's error.

The error comes through ISINK's gates, not its drain. PBIAS5 moves by 0.8 %
of VNEG's ripple at -1.2 V and 1.8 % at -1.8 V. BIAS_OK, the drain of the
bias-present pull-up, sits on a weak pull-down to VNEG and follows VNEG's
ripple by 6 % at -1.2 V and 21 % at -1.8 V, and the pull-up's Cgd carries
that onto PBIAS5. The two degenerated ISINK cells turn it into most of the
138 nA per volt that reaches SINK_REF at -1.8 V.

First attempt. ISINK and ICAS took their gates from PBIAS5 through 400 kohm
with 4 pF to VDD. SINK_REF's error fell to 0.05 %, and together with an
8 pF Ccas and a W=2 ISINK cascode (both dropped since) the ripple bench gave
66.7 to 80.6 dB over the three corners, but VDD rejection at ss_cold with no
load fell from 28.8 to 25.9 dB, below the 26 dB row. ISINK must follow
PBIAS5's own response to VDD at 100 kHz, because the tail current shares it
and the class-A balance at GATE rests on their ratio. A filter cannot tell
that response at 100 kHz from VNEG's ripple at 1 MHz.

Second attempt. Cf doubled to 16 pF (90 x 90 um) halves SINK_REF's error
and gave 60.6 dB at ss_cold, 200 uA, VNEG -1.8 V with an 8 pF Ccas
(closed-loop .ac of the feedthrough bench), but VDD rejection fell to 27.1 dB for the same reason:
SINK_REF then lags ISINK's VDD ripple at 100 kHz. Both are dropped.

The source has to go instead. In a scratch copy of the present design,
0.8 pF of MIM (20 x 20 um) from BIAS_OK to VDD held BIAS_OK still, left VDD
rejection at 28.6 dB (ss_cold, no load), and raised the closed-loop .ac of
the feedthrough bench at 200 uA, VNEG -1.8 V and 8 fF on GATE to VSS from
51.9 to 58.0 dB at ss_cold, 50.1 to 54.6 dB at tt and 51.5 to 54.8 dB at
ff_hot. That change belongs to the bias-present section.

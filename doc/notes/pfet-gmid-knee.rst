Error amplifier Gm well below plan
==================================

A 100 nA current forced into GATE moved TAP by 2.4 mV, so the amplifier's Gm
(TAP to GATE current) was 42 uS against the planned 110 uS. Every
current-referred error at GATE was 2.6 times larger than budgeted, and the
output's mismatch sigma was 28 mV at tt.

The cause is the pfet_01v8 model. Its gm/ID does not rise smoothly into weak
inversion: at L=2 it stays at 13 to 17 per volt down to about 50 nA/um and
only then jumps to 18 and above at a few nA/um (``python3 tools/gmid.py table
pfet_01v8 --l 2``). The first pair (W=8 L=2 at 2 uA, 250 nA/um) sat at gm/ID
13. The pair then went to W=24 L=1 (85 nA/um, gm/ID 17), which gave 64 uS at
tt. It is now W=96 L=1 (21 nA/um) for offset, where the table gives gm/ID
17.5, so Gm barely moved. A higher Gm would need a pair near 1 nA/um, and
more tail current would not help the output error, since the class-A
currents grow with it.

Larger Ccas
===========

VCAS follows VNEG at 1 MHz only to 2.8 to 3.9 % at 200 uA (ss_cold and tt)
and 6.4 % at ff_hot with VNEG -1.2 V, because the cascode's Cgd to the quiet
VOUT pulls its gate against Ccas's 2 pF. The pass drain copies that error,
so it is most of the drain path (benches/blocks/feedthrough.sp, schematic).

With Ccas at 8 pF (64 x 64 um) VCAS's error fell to about 0.8 %, and the
closed-loop .ac of the feedthrough bench (200 uA, 8 fF on GATE to VSS) rose
from 58.5 to 60.3 dB at ss_cold, VNEG -1.2 V, but fell from 55.6 to 54.8 dB
at tt, where the drain path had been cancelling part of the GATE path.
Start-up at tt with 20 us ramps, VNEG first, then took 61 us against the
50 us row (13 us with 2 pF). ICAS of about 1 uA charges 8 pF slowly, the
cascode stays off while VCAS rises, the loop drives GATE high meanwhile, and
VOUT dives towards VNEG and recovers on the divider current.

Dropped, and Ccas stays 2 pF. A larger Ccas needs VCAS to be charged quickly
at start-up (a pull-up that lets go once ICAS's diode conducts) before it can
pay off, and it only pays once GATE's error at VNEG -1.8 V is down.

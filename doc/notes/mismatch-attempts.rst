Output mismatch still above 4.5 mV
==================================

The output's mismatch sigma was 6.6 to 7.4 mV at every corner, and the design
target is 4.5 mV with mean plus or minus 3 sigma inside -515 to -485 mV. The
ranking and the error budget are in doc/mismatch.rst. Three attempts went
further than the design that was kept, and each was stopped by another
margin. Sigma figures below are at tt, 27 C, VNEG -1.5 V on the schematic
(``signoff sim signoff/ebewellbias.toml dc --corner tt --samples 30 --at
temp=27 --at vneg=-1.5``).

First attempt. The pair, the PBIAS units and the beta multiplier's NMOS units
went to four times their area, and the diode loads and IOUT copies to W=12
L=12, which also lowers their gm/ID to about 13. Sigma fell to 4.99 mV, and
to 4.5 mV with the second attempt's NMOS sizes and the two cascodes. The
phase margin at ff_hot and 200 uA then fell from 61.7 to 37.8 deg (stability
bench), and it came back to 60.0 deg with only the loads returned to W=8
L=4. Three gates of W=12 L=12 on load_ground put its pole inside the loop.
W=6 L=6 kept 57 deg but lost 0.4 dB of VNEG rejection at tt, 200 uA, VNEG
-1.8 V (ripple bench), so the loads went back to W=8 L=4. The pair stays at
L=1 for the same reason, since W=96 L=2 lost 0.3 dB against W=96 L=1.

Second attempt. The beta multiplier's NMOS units and every copy of them went
to W=24 L=12. VDD rejection at ss_cold with no load then read 25.2 dB
(supply bench), under the 26 dB row, and 32.5 dB with those devices back at
W=8 L=4. Fifteen large gates on NBIAS slow it enough that it no longer follows
the beta multiplier at 100 kHz. W=16 L=8 gave 28.9 dB and W=12 L=6 gave
31.0 dB, which is what was kept. Sixteen times the area is not possible in
any case, because neither fet model has a bin for L=24 or L=32, and ngspice
stops with "could not find a valid modelname".

Third attempt. The driver's PMOS diode and mirror cells went to twice their
area (W=45 L=2.8). The phase margin at ff_hot and 200 uA fell from 57.2 to
50.8 deg, because IOUT carries the gates of six cells behind only 1/gm of the
degenerated diode. This was dropped, since the cells hold only 1.6 mV of
sigma.

The kept design reaches 5.05 to 5.79 mV over the corners and -478.7 to
-519.5 mV at mean plus or minus 3 sigma (``signoff sim
signoff/ebewellbias.toml dc --samples 30``). The largest term left is the sink
and its reference.

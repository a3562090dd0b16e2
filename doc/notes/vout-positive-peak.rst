Output driven positive while the regulator is not running
=========================================================

Whenever VREF is up and the loop is not, the divider pulls VOUT towards
VREF, which forward-biases the p-wells of the load. The rows
startup_vout_peak and sweep_vout_peak limit that peak to 300 mV.

First attempt. An isolated NMOS clamps VOUT to VSS while NOVNEG is high, with
NOVNEG pulled up from PBIAS5. It only covered VNEG missing, and only once the
bias ran: 376 mV at tt on 1000 us ramps with VNEG first, 266 mV with VDD first.

Second attempt. NOVNEG is pulled up by 1 Mohm of poly, so the NMOS clamp
follows VDD from 0 V, and a 5 V PMOS from VOUT to VSS, gated by BIAS_OK,
holds VOUT while VNEG is up and the bias is not. Worst case 328 mV at
ss_cold, 1000 us ramps, VNEG first, during power-down: between VDD 1.35 V
and 1.05 V the class-A driver has no headroom left and the loop lets go, but
the bias still runs, so BIAS_OK stays high and neither clamp acts. A DC sweep
of VNEG with VDD up also showed a window (-0.975 to -0.905 V at ss_cold) in
which the park had already pulled GATE to VNEG while the clamp, gated by the
analog NOVNEG level with its source on VOUT, had lost its drive, so VOUT sat
at +600 mV. The start-up bench's ripple had swept VNEG across that window
and hidden it.

Third attempt, now in the circuit. One full-swing signal, PARK, parks GATE,
turns both VOUT clamps on and turns ISINK and ICAS off, so GATE is never
parked while VOUT is free. A Schmitt trigger between VDD and VNEG makes PARK
from REQ, which is pulled up by 2 Mohm and pulled down only while both the
VNEG sense and a driver-headroom comparator conduct. The comparator copies
the current of a 5 V PMOS diode, like the driver's, into a resistor to VNEG,
and trips at VDD of 1.55 V at ss_cold (tt and ff_hot lower, each above the
VDD at which its loop lets go). The NMOS clamp's body sits on VNEG, so once
VNEG is up the body effect starves it at low VDD (556 mV at ss_cold, VDD
near 1.1 V); a 5 V PMOS clamp gated by RUN, the Schmitt trigger's output,
now takes over there with at least 1.2 V of drive. The headroom comparator's
resistor first returned to VNEG directly and pulled an undriven VNEG up to
391 mV (undriven_vneg, tt); it now returns through the VNEG sense device.

With this, ``signoff sim signoff/ebewellbias.toml sweep`` gives at most
34 mV at ss_cold and 11 mV at tt and ff_hot, and the start-up bench's worst
peak is 266 mV (ss_cold, 1000 us ramps, VDD first), from the schematic.

On the extracted core the row is missed again: 387.8 mV at ss_cold, 1000 us
ramps, VDD first, at VDD 1.17 V while VNEG is still missing
(``signoff run signoff/ebewellbias.toml``, extracted). There the NMOS clamp's
gate, PARK, follows VDD, and at 1.17 V and -20 C it is barely above the
clamp's threshold with VOUT's 0.4 V under its source. The peak was 266 mV on
the schematic before PARK's driver became a long-channel device for its slew
limit (notes/park-slew.rst), and the present schematic reads 384.3 mV, so the
slew change moved it, not the extraction. The row stays on the pending list.

Fourth attempt, in a scratch copy of that run with the extracted netlist
edited (not kept). VOUT follows VREF at about 0.88 of its level while no
clamp conducts, and the bench's VREF rises with VDD. At ss_cold and -20 C
PARK's pull-up, xpark_p (W=0.42 L=8), passes almost nothing below VDD of
1.1 V, so PARK stays near 0 V and the peak comes at VDD 1.17 V. A W=1 L=0.5
pull-up, with or without 1 Mohm in series to keep PARK's slew limit, lifts
PARK early and gives 301.9 and 302.2 mV, at VDD 0.94 V, and with the NMOS
clamp widened from W=4 to W=16 as well 300.5 mV. There PARK is 0.81 V and
the clamp is just reaching its threshold, so a clamp gated from VDD cannot
act much earlier. A native 5 V NMOS (nfet_05v0_nvt, W=4 L=1) beside the
clamp gave 346 mV, because it is not yet conducting with its gate at 0 V
in that corner. The row stays on the pending list at 388.1 mV; the analysis
puts its floor near 300 mV for any clamp driven from VDD at ss_cold.

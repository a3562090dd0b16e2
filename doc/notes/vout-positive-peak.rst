Output driven positive while the regulator is not running
=========================================================

Whenever VREF is up and the loop is not, the divider pulls VOUT towards
VREF, which forward-biases the p-wells of the load. The start-up row
startup_vout_peak limits that peak to 300 mV.

First attempt. An isolated NMOS clamps VOUT to VSS while NOVNEG is high, with
NOVNEG pulled up from PBIAS5. It only covered VNEG missing, and only once the
bias ran: 376 mV at tt on 1000 us ramps with VNEG first, 266 mV with VDD first.

Second attempt. NOVNEG is pulled up by 1 Mohm of poly, so the NMOS clamp
follows VDD from 0 V, and a 5 V PMOS from VOUT to VSS, gated by BIAS_OK,
holds VOUT while VNEG is up and the bias is not. Worst case 328 mV at
ss_cold, 1000 us ramps, VNEG first, during power-down: between VDD 1.35 V
and 1.05 V the class-A driver has no headroom left and the loop lets go, but
the bias still runs, so BIAS_OK stays high and neither clamp acts. The other
eleven cases are at most 281 mV.

A detector that tracks the driver's own headroom rather than the bias would
close the gap. It is not built yet and the row stays on the pending list.

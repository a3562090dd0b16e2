Park never released with low passives
=====================================

At the crossing ss_cold_rc_low (ss, -20 C, VDD 1.62 V, res and cap low,
VNEG -1.2 V) the regulator stayed parked: PARK at VDD, GATE at VNEG and VOUT
at +13 mV with no load. The headroom comparator's release threshold had moved
above 1.62 V. Its replica and copy were W=4 L=2 5 V PMOS, in moderate
inversion at the trip, so the larger currents that low resistors give raised
their VSG, and the W=1 L=1 comparator needed a large overdrive to sink the
microamp of REQ's pull-up. The replica and copy went to W=8 L=2 and the
comparator to W=4 L=1 (both resized since, park-release-mismatch.rst). The
sweep bench at that corner then regulated after the
VDD dip, and still does with VDD at 1.56 V
(``signoff sim corners/crossings.toml sweep --corner ss_cold_rc_low --at
vdd=1.56``, schematic). The cost is at ff_hot, where the threshold falls to
about 1.0 V and the loop lets go first, so the VDD sweep's peak rose from
26 to 214 mV against the 300 mV row.

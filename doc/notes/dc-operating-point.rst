Mismatch sample stuck in an operating point
===========================================

After the park decision became a Schmitt trigger, one of the 30 mismatch
samples of the dc bench (ss_cold, -20 C, VNEG -1.8 V, sample 1) read
+126 mV at no load and -494 mV at 200 uA, which took the output_high row to
-136.5 mV at 3 sigma. The bench took the output from ``op``, and a circuit
with a latch in it has more than one operating point, so the solver could
settle in a state that power-up never reaches. The dc bench was changed to
power the regulator up in a transient (VDD first, both supplies up in 4 us)
and read the output at no load from 38 to 40 us and at 200 uA from 78 to
80 us; those readings were later moved to 118 to 120 us and 158 to 160 us,
after a part still starting was read (doc/notes/ripple-phase-substrate.rst,
the section on a slower start-up). The same
30 samples then gave -479.3 mV worst (mean + 3 sigma, ff_hot, -20 C)
(``signoff sim signoff/ebewellbias.toml dc --corner ss_cold,ff_hot
--samples 30``, with error_amp and divider extracted). Each run takes about
4 s instead of 2 s.

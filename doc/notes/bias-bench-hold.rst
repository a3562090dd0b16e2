Bias bench read its final values before the loop had settled
============================================================

The bias testbench held VDD for 30 us after its 20 us ramp and took every
final figure, and the 90 % point of the start-up time, from the last sample.
With the present W=16 L=16 PBIAS units the loop at ss_cold starts only about
14 us after VDD is up, and 30 us after the ramp the unit current was 0.69 uA
against 0.775 uA at the operating point (11 % short). The start-up time was
therefore measured against a wrong final value, and every current after the
ramp read low. At tt the shortfall was 0.4 %.

The hold is now 100 us. After it every figure of the 20 us ramp matches the
``.op`` value to five digits at tt, ss_cold and ff_hot
(``signoff sim corners/crossings.toml bias --corner tt,ss_cold,ff_hot -j 2``,
schematic).

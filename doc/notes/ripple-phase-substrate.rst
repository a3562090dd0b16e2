Substrate current at other ripple phases
========================================

The start-up bench started VNEG's ripple at one phase and took 20 ns steps.
With the phase swept and 2.5 ns steps (``signoff sim
signoff/ebewellbias.toml startup --corner ff_hot --at temp=-20 --at
phase=0,30,...,330 --at step_ns=2.5 --at ramp_us=20``, every block
extracted), fast transistors at -20 C read 103 to 174 nA against 100 nA in
both supply orders, and ff_hot read up to 105 nA. The 20 ns step had read
148 nA where 2.5 ns reads 174 nA (ff, -20 C, 180 degrees, VDD first). Three
events made the misses.

The VNEG sense's release
------------------------

The release is regenerative through xsense_hyst: RUN rises and shorts the
70 kohm under the sense, the sense's current steps up tenfold, and REQ,
sense_mid and the headroom chain fall 0.6 V in 50 ns. Summing C dV/dt over
every net with capacitance to VSUB in the core's extraction (ngspice on
signoff's run.sp with those nets saved) gave REQ 30 nA, sense_mid 17,
headroom_mid 16, headroom_gate 7, HEADROOM 5 and the resistors' inner nodes
2 to 4 nA each, at 174 nA in all.

MIMs to VNEG on REQ or sense_mid, added to the extracted netlist in scratch
copies of the configuration (ff, -20 C, 180 degrees, VDD first), read 117
(sense_mid, 11 x 11 um), 108 (REQ, 11 x 11), 97 (REQ, 22 x 22), 94 (both,
22 x 22) and 86 nA (both, 32 x 32) at the release: the sense's excess
current after the short is about 14 uA, which still slews 2 pF at 7 V/us.
The switch itself was the lever. At W=0.42 L=4 it closes as RUN slews up
rather than at its first volt, and the same case read 55 nA at the release
with no MIM (W=0.42 L=1: 101 nA; W=0.42 L=2 with a 22 x 22 um MIM on REQ:
93 nA). The switch's on-resistance leaves 25 to 37 mV of the lift while
running, and the hysteresis from release to park narrows from 149-217 mV to
125-180 mV (VNEG swept slowly, tt, ss_cold and ff_hot), still above the
ripple's 100 mV from peak to peak.

After RUN, the PARK buffer's pull-down took PARK down at 8 V/us at ff, -20 C,
and ISINK's and ICAS's switches and drains after it: 27 nA from PARK alone
and 92 nA in all at 0 degrees. The pull-down is now L=20 (87 nA there); the
pull-up, which parks, keeps L=8.

The driver's turn-on near the top of the VDD ramp
-------------------------------------------------

With its switch off, mirror_drain lagged 0.2 V behind the rising VDD. When
the error amplifier first pulled IOUT down, at VDD of about 1.89 V at ff,
-20 C, the mirror lifted it 0.3 V in 20 ns: 55 nA through its 2.4 fF, 136 nA
in all, in either supply order. A keeper PMOS (W=0.42 L=8) now holds it at
VDD while READY is high, through an inverter on READY. The first inverter
(W=0.42 L=1) swung NREADY from VNEG to VDD in 40 ns when the sink became
ready, 78 nA through NREADY's 1 fF, so its pull-up is now L=20 and its
pull-down L=8. A second keeper on isink_drain, gated by RUN, was tried and
dropped: its gate lengthened RUN's route from 2.4 to 3.1 fF to VSUB, and
RUN's fall at power-down then read 35 nA of a 98 nA peak at ff, -20 C, VNEG
first.

The pair's n-well when the bias starts
--------------------------------------

With fast transistors at -20 C the bias starts near the top of the 20 us
ramp, and the tail's turn-on lifted the pair's n-well by 0.5 V in about 1 us:
43 nA through its 69 fF, on top of 37 nA of the VDD n-wells, 110 nA in all at
120 degrees. A 22 x 22 um MIM from NCAS to VSS made it worse (123 nA at 150
degrees), and 2 pF from the n-well to VSS gave 103 against 107 nA at 90
degrees. Doubling the PBIAS
filter's capacitor to VDD, 45 to 64 um on a side (8.2 pF), slows the tail's
turn-on: 72 nA in that case, and VDD rejection at ss_cold rose from 27.6 to
27.9 dB. 90 um (16 pF) gave 77 nA and 26.4 dB. The error amplifier grew
with it, and the core with it from 520 to 584 um.

After the changes
-----------------

``make substrate-phase`` (doc/substrate-phase.rst, every block extracted)
reads at most 99.4 nA: ff, -20 C, 20 us ramps, VNEG first, ripple from 300
degrees, where the park's edge as VDD falls through 1.32 V in power-down
meets the VDD n-wells discharging (with the isink keeper RUN had 3.1 fF to
VSUB and its fall carried 35 nA of a 98 nA peak; it now has 2.1 fF). ff_hot reads at most
89.9 nA on 20 us ramps, and 1000 us ramps read at most 74.9 nA (ff, -20 C,
VDD first, 180 degrees, the VNEG sense's release) and 54.0 nA at tt, where
the locked substrate_current had read 91.2 nA. On 1000 us ramps only 0 and
180 degrees ran, and they differ by up to 21 nA.

A slower start-up, and a dc reading taken during it
---------------------------------------------------

The clean-clone ``.ci/run`` of the change read startup_time 33.7 us at
ss_cold (23.7 us before), restart_time 31.7 us (21.3 us) and
model_agreement 2.24 dB (0.75 dB), all still met, and output_high missed at
-468.3 mV (ss_cold, -20 C, VNEG -1.2 V, mean + 3 sigma of 30 samples).

Cause: the dc bench brought VDD up in 2 us and VNEG from 2 to 4 us and read
the no-load output from 38 to 40 us, and sample 22 had not finished its
start-up there (-464.0 mV; -496.4 mV with the readings 100 us later in a
scratch copy of the deck). The 8.2 pF PBIAS filter slows the start-up: in
scratch copies of that run's extracted core the start-up at ss_cold (20 us
ramps, VNEG first) reads 24.3 us with xcbias back at 45 um and 33.7 us with
xpark_n or xsense_hyst put back. A 5.8 pF filter (54 um) gave 28.2 us but
97.4 nA at ff, -20 C, 20 us ramps, VDD first, 120 degrees, too near the
substrate limit, and was not drawn.

Fix: output_high is a figure of the output in regulation, and the start-up
has its own row, so the bench changed and the circuit did not. benches/dc.sp
now reads the no-load output from 118 to 120 us, 114 us after both supplies
are up, steps the load at 120 us and reads the loaded output from 158 to
160 us. A reading counts only if VOUT moved by at most 1 mV between the end
of its window and 10 us before; otherwise the deck prints no output figure,
so the rows get no reading from it. With the load step moved into the
no-load window in a copy of the deck, it printed a 3.7 mV move and no figure
(tt, every block extracted).
``signoff sim signoff/ebewellbias.toml dc --corner ss_cold --at temp=-20 --at
vneg=-1.2 --samples 30`` then read output_high -478.5 mV, every reading
settled to within 0.1 uV.

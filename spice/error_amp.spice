* error_amp: PMOS-input pair comparing TAP with VSS, IOUT sinks from the gate driver
.subckt error_amp VDD VSS VSUB PBIAS PCAS NCAS TAP IOUT NWELL

* NMOS bodies sit in a p-well at VSS inside the deep n-well, so no switching
* node couples into the substrate. VSUB reaches only the layout's p-tap rings.
* No wire estimates here, because the drawn cell is simulated from its extraction.

* tail, 4 uA, four copies of the PBIAS unit, cascoded for VDD rejection
* Repeated units rather than one wide device, because current per micron
* depends on width in these models and the class-A balance rests on this ratio.
xtail1 tail_drain pbias_filtered VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 tail_drain pbias_filtered VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 tail_drain pbias_filtered VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 tail_drain pbias_filtered VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_cas NWELL PCAS tail_drain VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PBIAS filter, 150 kohm and 8.2 pF to VDD
* It slows the tail's turn-on when the bias starts, so the pair's n-well
* charges slowly and its 69 fF junction to the substrate injects little. With
* fast transistors at -20 C the bias starts near the top of a 20 us ramp, and
* with 4 pF the n-well then rose 0.5 V in 1 us, 43 nA on top of the ramp's
* own 37 nA; 8.2 pF takes that case from 110 to 72 nA and VDD rejection at
* ss_cold from 27.6 to 27.9 dB, but it slows the start-up at ss_cold from
* 24.3 to 33.7 us, inside the 50 us limit. 5.8 pF gave 28.2 us and
* 97.4 nA; 16 pF gave 77 nA and 26.4 dB, and a larger resistor costs VDD
* rejection too: 500 kohm left 26.9 dB at ss_cold against 30.1 dB with
* 150 kohm. Its body is VSS, so it lies over a VSS n-well between
* the tail's two VDD n-wells.
xrpbias PBIAS pbias_filtered VSS sky130_fd_pr__res_high_po w=0.35 l=161
xcbias pbias_filtered VDD sky130_fd_pr__cap_mim_m3_1 w=64 l=64

* NWELL lifted with VDD
* The tail starts near the top of a fast VDD ramp, and the pair's n-well then
* stepped by about 0.5 V in 1 us, 30 nA into the substrate through its
* 69 fF junction. About 0.2 pF from VDD makes NWELL follow a quarter of the
* ramp, which leaves a step of about 8 nA at ff_hot. It also injects VDD
* ripple into the pair's common source, which IOUT copies, so VDD rejection
* at ss_cold falls from 30.7 to 28.6 dB (27.7 dB with 12 x 12 um).
xcnwell VDD NWELL sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* pair in its own n-well on the tail
* W=96 L=1 at 2 uA (21 nA/um): gm/ID 17.5, just above the knee of the pfet_01v8
* tables, 96 um2 each for offset
xinput_tap load_tap TAP NWELL NWELL sky130_fd_pr__pfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
xinput_ground load_ground VSS NWELL NWELL sky130_fd_pr__pfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58

* diode loads, W=8 L=4 at 2 uA: gm/ID 18, VGS near 0.6 V
* Larger loads match better but move the load_ground pole into the loop
* (W=12 L=12 left 38 deg at ff_hot, 200 uA), so these stay small.
xload_tap load_tap_drain load_tap VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_ground load_ground_drain load_ground VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* load cascodes on NCAS
* They give the loads the same VDS as the IOUT copies below xiout_cas, which
* removes a 1 to 2 percent error in IOUT that moved with corner.
xload_tap_cas load_tap NCAS load_tap_drain VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_ground_cas load_ground NCAS load_ground_drain VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IOUT, x2 of the ground side (two copies of the load), cascoded
xiout1 iout_source load_ground VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xiout2 iout_source load_ground VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xiout_cas IOUT NCAS iout_source VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends error_amp

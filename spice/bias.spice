* Bias block: beta multiplier with start-up, PBIAS5 copy and cascode gate biases

.subckt bias VDD VSS VSUB PBIAS PCAS NCAS PBIAS5 PCAS5

* NMOS bodies sit in a p-well at VSS inside the deep n-well and the poly lies
* over it, so no switching node couples into the substrate. VSUB is only the
* drawn cell's substrate ring.

* PMOS mirror
* the PBIAS unit itself, W=8 L=8 at 1 uA (gm/ID 10, as at W=16 L=16), the tail's unit size;
* 64 um2 of gate keeps the n-well small, since it charges from the substrate on every VDD ramp
xmp_diode PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_mirror NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS pair, 1 to 8
* gm/ID 20 at 1 uA, W=12 L=6 for matching; the eight wide units sit at gm/ID 24
* More area here costs VDD rejection (W=24 L=12 gave 25 dB at ss_cold).
xmn_unit NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn_wide1 PBIAS NBIAS DEGEN VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn_wide2 PBIAS NBIAS DEGEN VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn_wide3 PBIAS NBIAS DEGEN VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn_wide4 PBIAS NBIAS DEGEN VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn_wide5 PBIAS NBIAS DEGEN VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn_wide6 PBIAS NBIAS DEGEN VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn_wide7 PBIAS NBIAS DEGEN VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn_wide8 PBIAS NBIAS DEGEN VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* source resistor, about 75 kohm for 1.0 uA at tt
xr_degen1 DEGEN degen1 VSS sky130_fd_pr__res_high_po w=0.35 l=17.95
xr_degen2 degen1 degen2 VSS sky130_fd_pr__res_high_po w=0.35 l=17.95
xr_degen3 degen2 degen3 VSS sky130_fd_pr__res_high_po w=0.35 l=17.95
xr_degen4 degen3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=17.95

* start-up
* The pull-up's gate is on NCAS, which sits near 0 V until the loop runs and near 0.9 V after,
* so it leaks at most about 90 nA once running (ff_hot) while it still pulls START high from cold.
xmp5_start_pull START NCAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NCAS reset: a drop of VDD leaves NCAS near 0.4 V, where the pull-up is too weak to start the
* loop quickly. While the loop is off PBIAS follows VDD, so these conduct and clear NCAS before
* START rises; once running PBIAS sits a unit VSG below VDD (0.37 to 0.86 V) and they take
* 17 nA of NCAS's 0.69 uA at ff_hot, 10 mV off NCAS (one device took 36 nA and 21 mV).
* 5 V devices for their higher threshold, in series since L=20 is the kit's longest bin.
xmn5_ncas_reset1 NCAS PBIAS ncas_reset VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn5_ncas_reset2 ncas_reset PBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sense, a copy of the unit so it outsinks the pull-up at every corner
xmn_start_sense START NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
* injector, PBIAS into NBIAS, reverse biased once START is low
xmn_start PBIAS START NBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PBIAS5 copy
* same device as the unit, so the 1 uA tracks over process and temperature
xmn_copy copy_drain NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
* cascode, so PBIAS5's swing with VDD does not reach the copy's drain
xmn_copy_cas PBIAS5 NCAS copy_drain VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the ISINK cell of gate_driver: W=16 L=2 over 200 kohm, gm/ID about 16, gm R near 3 at tt
xmp5_diode pbias5_drain PBIAS5 pbias5_source VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr5_diode VDD pbias5_source VSS sky130_fd_pr__res_high_po w=0.35 l=215
* The diode is cascoded like ISINK's cells, so both see the same VSD. Without
* it ISINK ran 1.8 to 2.9 percent below the diode.
xmp5_diode_cas PBIAS5 PCAS5 pbias5_drain VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PCAS
* The resistor drop sets the tail's VSD, since the replica below it matches the cascode's VSG.
xr_pcas1 VDD pcas_r1 VSS sky130_fd_pr__res_high_po w=0.35 l=92
xr_pcas2 pcas_r1 pcas_r2 VSS sky130_fd_pr__res_high_po w=0.35 l=92
xr_pcas3 pcas_r2 pcas_r3 VSS sky130_fd_pr__res_high_po w=0.35 l=92
xr_pcas4 pcas_r3 pcas_r4 VSS sky130_fd_pr__res_high_po w=0.35 l=92
xr_pcas5 pcas_r4 pcas_r5 VSS sky130_fd_pr__res_high_po w=0.35 l=92
xr_pcas6 pcas_r5 PCAS_TOP VSS sky130_fd_pr__res_high_po w=0.35 l=92
* cascode replica: eight W=8 L=1 in series carry 0.5 uA at the density of one W=8 L=1 at 4 uA.
* A single narrow device would not do, because pfet_01v8 current per um changes with W.
xmp_pcas1 PCAS PCAS pcas_s1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_pcas2 pcas_s1 PCAS pcas_s2 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_pcas3 pcas_s2 PCAS pcas_s3 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_pcas4 pcas_s3 PCAS pcas_s4 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_pcas5 pcas_s4 PCAS pcas_s5 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_pcas6 pcas_s5 PCAS pcas_s6 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_pcas7 pcas_s6 PCAS pcas_s7 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_pcas8 pcas_s7 PCAS PCAS_TOP VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* half-unit sink, two units in series
xmn_pcas1 PCAS NBIAS pcas_n1 VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn_pcas2 pcas_n1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* NCAS
* about half a unit, one W=4 L=10
* NCAS needs no matching, so one narrow device does, with little gate on PBIAS
* and little n-well. W=4 L=8 ran 13 % above half a unit (narrow channel), and
* L=10 brings the IOUT mirror's VDS inside 0.15 to 0.3 V at ff_hot.
xmp_ncas NCAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode replica: eight W=4 L=1 in series at the density of one W=4 L=1 at 4 uA
xmn_ncas1 NCAS NCAS ncas_s1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_ncas2 ncas_s1 NCAS ncas_s2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_ncas3 ncas_s2 NCAS ncas_s3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_ncas4 ncas_s3 NCAS ncas_s4 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_ncas5 ncas_s4 NCAS ncas_s5 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_ncas6 ncas_s5 NCAS ncas_s6 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_ncas7 ncas_s6 NCAS ncas_s7 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_ncas8 ncas_s7 NCAS NCAS_FOOT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* foot resistor, set low in the VDS window to keep NCAS low
xr_ncas1 NCAS_FOOT ncas_r1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr_ncas2 ncas_r1 ncas_r2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr_ncas3 ncas_r2 ncas_r3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr_ncas4 ncas_r3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100

* PCAS5
xr_pcas5_1 VDD pcas5_r1 VSS sky130_fd_pr__res_high_po w=0.35 l=101
xr_pcas5_2 pcas5_r1 pcas5_r2 VSS sky130_fd_pr__res_high_po w=0.35 l=101
xr_pcas5_3 pcas5_r2 pcas5_r3 VSS sky130_fd_pr__res_high_po w=0.35 l=101
xr_pcas5_4 pcas5_r3 pcas5_r4 VSS sky130_fd_pr__res_high_po w=0.35 l=101
xr_pcas5_5 pcas5_r4 pcas5_r5 VSS sky130_fd_pr__res_high_po w=0.35 l=101
xr_pcas5_6 pcas5_r5 pcas5_r6 VSS sky130_fd_pr__res_high_po w=0.35 l=101
xr_pcas5_7 pcas5_r6 pcas5_r7 VSS sky130_fd_pr__res_high_po w=0.35 l=101
xr_pcas5_8 pcas5_r7 PCAS5_TOP VSS sky130_fd_pr__res_high_po w=0.35 l=101
* cascode replica: four W=8 L=1 in series at the density of the W=8 L=1 cascode at 2 uA
xmp5_pcas5_1 PCAS5 PCAS5 pcas5_s1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp5_pcas5_2 pcas5_s1 PCAS5 pcas5_s2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp5_pcas5_3 pcas5_s2 PCAS5 pcas5_s3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp5_pcas5_4 pcas5_s3 PCAS5 PCAS5_TOP VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* half-unit sink; at ss_cold it runs with about 50 mV across it
xmn_pcas5_1 PCAS5 NBIAS pcas5_n1 VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn_pcas5_2 pcas5_n1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends bias

* gate_driver: class-A drive of the pass gate between VDD and VNEG
.subckt gate_driver VDD VNEG VSS VSUB PBIAS5 PCAS5 IOUT GATE ICAS PARK RUN BIAS_OK

* The resistors of the VDD-side cells have their bodies on VSS and lie over
* the deep n-well's VSS n-well. Over a VDD n-well their area would add to
* the VDD junction to the substrate, which charges on every VDD ramp.

* The driver's diode sets the IOUT node at VDD - VSG - I R, and the error
* amplifier's output mirror and its cascode must fit below it, so the cells
* run at low density (W/L = 16 at 2 uA, gm/ID 20, VSG 0.93 V at tt) over
* only 50 kohm (0.1 V, gm R near 2). W=16 L=1 rather than W=32 L=2 gives the
* same VSG within 20 mV on 42 % of the n-well, which charges into the
* substrate on every VDD ramp. The quarter gate area doubles the cells' VT
* mismatch, yet with 30 samples output_high and output_low came out 0.3 and
* 1.3 mV further inside their limits than before.

* PMOS diode, fed by the error amplifier's IOUT, two driver cells
xdiode1 diode_drain IOUT diode_source1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiode2 diode_drain IOUT diode_source2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrdiode1 VDD diode_source1 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrdiode2 VDD diode_source2 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xdiode_cas IOUT PCAS5 diode_drain VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* x2 mirror into GATE, four driver cells
* The output cascode is kept narrow (W=8) because its drain junction to the
* VDD n-well is GATE capacitance to a quiet node.
xmirror1 mirror_drain IOUT mirror_source1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmirror2 mirror_drain IOUT mirror_source2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmirror3 mirror_drain IOUT mirror_source3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmirror4 mirror_drain IOUT mirror_source4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrmirror1 VDD mirror_source1 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrmirror2 VDD mirror_source2 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrmirror3 VDD mirror_source3 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5
xrmirror4 VDD mirror_source4 VSS sky130_fd_pr__res_high_po w=0.35 l=53.5

* output switch and cascode
* The switch's gate sits on READY, which follows VNEG, and its channel charge
* feeds VNEG's ripple through the cascode into GATE. That current cancels the
* one GATE loses to quiet nodes (its wiring and the mirror's own drain).
* W=10 is sized for 8 fF of GATE wiring to quiet nets, so check the two together.
xmirror_switch mirror_switch READY mirror_drain VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmirror_cas GATE PCAS5 mirror_switch VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ISINK cell: W=16 L=2 over 200 kohm at 1 uA, the same cell as the PBIAS5
* diode in bias. The 0.2 V drop gives gm R near 4, so the class-A balance at
* GATE rests on resistor matching more than on the 5 V PMOS threshold.

* ISINK, two ISINK cells, cascoded and switched
* The switches see 3.3 V of gate drive when on, so minimum size is enough.
xisink1 isink_drain PBIAS5 isink_source1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xisink2 isink_drain PBIAS5 isink_source2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrisink1 VDD isink_source1 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xrisink2 VDD isink_source2 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xisink_cas isink_switch PCAS5 isink_drain VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xisink_switch SINK_REF PARK isink_switch VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ICAS, one ISINK cell, for the pass cascode's reference
xicas icas_drain PBIAS5 icas_source VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xricas VDD icas_source VSS sky130_fd_pr__res_high_po w=0.35 l=215
xicas_cas icas_switch PCAS5 icas_drain VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xicas_switch ICAS PARK icas_switch VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink reference diode, isolated, degenerated
* W=4 L=2 at 2 uA keeps VDS(sat) near 0.1 V; 50 kohm drops 0.1 V.
xsink_diode SINK_REF SINK_REF sink_ref_source VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink_ref sink_ref_source VNEG VNEG sky130_fd_pr__res_high_po w=0.35 l=53.5
* Cf 8.2 pF holds SINK_REF on VNEG at 1 MHz against ISINK's output conductance
xcf SINK_REF VNEG sky130_fd_pr__cap_mim_m3_1 w=64 l=64

* sink x4, four copies of the diode and its resistor
xsink1 GATE SINK_REF sink_source1 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 GATE SINK_REF sink_source2 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink3 GATE SINK_REF sink_source3 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink4 GATE SINK_REF sink_source4 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsink1 sink_source1 VNEG VNEG sky130_fd_pr__res_high_po w=0.35 l=53.5
xrsink2 sink_source2 VNEG VNEG sky130_fd_pr__res_high_po w=0.35 l=53.5
xrsink3 sink_source3 VNEG VNEG sky130_fd_pr__res_high_po w=0.35 l=53.5
xrsink4 sink_source4 VNEG VNEG sky130_fd_pr__res_high_po w=0.35 l=53.5

* compensation, Rz over the VNEG p-well, Cc bottom plate on VNEG
* 80 kohm and 20 pF put the zero near 100 kHz, below the 0.16 to 1.2 MHz UGF
xrz GATE zero VNEG sky130_fd_pr__res_high_po w=0.35 l=86
xcc zero VNEG sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* park decision
* One signal, PARK, parks GATE, clamps VOUT and switches ISINK and ICAS off,
* so GATE is never parked while VOUT is free. REQ asks for it: a 2 Mohm
* pull-up makes REQ follow VDD from 0 V, and it is pulled low only through
* both the VNEG sense and the headroom comparator. A Schmitt trigger between
* VDD and VNEG makes PARK full swing, so the clamp's drive does not depend on
* VOUT.
xreq_load VDD REQ VSS sky130_fd_pr__res_high_po w=0.35 l=2150
xheadroom_ok REQ headroom_gate sense_mid VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense sense_mid VSS sense_source VNEG sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VNEG hysteresis
* While parked, 70 kohm under the sense lifts its threshold, so VNEG must go
* 125 to 180 mV deeper to release than to park again (release at -1.00 V at
* ss_cold with VNEG swept slowly).
* The start-up's 50 mV of ripple would otherwise toggle PARK at 1 MHz while
* VNEG ramps through the threshold. RUN shorts the resistor once running.
* The short is weak, W=0.42 L=4, so it closes as RUN slews up rather than
* at its first volt: with a W=1 L=0.5 switch the sense's current stepped up
* at once, and sense_mid, REQ and the headroom chain fell 0.6 V in 50 ns,
* 174 nA into the substrate at ff, -20 C. The switch leaves 25 to 37 mV of
* the lift while running.
xrsense_hyst sense_source VNEG VNEG sky130_fd_pr__res_high_po w=0.35 l=75
xsense_hyst sense_source RUN VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* driver headroom
* The replica is a 5 V PMOS diode, so HEADROOM_REF follows VDD less a 5 V
* PMOS VSG, as IOUT follows VDD less the driver's, and its current is
* HEADROOM_REF over 0.84 Mohm. The copy feeds that current into a wide NMOS
* diode over HEADROOM's 0.55 Mohm, and the comparator, at the diode's L with
* an eighth of its W, mirrors it against REQ's pull-up. The diode runs in
* weak inversion (gm/ID 21 at 7 nA/um, ss_cold), so the threshold cancels
* and the regulator runs once the resistor drop exceeds about
* n kT/q ln(8 Ipullup / Icopy). That drop grows with temperature, as the
* loop's need does: at 105 C at the ff and fs corners the error amplifier's
* output stack lets go with IOUT still at 0.2 to 0.25 V, where the replica
* alone sees a small VSG.
* Mismatch moves the release through the copy's current and the
* comparator's offset, and each counts in proportion to the part of VDD
* left on HEADROOM_REF at the release. Replica and copy are therefore long
* and narrow, W=4 L=16: at about 0.2 uA (50 nA/um) they run at gm/ID 9.5, not
* the 20 of a W=8 L=2 pair (gm/ID tables, ss_cold), on four times its gate
* area, and their VSG of 1.32 V leaves 0.19 V on HEADROOM_REF at the
* release, which sets the resistor at 0.84 Mohm. The comparator (W=4 L=4)
* and the diodes (W=16 L=4) have eight times the gate area of W=2 L=1 and
* W=8 L=1 at the same W/L. With 30 samples the release at VNEG -1.2 V has a
* sigma of 4.6 mV at tt, ss_cold and ff_hot (park_release_vdd).
* In the sweep bench the park asserts at VDD of 1.26 to 1.53 V over the
* corners of make corners, each before VOUT moves 10 mV, and releases 30 to
* 50 mV higher. xheadroom_hyst shorts 54 um of the resistor while running,
* which raises the park by about 20 mV of VDD without moving the release,
* so the park comes earlier on a falling VDD. That switch works against the
* Schmitt trigger, so REQ steps back as RUN falls. The resistor returns
* through the VNEG sense rather than to VNEG, so an undriven VNEG takes no
* current.
xheadroom_replica HEADROOM_REF HEADROOM_REF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrheadroom_ref HEADROOM_REF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=900
xheadroom_copy headroom_gate HEADROOM_REF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xheadroom_diode1 headroom_gate headroom_gate HEADROOM VNEG sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xheadroom_diode2 headroom_gate headroom_gate HEADROOM VNEG sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrheadroom HEADROOM headroom_mid VNEG sky130_fd_pr__res_high_po w=0.35 l=537.5
xrheadroom_hyst headroom_mid sense_mid VNEG sky130_fd_pr__res_high_po w=0.35 l=53.75
xheadroom_hyst headroom_mid RUN sense_mid VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Schmitt trigger, REQ to RUN
* The output pair is long (W=0.42 L=4), so RUN slews at a few V/us into its
* 1 pF. The sense's release is regenerative through xsense_hyst, and with
* W=1 L=1 it took sense_mid, REQ and headroom_mid 0.9 V down in 40 ns, 260 nA
* into their few fF to the substrate. p1 and n1 against the feedback pair
* still set the thresholds.
xschmitt_p1 schmitt_p REQ VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xschmitt_p2 RUN REQ schmitt_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xschmitt_pf VNEG RUN schmitt_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xschmitt_n1 schmitt_n REQ VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xschmitt_n2 RUN REQ schmitt_n VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xschmitt_nf VDD RUN schmitt_n VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slew limits on RUN and PARK
* Both swing between VNEG and VDD, up to 3.8 V, and their routes keep a few
* fF to the substrate, so a nanosecond edge alone would push several hundred
* nA into VSUB. 1 pF on each, charged by long-channel drivers, stretches the
* edges to microseconds. The park still acts well within a 20 us supply ramp.
xcrun RUN VNEG sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcpark PARK VNEG sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* PARK buffer
* The pull-down releases the park, and at L=8 it took PARK down at 8 V/us
* at ff, -20 C, with ISINK's and ICAS's switches and their drains after it:
* 92 nA into the substrate at the release, 87 nA with L=20; the pull-up,
* which parks, keeps L=8.
xpark_p PARK RUN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_n PARK RUN VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sink-ready gate for the mirror
* The mirror may only push GATE once the sink holds it. Cf takes about 4 us
* to charge to its operating point after ISINK switches on, and a mirror that
* ran first would slam GATE high and pull VOUT towards VNEG. READY falls once
* SINK_REF is a threshold above VNEG.
xready_load READY VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready READY SINK_REF VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keeper on the mirror's drain
* While the output switch is off, nothing holds mirror_drain: on a VDD ramp
* it lags 0.2 V behind VDD, and when the error amplifier first pulls IOUT
* down near the top of the ramp the mirror lifts it 0.3 V in 20 ns, 55 nA
* into its 2.4 fF to the substrate at ff, -20 C, in either supply order. A
* long PMOS holds it at VDD while READY is high, through an inverter on
* READY. The inverter is long too (pull-up L=20), since NREADY swings from
* VNEG to VDD when the sink is ready: at L=1 that edge took 40 ns and put
* 78 nA into NREADY's 1 fF to the substrate.
xready_invert_p NREADY READY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_invert_n NREADY READY VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmirror_keep mirror_drain NREADY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias-present detector, powered from VSS and VNEG once VDD is gone
* An ISINK cell pulls BIAS_OK up to VDD only while the bias runs; two long
* isolated NMOS pull it towards VNEG otherwise. The inverter between VSS and
* VNEG drives NOVDD, which parks GATE without needing VDD.
xbias_ok BIAS_OK PBIAS5 bias_ok_source VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrbias_ok VDD bias_ok_source VSS sky130_fd_pr__res_high_po w=0.35 l=215
* 0.8 pF holds BIAS_OK on VDD at 1 MHz. Without it BIAS_OK follows VNEG's
* ripple by 6 to 21 %, and the pull-up's Cgd carries that onto PBIAS5 and
* through ISINK into GATE: 52.0 against 58.2 dB at ss_cold, 200 uA, VNEG -1.8 V.
xcbias_ok BIAS_OK VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbias_weak1 BIAS_OK VSS weak_mid VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbias_weak2 weak_mid VSS VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvert_p NOVDD BIAS_OK VSS VSS sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_n NOVDD BIAS_OK VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GATE parked at VNEG while either supply is missing
* Sized to hold GATE against a full 16 uA from the mirror with millivolts.
xpark_vneg GATE PARK VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_vdd GATE NOVDD VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gate_driver

* pass_device: isolated 5 V NMOS pass device and cascode, VCAS reference, VOUT clamp
.subckt pass_device VOUT GATE VNEG VSS VSUB ICAS PARK RUN BIAS_OK

* No wire estimates here, because the drawn cell is simulated from its extraction.

* pass device, source and p-well on VNEG
* W=100 L=0.5 nf=10: VGS 0.75 V at 15 uA, 1.0 V at 215 uA in ss_cold,
* so the sink keeps 0.58 V of headroom at ff_hot with no load
xpass drain GATE VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=14.5 pd=210 ps=210

* cascode, same p-well; its source follows VNEG through VCAS
* L=1 for gain: the pass current's ripple through its drain is the cascoded
* output conductance, gds of the pass device times gds/gm of the cascode.
xcascode VOUT ICAS drain VNEG sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 nf=20 ad=29 as=29 pd=420 ps=420

* VCAS, on the ICAS node: ICAS into a narrow diode over a resistor
* 250 kohm gives the pass device 0.23 to 0.39 V of VDS at 200 uA and VNEG
* -1.2 V over the corners, and leaves the cascode 0.31 to 0.46 V.
xdiode ICAS ICAS source_diode VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrcas source_diode VNEG VNEG sky130_fd_pr__res_high_po w=0.35 l=268
xccas ICAS VNEG sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* VOUT clamps while parked
* The NMOS holds the divider current (9 uA from VREF) near VSS while VNEG is
* missing, with PARK at VDD. Once VNEG is up its body sits below VOUT and the
* body effect starves it at low VDD, so the PMOS on RUN takes over, with
* RUN at VNEG and at least 1.2 V of drive. In regulation the NMOS gate sits at
* VNEG and the PMOS gate at VDD, both well off.
xclamp VSS PARK VOUT VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp_run VSS RUN VOUT VSS sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* VOUT clamp while VNEG is up but the regulator is not running
* BIAS_OK sits at VNEG until the bias runs, so this PMOS holds VOUT near VSS
* against the divider while VREF rises ahead of the loop. Once running its
* gate goes to VDD. Its n-well is on VSS, the higher end in regulation.
xclamp_idle VSS BIAS_OK VOUT VSS sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends pass_device

* ebewellbias model: the regulator with its loop cut at IOUT and VOUT and
* GATE held, included by ports.sp and port_noise.sp. point.spice, written by
* model/bench.py into the run folder, gives the netlists and the operating
* point (v_iout, v_gate, v_out) that the held sources sit at.
vvdd VDD 0 dc {vdd} ac 0
vvneg VNEG 0 dc {vneg} ac 0
vvref vref_source 0 0.6
rvref vref_source VREF 1k
vvsub VSUB 0 0

xbias VDD 0 VSUB PBIAS PCAS NCAS PBIAS5 PCAS5 bias
xamp VDD 0 VSUB PBIAS PCAS NCAS TAP IOUT_A NWELL error_amp
xdriver VDD VNEG 0 VSUB PBIAS5 PCAS5 IOUT_D GATE ICAS PARK RUN BIAS_OK gate_driver
xpass VOUT_P GATE VNEG 0 VSUB ICAS PARK RUN BIAS_OK pass_device
xdivider VREF TAP VOUT_D 0 VSUB divider
xwells VDD 0 VNEG VSUB GATE VOUT_P wells

* the drawn core's routes, from the core's extraction, which the leaf cells
* here leave out (VSS and VSUB are both AC ground); GATE's to VNEG is held
cwire_tap TAP 0 14f
cwire_iout IOUT_D 0 22f
cwire_out VOUT_P 0 167f
cwire_icas ICAS 0 14f
cwire_icas_vneg ICAS VNEG 18f
cwire_gate GATE 0 0.3f

vamp IOUT_A 0 dc {v_iout} ac 0
vdrv IOUT_D 0 dc {v_iout} ac 0
vgate GATE VNEG dc {v_gate} ac 0
vpass VOUT_P 0 dc {v_out} ac 0
vdiv VOUT_D 0 dc {v_out} ac 0

* core: error amplifier, gate driver, pass device and divider (the drawn part)
.subckt core VDD VSS VSUB VNEG VREF VOUT PBIAS PCAS NCAS PBIAS5 PCAS5 GATE
xamp VDD VSS VSUB PBIAS PCAS NCAS TAP IOUT NWELL error_amp
xdriver VDD VNEG VSS VSUB PBIAS5 PCAS5 IOUT GATE ICAS PARK RUN BIAS_OK gate_driver
xpass VOUT GATE VNEG VSS VSUB ICAS PARK RUN BIAS_OK pass_device
xdivider VREF TAP VOUT VSS VSUB divider
.ends core

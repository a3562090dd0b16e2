* core: error amplifier, gate driver, pass device and divider (the drawn part)
.subckt core VDD VSS VSUB VNEG VREF VOUT PBIAS PCAS NCAS PBIAS5 PCAS5 GATE
xamp VDD VSS VSUB PBIAS PCAS NCAS TAP IOUT NWELL error_amp
xdriver VDD VNEG VSS VSUB PBIAS5 PCAS5 IOUT GATE ICAS PARK RUN BIAS_OK gate_driver
xpass VOUT GATE VNEG VSS VSUB ICAS PARK RUN BIAS_OK pass_device
xdivider VREF TAP VOUT VSS VSUB divider

* route estimates between the cells: 120 um of metal 2 on each divider net
cwire_ref VREF VSS 6f
cwire_tap TAP VSS 6f
cwire_out VOUT VSS 6f
.ends core

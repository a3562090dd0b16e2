* ebewellbias: isolated negative regulator, -0.50 V from VNEG
.subckt ebewellbias VDD VSS VSUB VNEG VREF VOUT
xbias VDD VSS VSUB PBIAS PCAS NCAS PBIAS5 PCAS5 bias
xcore VDD VSS VSUB VNEG VREF VOUT PBIAS PCAS NCAS PBIAS5 PCAS5 GATE core
xwells VDD VSS VNEG VSUB GATE VOUT wells

* estimates of the routes from the bias block, drawn apart from the core, to the
* core's ports, metal 2 to the quiet rail: PBIAS and PCAS about 100 um, NCAS 130 um,
* PBIAS5 20 um and PCAS5 110 um
cwire_pbias PBIAS VDD 5f
cwire_pcas PCAS VDD 5f
cwire_ncas NCAS VSS 7f
cwire_pbias5 PBIAS5 VDD 2f
cwire_pcas5 PCAS5 VDD 6f
.ends ebewellbias

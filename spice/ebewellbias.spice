* ebewellbias: isolated negative regulator, -0.50 V from VNEG
.subckt ebewellbias VDD VSS VSUB VNEG VREF VOUT
xbias VDD VSS VSUB PBIAS PCAS NCAS PBIAS5 PCAS5 bias
xcore VDD VSS VSUB VNEG VREF VOUT PBIAS PCAS NCAS PBIAS5 PCAS5 GATE core
xwells VDD VSS VNEG VSUB GATE VOUT wells
.ends ebewellbias

ebewellbias supply: 50 mV at 100 kHz on VDD
.include spice/core.spice
.include spice/ebewellbias.spice
.param iload=0

* supplies and reference
vvdd VDD 0 dc {vdd} sin({vdd} 0.05 100k)
vvneg vneg_source 0 {vneg}
rvneg vneg_source VNEG 10
vvref vref_source 0 0.6
rvref vref_source VREF 1k
vvsub VSUB 0 0

* load
cload VOUT 0 1n
iload 0 VOUT {iload}

xdut VDD 0 VSUB VNEG VREF VOUT ebewellbias

.control
set num_threads=1
save v(VDD) v(VOUT)
tran 20n 130u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=8
let vdd_pin = v(VDD)
let vout = v(VOUT)
wrdata supply.txt vdd_pin vout
.endc
.end

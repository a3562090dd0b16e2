ebewellbias ripple: 50 mV at 1 MHz on VNEG through 10 ohm
.include spice/core.spice
.include spice/ebewellbias.spice
.param iload=0

* supplies and reference
vvdd VDD 0 {vdd}
vvneg vneg_source 0 dc {vneg} sin({vneg} 0.05 1meg)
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
save v(VNEG) v(VOUT)
tran 2n 40u 0 2n
set wr_singlescale
set wr_vecnames
option numdgt=8
let vneg_pin = v(VNEG)
let vout = v(VOUT)
wrdata ripple.txt vneg_pin vout
.endc
.end

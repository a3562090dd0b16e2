ebewellbias loadstep: 10 to 200 to 10 uA in 100 ns
.include spice/core.spice
.include spice/ebewellbias.spice

* supplies and reference
vvdd VDD 0 {vdd}
vvneg vneg_source 0 dc {vneg} sin({vneg} 0.05 1meg)
rvneg vneg_source VNEG 10
vvref vref_source 0 0.6
rvref vref_source VREF 1k
vvsub VSUB 0 0

* load steps at 20 us and 45 us
cload VOUT 0 1n
iload 0 VOUT pwl(0 10u 20u 10u 20.1u 200u 45u 200u 45.1u 10u 70u 10u)
vload_sense load_sense 0 pwl(0 10u 20u 10u 20.1u 200u 45u 200u 45.1u 10u 70u 10u)

xdut VDD 0 VSUB VNEG VREF VOUT ebewellbias

.control
set num_threads=1
save v(VOUT) v(load_sense)
tran 5n 70u 0 5n
set wr_singlescale
set wr_vecnames
option numdgt=8
let vout = v(VOUT)
let load = v(load_sense)
wrdata loadstep.txt vout load
.endc
.end

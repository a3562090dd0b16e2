ebewellbias sweep: VNEG and then VDD moved slowly, without ripple, at no load
.include spice/core.spice
.include spice/ebewellbias.spice

* Slow ramps. The ripple of the start-up bench would move VNEG back and forth
* across any window where GATE is parked and VOUT is not clamped, so here
* each supply moves on its own, 2 ms each way, which is 30 times the
* divider's time constant on the 1 nF load.
* The measures below repeat these times, since .control sees no .param.
.param vneg_down_start=2.2m
.param vdd_down_start=4.6m
.param stop=7m
vvdd VDD 0 pwl(0 0 20u {vdd} {vdd_down_start} {vdd} {vdd_down_start+1m} 0.8 {vdd_down_start+2m} {vdd})
vvneg vneg_source 0 pwl(0 0 50u 0 2.05m {vneg} {vneg_down_start} {vneg} {vneg_down_start+2m} 0 {vdd_down_start-0.2m} 0 {vdd_down_start-0.1m} {vneg})
rvneg vneg_source VNEG 10
vvref vref_source 0 pwl(0 0 20u 0.6)
rvref vref_source VREF 1k
vvsub VSUB 0 0

cload VOUT 0 1n

xdut VDD 0 VSUB VNEG VREF VOUT ebewellbias

.option method=gear
.tran 100n {stop} 0 200n

.control
set num_threads=1
save v(VOUT)
run
meas tran vneg_swept max v(VOUT) from=100u to=4.4m
meas tran vdd_swept max v(VOUT) from=4.6m to=7m
meas tran vout_end find v(VOUT) at=7m
let vneg_sweep_peak = vneg_swept*1000
let vdd_sweep_peak = vdd_swept*1000
let final = vout_end*1000
echo "vout_peak_mv = $&vneg_sweep_peak"
echo "vout_peak_mv = $&vdd_sweep_peak"
echo "final_mv = $&final"
.endc
.end

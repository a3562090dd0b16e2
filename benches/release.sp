ebewellbias release: the VDD at which the park lets go, VDD raised slowly with VNEG held
.include spice/core.spice
.include spice/ebewellbias.spice

* VNEG is in place first, without ripple; VDD then rises from 0 V at 1 V/ms,
* slowly enough that REQ, the Schmitt trigger and RUN's 1 pF follow it
* within a millivolt of VDD. The ramp runs 0.4 V past the corner's VDD, so
* a part that lets go above it still reads a VDD; one that never lets go
* leaves the measure without a crossing, and the run fails.
.param vdd_top={vdd+0.4}
.param stop={50u+vdd_top*1m}
vvneg vneg_source 0 pwl(0 0 20u {vneg})
rvneg vneg_source VNEG 10
vvdd VDD 0 pwl(0 0 50u 0 {stop} {vdd_top})
vvref vref_source 0 0.6
rvref vref_source VREF 1k
vvsub VSUB 0 0

cload VOUT 0 1n

xdut VDD 0 VSUB VNEG VREF VOUT ebewellbias

.option method=gear
* KLU, as in the start-up bench
.option klu
.tran 0.5u {stop} 0 0.5u

.control
set num_threads=1
save v(VDD) v(VNEG) v(xdut.xcore.RUN)
run
* RUN swings from VNEG to VDD as the park lets go; it is read against the
* middle of the two from VDD = 0.8 V (0.85 ms), where the trigger has supply
let run_over_mid = v(xdut.xcore.RUN) - 0.5*(v(VDD) + v(VNEG))
meas tran t_release when run_over_mid=0 rise=1 from=0.85m
meas tran vdd_at_release find v(VDD) at=t_release
let release = vdd_at_release*1000
echo "vdd_release_mv = $&release"
.endc
.end

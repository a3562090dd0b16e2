ebewellbias startup: both supply orders, up and down again in reverse
.include spice/core.spice
.include spice/ebewellbias.spice
.param vneg_first=0 ramp_us=20

* timing
* The second supply starts 50 us after the first has ramped. The output is
* held 150 us, then the second supply goes down first.
.param ramp={ramp_us*1u}
.param first_up=0
.param second_up={ramp+50u}
.param second_down={second_up+ramp+150u}
.param first_down={second_down+ramp+50u}
.param stop={first_down+ramp+20u}
.param vdd_up={vneg_first ? second_up : first_up}
.param vdd_down={vneg_first ? second_down : first_down}
.param vneg_up={vneg_first ? first_up : second_up}
.param vneg_down={vneg_first ? first_down : second_down}
.param vref_rise={ramp*1.62/vdd}

* supplies; VREF ramps with VDD and is at 0.6 V once VDD is in its range
* (1.62 V), as a reference that regulates before its supply is in range
vvdd VDD 0 pwl(0 0 {vdd_up} 0 {vdd_up+ramp} {vdd} {vdd_down} {vdd} {vdd_down+ramp} 0 {stop} 0)
vvneg vneg_ramp 0 pwl(0 0 {vneg_up} 0 {vneg_up+ramp} {vneg} {vneg_down} {vneg} {vneg_down+ramp} 0 {stop} 0)
vripple vneg_source vneg_ramp sin(0 0.05 1meg)
rvneg vneg_source VNEG 10
vvref vref_source 0 pwl(0 0 {vdd_up} 0 {vdd_up+vref_rise} 0.6 {vdd_down+ramp-vref_rise} 0.6 {vdd_down+ramp} 0 {stop} 0)
rvref vref_source VREF 1k
vvsub VSUB 0 0

* programmed ramps for the measurement
vvdd_program vdd_program 0 pwl(0 0 {vdd_up} 0 {vdd_up+ramp} {vdd} {vdd_down} {vdd} {vdd_down+ramp} 0 {stop} 0)
vvneg_program vneg_program 0 pwl(0 0 {vneg_up} 0 {vneg_up+ramp} {vneg} {vneg_down} {vneg} {vneg_down+ramp} 0 {stop} 0)

* no DC load during start-up
cload VOUT 0 1n

xdut VDD 0 VSUB VNEG VREF VOUT ebewellbias

* Gear integration: trapezoidal steps make capacitor currents into VSUB ring
.option method=gear
.tran 20n {stop} 0 20n

.control
set num_threads=1
save v(VOUT) v(vdd_program) v(vneg_program) i(vvsub)
run
set wr_singlescale
set wr_vecnames
option numdgt=8
let vout = v(VOUT)
let vdd = v(vdd_program)
let vneg = v(vneg_program)
let isub = i(vvsub)
wrdata startup.txt vout vdd vneg isub
.endc
.end

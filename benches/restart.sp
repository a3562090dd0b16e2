ebewellbias restart: VDD drops and comes back while VNEG is held
.include spice/core.spice
.include spice/ebewellbias.spice
.param off_us=100

* timing
* VNEG comes up first and stays. VDD comes up 50 us after it, the regulator
* starts and holds 150 us, then VDD falls to 0 V, stays there off_us, and comes
* back. The output is held 150 us again before VDD goes down for good.
.param ramp=20u
.param off={off_us*1u}
.param vdd_up={ramp+50u}
.param vdd_drop={vdd_up+ramp+150u}
.param vdd_back={vdd_drop+ramp+off}
.param vdd_down={vdd_back+ramp+150u}
.param stop={vdd_down+ramp+20u}
.param vref_rise={ramp*1.62/vdd}

* supplies; VREF follows VDD and is at 0.6 V once VDD is in its range
* (1.62 V), as in the start-up bench
vvdd VDD 0 pwl(0 0 {vdd_up} 0 {vdd_up+ramp} {vdd} {vdd_drop} {vdd} {vdd_drop+ramp} 0
+ {vdd_back} 0 {vdd_back+ramp} {vdd} {vdd_down} {vdd} {vdd_down+ramp} 0 {stop} 0)
vvneg vneg_ramp 0 pwl(0 0 {ramp} {vneg} {stop} {vneg})
vripple vneg_source vneg_ramp sin(0 0.05 1meg)
rvneg vneg_source VNEG 10
vvref vref_source 0 pwl(0 0 {vdd_up} 0 {vdd_up+vref_rise} 0.6 {vdd_drop+ramp-vref_rise} 0.6 {vdd_drop+ramp} 0
+ {vdd_back} 0 {vdd_back+vref_rise} 0.6 {vdd_down+ramp-vref_rise} 0.6 {vdd_down+ramp} 0 {stop} 0)
rvref vref_source VREF 1k
vvsub VSUB 0 0

* programmed ramps for the measurement
vvdd_program vdd_program 0 pwl(0 0 {vdd_up} 0 {vdd_up+ramp} {vdd} {vdd_drop} {vdd} {vdd_drop+ramp} 0
+ {vdd_back} 0 {vdd_back+ramp} {vdd} {vdd_down} {vdd} {vdd_down+ramp} 0 {stop} 0)
vvneg_program vneg_program 0 pwl(0 0 {ramp} {vneg} {stop} {vneg})

* no DC load, as in the start-up bench
cload VOUT 0 1n

xdut VDD 0 VSUB VNEG VREF VOUT ebewellbias

* Gear integration, as in the start-up bench
.option method=gear
* KLU, as in the start-up bench
.option klu
.tran 20n {stop} 0 20n

.control
set num_threads=1
save v(VOUT) v(vdd_program) v(vneg_program)
run
set wr_singlescale
set wr_vecnames
option numdgt=8
let vout = v(VOUT)
let vdd = v(vdd_program)
let vneg = v(vneg_program)
wrdata restart.txt vout vdd vneg
.endc
.end

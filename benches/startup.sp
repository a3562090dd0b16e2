ebewellbias startup: both supply orders, up and down again in reverse
.include spice/core.spice
.include spice/ebewellbias.spice
.param vneg_first=0 ramp_us=20 power_down=1 phase=0 step_ns=20

* timing
* The second supply starts 50 us after the first has ramped. The output is
* held 150 us, then the second supply goes down first. With power_down=0 the
* run stops at the end of the hold, for the output after start-up alone.
.param ramp={ramp_us*1u}
.param first_up=0
.param second_up={ramp+50u}
.param second_down={second_up+ramp+150u}
.param first_down={second_down+ramp+50u}
.param stop={power_down ? first_down+ramp+20u : second_down}
.param vdd_up={vneg_first ? second_up : first_up}
.param vdd_down={vneg_first ? second_down : first_down}
.param vneg_up={vneg_first ? first_up : second_up}
.param vneg_down={vneg_first ? first_down : second_down}
.param vref_rise={ramp*1.62/vdd}

* supplies; VREF ramps with VDD and is at 0.6 V once VDD is in its range
* (1.62 V), as a reference that regulates before its supply is in range
vvdd VDD 0 pwl(0 0 {vdd_up} 0 {vdd_up+ramp} {vdd} {vdd_down} {vdd} {vdd_down+ramp} 0 {stop} 0)
vvneg vneg_ramp 0 pwl(0 0 {vneg_up} 0 {vneg_up+ramp} {vneg} {vneg_down} {vneg} {vneg_down+ramp} 0 {stop} 0)
* a charge pump's ripple has no fixed phase against the ramps: phase in degrees
vripple vneg_source vneg_ramp sin(0 0.05 1meg 0 0 {phase})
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

.csparam held_end={second_down}

* Gear integration: trapezoidal steps make capacitor currents into VSUB ring.
* step_ns is the largest time step. 20 ns smoothed the VNEG sense's release
* when it was sharper (148 against 174 nA at 2.5 ns). With the ripple from
* 0 deg at ff, -20 C, VNEG first, where the park's edge as VDD falls is the
* peak as in the highest case of make substrate-phase, 1.25, 2.5 and 5 ns
* read 95.46, 95.46 and 95.50 nA.
.param step={step_ns*1n}
.option method=gear
* KLU factors the matrix faster than the default sparse solver, and the figures
* agree within one unit of their last printed digit. It breaks .noise, which these
* transient decks do not run.
.option klu
.tran {step} {stop} 0 {step}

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
* the output at the end of the hold, averaged over the last ripple period
let held_start = held_end - 1u
meas tran vout_held avg v(VOUT) from=$&held_start to=$&held_end
let held_mv = vout_held*1000
echo "vout_mv = $&held_mv"
.endc
.end

ebewellbias dc: output at no load and full load after a power-up
.include spice/core.spice
.include spice/ebewellbias.spice

* The output is read from a transient rather than an operating point. The
* park decision is a Schmitt trigger, and an operating point can settle in
* either of its states, or halfway, where power-up takes only one.
vvdd VDD 0 pwl(0 0 2u {vdd})
vvneg vneg_source 0 pwl(0 0 2u 0 4u {vneg})
rvneg vneg_source VNEG 10
vvref vref_source 0 pwl(0 0 2u 0.6)
rvref vref_source VREF 1k
vvsub VSUB 0 0

* load: none until 40 us, then 200 uA in 100 ns
cload VOUT 0 1n
iload 0 VOUT pwl(0 0 40u 0 40.1u 200u)

xdut VDD 0 VSUB VNEG VREF VOUT ebewellbias

.option method=gear
.tran 50n 80u 0 50n

.control
set num_threads=1
save v(VOUT) i(vvdd)
run
meas tran ivdd_avg avg i(vvdd) from=38u to=40u
meas tran vout_idle avg v(VOUT) from=38u to=40u
meas tran vout_loaded avg v(VOUT) from=78u to=80u
let bias_ua = -ivdd_avg*1e6
let idle_mv = vout_idle*1000
let loaded_mv = vout_loaded*1000
let vout_mv = vector(2)
let vout_mv[0] = idle_mv
let vout_mv[1] = loaded_mv
let high = vecmax(vout_mv)
let low = vecmin(vout_mv)
echo "ivdd_ua = $&bias_ua"
echo "vout_high_mv = $&high"
echo "vout_low_mv = $&low"
.endc
.end

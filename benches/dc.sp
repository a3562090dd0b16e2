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

* The rows are figures of the output in regulation, so both are read well
* after the start-up has ended: the no-load output 114 us after both
* supplies are up, over three times startup_time's 33.7 us (ss_cold, 20 us
* ramps, VNEG first), and the loaded output 40 us after the load step.
* load: none until 120 us, then 200 uA in 100 ns
cload VOUT 0 1n
iload 0 VOUT pwl(0 0 120u 0 120.1u 200u)

xdut VDD 0 VSUB VNEG VREF VOUT ebewellbias

.option method=gear
* KLU, as in the start-up bench
.option klu
.tran 50n 160u 0 50n

.control
set num_threads=1
save v(VOUT) i(vvdd)
run
meas tran ivdd_avg avg i(vvdd) from=118u to=120u
meas tran vout_idle avg v(VOUT) from=118u to=120u
meas tran vout_loaded avg v(VOUT) from=158u to=160u
* Each reading counts only if VOUT has settled: it may move by no more
* than 1 mV between two points 10 us apart, at the end of its window and
* 10 us before. A part whose output is still moving there prints no output
* figure, so the rows get no reading from it rather than one taken during
* the start-up.
meas tran idle_before find v(VOUT) at=110u
meas tran idle_after find v(VOUT) at=120u
meas tran loaded_before find v(VOUT) at=150u
meas tran loaded_after find v(VOUT) at=160u
let drift_mv = vector(2)
let drift_mv[0] = abs(idle_after - idle_before)*1000
let drift_mv[1] = abs(loaded_after - loaded_before)*1000
let vout_drift = vecmax(drift_mv)
let bias_ua = -ivdd_avg*1e6
let idle_mv = vout_idle*1000
let loaded_mv = vout_loaded*1000
let vout_mv = vector(2)
let vout_mv[0] = idle_mv
let vout_mv[1] = loaded_mv
let high = vecmax(vout_mv)
let low = vecmin(vout_mv)
echo "ivdd_ua = $&bias_ua"
echo "vout_drift_mv = $&vout_drift"
if vout_drift > 1
  echo "dc: VOUT moved $&vout_drift mV in the 10 us before a reading; not settled, no output figure"
else
  echo "vout_high_mv = $&high"
  echo "vout_low_mv = $&low"
end
.endc
.end

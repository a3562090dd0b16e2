ebewellbias dc: output at no load and full load
.include spice/core.spice
.include spice/ebewellbias.spice
.param iload=0

* supplies and reference
vvdd VDD 0 {vdd}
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
op
let bias_ua = -i(vvdd)*1e6
echo "ivdd_ua = $&bias_ua"
dc iload 0 200u 200u
let vout_mv = v(VOUT)*1000
let high = vecmax(vout_mv)
let low = vecmin(vout_mv)
echo "vout_high_mv = $&high"
echo "vout_low_mv = $&low"
.endc
.end

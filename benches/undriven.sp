ebewellbias undriven: VDD up with VNEG's source open
.include spice/core.spice
.include spice/ebewellbias.spice

* VDD ramps in 20 us; VNEG only sees 1 Mohm and 1 nF to VSS
vvdd VDD 0 pwl(0 0 20u {vdd})
rvneg VNEG 0 1meg
cvneg VNEG 0 1n
vvref vref_source 0 pwl(0 0 20u 0.6)
rvref vref_source VREF 1k
vvsub VSUB 0 0

cload VOUT 0 1n

xdut VDD 0 VSUB VNEG VREF VOUT ebewellbias

.control
set num_threads=1
save i(vvsub) v(VNEG) v(VOUT)
tran 100n 2m 0 1u
meas tran vneg_high max v(VNEG)
meas tran vout_high max v(VOUT)
let vneg_peak = vneg_high*1000
let vout_peak = vout_high*1000
echo "vneg_peak_mv = $&vneg_peak"
echo "vout_peak_mv = $&vout_peak"
set wr_singlescale
set wr_vecnames
option numdgt=8
let isub = i(vvsub)
wrdata undriven.txt isub
.endc
.end

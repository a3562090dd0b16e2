ebewellbias model: the whole regulator's small-signal rejection and noise
.include point.spice

vvdd VDD 0 dc {vdd} ac 0
vvneg vneg_source 0 dc {vneg} ac 0
rvneg vneg_source VNEG 10
vvref vref_source 0 0.6
rvref vref_source VREF 1k
vvsub VSUB 0 0
cload VOUT 0 1n
iload 0 VOUT {iload}

xdut VDD 0 VSUB VNEG VREF VOUT ebewellbias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* rejection against frequency, from the VNEG pin and from VDD
alter @vvneg[acmag] = 1
ac dec 20 10 100meg
let vneg_re = real(v(VOUT)/v(VNEG))
let vneg_im = imag(v(VOUT)/v(VNEG))
wrdata whole_vneg.txt vneg_re vneg_im
alter @vvneg[acmag] = 0
alter @vvdd[acmag] = 1
ac dec 20 10 100meg
let vdd_re = real(v(VOUT)/v(VDD))
let vdd_im = imag(v(VOUT)/v(VDD))
wrdata whole_vdd.txt vdd_re vdd_im

* output noise, default solver (KLU breaks .noise); the summary gives
* each device's integrated noise, for the check of negative noise
noise v(VOUT) vvdd dec 10 10 1meg 1
wrdata device_noise.txt all
setplot previous
let density = onoise_spectrum
wrdata whole_noise.txt density
.endc
.end

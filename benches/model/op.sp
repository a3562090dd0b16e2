ebewellbias model: operating point of the whole regulator
.include point.spice

vvdd VDD 0 {vdd}
vvneg vneg_source 0 {vneg}
rvneg vneg_source VNEG 10
vvref vref_source 0 0.6
rvref vref_source VREF 1k
vvsub VSUB 0 0
cload VOUT 0 1n
iload 0 VOUT {iload}

xdut VDD 0 VSUB VNEG VREF VOUT ebewellbias

.control
set num_threads=1
option numdgt=10
op
let v_out = v(VOUT)
let v_tap = v(xdut.xcore.TAP)
let v_iout = v(xdut.xcore.IOUT)
let v_gate = v(xdut.GATE) - v(VNEG)
let v_run = v(xdut.xcore.RUN) - v(VNEG)
let v_park = v(xdut.xcore.PARK) - v(VNEG)
let i_vdd = -i(vvdd)
let i_vneg = i(vvneg)
print v_out v_tap v_iout v_gate v_run v_park i_vdd i_vneg
.endc
.end

ebewellbias quiescent: VDD plus VNEG current at no load
.include spice/core.spice
.include spice/ebewellbias.spice

* VDD ramps in 20 us, VNEG 10 us later
vvdd VDD 0 dc {vdd} pwl(0 0 20u {vdd})
vvneg vneg_source 0 dc {vneg} pwl(0 0 30u 0 50u {vneg})
rvneg vneg_source VNEG 10
vvref vref_source 0 dc 0.6 pwl(0 0 20u 0.6)
rvref vref_source VREF 1k
vvsub VSUB 0 0

cload VOUT 0 1n

xdut VDD 0 VSUB VNEG VREF VOUT ebewellbias

.control
set num_threads=1

* The transient proves that power-up reaches regulation. Its supply
* currents are not used: capacitor currents ring from step to step on the
* stiff VNEG node and bias any average. The currents are read from .op
* instead, which must agree with the end of the transient.
save v(VOUT) i(vvdd) i(vvneg)
tran 20n 150u 0 20n
meas tran vout_powered find v(VOUT) at=150u
op
let vout_error = abs(v(VOUT) - tran1.vout_powered)*1000
echo "vout_error_mv = $&vout_error"
if vout_error < 1
  let iq = (i(vvneg) - i(vvdd))*1e6
  let ivdd = -i(vvdd)*1e6
  let ivneg = i(vvneg)*1e6
  echo "iq_ua = $&iq"
  echo "ivdd_ua = $&ivdd"
  echo "ivneg_ua = $&ivneg"
else
  echo "quiescent: .op does not match the powered-up transient"
end
.endc
.end

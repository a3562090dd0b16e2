ebewellbias quiescent: VDD plus VNEG current at no load after power-up
.include spice/core.spice
.include spice/ebewellbias.spice

* VDD ramps in 20 us, VNEG 10 us later
vvdd VDD 0 pwl(0 0 20u {vdd})
vvneg vneg_source 0 pwl(0 0 30u 0 50u {vneg})
rvneg vneg_source VNEG 10
vvref vref_source 0 pwl(0 0 20u 0.6)
rvref vref_source VREF 1k
vvsub VSUB 0 0

cload VOUT 0 1n

xdut VDD 0 VSUB VNEG VREF VOUT ebewellbias

.control
set num_threads=1
save i(vvdd) i(vvneg) v(VOUT)
tran 20n 150u 0 20n
meas tran vout_powered find v(VOUT) at=150u
meas tran ivdd_avg avg i(vvdd) from=145u to=150u
meas tran ivneg_avg avg i(vvneg) from=145u to=150u

* A regulator that never started would draw less, so no figure is printed
* unless the output is in regulation.
if vout_powered < -0.47 & vout_powered > -0.53
  let iq = (ivneg_avg - ivdd_avg)*1e6
  let ivdd = -ivdd_avg*1e6
  let ivneg = ivneg_avg*1e6
  echo "iq_ua = $&iq"
  echo "ivdd_ua = $&ivdd"
  echo "ivneg_ua = $&ivneg"
else
  echo "quiescent: output not in regulation after power-up"
end
.endc
.end

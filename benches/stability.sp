ebewellbias stability: loop gain broken at the amplifier's TAP input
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

* regulator from its leaf blocks, loop opened between TAP and the pair
xbias VDD 0 VSUB PBIAS PCAS NCAS PBIAS5 PCAS5 bias
xamp VDD 0 VSUB PBIAS PCAS NCAS tap_in IOUT NWELL error_amp
xdriver VDD VNEG 0 VSUB PBIAS5 PCAS5 IOUT GATE ICAS PARK RUN BIAS_OK gate_driver
xpass VOUT GATE VNEG 0 VSUB ICAS PARK RUN BIAS_OK pass_device
xdivider VREF TAP VOUT 0 VSUB divider
xwells VDD 0 VNEG VSUB GATE VOUT wells

* the drawn core's routes on the loop's nets, from the core's extraction, which
* the leaf cells here leave out (VSS and VSUB are both AC ground)
cwire_tap TAP 0 14f
cwire_iout IOUT 0 22f
cwire_out VOUT 0 167f

* DC closed through the inductor, AC driven through the capacitor
lbreak TAP tap_in 1e9
cinject tap_in inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
ac dec 40 10 100meg
let loop = -v(TAP)/v(tap_in)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_hz when loop_mag=1 fall=last
meas ac phase_at_ugf find loop_phase at=ugf_hz
let pm = 180 + phase_at_ugf
echo "phase_margin_deg = $&pm"
let loop_db = db(loop)
meas ac dc_gain_db find loop_db at=10
.endc
.end

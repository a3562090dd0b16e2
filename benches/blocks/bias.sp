bias block testbench

.param ramp=20u

* Gear integration, because trapezoidal rings on the 4 pF PBIAS filter and the
* final currents of the ramps then alternate by about 1 % from step to step.
.option method=gear

* supplies, block and loads apart so the block's own current can be read
vdd VDD 0 DC {vdd} PWL(0 0 {ramp} {vdd})
vdd_load VDDL 0 DC {vdd} PWL(0 0 {ramp} {vdd})

xbias VDD 0 0 PBIAS PCAS NCAS PBIAS5 PCAS5 bias

* PBIAS unit
xunit UNIT PBIAS VDDL VDDL sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
vunit UNIT 0 0.6

* error amplifier's PBIAS filter, 150 kohm and 4 pF
xrpbias PBIAS PBIAS_FILTERED VDDL sky130_fd_pr__res_high_po w=0.35 l=161
xcbias PBIAS_FILTERED VDDL sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* tail, four units and cascode
* Each held drain below is the worst that the whole regulator reaches at no
* load and at 200 uA, over every corner of corners/crossings.toml at which it
* regulates. Here it is the pair's n-well at its highest, 1.031 V at
* ss_cold_rc_low_vneg_deep (1.015 V at ss_cold).
xtail1 TAIL PBIAS_FILTERED VDDL VDDL sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 TAIL PBIAS_FILTERED VDDL VDDL sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 TAIL PBIAS_FILTERED VDDL VDDL sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 TAIL PBIAS_FILTERED VDDL VDDL sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_cas TAIL_OUT PCAS TAIL VDDL sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vtail TAIL_OUT 0 1.04

* ground-side diode load fed 2 uA by two units, with its cascode
xfeed1 FEED PBIAS_FILTERED VDDL VDDL sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed2 FEED PBIAS_FILTERED VDDL VDDL sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload LOAD FEED 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_cas FEED NCAS LOAD 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IOUT, two copies of the load and cascode
* IOUT hangs a driver VSG and its resistor drop below VDD, so it is held that
* far below VDD at its largest, 1.308 V at ss_cold_rc_low_vneg_deep (1.286 V
* at ss_cold).
xiout1 IOUT_SOURCE FEED 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xiout2 IOUT_SOURCE FEED 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xiout_cas IOUT NCAS IOUT_SOURCE 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
viout IOUT 0 {vdd-1.31}

* ISINK, two cells and cascode
* The switch node is highest at ss_cold and 200 uA (0.254 V).
xsink1 SINK PBIAS5 sink_source1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink2 SINK PBIAS5 sink_source2 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrsink1 VDDL sink_source1 VDDL sky130_fd_pr__res_high_po w=0.35 l=215
xrsink2 VDDL sink_source2 VDDL sky130_fd_pr__res_high_po w=0.35 l=215
xsink_cas SINK_OUT PCAS5 SINK VDDL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsink SINK_OUT 0 0.26

.control
set num_threads=1

* operating point
* The bias block is simulated from its extraction, whose devices carry no
* schematic names, so its currents are read only where a source sees them.
op
let ibias_ua = i(vunit)*1e6
let ivdd_ua = -i(vdd)*1e6
let start_node_mv = v(xbias.START)*1000
let itail_ua = i(vtail)*1e6
let iout_ua = -i(viout)*1e6
let isink_ua = i(vsink)*1e6
let tail_vsd_v = v(VDDL)-v(TAIL)
let load_vds_v = v(LOAD)
let iout_vds_v = v(IOUT_SOURCE)
let diode_vsd_v = v(VDD)-v(xbias.pbias5_drain)
let sink_vsd_v = v(VDDL)-v(SINK)
let pbias_v = v(PBIAS)
let pcas_v = v(PCAS)
let ncas_v = v(NCAS)
let pbias5_v = v(PBIAS5)
let pcas5_v = v(PCAS5)
let pcas_drop_v = v(VDD)-v(xbias.PCAS_TOP)
let ncas_drop_v = v(xbias.NCAS_FOOT)
let pcas5_drop_v = v(VDD)-v(xbias.PCAS5_TOP)
echo "ibias_ua = $&ibias_ua"
echo "ivdd_ua = $&ivdd_ua"
echo "start_node_mv = $&start_node_mv"
echo "itail_ua = $&itail_ua"
echo "iout_ua = $&iout_ua"
echo "isink_ua = $&isink_ua"
echo "tail_vsd_v = $&tail_vsd_v"
echo "load_vds_v = $&load_vds_v"
echo "iout_vds_v = $&iout_vds_v"
echo "diode_vsd_v = $&diode_vsd_v"
echo "sink_vsd_v = $&sink_vsd_v"
echo "pbias_v = $&pbias_v"
echo "pcas_v = $&pcas_v"
echo "ncas_v = $&ncas_v"
echo "pbias5_v = $&pbias5_v"
echo "pcas5_v = $&pcas5_v"
echo "pcas_drop_v = $&pcas_drop_v"
echo "ncas_drop_v = $&ncas_drop_v"
echo "pcas5_drop_v = $&pcas5_drop_v"

* 20 us ramp from 0, then 100 us hold
* The hold is long because at ss_cold the loop starts about 14 us after the
* ramp and its current is still 11 % short 30 us after the ramp.
save v(VDD) v(VDDL) v(TAIL) v(IOUT_SOURCE) v(SINK) v(xbias.START) i(vunit) i(vdd) i(vtail) i(viout) i(vsink)
tran 0.1u 120u 0 0.1u
let last = length(time)-1
let r20_ibias_ua = i(vunit)[last]*1e6
let r20_ivdd_ua = -i(vdd)[last]*1e6
let r20_start_node_mv = v(xbias.START)[last]*1000
let r20_itail_ua = i(vtail)[last]*1e6
let r20_iout_ua = -i(viout)[last]*1e6
let r20_isink_ua = i(vsink)[last]*1e6
let r20_tail_vsd_v = v(VDDL)[last]-v(TAIL)[last]
let r20_iout_vds_v = v(IOUT_SOURCE)[last]
let r20_sink_vsd_v = v(VDDL)[last]-v(SINK)[last]

* start-up: the first time the unit current is within 10 % of its final value
let r20_up = i(vunit) ge 0.9*i(vunit)[last]
let r20_start_us = vecmin(time + (1-r20_up))*1e6
let r20_start_vdd_v = vecmin(v(VDD) + 10*(1-r20_up))
echo "ramp20_ibias_ua = $&r20_ibias_ua"
echo "ramp20_ivdd_ua = $&r20_ivdd_ua"
echo "ramp20_start_node_mv = $&r20_start_node_mv"
echo "ramp20_itail_ua = $&r20_itail_ua"
echo "ramp20_iout_ua = $&r20_iout_ua"
echo "ramp20_isink_ua = $&r20_isink_ua"
echo "ramp20_tail_vsd_v = $&r20_tail_vsd_v"
echo "ramp20_iout_vds_v = $&r20_iout_vds_v"
echo "ramp20_sink_vsd_v = $&r20_sink_vsd_v"
echo "ramp20_start_us = $&r20_start_us"
echo "ramp20_start_vdd_v = $&r20_start_vdd_v"

* 1000 us ramp, then 30 us hold
alterparam ramp=1000u
reset
save v(VDD) v(VDDL) v(TAIL) v(IOUT_SOURCE) v(SINK) v(xbias.START) i(vunit) i(vdd) i(vtail) i(viout) i(vsink)
tran 1u 1030u 0 1u
let last = length(time)-1
let r1000_ibias_ua = i(vunit)[last]*1e6
let r1000_ivdd_ua = -i(vdd)[last]*1e6
let r1000_start_node_mv = v(xbias.START)[last]*1000
let r1000_itail_ua = i(vtail)[last]*1e6
let r1000_iout_ua = -i(viout)[last]*1e6
let r1000_isink_ua = i(vsink)[last]*1e6
let r1000_tail_vsd_v = v(VDDL)[last]-v(TAIL)[last]
let r1000_iout_vds_v = v(IOUT_SOURCE)[last]
let r1000_sink_vsd_v = v(VDDL)[last]-v(SINK)[last]
let r1000_up = i(vunit) ge 0.9*i(vunit)[last]
let r1000_start_us = vecmin(time + (1-r1000_up))*1e6
let r1000_start_vdd_v = vecmin(v(VDD) + 10*(1-r1000_up))
echo "ramp1000_ibias_ua = $&r1000_ibias_ua"
echo "ramp1000_ivdd_ua = $&r1000_ivdd_ua"
echo "ramp1000_start_node_mv = $&r1000_start_node_mv"
echo "ramp1000_itail_ua = $&r1000_itail_ua"
echo "ramp1000_iout_ua = $&r1000_iout_ua"
echo "ramp1000_isink_ua = $&r1000_isink_ua"
echo "ramp1000_tail_vsd_v = $&r1000_tail_vsd_v"
echo "ramp1000_iout_vds_v = $&r1000_iout_vds_v"
echo "ramp1000_sink_vsd_v = $&r1000_sink_vsd_v"
echo "ramp1000_start_us = $&r1000_start_us"
echo "ramp1000_start_vdd_v = $&r1000_start_vdd_v"
.endc
.end

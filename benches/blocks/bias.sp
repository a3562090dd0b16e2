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

* error amplifier tail, four units and cascode
* The cascode drain is held at 1.05 V, where the pair's n-well sits at ss_cold,
* its highest and so the cascode's least headroom.
xtail1 TAIL PBIAS VDDL VDDL sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 TAIL PBIAS VDDL VDDL sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 TAIL PBIAS VDDL VDDL sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 TAIL PBIAS VDDL VDDL sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_cas TAIL_OUT PCAS TAIL VDDL sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vtail TAIL_OUT 0 1.05

* PBIAS filter of the error amplifier, 4 pF
xcbias PBIAS VDDL sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* amplifier diode load fed 2 uA by two units, IOUT copies and cascode
* IOUT is held at 0.34 V, the lowest it reaches, at ss_cold.
xfeed1 FEED PBIAS VDDL VDDL sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed2 FEED PBIAS VDDL VDDL sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload FEED FEED 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xiout1 IOUT FEED 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xiout2 IOUT FEED 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xiout_cas IOUT_OUT NCAS IOUT 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
viout IOUT_OUT 0 0.34

* ISINK, two ISINK cells and cascode
* The cascode drain is held at 0.27 V, the highest it reaches, at ss_cold.
xsink1 SINK PBIAS5 sink_source1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink2 SINK PBIAS5 sink_source2 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrsink1 VDDL sink_source1 VDDL sky130_fd_pr__res_high_po w=0.35 l=215
xrsink2 VDDL sink_source2 VDDL sky130_fd_pr__res_high_po w=0.35 l=215
xsink_cas SINK_OUT PCAS5 SINK VDDL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsink SINK_OUT 0 0.27

.control
set num_threads=1

* operating point
op
let ibias_ua = i(vunit)*1e6
let ivdd_ua = -i(vdd)*1e6
let istart_na = (abs(@m.xbias.xmp5_start_pull.msky130_fd_pr__pfet_g5v0d10v5[id])+@m.xbias.xmn_start.msky130_fd_pr__nfet_01v8[id])*1e9
let itail_ua = i(vtail)*1e6
let iout_ua = -i(viout)*1e6
let isink_ua = i(vsink)*1e6
let tail_vsd_v = v(VDDL)-v(TAIL)
let iout_vds_v = v(IOUT)
let sink_vsd_v = v(VDDL)-v(SINK)
let pbias_v = v(PBIAS)
let pcas_v = v(PCAS)
let ncas_v = v(NCAS)
let pbias5_v = v(PBIAS5)
let pcas5_v = v(PCAS5)
echo "ibias_ua = $&ibias_ua"
echo "ivdd_ua = $&ivdd_ua"
echo "istart_na = $&istart_na"
echo "itail_ua = $&itail_ua"
echo "iout_ua = $&iout_ua"
echo "isink_ua = $&isink_ua"
echo "tail_vsd_v = $&tail_vsd_v"
echo "iout_vds_v = $&iout_vds_v"
echo "sink_vsd_v = $&sink_vsd_v"
echo "pbias_v = $&pbias_v"
echo "pcas_v = $&pcas_v"
echo "ncas_v = $&ncas_v"
echo "pbias5_v = $&pbias5_v"
echo "pcas5_v = $&pcas5_v"

* 20 us ramp from 0, then 30 us hold
save v(VDD) v(VDDL) v(TAIL) v(IOUT) v(SINK) i(vunit) i(vdd)
save @m.xbias.xmn_start.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmp5_start_pull.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 0.1u 50u 0 0.1u
let last = length(time)-1
let r20_ibias_ua = i(vunit)[last]*1e6
let r20_ivdd_ua = -i(vdd)[last]*1e6
let r20_istart_na = (abs(@m.xbias.xmp5_start_pull.msky130_fd_pr__pfet_g5v0d10v5[id][last])+@m.xbias.xmn_start.msky130_fd_pr__nfet_01v8[id][last])*1e9
let r20_tail_vsd_v = v(VDDL)[last]-v(TAIL)[last]
let r20_iout_vds_v = v(IOUT)[last]
let r20_sink_vsd_v = v(VDDL)[last]-v(SINK)[last]
* start-up: the first time the unit current is within 10 % of its final value
let r20_up = i(vunit) ge 0.9*i(vunit)[last]
let r20_start_us = vecmin(time + (1-r20_up))*1e6
let r20_start_vdd_v = vecmin(v(VDD) + 10*(1-r20_up))
echo "ramp20_ibias_ua = $&r20_ibias_ua"
echo "ramp20_ivdd_ua = $&r20_ivdd_ua"
echo "ramp20_istart_na = $&r20_istart_na"
echo "ramp20_tail_vsd_v = $&r20_tail_vsd_v"
echo "ramp20_iout_vds_v = $&r20_iout_vds_v"
echo "ramp20_sink_vsd_v = $&r20_sink_vsd_v"
echo "ramp20_start_us = $&r20_start_us"
echo "ramp20_start_vdd_v = $&r20_start_vdd_v"

* 1000 us ramp, then 30 us hold
alterparam ramp=1000u
reset
save v(VDD) v(VDDL) v(TAIL) v(IOUT) v(SINK) i(vunit) i(vdd)
save @m.xbias.xmn_start.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmp5_start_pull.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 1u 1030u 0 1u
let last = length(time)-1
let r1000_ibias_ua = i(vunit)[last]*1e6
let r1000_ivdd_ua = -i(vdd)[last]*1e6
let r1000_istart_na = (abs(@m.xbias.xmp5_start_pull.msky130_fd_pr__pfet_g5v0d10v5[id][last])+@m.xbias.xmn_start.msky130_fd_pr__nfet_01v8[id][last])*1e9
let r1000_tail_vsd_v = v(VDDL)[last]-v(TAIL)[last]
let r1000_iout_vds_v = v(IOUT)[last]
let r1000_sink_vsd_v = v(VDDL)[last]-v(SINK)[last]
let r1000_up = i(vunit) ge 0.9*i(vunit)[last]
let r1000_start_us = vecmin(time + (1-r1000_up))*1e6
let r1000_start_vdd_v = vecmin(v(VDD) + 10*(1-r1000_up))
echo "ramp1000_ibias_ua = $&r1000_ibias_ua"
echo "ramp1000_ivdd_ua = $&r1000_ivdd_ua"
echo "ramp1000_istart_na = $&r1000_istart_na"
echo "ramp1000_tail_vsd_v = $&r1000_tail_vsd_v"
echo "ramp1000_iout_vds_v = $&r1000_iout_vds_v"
echo "ramp1000_sink_vsd_v = $&r1000_sink_vsd_v"
echo "ramp1000_start_us = $&r1000_start_us"
echo "ramp1000_start_vdd_v = $&r1000_start_vdd_v"
.endc
.end

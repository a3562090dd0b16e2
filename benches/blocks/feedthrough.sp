ebewellbias feedthrough: VNEG at 1 MHz into GATE and the pass drain, loop opened at TAP
.param iload=0 cquiet=1e-21 lbreak=1e9 cinject=1

* supplies and reference
vvdd VDD 0 {vdd}
vvneg vneg_source 0 dc {vneg} ac 1
rvneg vneg_source VNEG 10
vvref vref_source 0 0.6
rvref vref_source VREF 1k
vvsub VSUB 0 0

* load
cload VOUT 0 1n
iload 0 VOUT {iload}

* leaf blocks, GATE split so that each block's share of its current is seen
xbias VDD 0 VSUB PBIAS PCAS NCAS PBIAS5 PCAS5 bias
xamp VDD 0 VSUB PBIAS PCAS NCAS tap_in IOUT NWELL error_amp
xdriver VDD VNEG 0 VSUB PBIAS5 PCAS5 IOUT GATE ICAS PARK RUN BIAS_OK gate_driver
xpass VOUT gate_pass VNEG 0 VSUB ICAS PARK RUN BIAS_OK pass_device
xdivider VREF TAP VOUT 0 VSUB divider
xwells VDD 0 VNEG VSUB gate_wells VOUT wells
vgate_pass GATE gate_pass 0
vgate_wells GATE gate_wells 0

* GATE's capacitance to VSS for the tolerance sweep
* The leaf schematics carry no wire estimates, so this stands for the whole
* route's capacitance to quiet nets.
cquiet GATE 0 {cquiet}

* Open: DC closes through the inductor and the 1 F ties tap_in to VSS at 1 MHz.
* Closed: a 1 pH inductor and a 1 aF capacitor.
lbreak TAP tap_in {lbreak}
cinject tap_in 0 {cinject}

.control
set num_threads=1
option numdgt=5
let two_pi = 2*3.14159265

* open loop at both VNEG ends and both loads
foreach vneg_value -1.2 -1.8
  foreach iload_value 0 2e-4
    alterparam vneg = $vneg_value
    alterparam iload = $iload_value
    reset
    op
    let gm_ms = @m.xpass.xpass.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e3
    let gds_ms = @m.xpass.xpass.msky130_fd_pr__nfet_g5v0d10v5[gds]*1e3
    let pass_vds = v(xpass.drain)-v(VNEG)
    let pass_vdsat = @m.xpass.xpass.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let cas_vds = v(VOUT)-v(xpass.drain)
    let cas_vdsat = @m.xpass.xcascode.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let sink_vds = v(GATE)-v(xdriver.sink_source1)
    let sink_vdsat = @m.xdriver.xsink1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let rsink = @r.xdriver.xrsink1.rhead[resistance]+@r.xdriver.xrsink1.rbody[resistance]
    echo "case vneg=$vneg_value iload=$iload_value"
    echo "  pass_vds = $&pass_vds (vdsat $&pass_vdsat), cascode_vds = $&cas_vds (vdsat $&cas_vdsat), sink_vds = $&sink_vds (vdsat $&sink_vdsat)"
    echo "  pass_gm_ms = $&gm_ms, pass_gds_ms = $&gds_ms"
    let c_quiet = @cquiet[capacitance]
    set cquiet_value = "$&c_quiet"
    set gm_value = "$&gm_ms" gds_value = "$&gds_ms" rsink_value = "$&rsink" rhead_value = "$&@r.xdriver.xrz.rhead[resistance]"
    ac lin 1 1meg 1meg
    let gm_s = $gm_value/1e3
    let gds_s = $gds_value/1e3
    let rsink = $rsink_value
    let rhead = $rhead_value
    let vn = v(VNEG)
    let gate_err = (v(GATE)-vn)/vn
    let drain_err = (v(xpass.drain)-vn)/vn
    let ref_err = (v(xdriver.SINK_REF)-vn)/vn
    let vcas_err = (v(ICAS)-vn)/vn
    let i_gm = gm_s*(v(GATE)-vn)/vn
    let i_gds = gds_s*(v(xpass.drain)-vn)/vn
    * currents into GATE per volt of VNEG, in nA
    let i_sink = -4*(v(xdriver.sink_source1)-vn)/rsink/vn*1e9
    let i_rz = -(v(GATE)-v(xdriver.xrz.rb))/rhead/vn*1e9
    let i_quiet = -j(two_pi*1e6*$cquiet_value)*v(GATE)/vn*1e9
    let i_pass = -i(vgate_pass)/vn*1e9
    let i_wells = -i(vgate_wells)/vn*1e9
    let i_rest = -(i_sink+i_rz+i_quiet+i_pass+i_wells)
    let gate_err_pct = mag(gate_err)*100
    let gate_err_deg = ph(gate_err)*180/pi
    let drain_err_pct = mag(drain_err)*100
    let drain_err_deg = ph(drain_err)*180/pi
    let ref_err_pct = mag(ref_err)*100
    let vcas_err_pct = mag(vcas_err)*100
    let gm_path_ua = mag(i_gm)*1e6
    let gds_path_ua = mag(i_gds)*1e6
    let pass_ripple_ua = mag(i_gm+i_gds)*1e6
    echo "  gate_err_pct = $&gate_err_pct at $&gate_err_deg deg, drain_err_pct = $&drain_err_pct at $&drain_err_deg deg"
    echo "  sink_ref_err_pct = $&ref_err_pct, vcas_err_pct = $&vcas_err_pct"
    echo "  pass current per volt (uA): gm path $&gm_path_ua, gds path $&gds_path_ua, both $&pass_ripple_ua"
    echo "  into GATE per volt (nA, real imaginary):"
    foreach name i_sink i_rest i_quiet i_wells i_pass i_rz
      let part_re = real($name)
      let part_im = imag($name)
      echo "    $name $&part_re $&part_im"
    end
  end
end

* closed loop, 1 MHz rejection against extra GATE capacitance to VSS
alterparam lbreak = 1e-12
alterparam cinject = 1e-18
foreach vneg_value -1.2 -1.8
  foreach iload_value 0 2e-4
    foreach cquiet_value -6e-15 -4e-15 -2e-15 1e-21 2e-15 4e-15 8e-15 12e-15 20e-15 30e-15
      alterparam vneg = $vneg_value
      alterparam iload = $iload_value
      alterparam cquiet = $cquiet_value
      reset
      ac lin 1 1meg 1meg
      let rejection_db = -db(v(VOUT)/v(VNEG))
      echo "closed vneg=$vneg_value iload=$iload_value cquiet=$cquiet_value rejection_db = $&rejection_db"
    end
  end
end
.endc
.end

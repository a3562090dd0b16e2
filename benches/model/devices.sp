ebewellbias model: the matched devices' operating points, on the schematics
.include point_schematic.spice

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
option numdgt=8
op
foreach device xcore.xamp.xinput_tap xcore.xamp.xtail1 xbias.xmp_mirror
  let gm = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[gm]
  let id = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[id]
  echo "$device gm = $&gm id = $&id"
end
foreach device xcore.xamp.xload_tap xcore.xamp.xload_ground xbias.xmn_unit
  let gm = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[gm]
  let id = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[id]
  echo "$device gm = $&gm id = $&id"
end
foreach device xcore.xdriver.xdiode1 xcore.xdriver.xisink1 xbias.xmp5_diode
  let gm = @m.xdut.{$device}.msky130_fd_pr__pfet_g5v0d10v5[gm]
  let id = @m.xdut.{$device}.msky130_fd_pr__pfet_g5v0d10v5[id]
  echo "$device gm = $&gm id = $&id"
end
foreach device xcore.xdriver.xsink_diode
  let gm = @m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[gm]
  let id = @m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[id]
  echo "$device gm = $&gm id = $&id"
end
.endc
.end

include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["bias", "error_amp", "pass_device", "wells"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "error_amp"
layout = "build/layout/error_amp.gds"
parasitics = "c"

[[cell]]
name = "pass_device"
layout = "build/layout/pass_device.gds"
parasitics = "c"

[[cell]]
name = "wells"
netlist = "spice/wells.spice"

[[spec]]
name = "undriven_substrate"
about = "Substrate current with VDD up and VNEG's source open"
figure = "undriven.substrate_na"
max = 100
unit = "nA"

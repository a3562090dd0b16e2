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

[[spec]]
name = "substrate_phase"
about = "Substrate current in start-up, ripple at its worst phase, 2.5 ns steps"
figure = "startup.substrate_na"
max = 100
unit = "nA"
at = {vneg_first = [0, 1], ramp_us = [20], phase = [150], step_ns = [2.5]}

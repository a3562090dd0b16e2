include = "tests/cases/datasheet/core_limits.toml"

[library]
cells = ["error_amp", "pass_device"]
schematic = "spice/{cell}.spice"
layout = "build/layout/{cell}.gds"

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vneg = -1.5}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 105
res = "low"
cap = "low"
params = {vneg = -1.8}

[[spec]]
name = "core_vneg_rejection"
about = "VNEG ripple rejection at 1 MHz with the extracted core, full load"
figure = "ripple.rejection_db"
min = 45
unit = "dB"
at = {iload = [2e-4], vneg = [-1.2, -1.8]}

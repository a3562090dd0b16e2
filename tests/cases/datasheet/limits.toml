# small locked-style limits for the datasheet tests: two corners, one row of each source
kind = "models"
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
name = "vneg_rejection"
about = "VNEG ripple rejection at 1 MHz"
figure = "ripple.rejection_db"
min = 45
unit = "dB"
at = {iload = [0.0, 2e-4], vneg = [-1.2, -1.8]}

[[spec]]
name = "vneg_rejection_stretch"
about = "VNEG ripple rejection at 1 MHz, stretch goal"
figure = "ripple.rejection_db"
min = 60
unit = "dB"
stretch = true
at = {iload = [0.0, 2e-4], vneg = [-1.2, -1.8]}

[[spec]]
name = "quiescent"
about = "Quiescent current, VDD plus VNEG, no load"
figure = "quiescent.iq_ua"
max = 60
unit = "uA"
corners = ["tt"]

[[spec]]
name = "model_agreement"
about = "Model VNEG rejection at 1 MHz against the transistor netlist"
figure = "model.rejection_gap_db"
max = 3
unit = "dB"

[[spec]]
name = "noise_stretch"
about = "Output noise, 10 Hz to 1 MHz, rms, from the model"
figure = "model.noise_uvrms"
max = 200
unit = "uV"
stretch = true

[[spec]]
name = "output_high"
about = "Highest output over temperature, mean plus 3 sigma of mismatch"
figure = "dc.vout_high_mv"
min = -530
max = -470
unit = "mV"
samples = 30
statistic = "3sigma"
at = {temp = [-20.0, 105.0]}

[[spec]]
name = "output_low"
about = "Lowest output over temperature, mean minus 3 sigma of mismatch"
figure = "dc.vout_low_mv"
min = -530
max = -470
unit = "mV"
samples = 30
statistic = "3sigma"
at = {temp = [-20.0, 105.0]}

[[spec]]
name = "substrate_current"
about = "Current into the substrate during start-up in both supply orders"
figure = "startup.substrate_na"
max = 100
unit = "nA"
corners = ["tt"]
at = {vneg_first = [0, 1], ramp_us = [20]}

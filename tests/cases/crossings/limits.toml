# Corners and rows for the crossings table tests
kind = "models"
kit = "asap7"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125
params = {rscale = 1.15, cscale = 1.15, wire = 1, cwire = 1.5e-16, avt = 0.015}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.735
temp = -40
params = {rscale = 0.85, cscale = 0.85, wire = 1, cwire = 1.5e-16, avt = 0.015}

[[spec]]
name = "div2_high"
figure = "div2.fmax_ghz"
min = 5.3
unit = "GHz"

[[spec]]
name = "div2_low"
figure = "div2.fmin_ghz"
max = 3.6
unit = "GHz"

[[spec]]
name = "bias_startup"
figure = "bias.started"
min = 1

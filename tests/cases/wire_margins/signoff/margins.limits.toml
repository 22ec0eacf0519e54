# Hand-written limits for the wire-margin tests
[[corner]]
name = "tt"
temp = 25
params = {wire = 1}

[[corner]]
name = "ss_hot"
temp = 125
params = {wire = 1}

[[corner]]
name = "ff_cold"
temp = -40
params = {wire = 1}

[[spec]]
name = "divider_chain"
figure = "divider.count_errors"
max = 0

[[spec]]
name = "phase_spacing"
figure = "phases.spacing_error_ps"
max = 4.0

[[spec]]
name = "phase_spacing_slow"
figure = "phases.spacing_error_ps"
max = 5.0
corners = ["ss_hot"]

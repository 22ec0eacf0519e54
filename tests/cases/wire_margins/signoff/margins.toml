# Hand-written configuration for the wire-margin tests
include = "signoff/margins.limits.toml"

[[spec]]
name = "phase_spacing_stretch"
figure = "phases.spacing_error_ps"
max = 1.0
stretch = true

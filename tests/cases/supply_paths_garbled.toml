# A made-up split whose second path names no integrator that the loop has
corner = "typical"
sample = 1
frequency_hz = 36600
ripple_mvpp = 20

[[path]]
name = "drivers"
integrator = 1
peak_uv = 5.0
phase_deg = 110.0
error_uv = 0.15

[[path]]
name = "vcmo"
integrator = 3
peak_uv = 7.5
phase_deg = 165.0
error_uv = 0.15

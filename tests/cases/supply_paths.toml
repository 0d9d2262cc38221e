# Made-up supply paths for the tests of usvar.design.supply_curve, not a record of the biquad.
# Each phasor is V1's tone at f0 in uV peak, its phase over the ripple's samples in degrees.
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
integrator = 1
peak_uv = 7.5
phase_deg = 165.0
error_uv = 0.15

[[path]]
name = "summing_node_two"
integrator = 2
peak_uv = 3.0
phase_deg = -40.0
error_uv = 0.1

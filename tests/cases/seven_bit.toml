[converter]
resolution = 7
capacitive_bits = 7
conversion_rate = 6.5e6
full_scale = 2.0
load = 2e-12
scheme = "conventional"

[driver]
effective_voltage = 0.2
slew_budget = 0.25

[capacitor]
mismatch = 2.807e-3
reference_unit = 206.6e-15
bottom_plate = 0.0062

[trim]
bits = 5
fixed = 15

[[bank]]
size = 1.85
switch_w = 0.5
fixed_ff = 30.0
step_ff = 2.0
output_ff = 100.0

[[bank]]
size = 2.35
switch_w = 0.7
fixed_ff = 50.0
step_ff = 3.0
output_ff = 150.0

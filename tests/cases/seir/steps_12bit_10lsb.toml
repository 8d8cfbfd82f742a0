# Eight segments with unequal jumps, 10 LSB at 12 bits, on ramps whose nonlinearity lies in the basis
[adc]
bits = 12
shape = "steps"
inl_lsb = 10.0

[ramp]
shape = "sine"
terms = [[1, 0.010], [2, -0.004], [3, 0.002]]
offset_pct = 1.0
noise_lsb = 1.0
samples_per_code = 64
margin_lsb = 8.0
seed = 20261223

[seir]
basis = 20

[expect]
inl_error_lsb_max = 0.7
peak_error_lsb_max = 0.3

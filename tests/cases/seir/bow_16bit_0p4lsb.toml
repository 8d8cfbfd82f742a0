# Bow of 0.4 LSB at 16 bits, on ramps whose nonlinearity lies in the basis
[adc]
bits = 16
shape = "bow"
inl_lsb = 0.4

[ramp]
shape = "sine"
terms = [[1, 0.010], [2, -0.004], [3, 0.002]]
offset_pct = 1.0
noise_lsb = 1.0
samples_per_code = 16
margin_lsb = 8.0
seed = 20261223

[seir]
basis = 30

[expect]
inl_error_lsb_max = 0.7
peak_error_lsb_max = 0.3
miss = "with 16 samples a code the noise lifts the largest estimated INL about 0.6 LSB above a 0.4 LSB bow"
miss_seeds = [20261223, 1, 2, 3, 4]

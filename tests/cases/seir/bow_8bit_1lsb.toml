# Bow of 1 LSB at 8 bits, on a ramp pair whose nonlinearity lies in the basis
[adc]
bits = 8
shape = "bow"
inl_lsb = 1.0

[ramp]
shape = "sine"
terms = [[1, 0.010], [2, -0.004], [3, 0.002]]
offset_pct = 1.0
noise_lsb = 1.0
samples_per_code = 256
margin_lsb = 8.0
seed = 20261223

[seir]
basis = 10

[expect]
inl_error_lsb_max = 0.7
peak_error_lsb_max = 0.3
miss = "the noise draw of seed 2 lifts the peak error to 0.423 LSB (largest error 0.427 LSB); its own seed and seeds 1, 3 and 4 meet"
miss_seeds = [2]

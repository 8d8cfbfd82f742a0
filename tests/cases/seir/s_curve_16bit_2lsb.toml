# S-curve of 2 LSB at 16 bits, on exponential ramps of 1.3 %
[adc]
bits = 16
shape = "s_curve"
inl_lsb = 2.0

[ramp]
shape = "exponential"
nonlinearity_pct = 1.3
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
miss = "with 16 samples a code the noise lifts the largest estimated INL about 0.6 LSB above the true 2 LSB"
miss_seeds = [20261223, 1, 2, 3, 4]

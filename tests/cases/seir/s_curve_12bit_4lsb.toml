# S-curve of 4 LSB at 12 bits, on exponential ramps of 1.3 %
[adc]
bits = 12
shape = "s_curve"
inl_lsb = 4.0

[ramp]
shape = "exponential"
nonlinearity_pct = 1.3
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
miss = "the noise draw of seed 2 lifts the peak error to 0.353 LSB (largest error 0.444 LSB); its own seed and seeds 1, 3 and 4 meet"
miss_seeds = [2]

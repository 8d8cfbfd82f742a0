# Random DNL summed to 1 LSB at 12 bits, on exponential ramps of 1.3 %
[adc]
bits = 12
shape = "random_dnl"
inl_lsb = 1.0
seed = 12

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
miss = "the noise draw of seed 1 lifts the peak error to 0.347 LSB (largest error 0.372 LSB); its own seed and seeds 2 to 4 meet"
miss_seeds = [1]

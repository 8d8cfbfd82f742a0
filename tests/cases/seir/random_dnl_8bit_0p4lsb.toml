# Random DNL summed to 0.4 LSB at 8 bits, on exponential ramps of 1.3 %
[adc]
bits = 8
shape = "random_dnl"
inl_lsb = 0.4
seed = 11

[ramp]
shape = "exponential"
nonlinearity_pct = 1.3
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
miss = "the noise draw of seed 2 lifts the peak error to 0.586 LSB (largest error 0.649 LSB); its own seed and seeds 1, 3 and 4 meet"
miss_seeds = [2]

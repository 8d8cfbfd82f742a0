# Eight segments with unequal jumps, 2 LSB at 8 bits, on exponential ramps of 1.3 %
[adc]
bits = 8
shape = "steps"
inl_lsb = 2.0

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
miss = "the noise draws of seeds 3 and 4 lift the peak error to 0.376 and 0.442 LSB (largest error 0.450 and 0.442 LSB); its own seed and seeds 1 and 2 meet"
miss_seeds = [3, 4]

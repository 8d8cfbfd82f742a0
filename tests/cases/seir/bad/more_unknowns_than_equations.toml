[adc]
bits = 6
shape = "bow"
inl_lsb = 1.0

[ramp]
shape = "exponential"
nonlinearity_pct = 1.3
offset_pct = 2.0
noise_lsb = 1.0
samples_per_code = 16
margin_lsb = 8.0
seed = 1

[seir]
basis = 70

[expect]
inl_error_lsb_max = 0.7
peak_error_lsb_max = 0.3

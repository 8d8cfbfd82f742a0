[adc]
bits = 16
shape = "bow"
inl_lsb = 1.0

[ramp]
shape = "exponential"
nonlinearity_pct = 1.3
noise_lsb = 1.0
offset_pct = 1e-9
samples_per_code = 16
margin_lsb = 8.0
seed = 1

[seir]
basis = 10

[expect]
inl_error_lsb_max = 0.7
peak_error_lsb_max = 0.3

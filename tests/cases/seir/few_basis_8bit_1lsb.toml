# Two basis functions against an exponential ramp of 5 %: the basis cannot hold the ramp's bend
[adc]
bits = 8
shape = "bow"
inl_lsb = 1.0

[ramp]
shape = "exponential"
nonlinearity_pct = 5.0
offset_pct = 1.0
noise_lsb = 1.0
samples_per_code = 256
margin_lsb = 8.0
seed = 20261223

[seir]
basis = 2

[expect]
inl_error_lsb_max = 0.7
peak_error_lsb_max = 0.3
miss = "two sine terms leave most of a 5 % exponential bend in the estimated transitions"
miss_seeds = [20261223, 1, 2, 3, 4]

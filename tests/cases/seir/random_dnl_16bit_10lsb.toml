# The paper's setup: random DNL summed to 10 LSB at 16 bits, exponential ramps of 1.3 %, 30 basis functions
[adc]
bits = 16
shape = "random_dnl"
inl_lsb = 10.0
seed = 20261223

[ramp]
shape = "exponential"
nonlinearity_pct = 1.3
offset_pct = 1.0
noise_lsb = 1.0
samples_per_code = 32
margin_lsb = 8.0
seed = 20261223

[seir]
basis = 30

[expect]
inl_error_lsb_max = 0.7
peak_error_lsb_max = 0.3

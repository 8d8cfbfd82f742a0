# Test input for src/crossings.rs: the study, its own two corners on top of base.toml.
include = "base.toml"

[[corner]]
name = "x_lo"
process = "ss"
cap = "bcs"
res = "wcs"
vdd = 2.97
temp = 27

[[corner]]
name = "x_hi"
process = "ff"
cap = "wcs"
res = "bcs"
vdd = 3.63
temp = 27

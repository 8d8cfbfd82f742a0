# Test input for src/crossings.rs: the configuration that config.toml (the study) includes. Its
# corners are not the study's.
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["amp"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "amp"
ports = "VDD VSS INP INM OUT"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_lo"
process = "ss"
cap = "wcs"
vdd = 2.97
temp = 27

[[bench]]
name = "ac"
deck = "ac.sp"

[[bench]]
name = "tran"
deck = "tran.sp"

[[spec]]
name = "gain"
figure = "ac.gain_db"
cell = "amp"
min = 60.0
unit = "dB"
about = "open-loop DC gain"

[[spec]]
name = "offset"
figure = "tran.offset_pct"
cell = "amp"
min = 0.4
max = 0.6
unit = "% FS"
about = "offset between the ramps"

[[spec]]
name = "offset_mc"
figure = "tran.offset_pct"
cell = "amp"
min = 0.4
max = 0.6
unit = "% FS"
samples = 4
about = "the offset row over 4 mismatch samples"

[[spec]]
name = "current"
figure = "tran.idd_ua"
cell = "amp"
max = 100.0
unit = "uA"
stretch = true
about = "mean supply current"

[[spec]]
name = "drift"
figure = "tran.cm_drift_v"
cell = "amp"
unit = "V"
about = "common-mode drift, printed"

[[spec]]
name = "input_cm"
figure = "tran.cm_v"
cell = "amp"
min = 0.25
max = 1.55
unit = "V"
at = {bias = [0.9, 1.1]}
about = "least and greatest input common mode"

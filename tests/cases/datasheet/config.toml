include = "limits.toml"

[library]
cells = ["amp"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "amp"
ports = "VDD VSS INP INM OUT"

[[bench]]
name = "ac"
deck = "ac.sp"

[[bench]]
name = "tran"
deck = "tran.sp"

[[spec]]
name = "input_cm"
figure = "tran.cm_v"
cell = "amp"
min = 0.25
max = 1.55
unit = "V"
at = {bias = [0.9, 1.1]}
corners = ["tt", "ff_hi"]
reason = "the input common mode follows the bias alone"
about = "least and greatest input common mode"

kind = "analog"
kit = "ihp-sg13g2"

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

[[corner]]
name = "ff_hi"
process = "ff"
cap = "bcs"
vdd = 3.63
temp = 27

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
about = "|ramp 1 - ramp 2| over the window"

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
name = "area"
figure = "amp.area_um2"
max = 1000
unit = "um2"
about = "bounding box of amp"

[[spec]]
name = "current"
figure = "tran.idd_ua"
cell = "amp"
max = 100.0
unit = "uA"
stretch = true
about = "mean supply current"

[[spec]]
name = "seir"
figure = "seir.err_lsb"
max = 0.7
unit = "LSB"
stretch = true
about = "SEIR error"

* amp, extracted
.subckt amp VDD VSS INP INM OUT
R1 INP OUT 1k
.ends amp

.subckt amp VDD VSS INP INM OUT
.ends amp

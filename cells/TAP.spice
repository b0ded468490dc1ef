* TAP well and substrate ties
.subckt TAP VDD VSS
.ends TAP

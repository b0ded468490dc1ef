* FILL one site of wells and rails
.subckt FILL VDD VSS
.ends FILL

* TAP supply current at VDD
VDD vdd 0 {vdd}
VSS vss 0 0
XDUT vdd vss TAP

.control
op
let leak_na = abs(i(VDD)) * 1e9
print leak_na
.endc
.end

* TIEHI tie to VDD
* The diode-connected NMOS holds TN low, so no gate connects to a rail.
.subckt TIEHI Y VDD VSS
XN1 TN TN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XP1 Y TN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends TIEHI

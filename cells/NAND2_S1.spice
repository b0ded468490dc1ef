* NAND2_S1 stacked two-input NAND
.subckt NAND2_S1 A B Y VDD VSS
XN1 N1 B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN2 N2 B N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN3 N3 A N2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN4 Y A N3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XP1 PB B VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XP2 Y B PB VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XP3 PA A VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XP4 Y A PA VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends NAND2_S1

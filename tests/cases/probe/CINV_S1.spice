* CINV_S1 stacked clocked inverter, the split-gate probe
.subckt CINV_S1 A CK CKN Y VDD VSS
XN1 N1 A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN2 N2 A N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN3 N3 CK N2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN4 Y CK N3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XP1 P1 A VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XP2 P2 A P1 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XP3 P3 CKN P2 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XP4 Y CKN P3 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends CINV_S1

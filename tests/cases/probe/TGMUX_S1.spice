* TGMUX_S1 stacked transmission-gate multiplexer, the Metal2 probe
.subckt TGMUX_S1 A B S SN Y VDD VSS
XN1 NA S A VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN2 Y S NA VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN3 NB SN Y VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN4 B SN NB VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XP1 PA SN A VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XP2 Y SN PA VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XP3 PB S Y VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XP4 B S PB VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends TGMUX_S1

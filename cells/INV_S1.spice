* INV_S1 stacked inverter
.subckt INV_S1 A Y VDD VSS
XN1 NS A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN2 Y A NS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XP1 PS A VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XP2 Y A PS VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends INV_S1

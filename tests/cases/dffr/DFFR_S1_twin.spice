* DFFR_S1 candidate: the equal-width twin of DFFR_N1
* Every device of DFFR_N1 is two devices in series at its width, on the same gate. The node
* between the two is named after the device, with M_ in front.
.subckt DFFR_S1 CLK D RN Q VDD VSS
* clock: CN = !CLK, C = !CN
XCN_N1 CN CLK M_CN_N VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XCN_N2 M_CN_N CLK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XCN_P1 CN CLK M_CN_P VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XCN_P2 M_CN_P CLK VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XC_N1 C CN M_C_N VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XC_N2 M_C_N CN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XC_P1 C CN M_C_P VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XC_P2 M_C_P CN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* master input: MA = !(D & RN) while CLK is low
XMI_PD1 MP1 D M_MI_PD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMI_PD2 M_MI_PD D VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMI_PR1 MP1 RN M_MI_PR VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMI_PR2 M_MI_PR RN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMI_PC1 MA C M_MI_PC VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMI_PC2 M_MI_PC C MP1 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMI_NC1 MA CN M_MI_NC VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMI_NC2 M_MI_NC CN MN1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMI_ND1 MN1 D M_MI_ND VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMI_ND2 M_MI_ND D MN2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMI_NR1 MN2 RN M_MI_NR VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMI_NR2 M_MI_NR RN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* master: MB = !MA
XMB_N1 MB MA M_MB_N VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMB_N2 M_MB_N MA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMB_P1 MB MA M_MB_P VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMB_P2 M_MB_P MA VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* master keeper: MA = !(MB & RN) while CLK is high
XMK_PB1 MP2 MB M_MK_PB VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMK_PB2 M_MK_PB MB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMK_PR1 MP2 RN M_MK_PR VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMK_PR2 M_MK_PR RN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMK_PC1 MA CN M_MK_PC VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMK_PC2 M_MK_PC CN MP2 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMK_NC1 MA C M_MK_NC VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMK_NC2 M_MK_NC C MN3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMK_NB1 MN3 MB M_MK_NB VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMK_NB2 M_MK_NB MB MN4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMK_NR1 MN4 RN M_MK_NR VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMK_NR2 M_MK_NR RN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* slave input: SA = !MB while CLK is high
XSI_PB1 SP1 MB M_SI_PB VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSI_PB2 M_SI_PB MB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSI_PC1 SA CN M_SI_PC VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSI_PC2 M_SI_PC CN SP1 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSI_NC1 SA C M_SI_NC VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSI_NC2 M_SI_NC C SN1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSI_NB1 SN1 MB M_SI_NB VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSI_NB2 M_SI_NB MB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* slave: SB = !SA
XSB_N1 SB SA M_SB_N VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSB_N2 M_SB_N SA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSB_P1 SB SA M_SB_P VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSB_P2 M_SB_P SA VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* slave keeper: SA = !(SB & RN) while CLK is low
XSK_PB1 SP2 SB M_SK_PB VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSK_PB2 M_SK_PB SB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSK_PR1 SP2 RN M_SK_PR VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSK_PR2 M_SK_PR RN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSK_PC1 SA C M_SK_PC VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSK_PC2 M_SK_PC C SP2 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSK_NC1 SA CN M_SK_NC VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSK_NC2 M_SK_NC CN SN2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSK_NB1 SN2 SB M_SK_NB VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSK_NB2 M_SK_NB SB SN3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSK_NR1 SN3 RN M_SK_NR VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSK_NR2 M_SK_NR RN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* output: Q = !SA
XQ_N1 Q SA M_Q_N VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XQ_N2 M_Q_N SA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XQ_P1 Q SA M_Q_P VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XQ_P2 M_Q_P SA VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends DFFR_S1

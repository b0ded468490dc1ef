* Deliberate test case: DFFR_N1 with its master always open and its master keeper off, so the
* cell is a latch that passes D while CLK is high, not an edge-triggered flip-flop. The function
* bench must fail it.
.subckt BROKEN_LATCH CLK D RN Q VDD VSS
* clock: CN = !CLK, C = !CN
XCN_N CN CLK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XCN_P CN CLK VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XC_N C CN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XC_P C CN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* master input: MA = !(D & RN) while CLK is low
XMI_PD MP1 D VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMI_PR MP1 RN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMI_PC MA VSS MP1 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMI_NC MA VDD MN1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMI_ND MN1 D MN2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMI_NR MN2 RN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* master: MB = !MA
XMB_N MB MA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMB_P MB MA VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* master keeper: MA = !(MB & RN) while CLK is high
XMK_PB MP2 MB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMK_PR MP2 RN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMK_PC MA VDD MP2 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMK_NC MA VSS MN3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMK_NB MN3 MB MN4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMK_NR MN4 RN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* slave input: SA = !MB while CLK is high
XSI_PB SP1 MB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSI_PC SA CN SP1 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSI_NC SA C SN1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSI_NB SN1 MB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* slave: SB = !SA
XSB_N SB SA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSB_P SB SA VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* slave keeper: SA = !(SB & RN) while CLK is low
XSK_PB SP2 SB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSK_PR SP2 RN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSK_PC SA C SP2 VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XSK_NC SA CN SN2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSK_NB SN2 SB SN3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSK_NR SN3 RN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* output: Q = !SA
XQ_N Q SA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XQ_P Q SA VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends BROKEN_LATCH

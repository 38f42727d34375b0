* AND-OR with 0.5 um series pairs and the 0.15/0.13 keeper, ratio 0.60 (design review B5)
.subckt ao22_half_micron X CLK A1 A2 B1 B2 VDD VSS
XMPRE DYN CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMK DYN X VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMA1 DYN A1 NA VSS sg13_lv_nmos w=0.5u l=0.13u
XMA2 NA A2 FOOT VSS sg13_lv_nmos w=0.5u l=0.13u
XMB1 DYN B1 NB VSS sg13_lv_nmos w=0.5u l=0.13u
XMB2 NB B2 FOOT VSS sg13_lv_nmos w=0.5u l=0.13u
XMFT FOOT CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMOP X DYN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMON X DYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

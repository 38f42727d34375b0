* as keeper_clocked_hold with N4 listed before KG, so the state of KG must not stop at N4
.subckt keeper_order X CLK A0 VDD VSS
XM5 N4 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XM4 KG DYN N4 VSS sg13_lv_nmos w=0.15u l=0.5u
XMPRE DYN CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMK DYN KG VDD VDD sg13_lv_pmos w=0.2u l=0.1u
XMPD0 DYN A0 FOOT VSS sg13_lv_nmos w=1u l=0.1u
XMFT FOOT CLK VSS VSS sg13_lv_nmos w=1u l=0.1u
XMOP X DYN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMON X DYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

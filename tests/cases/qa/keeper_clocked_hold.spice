* the keeper gate floats in precharge and a CLK-gated pull-down takes it low as CLK rises, so the keeper is on at the start
.subckt keeper_clocked_hold X CLK A0 VDD VSS
XMPRE DYN CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMK DYN KG VDD VDD sg13_lv_pmos w=0.2u l=0.1u
XM4 KG DYN N4 VSS sg13_lv_nmos w=0.15u l=0.5u
XM5 N4 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPD0 DYN A0 FOOT VSS sg13_lv_nmos w=1u l=0.1u
XMFT FOOT CLK VSS VSS sg13_lv_nmos w=1u l=0.1u
XMOP X DYN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMON X DYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

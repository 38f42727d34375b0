* late keeper, ratio 1.530
.subckt late_high_past X CLK A0 A1 VDD VSS
XMPRE DYN CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMK DYN KG VDD VDD sg13_lv_pmos w=0.765u l=0.1u
XMPD0 DYN A0 FOOT VSS sg13_lv_nmos w=1u l=0.1u
XMPD1 DYN A1 FOOT VSS sg13_lv_nmos w=2u l=0.1u
XMFT FOOT CLK VSS VSS sg13_lv_nmos w=0.6u l=0.1u
XMFB FOOT CLKD VSS VSS sg13_lv_nmos w=0.4u l=0.1u
XMD1P CLKB CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD1N CLKB CLK VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMD2P CLKD CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD2N CLKD CLKB VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMGP1 KG CLKD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMGP2 KG DYN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMGN1 KG CLKD NG VSS sg13_lv_nmos w=0.3u l=0.13u
XMGN2 NG DYN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMOP X DYN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMON X DYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

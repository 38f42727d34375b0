* two keepers on at the start, ratios 0.20 (MKA, gate X) and 0.40 (MKB, gate KG)
.subckt keepers_weak_first X CLK A0 VDD VSS
XMPRE DYN CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMKA DYN X VDD VDD sg13_lv_pmos w=0.2u l=0.1u
XMKB DYN KG VDD VDD sg13_lv_pmos w=0.4u l=0.1u
XMKP KG DYN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMKN KG DYN VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMPD0 DYN A0 FOOT VSS sg13_lv_nmos w=1u l=0.1u
XMFT FOOT CLK VSS VSS sg13_lv_nmos w=1u l=0.1u
XMOP X DYN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMON X DYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

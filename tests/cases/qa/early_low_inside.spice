* keeper on at the start, ratio 0.0510 against the weakest path A0 (W/L 10)
.subckt early_low_inside X CLK A0 A1 VDD VSS
XMPRE DYN CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMK DYN X VDD VDD sg13_lv_pmos w=0.1u l=0.196u
XMPD0 DYN A0 FOOT VSS sg13_lv_nmos w=1u l=0.1u
XMPD1 DYN A1 FOOT VSS sg13_lv_nmos w=2u l=0.1u
XMFT FOOT CLK VSS VSS sg13_lv_nmos w=1u l=0.1u
XMOP X DYN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMON X DYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

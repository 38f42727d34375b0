* A0 and A1 in series (W/L 10 each, 5 together) beside A2 alone (W/L 20); keeper ratio 0.20
.subckt series_path X CLK A0 A1 A2 VDD VSS
XMPRE DYN CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMK DYN X VDD VDD sg13_lv_pmos w=0.1u l=0.1u
XMPD2 DYN A2 FOOT VSS sg13_lv_nmos w=2u l=0.1u
XMPD0 DYN A0 MID VSS sg13_lv_nmos w=1u l=0.1u
XMPD1 MID A1 FOOT VSS sg13_lv_nmos w=1u l=0.1u
XMFT FOOT CLK VSS VSS sg13_lv_nmos w=1u l=0.1u
XMOP X DYN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMON X DYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

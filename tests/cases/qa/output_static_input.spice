* the output inverter is driven by DYNB, a static inverter of the dynamic node
.subckt output_static_input X CLK A0 VDD VSS
XMPRE DYN CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMK DYN DYNB VDD VDD sg13_lv_pmos w=0.2u l=0.1u
XMPD0 DYN A0 FOOT VSS sg13_lv_nmos w=1u l=0.1u
XMFT FOOT CLK VSS VSS sg13_lv_nmos w=1u l=0.1u
XMBP DYNB DYN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMBN DYNB DYN VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMOP X DYNB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMON X DYNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

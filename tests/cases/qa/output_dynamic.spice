* the dynamic node is the output pin, with no inverter
.subckt output_dynamic X CLK A0 VDD VSS
XMPRE X CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMK X NK VDD VDD sg13_lv_pmos w=0.2u l=0.1u
XMPD0 X A0 FOOT VSS sg13_lv_nmos w=1u l=0.1u
XMFT FOOT CLK VSS VSS sg13_lv_nmos w=1u l=0.1u
XMKP NK X VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMKN NK X VSS VSS sg13_lv_nmos w=0.2u l=0.13u
.ends

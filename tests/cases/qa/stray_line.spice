* a line that is neither a device, a capacitor nor a control line
.subckt stray_line X CLK A0 VDD VSS
XMPRE DYN CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMK DYN X VDD VDD sg13_lv_pmos w=0.2u l=0.1u
XMPD0 DYN A0 FOOT VSS sg13_lv_nmos w=1u l=0.1u
XMFT FOOT CLK VSS VSS sg13_lv_nmos w=1u l=0.1u
VBIAS FOOT VSS 0
XMOP X DYN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMON X DYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

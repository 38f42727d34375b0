* a static inverter with a clock pin and no dynamic node
.subckt static_gate X CLK A0 VDD VSS
XMP X A0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN X A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMC X CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends

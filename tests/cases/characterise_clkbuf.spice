* two-inverter buffer named as the clock buffer, for the characteriser's tests
.subckt epidom_clkbuf_4 X A VDD VSS
XP1 N A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XN1 N A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 X N VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XN2 X N VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2
.ends

* the keeper gate NK has only a data-gated pull-down, so it floats while CLK rises with every input low
.subckt keeper_undecided X CLK A0 A1 VDD VSS
XMPRE DYN CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMK DYN NK VDD VDD sg13_lv_pmos w=0.2u l=0.1u
XMKN NK A1 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMPD0 DYN A0 FOOT VSS sg13_lv_nmos w=1u l=0.1u
XMFT FOOT CLK VSS VSS sg13_lv_nmos w=1u l=0.1u
XMOP X DYN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMON X DYN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

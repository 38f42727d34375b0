* epidom_or16_hs: footed HS domino OR16, a study schematic sized to epidom_or16_fb_1

.subckt epidom_or16_hs X CLK A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 VDD VSS

* precharge and keeper
XMPRE DYN CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMK DYN KG VDD VDD sg13_lv_pmos w=0.31u l=0.13u ng=1 ad=0.1054p as=0.1054p pd=1.30u ps=1.30u

* evaluation
XMPD0 DYN A0 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD1 DYN A1 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD2 DYN A2 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD3 DYN A3 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD4 DYN A4 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD5 DYN A5 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD6 DYN A6 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD7 DYN A7 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD8 DYN A8 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD9 DYN A9 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD10 DYN A10 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD11 DYN A11 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD12 DYN A12 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD13 DYN A13 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD14 DYN A14 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD15 DYN A15 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* footer
XMFT FOOT CLK VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 ad=0.1972p as=0.1972p pd=1.84u ps=1.84u

* clk delay
XMDP1 CLKB CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMDN1 CLKB CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMDP2 CLKD CLKB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMDN2 CLKD CLKB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* keeper gate, NAND(CLKD, DYN)
XMNP1 KG CLKD VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNP2 KG DYN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNN1 KG CLKD NN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNN2 NN DYN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* output inverter
XMOP X DYN VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=1 ad=0.3536p as=0.3536p pd=2.76u ps=2.76u
XMON X DYN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends

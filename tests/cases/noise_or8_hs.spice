* HS domino OR8 for the noise tests, on the draft sizes (MFT 0.44/0.13, MK 0.35/0.13)

.subckt epidom_or8_hs_1 X CLK A0 A1 A2 A3 A4 A5 A6 A7 VDD VSS

* precharge and keeper
XMPRE DYN CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMK DYN KG VDD VDD sg13_lv_pmos w=0.35u l=0.13u ng=1 ad=0.119p as=0.119p pd=1.38u ps=1.38u

* evaluation
XMPD0 DYN A0 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD1 DYN A1 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD2 DYN A2 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD3 DYN A3 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD4 DYN A4 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD5 DYN A5 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD6 DYN A6 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPD7 DYN A7 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* footer
XMFT FOOT CLK VSS VSS sg13_lv_nmos w=0.44u l=0.13u ng=1 ad=0.1496p as=0.1496p pd=1.56u ps=1.56u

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

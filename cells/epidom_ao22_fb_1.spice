* epidom_ao22_fb_1: footed domino AND-OR 2-2 with footer feedback

.subckt epidom_ao22_fb_1 X CLK A1 A2 B1 B2 VDD VSS

* precharge and keeper
XMPRE DYN CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMK DYN KG VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* evaluation; A1 and B1 next to DYN
XMPA1 DYN A1 NA VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPA2 NA A2 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPB1 DYN B1 NB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMPB2 NB B2 FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* footer and delayed footer
XMFT FOOT CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMFB FOOT CLKD VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMDP1 CLKB CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMDN1 CLKB CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMDP2 CLKD CLKB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMDN2 CLKD CLKB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* keeper gate control; M5 cuts M4 from VSS while CLK is low
XM1 KG DYN FOOT VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XM2 NKP CLKB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM3 KG DYN NKP VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM4 KG DYN N4 VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM5 N4 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* output inverter
XMOP X DYN VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=1 ad=0.3536p as=0.3536p pd=2.76u ps=2.76u
XMON X DYN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends

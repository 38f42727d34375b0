* figures_or1: two transistors and three wiring capacitors for the switched-capacitance estimate
.subckt other X A VDD VSS
X0 X A VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u
C0 X VSS 1f
.ends other
.subckt figures_or1 X CLK A0 VDD VSS
X0 dyn CLK VDD VDD sg13_lv_pmos ad=0.2p pd=1.8u as=0.1p ps=1u w=0.6u
+ l=0.13u pre_layout=0
X1 dyn A0 VSS VSS sg13_lv_nmos ad=0.15p pd=1.2u as=0.15p ps=1.2u w=0.74u l=0.13u pre_layout=0
Cw0 dyn VSS 1e-15
Cw1 CLK VDD 2f
Cw2 A0 dyn 0.5f
.ends figures_or1

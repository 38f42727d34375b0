* the two-input test cell with X and CLK swapped in its port list
.subckt characterise_swapped CLK X A0 A1 VDD VSS
r1 x vss 1meg
.ends characterise_swapped

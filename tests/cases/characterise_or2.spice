* two-input cell for the characteriser tests, with its port list continued
.subckt characterise_or2 X CLK A0
+ A1 VDD VSS
r1 x vss 1meg
.ends characterise_or2

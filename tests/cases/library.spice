.subckt inv_1 Y A VDD VSS
.ends
.subckt dff_1 Q CLK D RESET_B VDD VSS
.ends
.subckt tie_1 L_HI VDD VSS
.ends
.subckt and2_1 X A B VDD VSS
.ends

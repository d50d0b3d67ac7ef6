* op_maj3_1 whose output a divider holds at half the supply, so it never settles
.subckt op_maj3_1 X A B C VDD VSS
R0 VDD X 10k
R1 X VSS 10k
.ends

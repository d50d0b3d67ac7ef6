* op_maj3_1 with a device model that the kit does not have
.subckt op_maj3_1 X A B C VDD VSS
X0 X A VSS VSS sg13_nokit_nmos w=0.74u l=0.13u
X1 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

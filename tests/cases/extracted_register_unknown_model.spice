* op_tmrdff_1 with a device model that the kit does not have
.subckt op_tmrdff_1 Q CLK D VDD VSS
X0 Q CLK VSS VSS sg13_nokit_nmos w=0.42u l=0.13u
X1 Q D VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ends

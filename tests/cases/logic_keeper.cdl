* logic_keeper: buffer whose output Y drives a weak keeper on the internal net N, so N and Y wait on each other;
* the strong inverter from A decides N for either value of A
.SUBCKT logic_keeper Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 N A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 N A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y N VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 N Y K VSS sg13_lv_nmos w=0.30u l=0.13u
MN3 K Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP2 N Y VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ENDS

* logic_short: an inverter with a stray pair that shorts internal net N to both rails for A=1
.SUBCKT logic_short Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 N A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 N VSS VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

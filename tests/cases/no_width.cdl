* no_width: the PMOS, continued on a second line, has no W
.SUBCKT no_width Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos
+ l=0.13u
.ENDS

* logic_float: Y has a pull-down and no pull-up, so it floats for A=0
.SUBCKT logic_float Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS

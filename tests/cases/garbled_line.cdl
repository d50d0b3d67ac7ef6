* garbled_line: the PMOS line stops after three nodes
.SUBCKT garbled_line Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD
.ENDS

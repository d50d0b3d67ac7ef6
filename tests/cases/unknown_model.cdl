* unknown_model: the PMOS is a model OPTRA does not draw
.SUBCKT unknown_model Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_hv_pmos w=1.12u l=0.45u
.ENDS

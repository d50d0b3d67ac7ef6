* missing_vss: VSS is used but is not a port
.SUBCKT missing_vss Y A VDD
*.PININFO A:I Y:O VDD:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

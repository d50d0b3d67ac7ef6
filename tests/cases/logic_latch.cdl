* logic_latch: cross-coupled NAND pair, which holds its state for S=1 R=1
.SUBCKT logic_latch Y S R VDD VSS
*.PININFO S:I R:I Y:O VDD:B VSS:B
MN0 Y S N1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 N1 Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y S VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 Z R N2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 N2 Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Z R VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 Z Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

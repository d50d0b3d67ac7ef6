* logic_ring: three inverters in a ring that A enables through the NAND at its head, so the ring has no
* consistent state for A=1
.SUBCKT logic_ring Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 N1 A M VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 M N3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 N1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 N1 N3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 N2 N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 N2 N1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN3 N3 N2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 N3 N2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN4 Y N3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 Y N3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

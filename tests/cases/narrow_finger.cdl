* narrow_finger: three inverters whose middle NMOS is 0.25 um wide, too narrow for a contact to its drain or source
.SUBCKT narrow_finger Y1 Y2 Y3 A1 A2 A3 VDD VSS
*.PININFO A1:I A2:I A3:I Y1:O Y2:O Y3:O VDD:B VSS:B
MN0 Y1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 Y2 A2 VSS VSS sg13_lv_nmos w=0.25u l=0.13u
MN2 Y3 A3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y2 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y3 A3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

* op_maj3_1: majority of three, X = A&B | B&C | C&A
* The op_mino3_1 mirror gate (NMOS 0.74 um, PMOS 1.12 um) drives an output inverter
* drawn at the largest single finger of each row (NMOS 0.96 um, PMOS 1.24 um); L is 0.13 um.
.SUBCKT op_maj3_1 X A B C VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
MN0 nmaj A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 nmaj C n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN5 X nmaj VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP0 nmaj A p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 nmaj C p2 VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP5 X nmaj VDD VDD sg13_lv_pmos w=1.24u l=0.13u
.ENDS

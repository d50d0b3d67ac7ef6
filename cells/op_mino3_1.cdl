* op_mino3_1: inverting majority of three, Y = !(A&B | B&C | C&A)
* Mirror gate of ten devices; both networks are (A | B) & C in parallel with A & B.
* Sizes as the kit's two-high stacks (sg13g2_a22oi_1): NMOS 0.74 um, PMOS 1.12 um, L 0.13 um.
.SUBCKT op_mino3_1 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 Y C n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y C p2 VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

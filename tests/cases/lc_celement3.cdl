* lc_celement3: three-input C-element of 0.13 um devices, X = C(A, B, D), whose input D is A delayed by two
* long-channel inverters (W 0.30 um, L 0.50 um). The mirror gate pulls yb down by A & B & D | X & (A | B | D)
* and up by its complement, and an output inverter drives X; sizes as op_mino3_1 (NMOS 0.74 um, PMOS 1.12 um).
.SUBCKT lc_celement3 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos W=0.30u L=0.50u
MP1 n1 A VDD VDD sg13_lv_pmos W=0.30u L=0.50u
MN2 D n1 VSS VSS sg13_lv_nmos W=0.30u L=0.50u
MP2 D n1 VDD VDD sg13_lv_pmos W=0.30u L=0.50u
MN3 yb A s1 VSS sg13_lv_nmos W=0.74u L=0.13u
MN4 s1 B s2 VSS sg13_lv_nmos W=0.74u L=0.13u
MN5 s2 D VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN6 yb X s3 VSS sg13_lv_nmos W=0.74u L=0.13u
MN7 s3 A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN8 s3 B VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN9 s3 D VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP3 yb A t1 VDD sg13_lv_pmos W=1.12u L=0.13u
MP4 t1 B t2 VDD sg13_lv_pmos W=1.12u L=0.13u
MP5 t2 D VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP6 yb X t3 VDD sg13_lv_pmos W=1.12u L=0.13u
MP7 t3 A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP8 t3 B VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP9 t3 D VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN10 X yb VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP10 X yb VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

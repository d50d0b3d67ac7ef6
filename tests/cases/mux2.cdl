* mux2: 2:1 multiplexer, X = !S&A0 | S&A1
* An inverter makes SN from S, an and-or-invert gate picks A0 with SN or A1 with S,
* and an output inverter restores the sense; NMOS 0.74 um, PMOS 1.12 um, L 0.13 um.
.SUBCKT mux2 X A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN0 sn S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 nx A0 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n1 sn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 nx A1 n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 n2 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN5 X nx VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 sn S VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 nx A0 p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 nx sn p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 p1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 p1 S VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP5 X nx VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

* logic_float_gate: internal net N lacks its pull-up, so the inverter on it cannot settle for A=0
.SUBCKT logic_float_gate Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 N A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 Y N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y N VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

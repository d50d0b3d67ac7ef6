* short_gate: an inverter whose NMOS is 0.12 um long, below the kit's least gate length
.SUBCKT short_gate A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.12u
MP1 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

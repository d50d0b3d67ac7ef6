* lc_stack: NAND2 whose rows each hold a 0.13 um and a 0.80 um device on shared diffusion, driving an
* inverter of L 0.325 um (an odd number of 5 nm steps)
.SUBCKT lc_stack A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN1 y A m VSS sg13_lv_nmos W=0.74u L=0.13u
MN2 m B VSS VSS sg13_lv_nmos W=0.30u L=0.80u
MP1 y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP2 y B VDD VDD sg13_lv_pmos W=0.30u L=0.80u
MN3 X y VSS VSS sg13_lv_nmos W=0.40u L=0.325u
MP3 X y VDD VDD sg13_lv_pmos W=0.50u L=0.325u
.ENDS

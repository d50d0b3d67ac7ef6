* lc_delay: two long-channel inverters in a row (W 0.30 um, L 1.00 um), the delay element of a transient filter
.SUBCKT lc_delay A X VDD VSS
*.PININFO A:I X:O VDD:P VSS:G
MN1 n1 A VSS VSS sg13_lv_nmos W=0.30u L=1.00u
MP1 n1 A VDD VDD sg13_lv_pmos W=0.30u L=1.00u
MN2 X n1 VSS VSS sg13_lv_nmos W=0.30u L=1.00u
MP2 X n1 VDD VDD sg13_lv_pmos W=0.30u L=1.00u
.ENDS

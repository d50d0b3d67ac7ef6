* lc_lengths: inverter chain over gate lengths from 0.135 um (an odd number of 5 nm steps) to 2.00 um; the
* fourth and fifth inverters have N and P fingers of different lengths in one gate column
.SUBCKT lc_lengths A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos W=0.30u L=0.135u
MP1 n1 A VDD VDD sg13_lv_pmos W=0.30u L=0.135u
MN2 n2 n1 VSS VSS sg13_lv_nmos W=0.30u L=0.755u
MP2 n2 n1 VDD VDD sg13_lv_pmos W=0.30u L=0.755u
MN3 n3 n2 VSS VSS sg13_lv_nmos W=0.30u L=2.00u
MP3 n3 n2 VDD VDD sg13_lv_pmos W=0.30u L=2.00u
MN4 n4 n3 VSS VSS sg13_lv_nmos W=0.30u L=1.00u
MP4 n4 n3 VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN5 X n4 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP5 X n4 VDD VDD sg13_lv_pmos W=0.30u L=0.605u
.ENDS

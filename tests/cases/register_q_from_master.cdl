* register_q_from_master: one master-slave flip-flop whose Q is buffered from the master, not from state0,
* so Q does not show the stored state while CLK is low
.SUBCKT register_q_from_master Q CLK D VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MN0 ckn CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 ckn CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN1 ckp ckn VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 ckp ckn VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN2 D ckn m VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 D ckp m VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 mb m VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 mb m VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN4 m ckp fmn VSS sg13_lv_nmos w=0.42u l=0.13u
MN5 fmn mb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 m ckn fmp VDD sg13_lv_pmos w=0.42u l=0.13u
MP5 fmp mb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN6 mb ckp sn VSS sg13_lv_nmos w=0.42u l=0.13u
MP6 mb ckn sn VDD sg13_lv_pmos w=0.42u l=0.13u
MN7 state0 sn VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP7 state0 sn VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN8 sn ckn fsn VSS sg13_lv_nmos w=0.42u l=0.13u
MN9 fsn state0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP8 sn ckp fsp VDD sg13_lv_pmos w=0.42u l=0.13u
MP9 fsp state0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN10 Q mb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP10 Q mb VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS

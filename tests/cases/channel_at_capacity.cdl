* channel_at_capacity: fourteen trunks cross the middle boundary, as many as the channel holds
* (seven Metal1 tracks and seven Metal2 tracks). Each row runs CA CB IN1..IN8 IN8..IN1 CB CA; CA and CB
* are left undriven because the cell only fills the channel. W 0.3 um leaves tracks 1 to 5 free for gate contacts.
.SUBCKT channel_at_capacity Y IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 VDD VSS
*.PININFO IN1:I IN2:I IN3:I IN4:I IN5:I IN6:I IN7:I IN8:I Y:O VDD:B VSS:B
MN0 NX CA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MN1 Y CB NX VSS sg13_lv_nmos w=0.3u l=0.13u
MN2 NS1 IN1 Y VSS sg13_lv_nmos w=0.3u l=0.13u
MN3 NS2 IN2 NS1 VSS sg13_lv_nmos w=0.3u l=0.13u
MN4 NS3 IN3 NS2 VSS sg13_lv_nmos w=0.3u l=0.13u
MN5 NS4 IN4 NS3 VSS sg13_lv_nmos w=0.3u l=0.13u
MN6 NS5 IN5 NS4 VSS sg13_lv_nmos w=0.3u l=0.13u
MN7 NS6 IN6 NS5 VSS sg13_lv_nmos w=0.3u l=0.13u
MN8 NS7 IN7 NS6 VSS sg13_lv_nmos w=0.3u l=0.13u
MN9 NS8 IN8 NS7 VSS sg13_lv_nmos w=0.3u l=0.13u
MN10 NS9 IN8 NS8 VSS sg13_lv_nmos w=0.3u l=0.13u
MN11 NS10 IN7 NS9 VSS sg13_lv_nmos w=0.3u l=0.13u
MN12 NS11 IN6 NS10 VSS sg13_lv_nmos w=0.3u l=0.13u
MN13 NS12 IN5 NS11 VSS sg13_lv_nmos w=0.3u l=0.13u
MN14 NS13 IN4 NS12 VSS sg13_lv_nmos w=0.3u l=0.13u
MN15 NS14 IN3 NS13 VSS sg13_lv_nmos w=0.3u l=0.13u
MN16 NS15 IN2 NS14 VSS sg13_lv_nmos w=0.3u l=0.13u
MN17 Y IN1 NS15 VSS sg13_lv_nmos w=0.3u l=0.13u
MN18 NX CB Y VSS sg13_lv_nmos w=0.3u l=0.13u
MN19 VSS CA NX VSS sg13_lv_nmos w=0.3u l=0.13u
MP0 PX CA VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MP1 PY CB PX VDD sg13_lv_pmos w=0.3u l=0.13u
MP2 PS1 IN1 PY VDD sg13_lv_pmos w=0.3u l=0.13u
MP3 PS2 IN2 PS1 VDD sg13_lv_pmos w=0.3u l=0.13u
MP4 PS3 IN3 PS2 VDD sg13_lv_pmos w=0.3u l=0.13u
MP5 PS4 IN4 PS3 VDD sg13_lv_pmos w=0.3u l=0.13u
MP6 PS5 IN5 PS4 VDD sg13_lv_pmos w=0.3u l=0.13u
MP7 PS6 IN6 PS5 VDD sg13_lv_pmos w=0.3u l=0.13u
MP8 PS7 IN7 PS6 VDD sg13_lv_pmos w=0.3u l=0.13u
MP9 PS8 IN8 PS7 VDD sg13_lv_pmos w=0.3u l=0.13u
MP10 PS9 IN8 PS8 VDD sg13_lv_pmos w=0.3u l=0.13u
MP11 PS10 IN7 PS9 VDD sg13_lv_pmos w=0.3u l=0.13u
MP12 PS11 IN6 PS10 VDD sg13_lv_pmos w=0.3u l=0.13u
MP13 PS12 IN5 PS11 VDD sg13_lv_pmos w=0.3u l=0.13u
MP14 PS13 IN4 PS12 VDD sg13_lv_pmos w=0.3u l=0.13u
MP15 PS14 IN3 PS13 VDD sg13_lv_pmos w=0.3u l=0.13u
MP16 PS15 IN2 PS14 VDD sg13_lv_pmos w=0.3u l=0.13u
MP17 PY IN1 PS15 VDD sg13_lv_pmos w=0.3u l=0.13u
MP18 PX CB PY VDD sg13_lv_pmos w=0.3u l=0.13u
MP19 VDD CA PX VDD sg13_lv_pmos w=0.3u l=0.13u
.ENDS

* channel_at_capacity: eleven trunks cross the middle boundary, as many as the channel holds
* Each row runs CA CB IN1..IN5 IN5..IN1 CB CA; CA and CB are left undriven because the
* cell only fills the channel. W 0.3 um leaves tracks 1 to 5 free for gate contacts.
.SUBCKT channel_at_capacity Y IN1 IN2 IN3 IN4 IN5 VDD VSS
*.PININFO IN1:I IN2:I IN3:I IN4:I IN5:I Y:O VDD:B VSS:B
MN0 NX CA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MN1 Y CB NX VSS sg13_lv_nmos w=0.3u l=0.13u
MN2 NS1 IN1 Y VSS sg13_lv_nmos w=0.3u l=0.13u
MN3 NS2 IN2 NS1 VSS sg13_lv_nmos w=0.3u l=0.13u
MN4 NS3 IN3 NS2 VSS sg13_lv_nmos w=0.3u l=0.13u
MN5 NS4 IN4 NS3 VSS sg13_lv_nmos w=0.3u l=0.13u
MN6 NS5 IN5 NS4 VSS sg13_lv_nmos w=0.3u l=0.13u
MN7 NS6 IN5 NS5 VSS sg13_lv_nmos w=0.3u l=0.13u
MN8 NS7 IN4 NS6 VSS sg13_lv_nmos w=0.3u l=0.13u
MN9 NS8 IN3 NS7 VSS sg13_lv_nmos w=0.3u l=0.13u
MN10 NS9 IN2 NS8 VSS sg13_lv_nmos w=0.3u l=0.13u
MN11 Y IN1 NS9 VSS sg13_lv_nmos w=0.3u l=0.13u
MN12 NX CB Y VSS sg13_lv_nmos w=0.3u l=0.13u
MN13 VSS CA NX VSS sg13_lv_nmos w=0.3u l=0.13u
MP0 PX CA VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MP1 PY CB PX VDD sg13_lv_pmos w=0.3u l=0.13u
MP2 PS1 IN1 PY VDD sg13_lv_pmos w=0.3u l=0.13u
MP3 PS2 IN2 PS1 VDD sg13_lv_pmos w=0.3u l=0.13u
MP4 PS3 IN3 PS2 VDD sg13_lv_pmos w=0.3u l=0.13u
MP5 PS4 IN4 PS3 VDD sg13_lv_pmos w=0.3u l=0.13u
MP6 PS5 IN5 PS4 VDD sg13_lv_pmos w=0.3u l=0.13u
MP7 PS6 IN5 PS5 VDD sg13_lv_pmos w=0.3u l=0.13u
MP8 PS7 IN4 PS6 VDD sg13_lv_pmos w=0.3u l=0.13u
MP9 PS8 IN3 PS7 VDD sg13_lv_pmos w=0.3u l=0.13u
MP10 PS9 IN2 PS8 VDD sg13_lv_pmos w=0.3u l=0.13u
MP11 PY IN1 PS9 VDD sg13_lv_pmos w=0.3u l=0.13u
MP12 PX CB PY VDD sg13_lv_pmos w=0.3u l=0.13u
MP13 VDD CA PX VDD sg13_lv_pmos w=0.3u l=0.13u
.ENDS

* op_tmrdff_1: three positive-edge D flip-flops and a majority voter, Q = maj(state0, state1, state2)
* Each replica r has its own clock inverters (ckn = !CLK, ckp = CLK), a master latch of a transmission gate
* with clocked-inverter feedback, transparent while CLK is low, and a slave latch of the same, transparent
* while CLK is high. state<r> holds D after a rising CLK edge. No node of one replica drives another.
* The mirror voter reads the three slave nodes sn<r> = !state<r> and drives Q, since !maj(!a, !b, !c) = maj(a, b, c).
* Sizes: NMOS 0.42 um throughout the replicas, the width of most of sg13g2_dfrbpq_1's devices. PMOS 0.64 um
* in the inverters and 0.42 um in the transmission gates and feedback stacks. Voter: NMOS 0.74 um and PMOS
* 1.12 um in stacks of two, as in op_mino3_1; sg13g2_dfrbpq_1 drives Q from one inverter of these widths.
* L is 0.13 um.
.SUBCKT op_tmrdff_1 Q CLK D VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* replica 0: clock inverters, ckn0 = !CLK and ckp0 = CLK
MN000 ckn0 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP000 ckn0 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN001 ckp0 ckn0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP001 ckp0 ckn0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* replica 0: master latch, transparent while CLK is low
MN002 D ckn0 m0 VSS sg13_lv_nmos w=0.42u l=0.13u
MP002 D ckp0 m0 VDD sg13_lv_pmos w=0.42u l=0.13u
MN003 mb0 m0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP003 mb0 m0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN004 m0 ckp0 fmn0 VSS sg13_lv_nmos w=0.42u l=0.13u
MN005 fmn0 mb0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP004 m0 ckn0 fmp0 VDD sg13_lv_pmos w=0.42u l=0.13u
MP005 fmp0 mb0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* replica 0: slave latch, transparent while CLK is high
MN006 mb0 ckp0 sn0 VSS sg13_lv_nmos w=0.42u l=0.13u
MP006 mb0 ckn0 sn0 VDD sg13_lv_pmos w=0.42u l=0.13u
MN007 state0 sn0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP007 state0 sn0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN008 sn0 ckn0 fsn0 VSS sg13_lv_nmos w=0.42u l=0.13u
MN009 fsn0 state0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP008 sn0 ckp0 fsp0 VDD sg13_lv_pmos w=0.42u l=0.13u
MP009 fsp0 state0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* replica 1: clock inverters, ckn1 = !CLK and ckp1 = CLK
MN100 ckn1 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP100 ckn1 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN101 ckp1 ckn1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP101 ckp1 ckn1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* replica 1: master latch, transparent while CLK is low
MN102 D ckn1 m1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP102 D ckp1 m1 VDD sg13_lv_pmos w=0.42u l=0.13u
MN103 mb1 m1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP103 mb1 m1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN104 m1 ckp1 fmn1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN105 fmn1 mb1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP104 m1 ckn1 fmp1 VDD sg13_lv_pmos w=0.42u l=0.13u
MP105 fmp1 mb1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* replica 1: slave latch, transparent while CLK is high
MN106 mb1 ckp1 sn1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP106 mb1 ckn1 sn1 VDD sg13_lv_pmos w=0.42u l=0.13u
MN107 state1 sn1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP107 state1 sn1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN108 sn1 ckn1 fsn1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN109 fsn1 state1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP108 sn1 ckp1 fsp1 VDD sg13_lv_pmos w=0.42u l=0.13u
MP109 fsp1 state1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* replica 2: clock inverters, ckn2 = !CLK and ckp2 = CLK
MN200 ckn2 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP200 ckn2 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN201 ckp2 ckn2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP201 ckp2 ckn2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* replica 2: master latch, transparent while CLK is low
MN202 D ckn2 m2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP202 D ckp2 m2 VDD sg13_lv_pmos w=0.42u l=0.13u
MN203 mb2 m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP203 mb2 m2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN204 m2 ckp2 fmn2 VSS sg13_lv_nmos w=0.42u l=0.13u
MN205 fmn2 mb2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP204 m2 ckn2 fmp2 VDD sg13_lv_pmos w=0.42u l=0.13u
MP205 fmp2 mb2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* replica 2: slave latch, transparent while CLK is high
MN206 mb2 ckp2 sn2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP206 mb2 ckn2 sn2 VDD sg13_lv_pmos w=0.42u l=0.13u
MN207 state2 sn2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP207 state2 sn2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN208 sn2 ckn2 fsn2 VSS sg13_lv_nmos w=0.42u l=0.13u
MN209 fsn2 state2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP208 sn2 ckp2 fsp2 VDD sg13_lv_pmos w=0.42u l=0.13u
MP209 fsp2 state2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* voter: Q = !maj(sn0, sn1, sn2)
MNV0 Q sn0 vn1 VSS sg13_lv_nmos w=0.74u l=0.13u
MNV1 vn1 sn1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNV2 Q sn2 vn2 VSS sg13_lv_nmos w=0.74u l=0.13u
MNV3 vn2 sn0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNV4 vn2 sn1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPV0 Q sn0 vp1 VDD sg13_lv_pmos w=1.12u l=0.13u
MPV1 vp1 sn1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPV2 Q sn2 vp2 VDD sg13_lv_pmos w=1.12u l=0.13u
MPV3 vp2 sn0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPV4 vp2 sn1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

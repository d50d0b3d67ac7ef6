* op_tmrdff_1: three positive-edge D flip-flops and a majority voter, Q = maj(state0, state1, state2)
* Each replica r has its own clock inverters (ckn = !CLK, ckp = CLK). D reaches the replica's master through a
* clocked inverter of that replica, so the pin drives gates only. The master is transparent while CLK is low and
* holds m = !D behind clocked-inverter feedback; the slave's transmission gate passes mb = D to state<r> while CLK
* is high, and the slave inverter (sn<r> = !state<r>) with clocked feedback keeps it. state<r> holds D after a
* rising CLK edge. No node of one replica drives another. The mirror voter reads state0 to state2, and an output
* inverter drives Q.
* Sizes, L = 0.13 um, chosen by setup and hold bisected at both corners on this netlist and on its extraction:
* - ckn inverter NMOS 0.96 um, PMOS 0.42 um: its low threshold starts the master's close early on a slow CLK edge.
* - ckp inverter NMOS 0.42 um, PMOS 1.12 um: its high threshold turns ckp on early after ckn falls.
* - Clocked input: D devices at the rails, NMOS 0.30 um and PMOS 0.40 um, clock devices at m of the same widths.
*   The narrow stacks delay D past the master's close, for a hold no later than sg13g2_dfrbp_1's; 0.30 um is the
*   narrowest finger with a contact. The PMOS stack is a little wider, because a falling D has hold to spare:
*   0.40 um instead of 0.30 um takes 45 ps off its setup, and 0.45 um left too little hold for a slow falling D.
* - Master inverter NMOS 0.96 um, PMOS 1.24 um, the widest single fingers: they load m, which delays D further,
*   and drive the slave fast.
* - Master feedback NMOS 0.64 um, PMOS 0.84 um: once the clocked input is off they restore m against a D that
*   changes just after the edge.
* - Slave transmission gate and feedback NMOS and PMOS 0.42 um, slave inverter NMOS 0.42 um and PMOS 0.64 um, the
*   widths of most of sg13g2_dfrbpq_1's devices.
* - Voter NMOS 0.74 um and PMOS 1.12 um in stacks of two, as in op_mino3_1; output inverter NMOS 0.74 um and PMOS
*   1.12 um, the widths of sg13g2_dfrbp_1's Q inverter.
.SUBCKT op_tmrdff_1 Q CLK D VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* replica 0: clock inverters, ckn0 = !CLK and ckp0 = CLK
MN000 ckn0 CLK VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP000 ckn0 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN001 ckp0 ckn0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP001 ckp0 ckn0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* replica 0: master latch, transparent while CLK is low; the clocked input writes m0 = !D
MN010 dmn0 D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN002 m0 ckn0 dmn0 VSS sg13_lv_nmos w=0.30u l=0.13u
MP010 dmp0 D VDD VDD sg13_lv_pmos w=0.40u l=0.13u
MP002 m0 ckp0 dmp0 VDD sg13_lv_pmos w=0.40u l=0.13u
MN003 mb0 m0 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP003 mb0 m0 VDD VDD sg13_lv_pmos w=1.24u l=0.13u
MN004 m0 ckp0 fmn0 VSS sg13_lv_nmos w=0.64u l=0.13u
MN005 fmn0 mb0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP004 m0 ckn0 fmp0 VDD sg13_lv_pmos w=0.84u l=0.13u
MP005 fmp0 mb0 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* replica 0: slave latch, transparent while CLK is high; state0 holds D
MN006 mb0 ckp0 state0 VSS sg13_lv_nmos w=0.42u l=0.13u
MP006 mb0 ckn0 state0 VDD sg13_lv_pmos w=0.42u l=0.13u
MN007 sn0 state0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP007 sn0 state0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN008 state0 ckn0 fsn0 VSS sg13_lv_nmos w=0.42u l=0.13u
MN009 fsn0 sn0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP008 state0 ckp0 fsp0 VDD sg13_lv_pmos w=0.42u l=0.13u
MP009 fsp0 sn0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* replica 1: clock inverters, ckn1 = !CLK and ckp1 = CLK
MN100 ckn1 CLK VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP100 ckn1 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN101 ckp1 ckn1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP101 ckp1 ckn1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* replica 1: master latch, transparent while CLK is low; the clocked input writes m1 = !D
MN110 dmn1 D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN102 m1 ckn1 dmn1 VSS sg13_lv_nmos w=0.30u l=0.13u
MP110 dmp1 D VDD VDD sg13_lv_pmos w=0.40u l=0.13u
MP102 m1 ckp1 dmp1 VDD sg13_lv_pmos w=0.40u l=0.13u
MN103 mb1 m1 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP103 mb1 m1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u
MN104 m1 ckp1 fmn1 VSS sg13_lv_nmos w=0.64u l=0.13u
MN105 fmn1 mb1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP104 m1 ckn1 fmp1 VDD sg13_lv_pmos w=0.84u l=0.13u
MP105 fmp1 mb1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* replica 1: slave latch, transparent while CLK is high; state1 holds D
MN106 mb1 ckp1 state1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP106 mb1 ckn1 state1 VDD sg13_lv_pmos w=0.42u l=0.13u
MN107 sn1 state1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP107 sn1 state1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN108 state1 ckn1 fsn1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN109 fsn1 sn1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP108 state1 ckp1 fsp1 VDD sg13_lv_pmos w=0.42u l=0.13u
MP109 fsp1 sn1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* replica 2: clock inverters, ckn2 = !CLK and ckp2 = CLK
MN200 ckn2 CLK VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP200 ckn2 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN201 ckp2 ckn2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP201 ckp2 ckn2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* replica 2: master latch, transparent while CLK is low; the clocked input writes m2 = !D
MN210 dmn2 D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN202 m2 ckn2 dmn2 VSS sg13_lv_nmos w=0.30u l=0.13u
MP210 dmp2 D VDD VDD sg13_lv_pmos w=0.40u l=0.13u
MP202 m2 ckp2 dmp2 VDD sg13_lv_pmos w=0.40u l=0.13u
MN203 mb2 m2 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP203 mb2 m2 VDD VDD sg13_lv_pmos w=1.24u l=0.13u
MN204 m2 ckp2 fmn2 VSS sg13_lv_nmos w=0.64u l=0.13u
MN205 fmn2 mb2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP204 m2 ckn2 fmp2 VDD sg13_lv_pmos w=0.84u l=0.13u
MP205 fmp2 mb2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* replica 2: slave latch, transparent while CLK is high; state2 holds D
MN206 mb2 ckp2 state2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP206 mb2 ckn2 state2 VDD sg13_lv_pmos w=0.42u l=0.13u
MN207 sn2 state2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP207 sn2 state2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN208 state2 ckn2 fsn2 VSS sg13_lv_nmos w=0.42u l=0.13u
MN209 fsn2 sn2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP208 state2 ckp2 fsp2 VDD sg13_lv_pmos w=0.42u l=0.13u
MP209 fsp2 sn2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* voter: qn = !maj(state0, state1, state2)
MNV0 qn state0 vn1 VSS sg13_lv_nmos w=0.74u l=0.13u
MNV1 vn1 state1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNV2 qn state2 vn2 VSS sg13_lv_nmos w=0.74u l=0.13u
MNV3 vn2 state0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNV4 vn2 state1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPV0 qn state0 vp1 VDD sg13_lv_pmos w=1.12u l=0.13u
MPV1 vp1 state1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPV2 qn state2 vp2 VDD sg13_lv_pmos w=1.12u l=0.13u
MPV3 vp2 state0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPV4 vp2 state1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* output inverter: Q = !qn
MNQ Q qn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPQ Q qn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

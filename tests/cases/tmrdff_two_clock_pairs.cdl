* tmrdff_two_clock_pairs: a test case written for the layout tests, an early draft of op_tmrdff_1 that the
* router cannot fit. Three positive-edge D flip-flops and a majority voter, Q = maj(state0, state1, state2).
* Each replica r has two clock pairs: cka_r/ckba_r gate the master's transmission gate and the slave's
* feedback, ckb_r/ckbb_r the master's feedback and the slave's transmission gate, so four clock nets per
* replica cross its latches. The mirror voter reads the three slave nodes sn_r = !state_r and drives Q.
* NMOS 0.42 um, PMOS 0.64 um in the inverters and 0.42 um elsewhere; voter NMOS 0.74 um, PMOS 1.12 um.
.SUBCKT tmrdff_two_clock_pairs Q CLK D VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* replica 0: clock inverters
MN00 ckba0 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP00 ckba0 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN01 cka0 ckba0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP01 cka0 ckba0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN02 ckbb0 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP02 ckbb0 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN03 ckb0 ckbb0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP03 ckb0 ckbb0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* replica 0: master latch, transparent while CLK is low
MN04 D ckba0 m0 VSS sg13_lv_nmos w=0.42u l=0.13u
MP04 D cka0 m0 VDD sg13_lv_pmos w=0.42u l=0.13u
MN05 mb0 m0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP05 mb0 m0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN06 m0 ckb0 fm0n VSS sg13_lv_nmos w=0.42u l=0.13u
MN07 fm0n mb0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP06 m0 ckbb0 fm0p VDD sg13_lv_pmos w=0.42u l=0.13u
MP07 fm0p mb0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* replica 0: slave latch, transparent while CLK is high
MN08 mb0 ckb0 sn0 VSS sg13_lv_nmos w=0.42u l=0.13u
MP08 mb0 ckbb0 sn0 VDD sg13_lv_pmos w=0.42u l=0.13u
MN09 state0 sn0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP09 state0 sn0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN010 sn0 ckba0 fs0n VSS sg13_lv_nmos w=0.42u l=0.13u
MN011 fs0n state0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP010 sn0 cka0 fs0p VDD sg13_lv_pmos w=0.42u l=0.13u
MP011 fs0p state0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* replica 1: clock inverters
MN10 ckba1 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP10 ckba1 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN11 cka1 ckba1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP11 cka1 ckba1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN12 ckbb1 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP12 ckbb1 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN13 ckb1 ckbb1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP13 ckb1 ckbb1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* replica 1: master latch, transparent while CLK is low
MN14 D ckba1 m1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP14 D cka1 m1 VDD sg13_lv_pmos w=0.42u l=0.13u
MN15 mb1 m1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP15 mb1 m1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN16 m1 ckb1 fm1n VSS sg13_lv_nmos w=0.42u l=0.13u
MN17 fm1n mb1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP16 m1 ckbb1 fm1p VDD sg13_lv_pmos w=0.42u l=0.13u
MP17 fm1p mb1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* replica 1: slave latch, transparent while CLK is high
MN18 mb1 ckb1 sn1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP18 mb1 ckbb1 sn1 VDD sg13_lv_pmos w=0.42u l=0.13u
MN19 state1 sn1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP19 state1 sn1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN110 sn1 ckba1 fs1n VSS sg13_lv_nmos w=0.42u l=0.13u
MN111 fs1n state1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP110 sn1 cka1 fs1p VDD sg13_lv_pmos w=0.42u l=0.13u
MP111 fs1p state1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* replica 2: clock inverters
MN20 ckba2 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP20 ckba2 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN21 cka2 ckba2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP21 cka2 ckba2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN22 ckbb2 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP22 ckbb2 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN23 ckb2 ckbb2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP23 ckb2 ckbb2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* replica 2: master latch, transparent while CLK is low
MN24 D ckba2 m2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP24 D cka2 m2 VDD sg13_lv_pmos w=0.42u l=0.13u
MN25 mb2 m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP25 mb2 m2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN26 m2 ckb2 fm2n VSS sg13_lv_nmos w=0.42u l=0.13u
MN27 fm2n mb2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP26 m2 ckbb2 fm2p VDD sg13_lv_pmos w=0.42u l=0.13u
MP27 fm2p mb2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* replica 2: slave latch, transparent while CLK is high
MN28 mb2 ckb2 sn2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP28 mb2 ckbb2 sn2 VDD sg13_lv_pmos w=0.42u l=0.13u
MN29 state2 sn2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP29 state2 sn2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN210 sn2 ckba2 fs2n VSS sg13_lv_nmos w=0.42u l=0.13u
MN211 fs2n state2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP210 sn2 cka2 fs2p VDD sg13_lv_pmos w=0.42u l=0.13u
MP211 fs2p state2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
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

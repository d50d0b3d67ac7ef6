* op_tfilt_1: transient filter, X = A with pulses on A shorter than the filter width removed
* Two inverters of long-channel devices (W 0.30 um, L 0.65 um) delay A to delayed. The guard gate's two-high
* stacks (NMOS 0.50 um, PMOS 1.00 um, delayed next to nx) switch nx only while A and delayed agree. L 0.65 um
* sets the narrower filter width at 0.71 ns (typical) and 1.12 ns (slow) in the schematic with 1 fF on each
* internal net, so extraction keeps a margin over the 0.5 ns limit; W is the least that takes a contact.
* A minimum inverter (keep) drives the weak keeper (NMOS two 0.30 um devices in series, PMOS 0.30 um), which
* the guard stacks overcome at both corners. The keeper reads keep rather than X, so the load on X does not move
* the filter width. The output inverter has sg13g2_buf_1's output widths (NMOS 0.74 um, PMOS 1.12 um).
.SUBCKT op_tfilt_1 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 chain A VSS VSS sg13_lv_nmos w=0.30u l=0.65u
MN1 delayed chain VSS VSS sg13_lv_nmos w=0.30u l=0.65u
MN2 nx delayed n1 VSS sg13_lv_nmos w=0.50u l=0.13u
MN3 n1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN4 keep nx VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN5 nx keep n2 VSS sg13_lv_nmos w=0.30u l=0.13u
MN6 n2 keep VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN7 X nx VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 chain A VDD VDD sg13_lv_pmos w=0.30u l=0.65u
MP1 delayed chain VDD VDD sg13_lv_pmos w=0.30u l=0.65u
MP2 nx delayed p1 VDD sg13_lv_pmos w=1.00u l=0.13u
MP3 p1 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP4 keep nx VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP5 nx keep VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP7 X nx VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

* gr_crlnand2: CRL AND/NAND2, Younis-Knight fig. 1. Hand-written schematic.
* Y = NAND(A,B), YB = AND(A,B). S1-S8 SET pass gates, R1-R8 RESET pass gates in parallel,
* series chains share their inner nodes M1 (n side) and M2 (p side).
* Sizing (second generation, compact): every pass gate NMOS 0.5 / PMOS 1.0, the series ones too
* (the series path has twice the resistance of a parallel branch; first generation: 2x wide).
*
.SUBCKT gr_crlnand2_core A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P TOP BOT VDD VSS
* S1, S2 / R1, R2: TOP -> Y_N through /A || /B
MS1N TOP AB_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS1P TOP AB_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS2N TOP BB_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS2P TOP BB_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MR1N TOP RAB_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MR1P TOP RAB_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MR2N TOP RBB_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MR2P TOP RBB_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
* S3, S4 / R3, R4: TOP -> M1 -> YB_N through A then B
MS3N TOP A_N M1 VSS sg13_lv_nmos w=0.5u l=0.13u
MS3P TOP A_P M1 VDD sg13_lv_pmos w=1.0u l=0.13u
MS4N M1 B_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS4P M1 B_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
MR3N TOP RA_N M1 VSS sg13_lv_nmos w=0.5u l=0.13u
MR3P TOP RA_P M1 VDD sg13_lv_pmos w=1.0u l=0.13u
MR4N M1 RB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MR4P M1 RB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
* S5, S6 / R5, R6: BOT -> Y_P through /A || /B
MS5N BOT AB_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS5P BOT AB_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MS6N BOT BB_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS6P BOT BB_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MR5N BOT RAB_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MR5P BOT RAB_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MR6N BOT RBB_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MR6P BOT RBB_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
* S7, S8 / R7, R8: BOT -> M2 -> YB_P through A then B
MS7N BOT A_N M2 VSS sg13_lv_nmos w=0.5u l=0.13u
MS7P BOT A_P M2 VDD sg13_lv_pmos w=1.0u l=0.13u
MS8N M2 B_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS8P M2 B_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
MR7N BOT RA_N M2 VSS sg13_lv_nmos w=0.5u l=0.13u
MR7P BOT RA_P M2 VDD sg13_lv_pmos w=1.0u l=0.13u
MR8N M2 RB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MR8P M2 RB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
* clamps
MC1N Y_N YB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC2N YB_N Y_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC1P Y_P YB_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MC2P YB_P Y_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ENDS
*
.SUBCKT gr_crlnand2_p1 A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P PHI1 PHI1B VDD VSS gr_crlnand2_core
.ENDS
.SUBCKT gr_crlnand2_p2 A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P PHI2 PHI2B VDD VSS gr_crlnand2_core
.ENDS
.SUBCKT gr_crlnand2_p3 A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P PHI1B PHI1 VDD VSS gr_crlnand2_core
.ENDS
.SUBCKT gr_crlnand2_p4 A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P PHI2B PHI2 VDD VSS gr_crlnand2_core
.ENDS

* gr_crlmaj3: pipelined CRL majority (carry), Y = MAJ(A,B,C) = AB + AC + BC, YB = MAJ(/A,/B,/C).
* Hand-written schematic. SET pass gates S*, RESET twins R* in parallel with them, sharing the inner
* nodes: n side (TOP, outputs Y_N / YB_N) inner nodes M1, M2 / M5, M6; p side (BOT, Y_P / YB_P) M3, M4 / M7, M8.
* Y: TOP -[A]- M1 -[B]- Y, M1 -[C]- Y, TOP -[B]- M2 -[C]- Y (and YB on /A, /B, /C).
* Sizing (as gr_crlnand2): every pass gate NMOS 0.5 / PMOS 1.0, the series ones too.
*
.SUBCKT gr_crlmaj3_core A_N A_P AB_N AB_P B_N B_P BB_N BB_P C_N C_P CB_N CB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P RC_N RC_P RCB_N RCB_P Y_N Y_P YB_N YB_P TOP BOT VDD VSS
* Y_N from TOP
MS1N TOP A_N M1 VSS sg13_lv_nmos w=0.5u l=0.13u
MS1P TOP A_P M1 VDD sg13_lv_pmos w=1.0u l=0.13u
MR1N TOP RA_N M1 VSS sg13_lv_nmos w=0.5u l=0.13u
MR1P TOP RA_P M1 VDD sg13_lv_pmos w=1.0u l=0.13u
MS2N M1 B_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS2P M1 B_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MR2N M1 RB_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MR2P M1 RB_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS3N M1 C_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS3P M1 C_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MR3N M1 RC_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MR3P M1 RC_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS4N TOP B_N M2 VSS sg13_lv_nmos w=0.5u l=0.13u
MS4P TOP B_P M2 VDD sg13_lv_pmos w=1.0u l=0.13u
MR4N TOP RB_N M2 VSS sg13_lv_nmos w=0.5u l=0.13u
MR4P TOP RB_P M2 VDD sg13_lv_pmos w=1.0u l=0.13u
MS5N M2 C_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS5P M2 C_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MR5N M2 RC_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MR5P M2 RC_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
* Y_P from BOT
MS6N BOT A_N M3 VSS sg13_lv_nmos w=0.5u l=0.13u
MS6P BOT A_P M3 VDD sg13_lv_pmos w=1.0u l=0.13u
MR6N BOT RA_N M3 VSS sg13_lv_nmos w=0.5u l=0.13u
MR6P BOT RA_P M3 VDD sg13_lv_pmos w=1.0u l=0.13u
MS7N M3 B_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS7P M3 B_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MR7N M3 RB_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MR7P M3 RB_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MS8N M3 C_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS8P M3 C_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MR8N M3 RC_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MR8P M3 RC_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MS9N BOT B_N M4 VSS sg13_lv_nmos w=0.5u l=0.13u
MS9P BOT B_P M4 VDD sg13_lv_pmos w=1.0u l=0.13u
MR9N BOT RB_N M4 VSS sg13_lv_nmos w=0.5u l=0.13u
MR9P BOT RB_P M4 VDD sg13_lv_pmos w=1.0u l=0.13u
MS10N M4 C_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS10P M4 C_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MR10N M4 RC_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MR10P M4 RC_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
* YB_N from TOP
MS11N TOP AB_N M5 VSS sg13_lv_nmos w=0.5u l=0.13u
MS11P TOP AB_P M5 VDD sg13_lv_pmos w=1.0u l=0.13u
MR11N TOP RAB_N M5 VSS sg13_lv_nmos w=0.5u l=0.13u
MR11P TOP RAB_P M5 VDD sg13_lv_pmos w=1.0u l=0.13u
MS12N M5 BB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS12P M5 BB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
MR12N M5 RBB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MR12P M5 RBB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS13N M5 CB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS13P M5 CB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
MR13N M5 RCB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MR13P M5 RCB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS14N TOP BB_N M6 VSS sg13_lv_nmos w=0.5u l=0.13u
MS14P TOP BB_P M6 VDD sg13_lv_pmos w=1.0u l=0.13u
MR14N TOP RBB_N M6 VSS sg13_lv_nmos w=0.5u l=0.13u
MR14P TOP RBB_P M6 VDD sg13_lv_pmos w=1.0u l=0.13u
MS15N M6 CB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS15P M6 CB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
MR15N M6 RCB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MR15P M6 RCB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
* YB_P from BOT
MS16N BOT AB_N M7 VSS sg13_lv_nmos w=0.5u l=0.13u
MS16P BOT AB_P M7 VDD sg13_lv_pmos w=1.0u l=0.13u
MR16N BOT RAB_N M7 VSS sg13_lv_nmos w=0.5u l=0.13u
MR16P BOT RAB_P M7 VDD sg13_lv_pmos w=1.0u l=0.13u
MS17N M7 BB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS17P M7 BB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
MR17N M7 RBB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MR17P M7 RBB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
MS18N M7 CB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS18P M7 CB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
MR18N M7 RCB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MR18P M7 RCB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
MS19N BOT BB_N M8 VSS sg13_lv_nmos w=0.5u l=0.13u
MS19P BOT BB_P M8 VDD sg13_lv_pmos w=1.0u l=0.13u
MR19N BOT RBB_N M8 VSS sg13_lv_nmos w=0.5u l=0.13u
MR19P BOT RBB_P M8 VDD sg13_lv_pmos w=1.0u l=0.13u
MS20N M8 CB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS20P M8 CB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
MR20N M8 RCB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MR20P M8 RCB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
* clamps
MC1N Y_N YB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC2N YB_N Y_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC1P Y_P YB_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MC2P YB_P Y_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ENDS
*
.SUBCKT gr_crlmaj3_p1 A_N A_P AB_N AB_P B_N B_P BB_N BB_P C_N C_P CB_N CB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P RC_N RC_P RCB_N RCB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P B_N B_P BB_N BB_P C_N C_P CB_N CB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P RC_N RC_P RCB_N RCB_P Y_N Y_P YB_N YB_P PHI1 PHI1B VDD VSS gr_crlmaj3_core
.ENDS
.SUBCKT gr_crlmaj3_p2 A_N A_P AB_N AB_P B_N B_P BB_N BB_P C_N C_P CB_N CB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P RC_N RC_P RCB_N RCB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P B_N B_P BB_N BB_P C_N C_P CB_N CB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P RC_N RC_P RCB_N RCB_P Y_N Y_P YB_N YB_P PHI2 PHI2B VDD VSS gr_crlmaj3_core
.ENDS
.SUBCKT gr_crlmaj3_p3 A_N A_P AB_N AB_P B_N B_P BB_N BB_P C_N C_P CB_N CB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P RC_N RC_P RCB_N RCB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P B_N B_P BB_N BB_P C_N C_P CB_N CB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P RC_N RC_P RCB_N RCB_P Y_N Y_P YB_N YB_P PHI1B PHI1 VDD VSS gr_crlmaj3_core
.ENDS
.SUBCKT gr_crlmaj3_p4 A_N A_P AB_N AB_P B_N B_P BB_N BB_P C_N C_P CB_N CB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P RC_N RC_P RCB_N RCB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P B_N B_P BB_N BB_P C_N C_P CB_N CB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P RC_N RC_P RCB_N RCB_P Y_N Y_P YB_N YB_P PHI2B PHI2 VDD VSS gr_crlmaj3_core
.ENDS

* gr_crlxor2: pipelined CRL XOR2/XNOR2, Y = A xor B, YB = A xnor B. NOT IN THE LIBRARY (cells.STUDY):
* it does not recover the charge of its inner nodes (cells/crl_xor2/crl_xor2.py, reports/crl_xor2.md).
* Hand-written schematic. SET network on A, AB, B, BB; RESET network on RA, RAB, RB, RBB with inner
* nodes of its own (not the SET twins' nodes: see cells/crl_xor2/crl_xor2.py for why and what it costs).
* n side (TOP, outputs Y_N / YB_N): SET inner nodes M1, M3, RESET inner nodes M5, M7;
* p side (BOT, outputs Y_P / YB_P): SET inner nodes M2, M4, RESET inner nodes M6, M8.
* TOP -[A]- M1 -[BB]- Y,  M1 -[B]- YB,  TOP -[AB]- M3 -[B]- Y,  M3 -[BB]- YB   (and R* through M5, M7).
* In CRL operation RA = A whenever both are valid: while only one set is valid only its network
* conducts, in this form and in the paper's (shared nodes); while both are valid the shared form's
* mixed paths join the same nodes as its pure ones. So each output is on exactly when A xor B
* (A xnor B) in both forms.
* Sizing (as gr_crlnand2): every pass gate NMOS 0.5 / PMOS 1.0, the series ones too; clamps 0.15.
*
.SUBCKT gr_crlxor2_core A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P TOP BOT VDD VSS
* SET network, Y_N / YB_N from TOP
MS1N TOP A_N M1 VSS sg13_lv_nmos w=0.5u l=0.13u
MS1P TOP A_P M1 VDD sg13_lv_pmos w=1.0u l=0.13u
MS2N M1 BB_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS2P M1 BB_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS3N M1 B_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS3P M1 B_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS4N TOP AB_N M3 VSS sg13_lv_nmos w=0.5u l=0.13u
MS4P TOP AB_P M3 VDD sg13_lv_pmos w=1.0u l=0.13u
MS5N M3 B_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS5P M3 B_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS6N M3 BB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS6P M3 BB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
* RESET network, Y_N / YB_N from TOP
MR7N TOP RA_N M5 VSS sg13_lv_nmos w=0.5u l=0.13u
MR7P TOP RA_P M5 VDD sg13_lv_pmos w=1.0u l=0.13u
MR8N M5 RBB_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MR8P M5 RBB_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MR9N M5 RB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MR9P M5 RB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
MR10N TOP RAB_N M7 VSS sg13_lv_nmos w=0.5u l=0.13u
MR10P TOP RAB_P M7 VDD sg13_lv_pmos w=1.0u l=0.13u
MR11N M7 RB_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MR11P M7 RB_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MR12N M7 RBB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MR12P M7 RBB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
* SET network, Y_P / YB_P from BOT
MS13N BOT A_N M2 VSS sg13_lv_nmos w=0.5u l=0.13u
MS13P BOT A_P M2 VDD sg13_lv_pmos w=1.0u l=0.13u
MS14N M2 BB_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS14P M2 BB_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MS15N M2 B_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS15P M2 B_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
MS16N BOT AB_N M4 VSS sg13_lv_nmos w=0.5u l=0.13u
MS16P BOT AB_P M4 VDD sg13_lv_pmos w=1.0u l=0.13u
MS17N M4 B_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS17P M4 B_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MS18N M4 BB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS18P M4 BB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
* RESET network, Y_P / YB_P from BOT
MR19N BOT RA_N M6 VSS sg13_lv_nmos w=0.5u l=0.13u
MR19P BOT RA_P M6 VDD sg13_lv_pmos w=1.0u l=0.13u
MR20N M6 RBB_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MR20P M6 RBB_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MR21N M6 RB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MR21P M6 RB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
MR22N BOT RAB_N M8 VSS sg13_lv_nmos w=0.5u l=0.13u
MR22P BOT RAB_P M8 VDD sg13_lv_pmos w=1.0u l=0.13u
MR23N M8 RB_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MR23P M8 RB_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MR24N M8 RBB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MR24P M8 RBB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
* clamps
MC1N Y_N YB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC2N YB_N Y_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC1P Y_P YB_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MC2P YB_P Y_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ENDS
*
.SUBCKT gr_crlxor2_p1 A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P PHI1 PHI1B VDD VSS gr_crlxor2_core
.ENDS
.SUBCKT gr_crlxor2_p2 A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P PHI2 PHI2B VDD VSS gr_crlxor2_core
.ENDS
.SUBCKT gr_crlxor2_p3 A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P PHI1B PHI1 VDD VSS gr_crlxor2_core
.ENDS
.SUBCKT gr_crlxor2_p4 A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P B_N B_P BB_N BB_P RA_N RA_P RAB_N RAB_P RB_N RB_P RBB_N RBB_P Y_N Y_P YB_N YB_P PHI2B PHI2 VDD VSS gr_crlxor2_core
.ENDS

* gr_crlinv: CRL dual-rail inverter, Y = /A. Hand-written schematic.
* Same devices as gr_crlbuf; the true output Y is driven through the /A pass gates.
*
.SUBCKT gr_crlinv_core A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P TOP BOT VDD VSS
* SET pass gates
MS1N TOP AB_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS1P TOP AB_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS2N BOT AB_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS2P BOT AB_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MS3N TOP A_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS3P TOP A_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS4N BOT A_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS4P BOT A_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
* RESET pass gates
MR1N TOP RAB_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MR1P TOP RAB_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MR2N BOT RAB_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MR2P BOT RAB_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MR3N TOP RA_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MR3P TOP RA_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
MR4N BOT RA_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MR4P BOT RA_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
* clamps
MC1N Y_N YB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC2N YB_N Y_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC1P Y_P YB_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MC2P YB_P Y_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ENDS
*
.SUBCKT gr_crlinv_p1 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI1B VDD VSS gr_crlinv_core
.ENDS
.SUBCKT gr_crlinv_p2 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI2 PHI2B VDD VSS gr_crlinv_core
.ENDS
.SUBCKT gr_crlinv_p3 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1B PHI1 VDD VSS gr_crlinv_core
.ENDS
.SUBCKT gr_crlinv_p4 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI2B PHI2 VDD VSS gr_crlinv_core
.ENDS
*
* Drive x2 (gr_*2_pK): every pass gate twice as wide (drawn as two columns); clamps unchanged.
.SUBCKT gr_crlinv2_core A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P TOP BOT VDD VSS
* SET pass gates
MS1N TOP AB_N Y_N VSS sg13_lv_nmos w=1.0u l=0.13u
MS1P TOP AB_P Y_N VDD sg13_lv_pmos w=2.0u l=0.13u
MS2N BOT AB_N Y_P VSS sg13_lv_nmos w=1.0u l=0.13u
MS2P BOT AB_P Y_P VDD sg13_lv_pmos w=2.0u l=0.13u
MS3N TOP A_N YB_N VSS sg13_lv_nmos w=1.0u l=0.13u
MS3P TOP A_P YB_N VDD sg13_lv_pmos w=2.0u l=0.13u
MS4N BOT A_N YB_P VSS sg13_lv_nmos w=1.0u l=0.13u
MS4P BOT A_P YB_P VDD sg13_lv_pmos w=2.0u l=0.13u
* RESET pass gates
MR1N TOP RAB_N Y_N VSS sg13_lv_nmos w=1.0u l=0.13u
MR1P TOP RAB_P Y_N VDD sg13_lv_pmos w=2.0u l=0.13u
MR2N BOT RAB_N Y_P VSS sg13_lv_nmos w=1.0u l=0.13u
MR2P BOT RAB_P Y_P VDD sg13_lv_pmos w=2.0u l=0.13u
MR3N TOP RA_N YB_N VSS sg13_lv_nmos w=1.0u l=0.13u
MR3P TOP RA_P YB_N VDD sg13_lv_pmos w=2.0u l=0.13u
MR4N BOT RA_N YB_P VSS sg13_lv_nmos w=1.0u l=0.13u
MR4P BOT RA_P YB_P VDD sg13_lv_pmos w=2.0u l=0.13u
* clamps
MC1N Y_N YB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC2N YB_N Y_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC1P Y_P YB_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MC2P YB_P Y_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ENDS
.SUBCKT gr_crlinv2_p1 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI1B VDD VSS gr_crlinv2_core
.ENDS
.SUBCKT gr_crlinv2_p2 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI2 PHI2B VDD VSS gr_crlinv2_core
.ENDS
.SUBCKT gr_crlinv2_p3 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1B PHI1 VDD VSS gr_crlinv2_core
.ENDS
.SUBCKT gr_crlinv2_p4 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI2B PHI2 VDD VSS gr_crlinv2_core
.ENDS

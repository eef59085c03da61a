* gr_crlbuf: CRL dual-rail buffer (identity gate), Younis-Knight section 2.
* Hand-written schematic (never derived from the layout). Devices: sg13_lv at L = 0.13 um.
* Signal X is four wires: X_N, X_P (true, drive n/p gates) and XB_N, XB_P (complement).
* TOP swings up and BOT down to SET the gate; RA* are the RESET copies of A*.
*
.SUBCKT gr_crlbuf_core A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P TOP BOT VDD VSS
* SET pass gates
MS1N TOP A_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS1P TOP A_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS2N BOT A_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS2P BOT A_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MS3N TOP AB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS3P TOP AB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS4N BOT AB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS4P BOT AB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
* RESET pass gates, each in parallel with its SET gate
MR1N TOP RA_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MR1P TOP RA_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MR2N BOT RA_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MR2P BOT RA_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MR3N TOP RAB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MR3P TOP RAB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
MR4N BOT RAB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MR4P BOT RAB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
* cross-coupled clamps: hold the idle n outputs at VSS, the idle p outputs at VDD
MC1N Y_N YB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC2N YB_N Y_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC1P Y_P YB_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MC2P YB_P Y_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ENDS
*
* Phase variants: (TOP, BOT) = (PHI1, PHI1B), (PHI2, PHI2B), (PHI1B, PHI1), (PHI2B, PHI2).
* Every variant carries all four phase tracks; the two it does not use pass through.
.SUBCKT gr_crlbuf_p1 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI1B VDD VSS gr_crlbuf_core
.ENDS
.SUBCKT gr_crlbuf_p2 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI2 PHI2B VDD VSS gr_crlbuf_core
.ENDS
.SUBCKT gr_crlbuf_p3 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1B PHI1 VDD VSS gr_crlbuf_core
.ENDS
.SUBCKT gr_crlbuf_p4 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI2B PHI2 VDD VSS gr_crlbuf_core
.ENDS
*
* Drive x2 (gr_*2_pK): every pass gate twice as wide (drawn as two columns); clamps unchanged.
.SUBCKT gr_crlbuf2_core A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P TOP BOT VDD VSS
* SET pass gates
MS1N TOP A_N Y_N VSS sg13_lv_nmos w=1.0u l=0.13u
MS1P TOP A_P Y_N VDD sg13_lv_pmos w=2.0u l=0.13u
MS2N BOT A_N Y_P VSS sg13_lv_nmos w=1.0u l=0.13u
MS2P BOT A_P Y_P VDD sg13_lv_pmos w=2.0u l=0.13u
MS3N TOP AB_N YB_N VSS sg13_lv_nmos w=1.0u l=0.13u
MS3P TOP AB_P YB_N VDD sg13_lv_pmos w=2.0u l=0.13u
MS4N BOT AB_N YB_P VSS sg13_lv_nmos w=1.0u l=0.13u
MS4P BOT AB_P YB_P VDD sg13_lv_pmos w=2.0u l=0.13u
* RESET pass gates, each in parallel with its SET gate
MR1N TOP RA_N Y_N VSS sg13_lv_nmos w=1.0u l=0.13u
MR1P TOP RA_P Y_N VDD sg13_lv_pmos w=2.0u l=0.13u
MR2N BOT RA_N Y_P VSS sg13_lv_nmos w=1.0u l=0.13u
MR2P BOT RA_P Y_P VDD sg13_lv_pmos w=2.0u l=0.13u
MR3N TOP RAB_N YB_N VSS sg13_lv_nmos w=1.0u l=0.13u
MR3P TOP RAB_P YB_N VDD sg13_lv_pmos w=2.0u l=0.13u
MR4N BOT RAB_N YB_P VSS sg13_lv_nmos w=1.0u l=0.13u
MR4P BOT RAB_P YB_P VDD sg13_lv_pmos w=2.0u l=0.13u
* cross-coupled clamps: hold the idle n outputs at VSS, the idle p outputs at VDD
MC1N Y_N YB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC2N YB_N Y_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC1P Y_P YB_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MC2P YB_P Y_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ENDS
.SUBCKT gr_crlbuf2_p1 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI1B VDD VSS gr_crlbuf2_core
.ENDS
.SUBCKT gr_crlbuf2_p2 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI2 PHI2B VDD VSS gr_crlbuf2_core
.ENDS
.SUBCKT gr_crlbuf2_p3 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1B PHI1 VDD VSS gr_crlbuf2_core
.ENDS
.SUBCKT gr_crlbuf2_p4 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P RA_N RA_P RAB_N RAB_P Y_N Y_P YB_N YB_P PHI2B PHI2 VDD VSS gr_crlbuf2_core
.ENDS

* gr_rbuf_p1: retractile dual-rail buffer, Y = A. Hand-written schematic (never derived from layout).
* SET pass gates only: the output retracts through them when the level's rails fall.
* TOP/BOT = PHI1/PHI1B (pair p1); PHI2/PHI2B pass through.
.SUBCKT gr_rbuf_p1 A_N A_P AB_N AB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
MS1N PHI1 A_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS1P PHI1 A_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS2N PHI1B A_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS2P PHI1B A_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MS3N PHI1 AB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS3P PHI1 AB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS4N PHI1B AB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS4P PHI1B AB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
* clamps
MC1N Y_N YB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC2N YB_N Y_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC1P Y_P YB_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MC2P YB_P Y_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ENDS

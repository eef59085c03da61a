* gr_rmaj3_p1: retractile dual-rail majority (carry), Y = MAJ(A,B,C) = AB + AC + BC,
* YB = MAJ(/A,/B,/C). Hand-written schematic. SET networks only.
* Y network: TOP -[A]- M1 -[B]- Y, M1 -[C]- Y, TOP -[B]- M2 -[C]- Y   (n side TOP = PHI1 -> Y_N)
.SUBCKT gr_rmaj3_p1 A_N A_P AB_N AB_P B_N B_P BB_N BB_P C_N C_P CB_N CB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
* Y_N from PHI1
M1N PHI1 A_N M1 VSS sg13_lv_nmos w=0.5u l=0.13u
M1P PHI1 A_P M1 VDD sg13_lv_pmos w=1.0u l=0.13u
M2N M1 B_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
M2P M1 B_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
M3N M1 C_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
M3P M1 C_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
M4N PHI1 B_N M2 VSS sg13_lv_nmos w=0.5u l=0.13u
M4P PHI1 B_P M2 VDD sg13_lv_pmos w=1.0u l=0.13u
M5N M2 C_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
M5P M2 C_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
* Y_P from PHI1B
M6N PHI1B A_N M3 VSS sg13_lv_nmos w=0.5u l=0.13u
M6P PHI1B A_P M3 VDD sg13_lv_pmos w=1.0u l=0.13u
M7N M3 B_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
M7P M3 B_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
M8N M3 C_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
M8P M3 C_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
M9N PHI1B B_N M4 VSS sg13_lv_nmos w=0.5u l=0.13u
M9P PHI1B B_P M4 VDD sg13_lv_pmos w=1.0u l=0.13u
M10N M4 C_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
M10P M4 C_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
* YB_N from PHI1 (complement inputs)
M11N PHI1 AB_N M5 VSS sg13_lv_nmos w=0.5u l=0.13u
M11P PHI1 AB_P M5 VDD sg13_lv_pmos w=1.0u l=0.13u
M12N M5 BB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
M12P M5 BB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
M13N M5 CB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
M13P M5 CB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
M14N PHI1 BB_N M6 VSS sg13_lv_nmos w=0.5u l=0.13u
M14P PHI1 BB_P M6 VDD sg13_lv_pmos w=1.0u l=0.13u
M15N M6 CB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
M15P M6 CB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
* YB_P from PHI1B
M16N PHI1B AB_N M7 VSS sg13_lv_nmos w=0.5u l=0.13u
M16P PHI1B AB_P M7 VDD sg13_lv_pmos w=1.0u l=0.13u
M17N M7 BB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
M17P M7 BB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
M18N M7 CB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
M18P M7 CB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
M19N PHI1B BB_N M8 VSS sg13_lv_nmos w=0.5u l=0.13u
M19P PHI1B BB_P M8 VDD sg13_lv_pmos w=1.0u l=0.13u
M20N M8 CB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
M20P M8 CB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
* clamps
MC1N Y_N YB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC2N YB_N Y_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC1P Y_P YB_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MC2P YB_P Y_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ENDS

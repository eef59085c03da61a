* gr_rxor2_p1: retractile dual-rail XOR2, Y = A xor B, YB = A xnor B. Hand-written schematic.
* SET networks only; inner nodes M1/M3 (n side, from TOP = PHI1) and M2/M4 (p side, from BOT = PHI1B)
* shared by the XOR and XNOR branches.
.SUBCKT gr_rxor2_p1 A_N A_P AB_N AB_P B_N B_P BB_N BB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
* n side: TOP -[A]- M1 -[/B]- Y_N, M1 -[B]- YB_N; TOP -[/A]- M3 -[B]- Y_N, M3 -[/B]- YB_N
MA1N PHI1 A_N M1 VSS sg13_lv_nmos w=0.5u l=0.13u
MA1P PHI1 A_P M1 VDD sg13_lv_pmos w=1.0u l=0.13u
MA3N PHI1 AB_N M3 VSS sg13_lv_nmos w=0.5u l=0.13u
MA3P PHI1 AB_P M3 VDD sg13_lv_pmos w=1.0u l=0.13u
MB1N M1 BB_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MB1P M1 BB_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MB2N M1 B_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MB2P M1 B_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
MB3N M3 B_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MB3P M3 B_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MB4N M3 BB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MB4P M3 BB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
* p side: the same from BOT through M2, M4 to Y_P, YB_P
MA2N PHI1B A_N M2 VSS sg13_lv_nmos w=0.5u l=0.13u
MA2P PHI1B A_P M2 VDD sg13_lv_pmos w=1.0u l=0.13u
MA4N PHI1B AB_N M4 VSS sg13_lv_nmos w=0.5u l=0.13u
MA4P PHI1B AB_P M4 VDD sg13_lv_pmos w=1.0u l=0.13u
MB5N M2 BB_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MB5P M2 BB_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MB6N M2 B_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MB6P M2 B_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
MB7N M4 B_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MB7P M4 B_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MB8N M4 BB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MB8P M4 BB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
* clamps
MC1N Y_N YB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC2N YB_N Y_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC1P Y_P YB_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MC2P YB_P Y_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ENDS

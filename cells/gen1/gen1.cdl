* The first-generation retractile cells (cells/gen1/gen1.py), kept for the adder until it is laid out on
* the library's retractile cells: the hand-written schematics of gr_rin_p1, gr_rxor2_p1, gr_rmaj3_p1 and
* gr_rout_p1 as they were when the adder was built (cells/rin, rxor2, rmaj3, rout), under the gen1 names.
* Hand-written (copied from those schematics, never derived from a layout).
*
* gr_rin_g1_p1: static-to-dual-rail input cell. Hand-written schematic.
* INB = /IN (static inverter); the true switches have NMOS gate IN and PMOS gate INB, the
* complement switches the reverse; rails TOP/BOT = PHI1/PHI1B (level 0 of the cascade).
.SUBCKT gr_rin_g1_p1 IN Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
MIN INB IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MIP INB IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MS1N PHI1 IN Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS1P PHI1 INB Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS2N PHI1B IN Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS2P PHI1B INB Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MS3N PHI1 INB YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS3P PHI1 IN YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS4N PHI1B INB YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS4P PHI1B IN YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
MC1N Y_N YB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC2N YB_N Y_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC1P Y_P YB_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MC2P YB_P Y_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ENDS
*
* gr_rxor2_g1_p1: retractile dual-rail XOR2, Y = A xor B, YB = A xnor B. Hand-written schematic.
* SET networks only; inner nodes M1/M3 (n side, from TOP = PHI1) and M2/M4 (p side, from BOT = PHI1B)
* shared by the XOR and XNOR branches.
.SUBCKT gr_rxor2_g1_p1 A_N A_P AB_N AB_P B_N B_P BB_N BB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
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
*
* gr_rmaj3_g1_p1: retractile dual-rail majority (carry), Y = MAJ(A,B,C) = AB + AC + BC,
* YB = MAJ(/A,/B,/C). Hand-written schematic. SET networks only.
* Y network: TOP -[A]- M1 -[B]- Y, M1 -[C]- Y, TOP -[B]- M2 -[C]- Y   (n side TOP = PHI1 -> Y_N)
.SUBCKT gr_rmaj3_g1_p1 A_N A_P AB_N AB_P B_N B_P BB_N BB_P C_N C_P CB_N CB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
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
*
* gr_rout_g1_p1: dual-rail-to-static output cell. Hand-written schematic.
* Writers from the four wires of the signal A to the DC rails; a latch whose supply (VV, VG) is cut
* while the window pair PHI1 (TOP, up = VDD) / PHI1B (BOT, up = VSS) is up.
* QB is internal (no pin).
.SUBCKT gr_rout_g1_p1 A_N A_P AB_N AB_P Q PHI1 PHI2 PHI1B PHI2B VDD VSS
* writers: A true -> Q = 1, QB = 0; A false (AB) -> Q = 0, QB = 1
MWQP Q A_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MWBN QB A_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MWQN Q AB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MWBP QB AB_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
* supply cut: VV from VDD unless PHI1 is up, VG to VSS unless PHI1B is down
MCP VV PHI1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MCN VG PHI1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* cross-coupled inverters on VV / VG: Q = /QB, QB = /Q
MI1P Q QB VV VDD sg13_lv_pmos w=0.15u l=0.13u
MI1N Q QB VG VSS sg13_lv_nmos w=0.15u l=0.13u
MI2P QB Q VV VDD sg13_lv_pmos w=0.15u l=0.13u
MI2N QB Q VG VSS sg13_lv_nmos w=0.15u l=0.13u
.ENDS

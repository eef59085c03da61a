* gr_crlsink: CRL pipeline end (latching sink box): captures of the input on small internal
* nodes, one transmission gate a output from its rail, output clamps. No RESET inputs; no output
* wire is cleared.
* Hand-written schematic (never derived from the layout). Devices: sg13_lv at L = 0.13 um.
* TOP/BOT: the sink's rails; NXT: the phase after TOP, PRV: the phase before TOP.
* G_N, G_P (GB_N, GB_P) take the level of A_N, A_P (AB_N, AB_P) while TOP is low and PRV high
* (the quarter before the sink's SET, A valid) and hold it until the next such quarter, so the
* outputs follow TOP/BOT up and back down with the rails (no wire is dumped but G).
*
.SUBCKT gr_crlsink_core A_N A_P AB_N AB_P Y_N Y_P YB_N YB_P TOP BOT NXT PRV VDD VSS
* captures, a transmission gate of two series pairs a copy: A_N -[TOP]- K1 -[NXT]- G_N (PMOS) in
* parallel with A_N -[BOT]- K2 -[PRV]- G_N (NMOS); G_P, GB_N, GB_P likewise from A_P, AB_N, AB_P.
* Both pairs conduct only while TOP is low and PRV high, so a copy takes its input's level fully
* (an idle input gives an idle copy) and holds it from the sink's SET through its RESET.
MK1 A_N TOP K1 VDD sg13_lv_pmos w=0.15u l=0.13u
MK2 K1 NXT G_N VDD sg13_lv_pmos w=0.15u l=0.13u
MK3 A_N BOT K2 VSS sg13_lv_nmos w=0.15u l=0.13u
MK4 K2 PRV G_N VSS sg13_lv_nmos w=0.15u l=0.13u
MK5 A_P TOP K3 VDD sg13_lv_pmos w=0.15u l=0.13u
MK6 K3 NXT G_P VDD sg13_lv_pmos w=0.15u l=0.13u
MK7 A_P BOT K4 VSS sg13_lv_nmos w=0.15u l=0.13u
MK8 K4 PRV G_P VSS sg13_lv_nmos w=0.15u l=0.13u
MK9 AB_N TOP K5 VDD sg13_lv_pmos w=0.15u l=0.13u
MK10 K5 NXT GB_N VDD sg13_lv_pmos w=0.15u l=0.13u
MK11 AB_N BOT K6 VSS sg13_lv_nmos w=0.15u l=0.13u
MK12 K6 PRV GB_N VSS sg13_lv_nmos w=0.15u l=0.13u
MK13 AB_P TOP K7 VDD sg13_lv_pmos w=0.15u l=0.13u
MK14 K7 NXT GB_P VDD sg13_lv_pmos w=0.15u l=0.13u
MK15 AB_P BOT K8 VSS sg13_lv_nmos w=0.15u l=0.13u
MK16 K8 PRV GB_P VSS sg13_lv_nmos w=0.15u l=0.13u
* cross-coupled clamps on the outputs (as every CRL box: the idle pair stays at rest)
MC3N Y_N YB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC4N YB_N Y_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC3P Y_P YB_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MC4P YB_P Y_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
* outputs: a transmission gate a wire from its rail, gated by the captured copy
MT1N TOP G_N Y_N VSS sg13_lv_nmos w=0.15u l=0.13u
MT1P TOP G_P Y_N VDD sg13_lv_pmos w=0.15u l=0.13u
MT2N BOT G_N Y_P VSS sg13_lv_nmos w=0.15u l=0.13u
MT2P BOT G_P Y_P VDD sg13_lv_pmos w=0.15u l=0.13u
MT3N TOP GB_N YB_N VSS sg13_lv_nmos w=0.15u l=0.13u
MT3P TOP GB_P YB_N VDD sg13_lv_pmos w=0.15u l=0.13u
MT4N BOT GB_N YB_P VSS sg13_lv_nmos w=0.15u l=0.13u
MT4P BOT GB_P YB_P VDD sg13_lv_pmos w=0.15u l=0.13u
.ENDS
*
* Phase variants: (TOP, BOT, NXT, PRV); every variant uses all four phase tracks.
.SUBCKT gr_crlsink_p1 A_N A_P AB_N AB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P Y_N Y_P YB_N YB_P PHI1 PHI1B PHI2 PHI2B VDD VSS gr_crlsink_core
.ENDS
.SUBCKT gr_crlsink_p2 A_N A_P AB_N AB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P Y_N Y_P YB_N YB_P PHI2 PHI2B PHI1B PHI1 VDD VSS gr_crlsink_core
.ENDS
.SUBCKT gr_crlsink_p3 A_N A_P AB_N AB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P Y_N Y_P YB_N YB_P PHI1B PHI1 PHI2B PHI2 VDD VSS gr_crlsink_core
.ENDS
.SUBCKT gr_crlsink_p4 A_N A_P AB_N AB_P Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
X0 A_N A_P AB_N AB_P Y_N Y_P YB_N YB_P PHI2B PHI2 PHI1 PHI1B VDD VSS gr_crlsink_core
.ENDS

* gr_crlsink: CRL pipeline end (latching sink box): captures of the input on small internal
* nodes, data clears of the copy, one transmission gate a output from its rail, output clamps.
* No RESET inputs; no output wire is cleared.
* Hand-written schematic (never derived from the layout). Devices: sg13_lv at L = 0.13 um.
* TOP/BOT: the sink's rails; NXT: the phase after TOP, PRV: the phase before TOP.
* G_N, G_P (GB_N, GB_P) take the level of A_N, A_P (AB_N, AB_P) while TOP is low and PRV high
* (the quarter before the sink's SET, A valid) and hold it until the next such quarter, so the
* outputs follow TOP/BOT up and back down with the rails (no wire is dumped but G).
*
.SUBCKT gr_crlsink_core A_N A_P AB_N AB_P Y_N Y_P YB_N YB_P TOP BOT NXT PRV VDD VSS
* captures: A_N -[TOP]- K1 -[NXT]- G_N (PMOS), A_P -[BOT]- K2 -[PRV]- G_P (NMOS); AB likewise
MK1 A_N TOP K1 VDD sg13_lv_pmos w=0.15u l=0.13u
MK2 K1 NXT G_N VDD sg13_lv_pmos w=0.15u l=0.13u
MK3 A_P BOT K2 VSS sg13_lv_nmos w=0.15u l=0.13u
MK4 K2 PRV G_P VSS sg13_lv_nmos w=0.15u l=0.13u
MK5 AB_N TOP K3 VDD sg13_lv_pmos w=0.15u l=0.13u
MK6 K3 NXT GB_N VDD sg13_lv_pmos w=0.15u l=0.13u
MK7 AB_P BOT K4 VSS sg13_lv_nmos w=0.15u l=0.13u
MK8 K4 PRV GB_P VSS sg13_lv_nmos w=0.15u l=0.13u
* data clears: the n copy of one value is emptied while the other value arrives (gate AB_N for
* G_N, A_N for GB_N); the p copies likewise to VDD
MD1 G_N AB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MD2 GB_N A_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MD3 G_P AB_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MD4 GB_P A_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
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

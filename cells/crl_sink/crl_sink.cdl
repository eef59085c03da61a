* gr_crlsink: CRL pipeline end (sink box): SET network only, clamps, phase-gated clears.
* Hand-written schematic (never derived from the layout). Devices: sg13_lv at L = 0.13 um.
* TOP/BOT: the sink's rails; NXT: the phase after TOP, PRV: the phase before TOP.
* The n wires are cleared to VSS while NXT and BOT are high, the p wires to VDD while TOP and PRV
* are low: between the sink's RESET and its next SET.
*
.SUBCKT gr_crlsink_core A_N A_P AB_N AB_P Y_N Y_P YB_N YB_P TOP BOT NXT PRV VDD VSS
* SET pass gates
MS1N TOP A_N Y_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS1P TOP A_P Y_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS2N BOT A_N Y_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS2P BOT A_P Y_P VDD sg13_lv_pmos w=1.0u l=0.13u
MS3N TOP AB_N YB_N VSS sg13_lv_nmos w=0.5u l=0.13u
MS3P TOP AB_P YB_N VDD sg13_lv_pmos w=1.0u l=0.13u
MS4N BOT AB_N YB_P VSS sg13_lv_nmos w=0.5u l=0.13u
MS4P BOT AB_P YB_P VDD sg13_lv_pmos w=1.0u l=0.13u
* cross-coupled clamps
MC1N Y_N YB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC2N YB_N Y_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MC1P Y_P YB_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MC2P YB_P Y_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
* clears: two devices in series a wire
MK1N Y_N NXT K1 VSS sg13_lv_nmos w=0.3u l=0.13u
MK2N K1 BOT VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MK3N YB_N BOT K2 VSS sg13_lv_nmos w=0.3u l=0.13u
MK4N K2 NXT VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MK1P Y_P TOP K3 VDD sg13_lv_pmos w=0.3u l=0.13u
MK2P K3 PRV VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MK3P YB_P PRV K4 VDD sg13_lv_pmos w=0.3u l=0.13u
MK4P K4 TOP VDD VDD sg13_lv_pmos w=0.3u l=0.13u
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

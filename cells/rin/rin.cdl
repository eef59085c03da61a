* gr_rin_p1: static-to-dual-rail input cell. Hand-written schematic.
* INB = /IN (static inverter); the true switches have NMOS gate IN and PMOS gate INB, the
* complement switches the reverse; rails TOP/BOT = PHI1/PHI1B (level 0 of the cascade).
.SUBCKT gr_rin_p1 IN Y_N Y_P YB_N YB_P PHI1 PHI2 PHI1B PHI2B VDD VSS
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

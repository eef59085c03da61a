* gr_rout: dual-rail-to-static output cell (set/reset latch on the n wires). Hand-written schematic.
* Static: VDD/VSS only; the four phase tracks pass through.
.SUBCKT gr_rout A_N AB_N Q QB PHI1 PHI2 PHI1B PHI2B VDD VSS
* set: A_N pulls QB down; reset: AB_N pulls Q down
MSN QB A_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MRN Q AB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* cross-coupled inverters: Q = /QB, QB = /Q
MI1N Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MI1P Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MI2N QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MI2P QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ENDS

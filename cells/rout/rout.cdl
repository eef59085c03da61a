* gr_rout_p1: dual-rail-to-static output cell. Hand-written schematic.
* Writers from the four wires of the signal A to the DC rails; a latch whose supply (VV, VG) is cut
* while the window pair PHI1 (TOP, up = VDD) / PHI1B (BOT, up = VSS) is up.
* QB is internal (no pin).
.SUBCKT gr_rout_p1 A_N A_P AB_N AB_P Q PHI1 PHI2 PHI1B PHI2B VDD VSS
* writers: A true -> Q = 1, QB = 0; A false (AB) -> Q = 0, QB = 1
MWQP Q A_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MWBN QB A_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MWQN Q AB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MWBP QB AB_P VDD VDD sg13_lv_pmos w=0.15u l=0.13u
* supply cut: VV from VDD unless PHI1 is up, VG to VSS unless PHI1B is down. 0.30 um wide (the
* pipeline end's clears): a 0.15 um gate alone on its phase track exceeds the kit's antenna ratio
* (Ant.b, 200) in the cell between two taps.
MCP VV PHI1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MCN VG PHI1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* cross-coupled inverters on VV / VG: Q = /QB, QB = /Q
MI1P Q QB VV VDD sg13_lv_pmos w=0.15u l=0.13u
MI1N Q QB VG VSS sg13_lv_nmos w=0.15u l=0.13u
MI2P QB Q VV VDD sg13_lv_pmos w=0.15u l=0.13u
MI2N QB Q VG VSS sg13_lv_nmos w=0.15u l=0.13u
.ENDS

* gr_drvsw1: transmission-gate switches of the stepwise power-clock driver.
* Hand-written schematic (never derived from the layout). Devices: sg13_lv at L = 0.13 um.
* On while EN_N is high and EN_P low; A and B are the switched terminals. A column of the compact
* engine is two NMOS 0.5 um and two PMOS 1.0 um in parallel (inner and outer strips). The four
* phase tracks pass through unused; VDD/VSS bias the wells (and tie them under the rails).
*
.SUBCKT gr_drvsw1 A B EN_N EN_P PHI1 PHI2 PHI1B PHI2B VDD VSS
MN0I A EN_N B VSS sg13_lv_nmos w=0.5u l=0.13u
MP0I A EN_P B VDD sg13_lv_pmos w=1.0u l=0.13u
MN0O A EN_N B VSS sg13_lv_nmos w=0.5u l=0.13u
MP0O A EN_P B VDD sg13_lv_pmos w=1.0u l=0.13u
.ENDS

* gr_drvsw1, gr_drvsw2: transmission-gate switches of the stepwise power-clock driver.
* Hand-written schematic (never derived from the layout). Devices: sg13_lv at L = 0.13 um.
* On while EN_N is high and EN_P low; A and B are the switched terminals. The four phase
* tracks pass through unused; VDD/VSS bias the wells (and tie them under the rails).
*
.SUBCKT gr_drvsw1 A B EN_N EN_P PHI1 PHI2 PHI1B PHI2B VDD VSS
MN A EN_N B VSS sg13_lv_nmos w=0.5u l=0.13u
MP A EN_P B VDD sg13_lv_pmos w=1.0u l=0.13u
.ENDS
*
.SUBCKT gr_drvsw2 A B EN_N EN_P PHI1 PHI2 PHI1B PHI2B VDD VSS
MN A EN_N B VSS sg13_lv_nmos w=1.0u l=0.13u
MP A EN_P B VDD sg13_lv_pmos w=2.0u l=0.13u
.ENDS

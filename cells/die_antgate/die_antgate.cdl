* gr_antgate: the die's antenna gate load on a phase pad's net (cells/die_antgate/die_antgate.py).
* Hand-written schematic (never derived from the layout): one NMOS, W = 4 um, L = 1 um (one finger),
* gate G on the phase net; source, drain and body (the guard ring, the substrate) on VSS.
.SUBCKT gr_antgate G VSS
MA VSS G VSS VSS sg13_lv_nmos w=4u l=1u
.ENDS

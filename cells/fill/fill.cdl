* gr_fill1, gr_fill2: rails, NWell band and phase tracks only.
.SUBCKT gr_fill1 PHI1 PHI2 PHI1B PHI2B VDD VSS
.ENDS
.SUBCKT gr_fill2 PHI1 PHI2 PHI1B PHI2B VDD VSS
.ENDS

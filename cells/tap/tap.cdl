* gr_tap: substrate tie (VSS) and n-well tie (VDD); the phase tracks pass through.
* The kit's deck extracts no device from a tie, so the cell has pins and no devices.
.SUBCKT gr_tap PHI1 PHI2 PHI1B PHI2B VDD VSS
.ENDS

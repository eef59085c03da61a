* gr_drvdiv: the stepwise driver's start-up string, N = 8 equal P+ poly resistors (kit rppd,
* w 0.5 um, l 19.4 um each: driver_spec.DIV_W / DIV_L) in series from D0 to D8. Hand-written
* schematic (never derived from the layout). The resistors' body is the substrate (VSS).
.SUBCKT gr_drvdiv D0 D1 D2 D3 D4 D5 D6 D7 D8 VSS
R1 D0 D1 VSS rppd w=0.5u l=19.4u
R2 D1 D2 VSS rppd w=0.5u l=19.4u
R3 D2 D3 VSS rppd w=0.5u l=19.4u
R4 D3 D4 VSS rppd w=0.5u l=19.4u
R5 D4 D5 VSS rppd w=0.5u l=19.4u
R6 D5 D6 VSS rppd w=0.5u l=19.4u
R7 D6 D7 VSS rppd w=0.5u l=19.4u
R8 D7 D8 VSS rppd w=0.5u l=19.4u
.ENDS

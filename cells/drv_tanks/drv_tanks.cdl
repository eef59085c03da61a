* gr_drvtanks: the stepwise driver's tank ladder, N - 1 = 7 MIM capacitors (kit cap_cmim),
* 57 x 57 um each (driver_spec.TANK_SIDE). Hand-written schematic (never derived from the layout).
* PLUS is the top plate (TopMetal1), MINUS the bottom plate (Metal5), all bottom plates on VSS.
.SUBCKT gr_drvtanks TK1 TK2 TK3 TK4 TK5 TK6 TK7 VSS
C1 TK1 VSS cap_cmim w=57u l=57u m=1
C2 TK2 VSS cap_cmim w=57u l=57u m=1
C3 TK3 VSS cap_cmim w=57u l=57u m=1
C4 TK4 VSS cap_cmim w=57u l=57u m=1
C5 TK5 VSS cap_cmim w=57u l=57u m=1
C6 TK6 VSS cap_cmim w=57u l=57u m=1
C7 TK7 VSS cap_cmim w=57u l=57u m=1
.ENDS

* gr_driver: the stepwise power-clock driver, N = 8 (docs/driver.md). Hand-written schematic,
* never derived from the layout (gilt_ramp/drvlayout.py draws the layout; the kit's LVS compares).
*
* Ports: CLK, RST_N (the sequencer's step clock and reset), VDD_DRV (the driver's own supply:
* level 8, the switches' n-well, the sequencer), VSS, and the four lines PHI1 PHI2 PHI1B PHI2B.
* Switch s = l * 9 + j joins line l (PHI1, PHI2, PHI1B, PHI2B) to level j (0: VSS, 1..7: tank
* TKj, 8: VDD_DRV) while the sequencer's en_n[s] is high (en_p[s] low). The switch cell's own
* phase-track pins are the row's Metal5 tracks, which are the lines themselves.
* gr_drvseq_pins is the sequencer with its ports in this order:
*   clk rst_n en_n[0] .. en_n[35] en_p[0] .. en_p[35] start start_b VDD VSS
* (gilt_ramp/drvlayout.pin_wrapper maps it onto the ORFS netlist by name).
* The start-up string gr_drvdiv (8 rppd in series, nodes D0 .. D8) has its own 9 switches, on while
* the sequencer's START is high (START_B low): D0 to VSS, Dk to tank TKk, D8 to VDD_DRV.
.SUBCKT gr_driver CLK RST_N VDD_DRV VSS PHI1 PHI2 PHI1B PHI2B
XSEQ CLK RST_N
+ EN_N0 EN_N1 EN_N2 EN_N3 EN_N4 EN_N5 EN_N6 EN_N7 EN_N8
+ EN_N9 EN_N10 EN_N11 EN_N12 EN_N13 EN_N14 EN_N15 EN_N16 EN_N17
+ EN_N18 EN_N19 EN_N20 EN_N21 EN_N22 EN_N23 EN_N24 EN_N25 EN_N26
+ EN_N27 EN_N28 EN_N29 EN_N30 EN_N31 EN_N32 EN_N33 EN_N34 EN_N35
+ EN_P0 EN_P1 EN_P2 EN_P3 EN_P4 EN_P5 EN_P6 EN_P7 EN_P8
+ EN_P9 EN_P10 EN_P11 EN_P12 EN_P13 EN_P14 EN_P15 EN_P16 EN_P17
+ EN_P18 EN_P19 EN_P20 EN_P21 EN_P22 EN_P23 EN_P24 EN_P25 EN_P26
+ EN_P27 EN_P28 EN_P29 EN_P30 EN_P31 EN_P32 EN_P33 EN_P34 EN_P35
+ START START_B VDD_DRV VSS gr_drvseq_pins
XTANKS TK1 TK2 TK3 TK4 TK5 TK6 TK7 VSS gr_drvtanks
XDIV D0 D1 D2 D3 D4 D5 D6 D7 D8 VSS gr_drvdiv
* line PHI1
XS0 PHI1 VSS EN_N0 EN_P0 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS1 PHI1 TK1 EN_N1 EN_P1 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS2 PHI1 TK2 EN_N2 EN_P2 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS3 PHI1 TK3 EN_N3 EN_P3 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS4 PHI1 TK4 EN_N4 EN_P4 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS5 PHI1 TK5 EN_N5 EN_P5 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS6 PHI1 TK6 EN_N6 EN_P6 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS7 PHI1 TK7 EN_N7 EN_P7 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS8 PHI1 VDD_DRV EN_N8 EN_P8 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
* line PHI2
XS9 PHI2 VSS EN_N9 EN_P9 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS10 PHI2 TK1 EN_N10 EN_P10 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS11 PHI2 TK2 EN_N11 EN_P11 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS12 PHI2 TK3 EN_N12 EN_P12 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS13 PHI2 TK4 EN_N13 EN_P13 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS14 PHI2 TK5 EN_N14 EN_P14 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS15 PHI2 TK6 EN_N15 EN_P15 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS16 PHI2 TK7 EN_N16 EN_P16 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS17 PHI2 VDD_DRV EN_N17 EN_P17 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
* line PHI1B
XS18 PHI1B VSS EN_N18 EN_P18 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS19 PHI1B TK1 EN_N19 EN_P19 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS20 PHI1B TK2 EN_N20 EN_P20 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS21 PHI1B TK3 EN_N21 EN_P21 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS22 PHI1B TK4 EN_N22 EN_P22 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS23 PHI1B TK5 EN_N23 EN_P23 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS24 PHI1B TK6 EN_N24 EN_P24 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS25 PHI1B TK7 EN_N25 EN_P25 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS26 PHI1B VDD_DRV EN_N26 EN_P26 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
* line PHI2B
XS27 PHI2B VSS EN_N27 EN_P27 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS28 PHI2B TK1 EN_N28 EN_P28 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS29 PHI2B TK2 EN_N29 EN_P29 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS30 PHI2B TK3 EN_N30 EN_P30 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS31 PHI2B TK4 EN_N31 EN_P31 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS32 PHI2B TK5 EN_N32 EN_P32 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS33 PHI2B TK6 EN_N33 EN_P33 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS34 PHI2B TK7 EN_N34 EN_P34 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XS35 PHI2B VDD_DRV EN_N35 EN_P35 PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
* the start-up string's switches
XD0 D0 VSS START START_B PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XD1 D1 TK1 START START_B PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XD2 D2 TK2 START START_B PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XD3 D3 TK3 START START_B PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XD4 D4 TK4 START START_B PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XD5 D5 TK5 START START_B PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XD6 D6 TK6 START START_B PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XD7 D7 TK7 START START_B PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
XD8 D8 VDD_DRV START START_B PHI1 PHI2 PHI1B PHI2B VDD_DRV VSS gr_drvsw1
.ENDS

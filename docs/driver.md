# gilt-ramp stepwise power-clock driver

Generated from `gilt_ramp/driver_spec.py` by `gilt-ramp driver-doc`; `make test` fails if this
file and the module disagree.

## What it is
Each of the four phase lines of a chain has N + 1 transmission-gate switches: to VSS (level 0), to
tanks T1 .. T7 (level k, nominally k VDD / N) and to the driver's own supply VDD_DRV (level N).
A ramp up walks a line through the levels one *slot* each, a ramp down walks it back. A phase and
its complement ramp at the same time in opposite directions, so in every slot their levels sum to
N: one ladder of N - 1 tanks serves all four lines, the complement walking it in the opposite order.

## Numbers
| quantity | value |
|---|---|
| steps N | 8 (optimum sqrt(C V^2 / 2 E_sw) = 5.1; N a multiple of 4 so the hold is whole slots) |
| load a line (design basis, gr_chain8, measured) | 0.24 pF |
| lines a driver / on the ladder at once | 4 / 2 |
| design ramp time | 100 ns; hold 0.25 x ramp (2 slots) |
| slot (one step) | 12.50 ns |
| sequencer (step) clock | 80 MHz, high 75 % of a slot |
| non-overlap: a changing switch is off for | 3.125 ns (CLK low) |
| slots a period (counter modulus) | 40 (10 a quarter), period 500 ns |
| line switch | gr_drvsw1 (R mid-rail 5.47 kOhm, gate energy 6.6 fJ an on/off) |
| switches a driver | 4 x 9 = 36 |
| start-up mode (lines pump their tanks) | the first 8 periods after reset |
| tanks | 7 x cmim 57 x 57 um = 4.88 pF (>= 10 x 0.48 pF served) |
| MIM area of the ladder | 22743 um2 = 5.6 % of the die core (409600 um2; figure <= 25 %), 13.0 % of the kit's recommended chip total |
| estimate per line and cycle | steps C V^2 / N = 43.2 fJ, gate drive 2 N E_sw = 105.6 fJ (of C V^2 = 346 fJ) |

## Switch cells (cells/drv_switch, on the template row)
| cell | devices |
|---|---|
| gr_drvsw1 | TG, NMOS 2 x 0.5 um, PMOS 2 x 1.0 um, L 0.13 um |

## Tank levels
| tank | nominal V |
|---|---|
| T1 | 0.150 |
| T2 | 0.300 |
| T3 | 0.450 |
| T4 | 0.600 |
| T5 | 0.750 |
| T6 | 0.900 |
| T7 | 1.050 |

## Sequence: level of each line in each slot of a period
| slot | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 | 32 | 33 | 34 | 35 | 36 | 37 | 38 | 39 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| PHI1 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| PHI2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 | 0 | 0 |
| PHI1B | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| PHI2B | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 8 | 8 |

## Start-up: level of each line in each slot of a start-up period
Tanks pumped (PHI1: T1 T5, PHI2: T2 T6, PHI1B: T3 T7, PHI2B: T4): each visit is the source (VDD_DRV = 8 or VSS = 0), then the tank; a
round of tank k is 8 visits, k from VDD_DRV, so the tank's fixed point is k VDD / N exactly.

| slot | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 | 32 | 33 | 34 | 35 | 36 | 37 | 38 | 39 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| PHI1 | 0 | 1 | 0 | 1 | 0 | 1 | 0 | 1 | 0 | 1 | 0 | 1 | 0 | 1 | 8 | 1 | 0 | 5 | 8 | 5 | 0 | 5 | 8 | 5 | 8 | 5 | 0 | 5 | 8 | 5 | 8 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| PHI2 | 0 | 2 | 0 | 2 | 0 | 2 | 8 | 2 | 0 | 2 | 0 | 2 | 0 | 2 | 8 | 2 | 0 | 6 | 8 | 6 | 8 | 6 | 8 | 6 | 0 | 6 | 8 | 6 | 8 | 6 | 8 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| PHI1B | 0 | 3 | 0 | 3 | 8 | 3 | 0 | 3 | 0 | 3 | 8 | 3 | 0 | 3 | 8 | 3 | 0 | 7 | 8 | 7 | 8 | 7 | 8 | 7 | 8 | 7 | 8 | 7 | 8 | 7 | 8 | 7 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| PHI2B | 0 | 4 | 8 | 4 | 0 | 4 | 8 | 4 | 0 | 4 | 8 | 4 | 0 | 4 | 8 | 4 | 0 | 4 | 8 | 4 | 0 | 4 | 8 | 4 | 0 | 4 | 8 | 4 | 0 | 4 | 8 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Non-overlap: the counter advances on the falling edge of the step clock; a line's switch for level
j is on while (level == j) and (CLK high, or the level was j in the slot before). A switch that
changes turns off at the falling edge and the next turns on at the rising edge, 3.125 ns
later at the design ramp: no two switches of a line are ever on together.

## Layout (gilt_ramp/drvlayout.py: gr_driver, checked by the kit's DRC and LVS in CI)
| part | where (um, the sequencer's lower-left corner at 0, 0) |
|---|---|
| sequencer gr_drvseq (ORFS, flow/driver) | 150 x 150, core 17.5 inside; enable pins on its right edge (flow/driver/pins.tcl, generated), clk / rst_n on its left edge at y 74.4 / 69.6 |
| switch row | 36 x gr_drvsw1 abutted from x 154.8, VSS edge at y 72; switch s = l x 9 + j: line l (PHI1, PHI2, PHI1B, PHI2B), level j |
| enables | en_n[s] at y 71.04 - 0.96 s, en_p[s] at y 78.72 + 0.96 s; each one Metal3 wire with one bend to its switch's EN_N (from below) / EN_P (from above): a staircase, no two cross |
| lines | the row's own Metal5 phase tracks (each switch's A joins its line's track by Via3 / Metal4 / Via4), run on 16 um beyond the last switch: a chain abuts there |
| levels | each switch's B rises on Metal4 to its level's Metal5 bus (1 um, pitch 2 um, the first 42 um above the row's VSS edge; bottom to top VDD_DRV, TK7, TK6, TK5, TK4, TK3, TK2, TK1, VSS) |
| tanks | gr_drvtanks 2 um right of the sequencer, its Metal5 VSS bar on the VSS bus; bus TKk reaches tank k's top plate by a 2 um TopMetal1 drop |
| supplies | VDD_DRV: its bus, the row's VDD rail (the switches' n-well) and the sequencer's VDD straps (TopMetal2, no core ring); VSS: its bus, the row's VSS rail, the sequencer's VSS straps, the tanks' bottom plates; a Metal4 port pad each |

## Figures (issue 16)
| figure | must reach |
|---|---|
| driver loss incl. gate drive and sequencer, per cycle | <= 0.20 x C_load VDD^2 |
| energy per flip-flop equivalent with the driver vs static chain | >= 10 x lower |
| tanks settle from empty | within 20 periods, to 0.25 x VDD / N |
| MIM area | <= 25 % of the die core |

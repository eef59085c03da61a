# The retractile-cascade adder

Generated from `gilt_ramp/adder_spec.py` and the description in `gilt_ramp/adder.py` by
`python -m gilt_ramp.adder_doc`; CI fails if this file and the modules disagree.

## Cascade
A 4-bit ripple-carry adder with 5 nested clock pairs (levels 0..4):
level 0 holds the static-to-dual-rail input cells; P_i = A_i xor B_i sits at level 1; carry C_k at
level k (C_0 = CIN at level 0); S_i = P_i xor C_i one level above the later of P_i and C_i
(S_0 at level 2). Level k's cells hang on clock pair k: the top rail CK<k> rises VSS -> VDD, the
bottom rail CK<k>B falls. The sums and the carry-out are latched by the output cells
(gr_rout_p1), which hold the result after the cascade has retracted. An output cell is written
straight from the four wires of its signal while its window pair cuts its latch's supply (no
contention, no crowbar current); the window is clock pair 0 itself (CK0 / CK0B), the outermost: it
rises before and falls after every level that writes an output. Outside the window the latch
holds its output on its own supply. No cell uses its PHI2/PHI2B tracks: they are held at rest
(PHI2 at VSS, PHI2B at VDD).

| level | gates |
|---|---|
| 0 | IA0 (gr_rin_p1), IB0 (gr_rin_p1), IA1 (gr_rin_p1), IB1 (gr_rin_p1), IA2 (gr_rin_p1), IB2 (gr_rin_p1), IA3 (gr_rin_p1), IB3 (gr_rin_p1), IC (gr_rin_p1) |
| 1 | P0 (gr_rxor2_p1), C1 (gr_rmaj3_p1), P1 (gr_rxor2_p1), P2 (gr_rxor2_p1), P3 (gr_rxor2_p1) |
| 2 | S0 (gr_rxor2_p1), C2 (gr_rmaj3_p1), S1 (gr_rxor2_p1) |
| 3 | C3 (gr_rmaj3_p1), S2 (gr_rxor2_p1) |
| 4 | C4 (gr_rmaj3_p1), S3 (gr_rxor2_p1) |
| static | O0 (gr_rout_p1), O1 (gr_rout_p1), O2 (gr_rout_p1), O3 (gr_rout_p1), OC (gr_rout_p1) |

## Clock pairs (one add, ramp T = 2 ns; times in ns from the input change)
Pairs rise in order, one step (2.50 ns = T x 1.25) apart; the top
pair is held 1 T with every output valid (sampled at 16.00 ns); then the
pairs fall in reverse order, one step apart. Static inputs change 1 T before
pair 0 rises, with 0.1 ns edges, while every rail is at rest. Period 29.00 ns
(at T = 2 ns: 34.5 M adds/s). Every time scales with T.

| pair | rails | rise starts | fall starts |
|---|---|---|---|
| 0 | CK0 / CK0B | 2.00 | 26.00 |
| 1 | CK1 / CK1B | 4.50 | 23.50 |
| 2 | CK2 / CK2B | 7.00 | 21.00 |
| 3 | CK3 / CK3B | 9.50 | 18.50 |
| 4 | CK4 / CK4B | 12.00 | 16.00 |

## Checks
- While valid (end of the top pair's hold): every driven wire within 5 % of
  VDD of its rail; every idle wire within 5 % of rest on the side of the gates'
  threshold (n wires <= 60 mV, p wires >= VDD - 60 mV);
  pushes beyond rest are reported.
- After the retraction (end of the add): every wire at rest (same band); every static output
  within 5 % of its level.
- CI: `tests/cases/adder_ci.vec` (>= 32 adds, every carry-propagate length
  0..4) at tt 27 C and ss 125 C; `make adder`: all 512 combinations at -40/27/125 C.

## Cell sizing
| what | size |
|---|---|
| pass gate (every switch, parallel or series) | NMOS 0.5 / PMOS 1.0, L 0.13, one finger |
| clamps (idle-output keepers) | NMOS / PMOS 0.15, L 0.13 |
| static inverter of the input cell | NMOS / PMOS 0.15, L 0.13 (drives only the cell's own pass-gate gates) |
| output cell: writers (one a wire), latch inverters | NMOS / PMOS 0.15, L 0.13 |
| output cell: supply cuts (the window pair's gates) | NMOS / PMOS 0.3, L 0.13 |

Series switches are drawn one finger wide (not doubled as in gr_crlnand2): the retractile gates are evaluated once an add at a slow ramp, where the series resistance costs energy (RC/T)CV^2 but no function; doubling them doubles their gate load on the level below.

## Layout (gilt_ramp/adder_layout.py)
One row, bit slice after bit slice (row order: IA0 IB0 IC P0 C1 S0 O0 IA1 IB1 P1 C2 S1 O1 IA2 IB2 P2 C3 S2 O2 IA3 IB3 P3 C4 S3 O3 OC); neighbouring cells on the same clock
pair form a segment (13 segments at 4 bits) whose PHI1/PHI1B tracks are cut from the next
segment's by a spacer of 1 site(s). Each segment's PHI1 track is fed with CK<k> and its
PHI1B track with CK<k>B by a TopMetal1 strap (1.64 um wide, 1.64 um apart) with a
TopVia1 (0.42 um) on the track; a clock with several segments has a Metal5 bus
(0.62 um, 0.3 um apart) beyond the signal channels spanning its feeds (top-rail clocks
above the row, bottom-rail clocks below); a clock's port is its first feed at the block's edge
(TopMetal1). Signal channels below (n wires) and above (p wires) the row, one trunk every
3 tracks; static inputs and outputs leave straight to the block's edge from their cell.

## Energy
Energy sweep at T = 0.5, 2, 10, 50 ns (CI: 2 ns);
4-bit and 8-bit copies; the static reference is `flow/adder_ref`, at the
same add rate and the same boundary. Ideal clock sources (their energy is what they deliver less
what they take back). Two boundaries:
- (a) the whole adder, input and output cells included: its static inputs' charge counted as a
  static driver draws it from VDD (VDD x the charge each input source drives into its pin), each
  static output loaded with 2.87 fF (the input of one sg13g2_inv_1); the static adder
  the same (inputs counted alike, each output 2.87 fF). Figure 17.adder_energy.
- (b) the cascade alone (levels 1..4): the extracted layout without its input and output cells,
  the level-0 wires driven as a preceding CRL stage drives them (ramped with pair 0; their sources'
  energy counted), each wire of the sums and the carry out loaded with 2.87 fF; beside
  the static adder at boundary (a) (a static stage's inputs and outputs are the same at both).

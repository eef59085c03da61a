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
contention, no crowbar current); the window is the row's PHI2/PHI2B tracks (ports PHI2/PHI2B),
driven like pair 0, the outermost: it rises before and falls after every level that
writes an output. Outside the window the latch holds its output on its own supply.

| level | gates |
|---|---|
| 0 | IA0 (gr_rin_g1_p1), IB0 (gr_rin_g1_p1), IA1 (gr_rin_g1_p1), IB1 (gr_rin_g1_p1), IA2 (gr_rin_g1_p1), IB2 (gr_rin_g1_p1), IA3 (gr_rin_g1_p1), IB3 (gr_rin_g1_p1), IC (gr_rin_g1_p1) |
| 1 | P0 (gr_rxor2_g1_p1), C1 (gr_rmaj3_g1_p1), P1 (gr_rxor2_g1_p1), P2 (gr_rxor2_g1_p1), P3 (gr_rxor2_g1_p1) |
| 2 | S0 (gr_rxor2_g1_p1), C2 (gr_rmaj3_g1_p1), S1 (gr_rxor2_g1_p1) |
| 3 | C3 (gr_rmaj3_g1_p1), S2 (gr_rxor2_g1_p1) |
| 4 | C4 (gr_rmaj3_g1_p1), S3 (gr_rxor2_g1_p1) |
| static | O0 (gr_rout_g1_p1), O1 (gr_rout_g1_p1), O2 (gr_rout_g1_p1), O3 (gr_rout_g1_p1), OC (gr_rout_g1_p1) |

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
| window | PHI2 / PHI2B | as pair 0 | as pair 0 |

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
| output cell: writers (one a wire), latch inverters, supply cuts | NMOS / PMOS 0.15, L 0.13 |

Series switches are drawn one finger wide (not doubled as in gr_crlnand2): the retractile gates are evaluated once an add at a slow ramp, where the series resistance costs energy (RC/T)CV^2 but no function; doubling them doubles their gate load on the level below.

## Energy
Energy sweep at T = 0.5, 2, 10, 50 ns (CI: 2 ns);
4-bit and 8-bit copies; the static reference is `flow/adder_ref`.

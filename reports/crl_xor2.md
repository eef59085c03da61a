# Pipelined CRL XOR2/XNOR2 on the compact row (issue 17 item 1)

Written by `python -m gilt_ramp.xor2_study` (gilt_ramp/xor2_study.py). Figure 17.crl_xor2_cells stays unmet: no charge-recovering XOR2 fits the row as it is, and the one form that fits (`unshared`) strands charge on its inner nodes. The form drawn is kept, checked, out of the library: cells/crl_xor2 (cells.STUDY).

## 1. Which forms fit (gilt_ramp/colsearch.py)

Exhaustive over block splits, column orders, block reversal, the clamps' place, the BOT network's order (free of the TOP network's unless said), every block's TOP stack, the two Metal3 join tracks a gate row and the six Metal2 bars (5 middle tracks, inner nets on 4 of them, + template.OUTER_BAR_Y), the engine's gate-join rules; every rule of the model is one the engine enforces, so `none` means no drawing on the engine. Networks:

- `shared`: the paper's form: each RESET pass gate beside its SET twin on the same nodes (12 columns; charge-recovering)
- `unshared`: RESET network with inner nodes of its own (12 columns; SET nodes stranded, RESET nodes charged abruptly)
- `half`: the A branch shared, the /A branch not (12 columns; the /A branch as `unshared`)
- `semi`: `unshared` + RA, /RA also from the rail to the SET nodes (14 columns; RESET nodes still charged abruptly)
- `dual`: `unshared` + A, /A to the RESET nodes and RA, /RA to the SET nodes (16 columns; charge-recovering)
- `bridge`: `unshared` + SET and RESET nodes bridged by A, RA (M1-M5) and /A, /RA (M3-M7) (16 columns; charge-recovering)
- `half-fixed`: `half` + /A to the RESET node and /RA to the SET node of the /A branch (14 columns; charge-recovering)
- `half-bridge`: `half` + the /A branch's nodes bridged by /A and /RA (14 columns; charge-recovering)
- `split`: XOR and XNOR trees with nodes of their own, SET and RESET twins shared (16 columns; charge-recovering)

| network | case | drawings | fewest blocks | states | s |
|---|---|---|---|---|---|
| shared | template as it is | none | - | 49597 | 1.3 |
| shared | BOT network's order free | none | - | 250917 | 5.6 |
| shared | and the clamps split (n pair, p pair) | none | - | 461354 | 8.9 |
| shared | a seventh bar (outer nets) | none | - | 553125 | 12.9 |
| shared | a seventh bar usable by inner nets | none | - | 553125 | 12.1 |
| shared | two more bars (row +0.84 um) | yes | 1 | 206 | 0.0 |
| shared | join rules dropped (which rule binds) | yes | 1 | 10497 | 0.3 |
| split | template as it is | none | - | 343409 | 8.9 |
| dual | template as it is | none | - | 354113 | 8.6 |
| bridge | template as it is | none | - | 145861 | 3.8 |
| half-fixed | template as it is | none | - | 258484 | 6.5 |
| half-bridge | template as it is | none | - | 165910 | 4.9 |
| semi | template as it is | none | - | 193100 | 5.3 |
| half | template as it is | yes | 2 | 7400 | 0.5 |
| unshared | template as it is | yes | 2 | 1527 | 0.0 |

The paper's form fits the bars alone (join rules dropped) and fits with two more bars; it is the bars with the two join tracks that leave no order: B, /B, RB, /RB each gate two switches with no node in common (one ends on Y, the other on YB), so each needs a join.

## 2. The form that fits: `unshared` (cells/crl_xor2)

| cell | size um | devices | kit DRC (between taps) | antenna | LVS klayout | LVS netgen | XOR | template |
|---|---|---|---|---|---|---|---|---|
| gr_crlxor2_p1 | 9.12 x 5.88 | 52 | clean | clean | pass | pass | pass | ok |
| gr_crlxor2_p2 | 9.12 x 5.88 | 52 | clean | clean | pass | pass | pass | ok |
| gr_crlxor2_p3 | 9.12 x 5.88 | 52 | clean | clean | pass | pass | pass | ok |
| gr_crlxor2_p4 | 9.12 x 5.88 | 52 | clean | clean | pass | pass | pass | ok |

Extracted (Magic C) vs the Verilog model gr_crlxor2.v, the library's cell bench (ramp 1 ns, hold 0.5 ns, every input through SET and RESET, loaded by a second cell). Disturbance: how far an output idle through the cycle is pushed towards its gates' threshold during set-in and SET (n wire up, p wire down), worst over the vectors.

| cell | corner | T C | result | delay ps | energy fJ/cycle | disturbance mV | mismatches |
|---|---|---|---|---|---|---|---|
| gr_crlxor2_p1 | ss | -40 | pass | 321 | 37.32 | 435 | - |
| gr_crlxor2_p1 | ss | 27 | pass | 302 | 34.42 | 358 | - |
| gr_crlxor2_p1 | ss | 125 | FAIL | 265 | 33.62 | 387 | S 10 YB_P 1.132 V (model 1) |
| gr_crlxor2_p1 | tt | -40 | pass | 255 | 32.00 | 344 | - |
| gr_crlxor2_p1 | tt | 27 | pass | 232 | 29.37 | 330 | - |
| gr_crlxor2_p1 | tt | 125 | pass | 198 | 28.83 | 318 | - |
| gr_crlxor2_p2 | ss | -40 | pass | 321 | 37.25 | 436 | - |
| gr_crlxor2_p2 | ss | 27 | pass | 301 | 34.35 | 359 | - |
| gr_crlxor2_p2 | ss | 125 | FAIL | 264 | 33.56 | 389 | S 10 YB_P 1.132 V (model 1) |
| gr_crlxor2_p2 | tt | -40 | pass | 254 | 31.94 | 344 | - |
| gr_crlxor2_p2 | tt | 27 | pass | 231 | 29.32 | 331 | - |
| gr_crlxor2_p2 | tt | 125 | pass | 197 | 28.77 | 318 | - |
| gr_crlxor2_p3 | ss | -40 | pass | 320 | 37.30 | 434 | - |
| gr_crlxor2_p3 | ss | 27 | pass | 301 | 34.39 | 358 | - |
| gr_crlxor2_p3 | ss | 125 | FAIL | 264 | 33.60 | 391 | S 10 YB_P 1.132 V (model 1) |
| gr_crlxor2_p3 | tt | -40 | pass | 254 | 31.97 | 344 | - |
| gr_crlxor2_p3 | tt | 27 | pass | 231 | 29.35 | 330 | - |
| gr_crlxor2_p3 | tt | 125 | pass | 197 | 28.80 | 317 | - |
| gr_crlxor2_p4 | ss | -40 | pass | 321 | 37.39 | 431 | - |
| gr_crlxor2_p4 | ss | 27 | pass | 302 | 34.48 | 358 | - |
| gr_crlxor2_p4 | ss | 125 | FAIL | 264 | 33.69 | 390 | S 10 YB_P 1.132 V (model 1) |
| gr_crlxor2_p4 | tt | -40 | pass | 254 | 32.06 | 344 | - |
| gr_crlxor2_p4 | tt | 27 | pass | 231 | 29.43 | 330 | - |
| gr_crlxor2_p4 | tt | 125 | pass | 197 | 28.88 | 317 | - |

## 3. Energy a SET/RESET cycle against the ramp time (tt 27 C)

From both phase rails and the DC supply over each vector's whole cycle, mean over the four vectors (the library's cell bench, hold = ramp / 2). A charge-recovering cell's energy falls with the ramp time until leakage; a charge left on a node and later dumped does not.

| netlist | form | 1 ns fJ | 10 ns fJ | 100 ns fJ | disturbance mV at 1, 10, 100 ns | all samples |
|---|---|---|---|---|---|---|
| extracted gr_crlxor2_p1 | unshared | 29.37 | 15.93 | 14.37 | 330, 323, 320 | pass |
| extracted gr_crlnand2_p1 | library | 4.89 | 1.09 | 0.76 | 188, 120, 96 | pass |
| extracted gr_crlmaj3_p1 | library | 27.23 | 3.89 | 1.28 | 183, 102, 84 | pass |
| schematic gr_crlxor2_p1 | shared | 12.36 | 1.80 | 1.07 | 69, 68, 67 | pass |
| schematic gr_crlxor2_p1 | half | 16.20 | 6.94 | 6.31 | 342, 342, 335 | pass |
| schematic gr_crlxor2_p1 | unshared | 18.89 | 10.89 | 10.32 | 342, 342, 335 | pass |

## 4. Why the unshared form loses charge

With its RESET network on nodes of its own, an inner node the SET network charged (M1 when A = 1: TOP high through A; M2 on the p side, low) is cut off when the SET inputs go idle while TOP is still high, and it keeps that charge through the RESET; the next SET inputs join it, while TOP is at rest, to TOP (its charge dumped into the rail) or to the output that must stay idle (charge shared with it: the disturbance above, restored by the weak clamps while TOP rises). And the RESET network's own node (M5, at rest) is joined to TOP high when the RESET inputs arrive. Both are C V^2 losses that no ramp time recovers. The logic is the paper's: RA = A whenever both are valid, so while only one input set is valid only its network conducts in either form, and while both are valid the paper's mixed paths join the same nodes as its pure ones. Every variant that recovers the charge (the SET-charged node kept on a RESET path to the rail, the RESET node charged while TOP rises) needs more switches, and none of them fits the row (section 1).

Study time: 209 s wall (2 jobs).

# gilt-ramp energy against ramp time

gr_chain8, Magic-extracted, tt 27 C, alternating stream; method in gilt_ramp/energy.py (four phase sources + DC supply over whole settled periods, input sources not counted, the self-resetting end box counted).
Pass gate R averaged over the rail 4.45 kOhm (mid-rail 11.03 kOhm); C of a chain wire: n 13.35 fF, p 15.45 fF (extracted wiring and coupling on x4 plus the four gates it drives).

E(N) = ends + N x per-stage, fitted over chains of 4, 8, 12 stages.

| T ns | period ns | E/cycle 8 stages fJ | ends fJ | E/stage/bit fJ | fit residual fJ | estimate fJ | measured/estimate | windows agree | hold |
|---|---|---|---|---|---|---|---|---|---|
| 0.2 | 1 | 701.04 | 84.07 | 79.2960 | 17.39 | 53.4100 | 1.48 | 0.1 % | 1419 violations |
| 1 | 5 | 264.64 | 57.89 | 26.9487 | 8.84 | 10.6820 | 2.52 | 0.0 % | 406 violations |
| 10 | 50 | 81.19 | 62.88 | 3.2721 | 7.86 | 1.0682 | 3.06 | 0.8 % | ok |
| 100 | 500 | 64.24 | 62.77 | 1.1286 | 7.55 | 0.1068 | 10.57 | 0.0 % | ok |
| 1000 | 5000 | 71.43 | 59.70 | 2.3789 | 7.30 | 0.0107 | 222.70 | 1.9 % | ok |
| 10000 | 50000 | 162.85 | 52.54 | 14.6819 | 7.15 | 0.0011 | 13744.56 | 0.2 % | ok |

| cell | T 0.2 ns | T 1 ns | T 10 ns | T 100 ns | T 1000 ns | T 10000 ns |
|---|---|---|---|---|---|---|
| gr_crlbuf_p1 fJ/cycle | 11.923 | 3.547 | 0.869 | 0.663 | 1.333 | 9.264 |
| gr_crlnand2_p1 fJ/cycle | 34.580 | 11.609 | 1.639 | 0.872 | 2.369 | 18.440 |

Static reference (sg13g2 register chain at the same bit rate): not simulated in this run (see reports/reference.md).


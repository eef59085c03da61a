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

Static reference: the sg13g2 register chain (8 x sg13g2_dfrbpq_1, buffered clock, ORFS-routed, Magic-extracted; gilt_ramp/reference.py) on the same alternating stream at the CRL chain's bit rate (one bit a period). Per flip-flop per bit; a flip-flop holds a bit one period, as do four CRL stages (two boxes hold it a quarter period each in turn), so the fair comparison is 1 flop vs 4 stages.

| T ns | bit rate MHz | static fJ/flop/bit | CRL fJ/stage/bit | CRL x 4 fJ | static / (4 x CRL) |
|---|---|---|---|---|---|
| 0.2 | 1000 | 64.02 | 79.296 | 317.18 | 0.2 |
| 1 | 200 | 63.90 | 26.949 | 107.79 | 0.6 |
| 10 | 20 | 64.07 | 3.272 | 13.09 | 4.9 |

Where measurement and estimate part:
- T near RC (R C = 4.45 kOhm x ~14 fF = 0.06 ns): at 0.2 and 1 ns the pass gates cannot follow the ramp; the chain then also breaks the 5 % hold (idle wires pushed toward threshold), so these points are the non-adiabatic edge.
- 10 ns: about 3x the estimate. The estimate counts only the I^2 R loss of charging the driven wires; the measurement adds the threshold losses (clamps and pass gates switching as a wire crosses V_T, ~1/2 C V_T^2 terms that do not fall with T) and the coupling of floating idle wires.
- 100 ns and up: a floor, then a rise (leakage through off pass gates and clamps into the DC supply and between phases grows with T); the estimate keeps falling as 1/T.
- Ends: a whole chain costs an extra ~50-85 fJ a period whatever its length (intercept of the fit): the first stage is driven by ideal sources and the last inverse box resets itself (fig. 4). This is far more than the paper's 1/2 C V_T^2 a bit and the fit is not exactly linear (residual column): the end-of-chain loss is not yet understood and is left open (see the issue note).

Longer ramps than 10 ns: the static chain was not simulated (its fixed 100 ps step makes a 2 MHz run take tens of minutes); its energy per cycle is set by the clock and data edges and barely moves with rate (30.8 .. 64 fJ per flop per bit at 100 MHz by stream, reports/reference.md).


# gilt-ramp CRL shift register (gr_chain)

Younis-Knight pipeline, 8 stages (F_j and F_j^-1 a stage, the last inverse box resetting itself, fig. 4), 16 gr_crlbuf boxes, 320 devices, one row of abutted cells with Metal3/Metal4 channels above (p wires) and below (n wires).

- area: 245.76 x 8.96 um = 2222.5 um2 (5 + 5 channel tracks)
- latency: bit k leaves F_N (N-1)/4 periods after F1 captured it (1.75 periods for N = 8); the input is a virtual stage 0 on PHI2B/PHI2
- layout: drc pass (clean), lvs_klayout pass (netlists match), lvs_netgen pass (match uniquely)

Simulated on the Magic-extracted chain (coupling C, pre_layout=0) in ngspice. A run passes when the output stream equals the input and no box breaks the swing/hold rule (idle wires within 5 % of rest towards their gates' threshold over each SET window, driven wires within 5 % of the rail).

| stream | bits | corner | T C | ramp ns | result | hold violations | ngspice s |
|---|---|---|---|---|---|---|---|
| alternating | 16 | tt | -40 | 10 | pass | 0 | 18 |
| ones | 16 | tt | -40 | 10 | pass | 0 | 19 |
| prbs64 | 64 | tt | -40 | 10 | pass | 0 | 59 |
| walking_one | 32 | tt | -40 | 10 | pass | 0 | 32 |
| zeros | 16 | tt | -40 | 10 | pass | 0 | 17 |
| alternating | 16 | tt | 27 | 10 | pass | 0 | 16 |
| ones | 16 | tt | 27 | 10 | pass | 0 | 17 |
| prbs64 | 64 | tt | 27 | 10 | pass | 0 | 57 |
| walking_one | 32 | tt | 27 | 10 | pass | 0 | 31 |
| zeros | 16 | tt | 27 | 10 | pass | 0 | 17 |
| alternating | 16 | tt | 125 | 10 | pass | 0 | 16 |
| ones | 16 | tt | 125 | 10 | pass | 0 | 16 |
| prbs64 | 64 | tt | 125 | 10 | pass | 0 | 57 |
| walking_one | 32 | tt | 125 | 10 | pass | 0 | 29 |
| zeros | 16 | tt | 125 | 10 | pass | 0 | 16 |

Ramp time: the default is 10 ns. At T = 1 ns the bits still come out intact (all streams, -40/27/125 C were run), but the idle wires of every box are pushed towards threshold during SET (n wires to ~0.08 V, p wires down to ~0.99 V: 140 hold violations in 16 boxes, alternating, tt 27 C): 1 ns is the non-adiabatic edge of this chain, below the stated 5 % hold.

Damaged copies (tests/test_chain.py, alternating stream, tt 27 C, 10 ns): (a) F4's input x3 with its true and complement n wires exchanged: every output bit X; (b) F3's NMOS clamp on YB_N with its gate cut from Y_N: bits intact but 8 hold violations (x3_bn idle at 0.18 V), so the run fails.

Picture of the layout: build/pictures/gr_chain8.png; waveforms of the prbs64 run: build/sim/chain8_tt_27_10ns_prbs64/chain.png (made by `make chain`).

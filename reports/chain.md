# gilt-ramp CRL shift register (gr_chain)

Younis-Knight pipeline, 8 stages (F_j and F_j^-1 a stage), ended by the sink box gr_crlsink (I_N resets from the sink's output; the sink clears itself between its RESET and next SET), 17 boxes, 340 devices, one row of abutted compact cells with Metal4 channels above (p wires) and below (n wires), reached through the cells' Metal3 pin pads.

- area: 87.36 x 11.48 um = 1029.2 um2 (7 + 7 channel tracks); 514.6 um2 per flip-flop equivalent (8 boxes; 2 in this chain, the sink included in the area)
- latency: bit k leaves F_N (N-1)/4 periods after F1 captured it (1.75 periods for N = 8); the input is a virtual stage 0 on PHI2B/PHI2
- layout: drc pass (clean), antenna pass (clean), lvs_klayout pass (netlists match), lvs_netgen pass (match uniquely)

Simulated on the Magic-extracted chain (coupling C, pre_layout=0) in ngspice. A run passes when the output stream equals the input and no box breaks the swing/hold rule (idle wires within 5 % of rest towards their gates' threshold over each SET window, driven wires within 5 % of the rail).

| stream | bits | corner | T C | ramp ns | result | hold violations | ngspice s |
|---|---|---|---|---|---|---|---|
| alternating | 16 | tt | -40 | 10 | pass | 0 | 27 |
| ones | 16 | tt | -40 | 10 | pass | 0 | 29 |
| prbs64 | 64 | tt | -40 | 10 | pass | 0 | 87 |
| transitions | 5 | tt | -40 | 10 | pass | 0 | 10 |
| walking_one | 32 | tt | -40 | 10 | pass | 0 | 48 |
| zeros | 16 | tt | -40 | 10 | pass | 0 | 28 |
| alternating | 16 | tt | 27 | 10 | pass | 0 | 28 |
| ones | 16 | tt | 27 | 10 | pass | 0 | 23 |
| prbs64 | 64 | tt | 27 | 10 | pass | 0 | 89 |
| transitions | 5 | tt | 27 | 10 | pass | 0 | 10 |
| walking_one | 32 | tt | 27 | 10 | pass | 0 | 46 |
| zeros | 16 | tt | 27 | 10 | pass | 0 | 24 |
| alternating | 16 | tt | 125 | 10 | pass | 0 | 29 |
| ones | 16 | tt | 125 | 10 | pass | 0 | 28 |
| prbs64 | 64 | tt | 125 | 10 | pass | 0 | 83 |
| transitions | 5 | tt | 125 | 10 | pass | 0 | 16 |
| walking_one | 32 | tt | 125 | 10 | pass | 0 | 47 |
| zeros | 16 | tt | 125 | 10 | pass | 0 | 27 |

Ramp time: the default is 10 ns (at 1 ns the first generation kept its bits but broke the 5 % hold on every box; the table above is the measurement for these cells).

Damaged copies (tests/test_chain.py, alternating stream, tt 27 C, 10 ns): (a) F4's input x3 with its true and complement n wires exchanged: the output bits must differ; (b) F3's NMOS clamp on YB_N with its gate cut from Y_N: the run must fail (bits or hold rule).

## Figures

| figure | what | measured | goal | met |
|---|---|---|---|---|
| 13.chain_area_ffe | chain area per flip-flop equivalent (cells + routing) | 514.6 um2 | <= 250 um2 | no |


Picture of the layout: build/pictures/gr_chain8.png; waveforms of the prbs64 run: build/sim/chain8_tt_27_10ns_prbs64/chain.png (made by `make chain`).

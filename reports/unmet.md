# Unmet figures

Generated from gilt_ramp/figures.py by `make unmet` (checked in CI). Every goal an open issue states and the library has not reached; `make release` refuses while this holds a row.

13 unmet.

| figure | issue | what | goal | measured | report | note |
|---|---|---|---|---|---|---|
| 13.chain_area_ffe | 13 | chain area per flip-flop equivalent (cells + routing) | <= 250 um2 | 514.6 um2 | reports/chain.md | gr_chain8 (compact cells, sink end) 1029.2 um2 / 2 flip-flop equivalents; first generation 1111.25; cells alone 226 um2: the Metal4 channels hold the rest |
| 13.chain_wire_c | 13 | chain wire C (extracted, total incl. coupling) | <= 8 fF | 15.12 fF | reports/energy.md | largest wire of gr_chain12's middle stage incl. gates and diffusion (reports/energy.md lists all 8); issue 13 quoted ~21 fF |
| 13.end_cost | 13 | end cost per chain per period | <= 5 fJ | 16.3 fJ | reports/energy.md | T = 100 ns, gr_chain12 device total - N x mid-chain stage; sink end (gr_crlsink) from chain.topology; fit intercept 16.30 fJ |
| 13.e_stage_bit | 13 | energy per stage per bit, best ramp, tt 27 C | <= 0.3 fJ | 0.4557 fJ | reports/energy.md | best ramp T = 100 ns, mean of the mid-chain stages, power integrated per device inside ngspice; fit slope 0.456 fJ |
| 13.ffe_vs_static | 13 | energy per flip-flop equivalent vs static chain, same bit rate | >= 50 x lower | 35.32 x lower | reports/energy.md | T = 100 ns (2 MHz), static sg13g2 chain at the same bit rate / 4 x mid-chain stage |
| 13.circulating | 13 | phase-source circulating energy per flip-flop equivalent per bit | <= 200 fJ | 320.2 fJ | reports/energy.md | T = 100 ns: energy the phase sources send out per period (positive part), slope over chain lengths x 4 stages |
| 14.ci_wall | 14 | CI wall time, clean clone, 2 cores, with everything of the open issues | <= 60 min | 122 min | reports/ci.md | lower bound: the suite needs ~14600 CPU-s (reports/ci.md 2026-12-17 seventh landing, run v3: 677 passed in 36.3 min on 8 cores), >= 122 min on 2 cores even perfectly parallel; a 2-core run (taskset -c 0,1, beside run v2) had 79 of 677 tests done at 58 min. Largest parts: the Liberty regeneration (the majority cells' setup/hold sweeps), the driven chain, ORFS, gr_block's simulations |
| 14.ci_wall_aim | 14 | CI wall time, clean clone, 2 cores (aim) | <= 30 min | 122 min | reports/ci.md | as 14.ci_wall: it needs less work |
| 14.lib_cost | 14 | Liberty characterisation cost per cell and corner | <= 10 core-s | 16.6 core-s | reports/liberty.md | 1540.8 CPU s / (31 cells x 3 corners), 2 jobs: the majority cell gr_crlmaj3 (8 vectors, 84 devices) is 1004 CPU s of it; 7.5 before it (609.2 CPU s, 27 cells) |
| 16.driver_loss | 16 | driver loss incl. gate drive and sequencer, per cycle | <= 0.2 x C_load VDD^2 | 15.6863 x C_load VDD^2 | reports/driver.md | `make driver`, gr_chain8 (C_load 0.890 pF, C V^2 1282 fJ), N 8, 100 ns ramp, tt 27 C: switches (steps 182, gate drive 459, leakage 1 fJ) 0.50 + the routed sequencer 19.5 pJ a period (transistor level; was 360 pJ by OpenSTA, now 25.6 by OpenSTA). Not reachable at this load: the sequencer's floor (~4 flops clocked a slot + the enable wires) is ~7 pJ = 5.5 C V^2; the switch gates alone are >= 0.2 C V^2 at 100 ns ramps whatever the load (a switch's width grows with its line's C); within the kit's MIM budget (tanks >= 10 x 2 lines) C V^2 <= 10.8 pJ. Met only for >= 56 pF a line at 400 ns ramps, 7.9 nF of tanks (30 x the kit's recommended MIM total): reports/driver.md |
| 16.ffe_vs_static_driver | 16 | energy per flip-flop equivalent with the driver counted vs static chain | >= 10 x lower | 0.0064 x lower | reports/driver.md | `make driver`: 10.06 pJ a flip-flop equivalent a bit (CRL + switches 327 fJ, the sequencer 9.74 pJ) vs 64.4 fJ for the extracted static register chain at 2 MHz: 156 x higher (was 2800 x). Not reachable: a flip-flop equivalent of gr_chain8 carries 0.445 pF of phase load (C V^2 641 fJ, 10 x the static flop); on ideal sources the chain already costs 6.4 fJ, the figure's limit, and the switches alone add ~320 fJ |
| 17.adder_energy | 17 | energy per add vs static sg13g2 ripple adder, tt 27 C, ideal clocks (whole adder: input and output cells; both adders' input charge counted as a static driver draws it, outputs loaded alike) | >= 10 x lower | 1.96 x lower | reports/adder.md | best at T = 50 ns: 121.9 vs 238.4 fJ; the interface is most of it (output cells' DC 56.5, input cells' DC 24.7, the inputs' charge 29.7 fJ); the cascade alone is 16.7x (17.adder_energy_cascade). Bound at this boundary: the output loads (6.6 fJ) and an input charge no larger than the static adder's own (18.6 fJ) already cap the ratio at 9.5x |
| 17.crl_xor2_cells | 17 | pipelined CRL XOR2/XNOR2 cells gr_crlxor2_p1..p4 in the library | >= 4 cells | 0 cells | reports/cells.md | no charge-recovering XOR2 fits the compact row (gilt_ramp/colsearch.py, exhaustive: the paper's form with SET/RESET twins on shared nodes has no drawing with 6 or 7 bars and the engine's 2 join tracks a gate row -- one with 8 bars, H 5.88 -> 6.72 um; six 14/16-column charge-recovering variants none). The form with a RESET network of its own fits (9.12 um, 52 devices, kit DRC, antenna, both LVS clean) but strands its inner nodes' charge: 14.4 fJ a cycle at 100 ns ramps vs 0.76 (gr_crlnand2), and it fails the extracted check at ss/125 (idle YB_P 1.132 V); kept out of the library (cells.STUDY), reports/crl_xor2.md |

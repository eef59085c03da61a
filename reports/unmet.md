# Unmet figures

Generated from gilt_ramp/figures.py by `make unmet` (checked in CI). Every goal an open issue states and the library has not reached; `make release` refuses while this holds a row.

18 unmet.

| figure | issue | what | goal | measured | report | note |
|---|---|---|---|---|---|---|
| 13.chain_area_ffe | 13 | chain area per flip-flop equivalent (cells + routing) | <= 250 um2 | 1111.25 um2 | reports/chain.md | gr_chain8 2222.5 um2 / 2 flip-flop equivalents (4 stages each) |
| 13.chain_wire_c | 13 | chain wire C (extracted, total incl. coupling) | <= 8 fF | not measured | reports/energy.md | issue 13 quotes ~21 fF; reports/energy.md states a wire's C with the 4 gates it drives (n 13.35, p 15.45 fF) |
| 13.end_cost | 13 | end cost per chain per period | <= 5 fJ | 52.54 fJ | reports/energy.md | smallest 'ends' of the energy table (T = 10 us); 62.77 fJ at T = 100 ns |
| 13.e_stage_bit | 13 | energy per stage per bit, best ramp, tt 27 C | <= 0.3 fJ | 1.1286 fJ | reports/energy.md | T = 100 ns; issue 13 quotes 0.84 fJ mid-chain corrected |
| 13.ffe_vs_static | 13 | energy per flip-flop equivalent vs static chain, same bit rate | >= 50 x lower | 4.9 x lower | reports/energy.md | T = 10 ns, the slowest ramp with the static chain simulated; issue 13 quotes ~17x |
| 13.circulating | 13 | phase-source circulating energy per flip-flop equivalent per bit | <= 200 fJ | not measured | reports/energy.md | issue 13 quotes ~490 fJ; no report yet |
| 14.ci_wall | 14 | CI wall time, clean clone, 2 cores, with everything of the open issues | <= 60 min | not measured | reports/ci.md | the open issues have not landed |
| 14.ci_wall_aim | 14 | CI wall time, clean clone, 2 cores (aim) | <= 30 min | 39.35 min | reports/ci.md |  |
| 14.lib_cost | 14 | Liberty characterisation cost per cell and corner | <= 10 core-s | 34.8 core-s | reports/ci.md | 783 s wall x 2 cores / (15 cells x 3 corners) |
| 14.mc_pass | 14 | Monte Carlo stream pass rate, chain, 200 samples, ss/125 | >= 100 % | not measured | reports/montecarlo.md |  |
| 16.driver_loss | 16 | driver loss incl. gate drive and sequencer, per cycle | <= 0.2 x C_load VDD^2 | not measured | reports/driver.md |  |
| 16.ffe_vs_static_driver | 16 | energy per flip-flop equivalent with the driver counted vs static chain | >= 10 x lower | not measured | reports/driver.md |  |
| 16.tank_settle | 16 | tanks settle from power-up | <= 20 cycles | not measured | reports/driver.md |  |
| 16.mim_area | 16 | MIM area of the ladder | <= 25 % of die core | not measured | reports/driver.md |  |
| 17.adder_combos | 17 | adder input combinations correct after extraction at -40/27/125 C | >= 512 of 512 | not measured | reports/adder.md |  |
| 17.adder_energy | 17 | energy per add vs static sg13g2 ripple adder, tt 27 C, ideal clocks | >= 10 x lower | not measured | reports/adder.md |  |
| 17.adder_per_bit | 17 | energy per bit per add, 8 bits vs 4 bits | <= 1.3 x | not measured | reports/adder.md |  |
| 17.adder_area | 17 | adder area vs the static adder | stated | not measured | reports/adder.md |  |

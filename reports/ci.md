# CI wall time on 2 cores

Measured: a clean clone of main, `taskset -c 2,3 env CI=true bash .ci/run` (= `make test`, which also
creates build/venv from PyPI) on this machine, 2026-12-16. `nproc` inside the run is 2, so every
parallel step runs 2 jobs. Latest run (commit "sim: tap/fill DC test ..."), alone on its 2 cores:
13 min 09 s wall, 168 passed, 0 failed. Earlier runs sharing the machine with a second CI run:
17 min 22 s and 17 min 55 s. Peak memory 0.6 GB. The budget is 60 minutes.

Per stage, latest run: chain 172 + 50 s, energy 195 s, reference 31 + 114 s, library 88 s,
cells vs Verilog 49 s, damaged copies ~40 s. The table below is from the 17 min 22 s run.

| stage (pytest fixture or test) | what runs | wall s |
|---|---|---|
| venv | python -m venv, pip install klayout numpy matplotlib pytest | ~25 |
| test_chain (fixtures) | gr_chain8 layout, kit DRC, both LVS (57 s); Magic extraction; 9 ngspice runs: 5 streams at 27 C, prbs64 at -40 and 125 C, 2 damaged copies (208 s) | 265 |
| test_damaged | spacing cut (kit DRC x2), contact removed, swapped labels (both LVS), kit-cell XOR, moved track, shorted tap | 45 |
| test_energy (fixture) | chains of 4/8/12 stages at 1/10/100 ns, buffer and NAND2, static register chain at 200 and 20 MHz | 294 |
| test_library (fixture) | build 15 cells, kit DRC between taps and abutment array, KLayout LVS and netgen on 15 cells, XOR, template | 135 |
| test_reference | ORFS ring oscillator + register chain (50 s), kit DRC (28 s), LVS (6 s), streams at tt/27 C (137 s) | 221 |
| test_sim (fixture + damaged) | 15 cells x (tt/27, ss/125) extracted vs Verilog, 4 damaged netlists | 57 |
| the rest | CLI, template, views | < 5 |

Independent jobs inside each stage run side by side (ThreadPoolExecutor over subprocesses:
DRC/LVS per cell, ngspice per corner/stream/ramp). No check or corner was dropped to fit.

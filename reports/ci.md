# CI wall time on 2 cores

## 2026-12-17, seventh landing (issues 21-26: every cell routed, the independent Liberty check, reports, damaged inputs)

Clean clones of main, `CI=true /usr/bin/time -v bash .ci/run < /dev/null` (= `make test`, the venv from PyPI included),
on this 8-core machine; helpers' runs (ORFS, ngspice) went on beside runs prof1 and v1:

| run | tree | cores | result | wall | CPU (user + sys) |
|---|---|---|---|---|---|
| prof1 | start of the session + issues 25/26 + CPU accounting (test_cpu.json) | 8 (`nproc` 8; load 20-50 from helpers) | 631 passed, 0 failed | 61.7 min | 11994 s |
| v1 | + issues 22, 23, OpenMP threads waiting passively, test_reference beside the die | 8 (load ~20) | **666 passed, 0 failed**, `git status` clean | 40.0 min | 13220 s |
| v2 | cb105b1: + issue 21 (gr_block with every cell) | 6 (`taskset -c 2-7`; run c2 and make die/die-drc beside it) | **677 passed, 0 failed**, `git status` clean | **48.5 min** | 14033 s |
| v3 | b99ac4b (the final tree) | 8 (nothing else running) | **677 passed, 0 failed**, `git status` clean | **36.3 min** | 14616 s |
| c2 | 61dc20c (v1's tree) | 2 (`CI=true taskset -c 0,1 /usr/bin/time -v bash .ci/run`, run v2 beside it) | 79 of 666 tests done at 58 min, none failed | > 120 min (see below) | |

**Still over the 60-minute budget on 2 cores** (figure 14.ci_wall, on the unmet list, and in the README): the
suite needs about 14600 CPU-seconds (run v3, a quiet machine), so 2 cores need at least 122 min even if both
were busy all the time: past CI's own 120-minute limit too. On 8 cores it ends in 36-50 min.

`make test` now prints the CPU seconds of each test file (tests/conftest.py: the pytest process and every tool
it ran, from a test's setup to its teardown; a background job's tools count to the test running when they
end, so test_garbled and test_reference carry the driven-chain benches and the reference designs' ORFS runs).
Run v2, largest first: test_liberty 2856 (the regeneration compared byte for byte), test_block 1976 (gr_block
and gr_mesh: ORFS, kit DRC, LVS, extracted simulations), test_reference 1544 and test_garbled 1343 (the driven
chain's five benches and the ORFS runs started in the background), test_adder 1351, test_die 811, test_library
794, test_chain 739, test_libcheck 618, test_energy 545, test_montecarlo 405, test_driver 305, test_sim 295,
test_damaged 276.

What made steps cheaper this stop (no check dropped):
- OpenMP threads wait passively (`OMP_WAIT_POLICY=PASSIVE`, gilt_ramp/env.py, inherited by every tool run).
  OpenROAD's threads spin while they wait, and on a machine whose cores are all busy (every CI run: four lanes
  and their parallel ngspice runs) they burn what the other jobs need. Measured with every core busy: gr_mesh's
  global placement on 4 threads, 82 CPU-s and 199 s wall, against 0.27 CPU-s and 3.9 s passive (same
  result). The reference designs' two ORFS runs: 603 CPU-s before, 141 after.
- The reference designs' ORFS run is made in one lane, not two: test_reference moved beside the die.
- The detailed router takes global routing's pin access (`-no_pin_access`, flow/block/pre_detail_route.tcl,
  issue 21): gr_block's ORFS 523 -> 294 CPU-s, routing unchanged.
What was tried and did not help: KLU for the characterisation bench (the pipelined MAJ3's longest transient:
100.9 vs 101.4 CPU-s); KLU for the chain bench is 18 % cheaper (31.7 -> 26.0 CPU-s) but moves the waveforms, and
the reports CI compares with its own runs would have to be written again. The issues of this stop added
about 1800 CPU-s of checks: the independent Liberty check (~620), the grown gr_block (~700), the damaged
schematics (~115), the garbled inputs (~40), and the Liberty regeneration after the writer's fixes (test_liberty
2524 CPU-s in prof1, 2856 in v2).

Next levers, largest first:
- the two majority cells' setup/hold sweeps (about two thirds of the Liberty regeneration);
- the driven chain's five benches (about 1900 CPU-s: every switch step an RC transient);
- gr_block's and gr_mesh's extracted simulations and pin access (120 unique instances in gr_mesh);
- ORFS runs made in two lanes (gr_block for test_block and for the die).

## 2026-12-17, sixth landing attempt (issue 17's cells and adder, gr_die2, the driver's start-up string; test lanes)

The last stop's CI run (the tree of the merges of issues 16 and 17: 607 tests) took **57 min** and failed one
check (reports/liberty.md's 14.lib_cost row was stale). Clean clones of main, `env CI=true bash .ci/run`:

| run | tree | cores | result | wall | CPU (user + sys) |
|---|---|---|---|---|---|
| 1 | b52e88a (the last stop's tree): one pytest process | 6 (`taskset -c 2-7`; light work on 0-1) | 606 passed, 1 failed (the stale row) | 90.8 min | 17305 s |
| 2 | test files in 4 lanes side by side (tests/lanes.py), test_sim's two points only | 8 (nothing else running) | **609 passed, 0 failed** | **51.8 min** | 17989 s |
| 3 | final tree: lanes rebalanced, the driven-chain benches started with the session | 6 (`taskset -c 0-5`, run 4 beside it) | **609 passed, 0 failed**, `git status` clean | 60.2 min (lanes 53.7 / 57.0 / 58.3 / 59.6) | 19967 s |
| 4 | same commit | 2 (`taskset -c 6,7`, run 3 beside it) | stopped at 60 min: 54 of 609 passed, 0 failed | > 60 min | |
| 5 | final tree (04b1e9e: + a lane killed or without outcomes fails `make test`) | 8 (nothing else running) | **609 passed, 0 failed**, `git status` clean | **44.2 min** (lanes 36.3 / 40.7 / 42.0 / 43.6) | 18030 s |

**Over the 60-minute budget on 2 cores** (figure 14.ci_wall, back on the list): the suite needs about 18000
CPU-seconds (run 2), so 2 cores need at least ~150 min even if perfectly parallel; run 4 had done 9 % of the
tests after 60 min. On 8 cores the lanes keep it under the hour (run 5, the final tree: 44.2 min; the serial
run 1 of the same work took 90.8 min on 6 cores; the CI machine ran the serial suite in 57 min).

What changed:
- `make test` runs the test files in four lanes (tests/lanes.py), each a pytest process with a build folder
  of its own (build/lanes/<lane>), so that the long serial chains (ORFS flows, single extracted transients,
  kit DRC decks) of different files overlap; every file is in exactly one lane (checked: test_fresh.py);
  the lanes' outcomes are merged into one checks table. Lanes: the driver and gr_die (they share the
  sequencer's ORFS run); the views (Liberty regeneration, library checks, extracted cells); the adder,
  gr_block, gr_mesh and gr_die2 (the adder's layout); the chain, energy, Monte Carlo, damaged copies and
  the reference designs;
- test_sim simulated every cell at tt and ss at 27 and 125 C (four points) and checked two of them: it now
  simulates the two points it checks (sim.sweep points=), half of its 78 runs;
- the five driven-chain benches start in the background with the session, beside the sequencer's ORFS run.

Where the CPU goes (runs 1 and 2):
- Liberty regeneration, 4070 s of ngspice for three corners: the pipelined MAJ3's reference alone 604-653 s a
  corner (180 cycles a constraint transient at ~5 ms a time point), the retractile MAJ3 171-193 s
  (reports/liberty.md);
- the driven chain, ~2650 s: four extracted chain-on-driver runs of 25000-38000 time points at ~20 ms a point
  (every switch step is an RC transient to resolve: 17 x the ideal-source twin's points);
- ORFS, ~2100 s: gr_mesh 1293 s (pin access alone 8 CPU-min in global routing and again in detailed routing),
  the sequencer 353 s, gr_block 258 s, the reference designs 140 s;
- kit DRC decks: ~20 s a run even on a layout of 300 polygons, some 40 runs, plus the chain (115 s), the
  adder (186 s) and the driver (111 s);
- the rest: the chain's streams, the energy sweep, the Monte Carlo samples, the reference chain's streams,
  the adder's benches, the library's LVS.

Next levers, largest first: a bisection of each Liberty constraint grid instead of the walk from its safe end
(about a third of the sweep cycles); pin shapes that give ORFS's pin access fewer candidates on gr_mesh; fewer
kit DRC runs on small layouts (several damaged copies side by side in one layout, read by region).

## 2026-12-17, fifth landing (gr_mesh in CI, background jobs, the die's antenna loads)

Clean clones of main, `env CI=true bash .ci/run` (= `make test`, the venv from PyPI included), pinned with
`taskset` on this 8-core machine; other work (ngspice sweeps, a helper's ORFS runs) ran on the other cores:

| run | tree | cores | result | wall | CPU (user + sys) |
|---|---|---|---|---|---|
| D | start of the session + the device-generation lock (CI's last failure) | 4 (`taskset -c 4-7`) | 498 passed, 0 failed | 32.8 min | 4203 s |
| E | same commit | 2 (`taskset -c 6,7`) | 498 passed, 0 failed | **48.5 min** | 4725 s |
| F | final test tree (commit "Long serial jobs in the background ..."): + gr_mesh (11 tests), gr_block and gr_mesh STA, the die's phase-net antenna check, the sequencer's energy | 2 (`taskset -c 2,3`) | **518 passed, 0 failed** | **47.6 min** | 5206 s |

**Within the 60-minute budget on 2 cores** with everything of the open issues that is built (gr_mesh added about
12 CPU-minutes); the 30-minute aim is not reached (figure 14.ci_wall_aim). The commits after run F change
make driver's report path, docs and reports only; the last clean-clone run before the stop is in the note.

What made the room for gr_mesh (run E -> run F):
- long serial jobs start in the background when the session starts (tests/background.py): the sequencer's
  ORFS run (detailed routing on one core, ~8 min), the reference designs' ORFS runs and gr_mesh's user
  command and extracted streams (ORFS, kit DRC, LVS, one ngspice run of ~5 min). test_die's setup went from
  416 s to 15 s, gr_mesh's 11 tests found their results waiting; the files before them got slower
  (test_adder's benches 127 -> 307 s) as the two cores were shared, instead of one core idling;
- the driver benches on ngspice's KLU (1.1x) and the swapped-enables damaged copy on 3 bits.
What was measured and found not to help: a lower placement density for the sequencer (0.30 for 0.50):
its detailed routing is no faster (637 violations after the first iteration against 745).

Slowest setups of run F (2 cores): the driven-chain fixture 488 s (four extracted chain-on-driver runs,
the ideal twin, the settling bench), the adder's extracted benches 307 s, the chain's streams 228 s, the
Liberty regeneration 206 s, gr_block's ORFS 183 s, the adder's layout checks 166 s.

## 2026-12-16, fourth landing (vertical-rail cells, the whole driver and the driver on the die, the adder's new output cell)

Three clean-clone runs of `env CI=true bash .ci/run` (= `make test`, venv from PyPI included) on this machine:

| run | tree | cores | result | wall | CPU (user + sys) |
|---|---|---|---|---|---|
| A | start of the session (commit "Static reference chain: energy window ...") | 2 (`taskset -c 6,7`), other cores loaded by four helpers (load 15-23) | 491 passed, 0 failed | **84.5 min** | 8308 s |
| B | final tree (commit "Back to the clearing pipeline end ...") | 6 (`taskset -c 0-5`), run C beside it | 498 passed, 0 failed | 49.3 min | 6233 s |
| C | final tree, same commit | 2 (`taskset -c 6,7`), run B (then a Monte Carlo run on cores 0-5) beside it | still running at the session's end after **92 min**: 165 of 498 tests passed (test_adder .. test_fresh, in test_liberty's regeneration), none failed | >= 92 min | |

**Over the 60-minute budget.** The final tree needs 6233 CPU-seconds (run B), so even a perfectly parallel run would take
52 min on 2 cores, and run C was 92 min in with two thirds of the tests (about a third of the time) still to run
(projected ~110 min from run A's and run B's per-stage times).

Where the time goes on 2 cores (run C, wall):
- the driven-chain benches of test_driver (4 runs of the extracted chain on the extracted driver, 100 ns ramps): ~14 min a run on one core, ~30 min for the fixture. They now run the 5-bit transitions stream (9 periods a run instead of 12), and it is still the largest item;
- test_die's setup (~25 min): the die build, including the sequencer's ORFS run. The sequencer's detailed routing is almost serial (5 min 20 s wall for 412 s CPU on 4 threads in run B), and the whole driver layout (new this landing) needs it;
- test_adder and test_block: 19 min together. gr_block's ORFS got cheaper with the vertical-rail cells (detailed routing 5 iterations and 70 s CPU, against 19 iterations and 411 s CPU before);
- then (from runs A and B) Liberty regeneration (~7-8 min), the library checks (~5), Monte Carlo (~4), the static reference (~4), energy (~4), the extracted cells (~3).

Next levers, in order of size: a cheaper driven-chain bench (the chain on the driver at a shorter simulated window, or the damaged copies on a 4-stage chain), the sequencer's ORFS (its detailed routing is serial: fewer filler cells before routing, or a smaller core), and the two 32-add adder benches.

## Earlier: 2026-12-16, third landing (compact cells and everything of issues 14-17 merged)

Measured: a clean clone of main (commit "die: chain wire C from the compact chain's energy report", all
helpers' work but the driver merged), `taskset -c 0,1 env CI=true bash .ci/run`, on this machine with the
other six cores busy. **Far over the 60-minute budget**: after **78 min** the run had finished only the
first nine test files of eighteen (test_adder ~10 min, test_block ~45 min with ORFS on the compact
cells' gr_block, test_chain, test_cli, test_damaged, test_die, test_driver, test_energy, test_figures),
about 27 % of the tests. Beyond that point the run stopped being a measurement: test_fresh emptied the
clone's own sources (a clone under the temp folder; fixed, `env.fresh_run_dir`), so later tests
failed fast. The same suite on 6 cores (clean clone, cores 2-7, loaded) passed 367 tests with two
failures, both fixed since (the damaged block netlist, and that refusal test).

Where the time goes on 2 cores: ORFS on gr_block (detailed routing of the compact cells' pins
dominates: ~1000 s of DRT on a loaded machine), the adder's two 32-add extracted benches, the driven
chain, the energy bench (trap integration at reltol 2e-6) and the Liberty regeneration (cheaper now:
7.5 core-s per cell and corner). Making them cheaper (cells with on-grid pin columns for the router,
fewer adder vectors per process, one extraction reused) is the open part of issue 14 item 6.

## Earlier (second landing, 15 cells)

Measured: a clean clone of main, `taskset -c 0,1 env CI=true bash .ci/run` (= `make test`, which also
creates build/venv from PyPI) on this machine, 2026-12-16, commit "One layout picture helper ...".
`nproc` inside the run is 2, so every parallel step runs 2 jobs; the other cores of the machine
were idle but for light editing. **39 min 21 s wall, 208 passed, 0 failed** (user 68 min 39 s).
The budget is 60 minutes.

An earlier run of the same suite with the whole-die kit DRC still in it and the Liberty sweeps on
7 grid points took 62 min 53 s (die DRC 649 s, Liberty regeneration 1255 s): over budget. The die
DRC then moved to `make die-drc` (issue 8 allows it; clean, 486-567 s), and the sweeps went to the
5 grid points that hold every measured boundary. No check, corner or cell was dropped.

| stage (pytest fixture or test) | what runs | wall s |
|---|---|---|
| test_block | ORFS on gr_block (116 s), kit DRC (77 s), LVS, damaged strap via, M3.b probe | ~215 |
| test_chain | gr_chain8 layout, kit DRC and both LVS (108 s); 9 ngspice runs: 5 streams at 27 C, prbs64 at -40 and 125 C, 2 damaged copies (269 s) | ~380 |
| test_cli | bad input is one clear error | < 5 |
| test_damaged | spacing cut (kit DRC x2), contact removed, swapped labels, inner node cut (both LVS), kit-cell XOR, moved track, shorted tap | ~70 |
| test_die | die build incl. reference ORFS runs and routing (118 s), IO cells vs kit, core LVS, pad connectivity + 2 damaged copies, phase currents, pad map | ~135 |
| test_energy | chains of 4/8/12 stages at 1/10/100 ns, buffer and NAND2, static register chain at 200 and 20 MHz | ~255 |
| test_liberty | Liberty regenerated at tt, ss, ff (783 s) and compared byte for byte; 12 arcs re-simulated; halved delay; OpenSTA at 3 corners + phases too close | ~810 |
| test_library | 15 cells, kit DRC between taps and abutment array, KLayout LVS and netgen, XOR, template | ~145 |
| test_reference | ORFS ring oscillator + register chain (cached by the die's build), kit DRC, LVS, streams at tt/27 C | ~265 |
| test_sim | 15 cells x (tt/27, ss/125) extracted vs Verilog, 4 damaged layouts extracted | ~95 |
| test_template, test_views | template doc, LEF byte-equal, LEF pins, moved pin | < 10 |

Independent jobs inside each stage run side by side (ThreadPoolExecutor over subprocesses:
DRC/LVS per cell, ngspice per corner/stream/ramp/table point; ORFS with NUM_CORES = nproc).

Figures (issue 14; the Liberty characterisation cost, once 783 s x 2 cores / (15 cells x 3 corners) = 34.8 core-s, is measured in reports/liberty.md), written with gilt_ramp.figures.table:

## Figures

| figure | what | measured | goal | met |
|---|---|---|---|---|
| 14.ci_wall | CI wall time, clean clone, 2 cores, with everything of the open issues | 122 min | <= 60 min | no |
| 14.ci_wall_aim | CI wall time, clean clone, 2 cores (aim) | 122 min | <= 30 min | no |

# gilt-ramp

A charge-recovery (adiabatic) cell library for IHP SG13G2, after Younis and Knight's
Charge Recovery Logic (CRL): dual-rail pass-gate gates on ramped power clocks, on a row template
whose four phases run on fixed Metal5 tracks. 1.2 V `sg13_lv_nmos` / `sg13_lv_pmos` devices from
Magic's device generators, placed and wired with `klayout.db`.

## Set-up and use (a fresh machine)

    make          # sets up build/venv; builds every cell, LEF and Liberty, the routed block and both test dies (with their kit DRC)
    make test     # every check (CI): kit DRC, both LVS, XOR, template, LEF and Liberty (regenerated equal;
                  # every entry type of every cell at every corner against an independent simulation,
                  # damaged copies rejected, the shared case c-lib-arcs), OpenSTA on the chain, extracted cells vs Verilog, the shift
                  # register's streams at -40/27/125 C, coarse energy, reference structures, the routed
                  # block (kit DRC, LVS), the dies' cores, the retractile cells and the 4-bit retractile
                  # adder (kit DRC, both LVS, 32 adds on the extracted layout at tt/27 and ss/125 C),
                  # the second test block gr_mesh through the user command, the stepwise driver,
                  # and the damaged copies each check must catch (layouts; and the hand-written
                  # schematics, for LVS alone: a device just past the netgen setup's W/L tolerance,
                  # two ports of a subcircuit exchanged), and every gate fed a removed or garbled
                  # input, which must fail (tests/test_garbled.py)

`make test` runs the test files in four lanes side by side (tests/lanes.py): each lane is a pytest
process with a build folder of its own (build/lanes/<lane>, its whole output in pytest.log there); every
test's verdict is printed as it comes, prefixed by its lane, and at the end each lane's failures and
slowest tests, the CPU seconds of each test file (user + sys, the tools it ran included:
tests/conftest.py), one merged table of the checks and the unmet figures. Inside a lane, the long serial jobs
that later test files need (the driver's sequencer and the reference designs through ORFS, the driven
chain's benches, gr_mesh's user command and its extracted streams) start in the background when the
session starts (tests/background.py; builds are cached by their inputs and locked; the test that needs a
job waits for it, and makes it itself if it failed, reporting the error). One file alone:
`build/venv/bin/python -m pytest tests/test_x.py`. CI time: `reports/ci.md`.

**CI time is over its budget on 2 cores (issue 24, figure 14.ci_wall on the unmet list).** `make test`
needs about 14600 CPU-seconds (user + sys, clean clone, measured: reports/ci.md), so a 2-core machine
cannot finish it in under about 122 minutes however well the lanes share the cores. The budget is 60
minutes, and CI's own limit is 120, so on a 2-core machine CI would not land. On 8 cores it takes about 36
minutes. Where the CPU goes:
- the Liberty regeneration, compared byte for byte: about 3000 CPU-s, mostly the two majority cells'
  setup/hold sweeps;
- the driven chain on the stepwise driver: about 1900;
- ORFS runs: gr_block, gr_mesh, the sequencer and the reference designs;
- the rest, mostly extracted-netlist simulations.
Making this cheaper without dropping a check is open work. OpenMP threads now wait passively
(`env.py`), which stops OpenROAD's spinning threads eating the other jobs' CPU on a busy machine. The
detailed router reuses global routing's pin access, and the reference designs' ORFS run is made in
one lane, not two.

Damaged schematics (tests/test_damaged.py): for every cell family whose hand-written schematic
instantiates a subcircuit of its own by position (today crl_buf, crl_inv, crl_nand2, crl_maj3,
crl_sink and the study's crl_xor2; found from cells/*/*.cdl, so a new one is covered), the family's
first cell is run through both LVS tools on its freshly built layout against the intact schematic
(must pass) and, in the same run folder, against two copies that must each be a mismatch of both
tools: one device with no parallel partner made 1.2 x the tolerance of the kit's netgen setup wider
or longer (read from `ihp-sg13g2_setup.tcl`: 1 % -> 1.2 %; netgen must call it a property error, and
the same device 0.8 x the tolerance off must pass netgen), and the subcircuit's first two NMOS-gate
ports exchanged in its `.SUBCKT` line. The shared case `../shared/cases/c-lvs-damage` runs as it
stands through `gilt-ramp lvs gr_crlnand2_p1 --schematic F` (a missing `../shared` fails the test).
The driver's schematic (cells/drv_driver) instantiates subcircuits of other files only (the
sequencer, switches, tanks, start-up string) and is not damaged here.

Removed or garbled inputs (tests/test_garbled.py): each gate must report a failure, never a pass or a
skip: both LVS tools (the first 300 bytes of a built GDS, also for the device-free check; an empty
and a one-pin stub schematic, tests/cases/*.cdl.invalid), the XOR and template checks and the antenna
deck (the cut GDS), the LEF and Liberty regeneration comparisons (`lef.compare_committed`,
`liberty.compare_committed`: the committed file missing or cut short), the arc recheck and OpenSTA (a
Liberty table entry that is not a number; a cut-short Liberty), the extracted-cell comparison (an
extraction that wrote no netlist: the earlier netlist in its folder is removed, the cell fails in the
sweep unsimulated), and `PDK_ROOT` naming a folder `nokit` (one line "IHP SG13G2 kit not found at
...", exit 2).

Both install what they need themselves (a Python venv from `pyproject.toml`; `klayout`, `numpy`, `matplotlib` and
`pytest` from PyPI). The EDA tools (magic, netgen, klayout, ngspice) and the kit
(`$PDK_ROOT/ihp-sg13g2`, default `/opt/pdk`) are used where they lie; the kit's DRC/LVS scripts run
under `$PYTHON_EXE` (default `/opt/eda/bin/python`).

Other targets (all run independent jobs in parallel, `JOBS=n`, and print each step):

| target | what |
|---|---|
| `make drc`, `make lvs` | the kit's DRC / both LVS tools on every cell, alone |
| `make report`, `make docs` | rewrite `reports/cells.md`; rewrite `docs/template.md` from the template module |
| `make views` | rewrite `views/lef/gilt_ramp.lef` from the cells' GDS (every metal and Via1..Via4 shape as pin port or OBS, antenna areas, CORE WELLTAP/SPACER) and `views/lib/gilt_ramp_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib` from ngspice on the extracted cells, at the kit's own corners (tt 1.20 V 25 C, ss 1.08 V 125 C, ff 1.32 V -40 C, phases at the corner's voltage; model: `docs/liberty.md`) |
| `make sta` | OpenSTA on the 8-stage chain with the four phases as clocks, at every Liberty corner, and with phases spaced too closely (`reports/sta.md`) |
| `make pex` | Magic C extraction of every cell (build/pex) |
| `make sim` | extracted cells vs Verilog, tt and ss at -40/27/125 C, `reports/sim.md`; `make sim-150` at 150 C |
| `make chain` | the 8-stage CRL shift register: DRC, LVS, every stream at -40/27/125 C, `reports/chain.md`; `make chain-150` |
| `make energy` | energy of the chain (4, 8, 12 stages; power integrated per device inside ngspice, mid-chain stage, fit over lengths, end cost, circulating phase energy), buffer and NAND2 vs ramp time (1 ns .. 1 us), the (RC/T)CV^2 estimate with each wire's extracted C, and the static register chain at the same bit rates; issue-13 figures in `reports/energy.md`, plot in build/pictures/energy.png |
| `make reference` | static ring oscillator and register chain from sg13g2_stdcell (ORFS from `$FLOW_HOME`, kit DRC/LVS, Magic C, ngspice), `reports/reference.md`; `make reference-sweep` for tt/ss x -40/27/125 C |
| `make block` | `gr_block` (flow/block, written from `flow/block/gr_block.py`): a CRL datapath that holds every library cell at least once (the structure check takes the list from the library, `gilt_ramp.cells.CELLS`), placed and routed by ORFS: buffer and inverter lanes, NAND2 stages, a MAJ3 carry chain whose carry drives a drive-x2 box (buffer and inverter in turn), a sink at the end of every lane (all four variants); a static input onto PHI1/PHI1B through `gr_rin_p1` into the pipeline and out through `gr_rout_p1` (window PHI1/PHI1B, latching a stage-2 signal) and the switch `gr_drvsw1` to a static output; the retractile gates `gr_rbuf_p1`, `gr_rxor2_p1`, `gr_rmaj3_p1` on PHI1/PHI1B with held four-wire inputs (no two of the four phase pairs nest, so a retractile cascade of several levels cannot run on them: one level, `gilt_ramp.netlist.timing_rule`); on `GiltRampSite` rows (cells in every other row, the rows between routing channels for the gate pads by the row edges; vertical tracks on the site grid), phases on TopMetal1 straps with one TopVia1 onto each row's Metal5 track; every instance kept as written (dont_touch before ORFS's dead-logic removal), antenna-fragile cells (`gr_rout_p1`'s writer inputs) moved beside their drivers after detailed placement, pin access computed once (the detailed router takes global routing's); kit DRC and LVS, `reports/block.md`, `build/pictures/gr_block.png`. Every library cell is in at least one routed block CI signs off (gr_block, gr_mesh): `tests/test_every_cell.py` runs the shared case `c-every-cell` on their final GDS and `block.library_coverage()` |
| `make block BLOCK=FILE.v [SDC=F] [UTIL=U] [NAME=N]` | a user's CRL block (four-wire Verilog) through the same flow: `gilt-ramp block --verilog FILE [--sdc F] [--utilisation U] [--name N]`. The netlist is checked first (unknown or non-CRL cell, a signal missing one of its four wires, a phase variant out of pipeline order, a RESET not one stage later, a retractile gate on anything but held inputs, a gr_rout latching outside its window, a static pin off a static net: one line, exit 2, before ORFS); die and core derived on the site grid (`block.floorplan`), SDC written with the phase clocks and their transition (`block.write_sdc`), ORFS with taps, fill and phase straps, kit DRC, LVS against a netlist written from the Verilog and the cells' schematics, the structure check and a report, all under `build/blocks/<name>/` |
| `make block-sim [BLOCK=..]` | the routed block's Magic-extracted netlist in ngspice (tt 27 C, 10 ns ramps, random streams) against its Verilog with the cells' models in Icarus (`gilt_ramp/gatesim.py`); `python -m gilt_ramp.block sta [--verilog F]`: OpenSTA at every Liberty corner |
| `make mesh` | the second test block `tests/cases/gr_mesh.v` (four lanes of nine stages, NAND2 taps and a four-level NAND tree, 115 boxes) through the user command and the gate-level comparison, `reports/mesh.md`; routed to 0 detailed-routing violations (figure 15.mesh_drt), kit DRC, antenna, LVS, structure and 8 random bits at tt/27 C in CI (`tests/test_mesh.py`) |
| `make driver` | the stepwise power-clock driver (issue 16, numbers in `docs/driver.md` from `gilt_ramp/driver_spec.py`): the Magic-extracted chain on the extracted switch cells and cmim tanks, energy tables (ideal sources, this driver, a one-step driver, the static register chain at the same bit rate; the driver's loss split) at -40/27/125 C, energy vs N and ramp time, settling from empty tanks (the start-up string, cells/drv_divider), every stream; the sequencer through ORFS (its enable pins placed for the switch row: flow/driver/pins.tcl from the spec), kit DRC/LVS, and its energy a period at transistor level (`drvseq.spice_energy`: the routed netlist with the kit's cell netlists and routed net capacitances in ngspice, which also checks that no two switches of a line overlap) beside OpenSTA's `report_power` with the activity of a gate-level run (`drvseq.power`); the whole driver's layout `python -m gilt_ramp.drvlayout build|check` (build/gds/gr_driver.gds; kit DRC and LVS); `reports/driver.md` (the tables and figures generated; the sections between its hand-written markers kept), `build/pictures/driver.png` (`--quick` for fewer points; about 8 CPU-hours of ngspice in all, one pool of `JOBS` runs, longest first; results saved in build/driver/sweep.pkl, `python -m gilt_ramp.driver --report-from build/driver/sweep.pkl` writes the report again, `--retry-failed build/driver/sweep.pkl` makes only the runs that did not finish); `make driver-150` at 150 C |
| `make driver-layout` | the whole driver's layout `gr_driver` (gilt_ramp/drvlayout.py: the sequencer macro through ORFS, 36 line switches, the start-up string gr_drvdiv and its 9 switches, level buses, tank ladder, phase-track stub; numbers in driver_spec): kit DRC (--no_density) and kit LVS against `cells/drv_driver/drv_driver.cdl` (hand-written); build/gds/gr_driver.gds |
| `make die` | the shuttle test die (1268 x 1268 um): 32 sg13g2_io pads (phases on `sg13g2_IOPadAnalog` `pad`), bond pads, the kit's seal ring, `gr_core` (the stepwise driver `gr_driver` and the shift register on its phases, the energy chain on phase pads, `gr_block`, ring oscillator, register chain, routed by `gilt_ramp.dieroute`; an antenna gate load `gr_antgate` beside each phase pad's stub); kit LVS of every block and of the core, pad connectivity check; `reports/die.md`, `docs/bringup.md`, `build/pictures/die.png` **Not mended:** gr_block's inputs added for issue 21 (c0, h0..h2, sin, en, enb) have no pad in gr_die and are left unconnected, so on silicon their gates would float (docs/bringup.md); only a0, b0 and n4 reach pads |
| `make die-drc` | the kit's `run_drc.py --no_density` and its antenna deck (`--antenna_only`) on the whole die, 6 to 11 min + ~1 min on 2 cores (`DIE_MP=n`); not in CI (time budget). Also the antenna deck on the phase pads' nets alone (`die.phase_net_clip`: every shape of those nets cut out of the die, ~10 s), which CI runs (tests/test_die.py, with the antenna gate loads removed as its damaged copy) |
| `make die2` | the adder die `gr_die2` (issue 17, item 7): the retractile adder `gr_adder4` read from `adder_layout.build()`'s GDS (size and pins never written in the die's code) in the core, its pads from its ports, around the ring in the order its pins go around it (`die.ring_from_ports`: 9 static inputs on `sg13g2_IOPadIn`, 5 outputs on `sg13g2_IOPadOut4mA`, its clock pairs on `sg13g2_IOPadAnalog` `pad` (the output cells' window is pair 0): from pads, no driver for nested pairs; its own supply VDD_ADD) in the smallest ring that holds them (today 8 x 7 places, 1268 x 1188 um); the same die flow as `make die` (`gilt_ramp/dies.py` holds both descriptions): the adder's TopMetal1 clock pins run out on TopMetal1, wires sized for the clocks' measured peak current, an antenna gate load on each clock pad; kit LVS of the adder and of the core, pad connectivity; `reports/die2.md`, the adder die's section of `docs/bringup.md`, `build/pictures/die2.png` |
| `make die2-drc` | the kit's `run_drc.py --no_density` and its antenna deck on the whole adder die (`DIE_MP=n`); not in CI (time). CI (tests/test_die2.py) runs its core LVS, pad connectivity and damaged copies, the clock-current check and the antenna deck on its clock pads' nets |
| `make antenna` | the kit's antenna deck on every cell between taps, the abutment array, gr_chain8, gr_block (with OpenROAD's own antenna check) and the die's antenna gate load gr_antgate, `reports/antenna.md` (~1 min) |
| `make montecarlo` | 200 Monte Carlo samples of the extracted chain (kit statistical + mismatch models) at tt/27 C and ss/125 C: stream pass rate, worst hold margin, `reports/montecarlo.md`, histogram in build/pictures/montecarlo.png |
| `make unmet` | rewrite `reports/unmet.md` from `gilt_ramp/figures.py`, the one list of figures not yet reached (checked in CI, printed at the end of `make test`) |
| `make release` | refuses (one line, non-zero exit) while `gilt_ramp/figures.py` lists an unmet figure |
| `make xor-report` | every cell and near copies of kit cells scored against sg13g2_stdcell, `reports/xor.md` |
| `make adder` | the retractile-cascade adder (issue 17): the bit-sliced layouts gr_adder4 and gr_adder8 (kit DRC, antenna deck, both LVS against the netlist written from its description), all 512 (A, B, CIN) on the Magic-extracted gr_adder4 at 27/125/-40 C (tt; benches of 32 adds side by side, resumable: a sweep started again reads the benches that finished; `python -m gilt_ramp.adder sweep --finished-only` summarises a running one), energy per add vs ramp time at 4 and 8 bits at two boundaries ((a) the whole adder with its interface cells, (b) the cascade alone) beside the (RC/T)CV^2 estimate and the static sg13g2 ripple adders (yosys + ORFS, `flow/adder_ref`) at the same boundary, where the energy goes on the extracted layout (DC per cell class, each clock pair: `python -m gilt_ramp.adder split`), `reports/adder.md`, `build/pictures/adder_energy.png`; `make adder-150` at 150 C. Spec, timing, layout and the energy boundaries: `docs/adder.md` (from `gilt_ramp/adder_spec.py`) |
| `make clean` | remove everything under build/ but the venv |



## Command line (`build/venv/bin/gilt-ramp`)

    gilt-ramp cells                  # list the cells
    gilt-ramp build CELL             # write build/gds/CELL.gds; the path is the last line
    gilt-ramp schematic CELL         # path of the hand-written schematic
    gilt-ramp drc CELL               # kit DRC (--no_density) of CELL between two tap cells
    gilt-ramp lvs CELL [--schematic F]   # kit KLayout LVS and Magic+netgen; exit 1 on a mismatch
    gilt-ramp xor CELL | template CELL
    gilt-ramp check [--jobs N] [--only drc|lvs]

    gilt-ramp pex CELL|all           # Magic-extracted netlist for simulation
    gilt-ramp sim CELL --corner tt|ss|ff|sf|fs --temp T [--ramp NS]   # extracted cell vs its Verilog model
    gilt-ramp chain --bits FILE [--corner C --temp T --stages N --ramp NS --plot]
    gilt-ramp energy [--coarse | --ramps NS ...] [--lengths N N N] [--static all|best|none] [--report]
    gilt-ramp block --verilog FILE [--sdc FILE] [--utilisation U] [--density D] [--name N] [--check-only]   # a user's block

    python -m gilt_ramp.netlist write|check DESC.py ...   # four-wire Verilog (DESC.v) from a signal-level description
    gilt-ramp energy [--coarse | --ramps NS ...] [--report]
    gilt-ramp driver [--steps N --ramp NS --corner C --temp T]   # the chain on the stepwise driver: energy table
    gilt-ramp driver-doc [--check]   # docs/driver.md from gilt_ramp/driver_spec.py

    python -m gilt_ramp.liberty write [--corners typ slow fast] [--jobs N] [--out-dir D [--cells ..]]   # characterise, write Liberty
    python -m gilt_ramp.liberty recheck [--corners ..] [--cells ..] [--lib-dir D] [--verbose]   # every entry against an independent simulation
    python -m gilt_ramp.sta [--stages N --ramp NS --spacing NS --corner typ|slow|fast] [--report]  # OpenSTA on the chain

`drc`, `lvs`, `xor` and `template` take `--gds FILE` to check another file (e.g. a damaged copy);
`lvs` takes `--schematic FILE` (a CDL holding `.SUBCKT CELL`) to compare with another schematic than
the hand-written one (e.g. a damaged copy: `gilt_ramp/mutate.py` `schematic_device_scaled`,
`schematic_ports_swapped`). A `--gds` or `--schematic` file that is missing, cannot be read or does
not hold the cell is one clear error (exit 2) before any tool runs; a check fed such a file from
Python fails (the XOR "not checked", the template check T0, netgen "not run", the kit's decks "wrote
no report"/"did not finish"), never passes.
An unknown cell, corner or temperature, or a malformed bit-stream file, is one clear error (exit 2)
and nothing is simulated. Bit streams: `tests/cases/README.md`.

## Cells

| cell | what |
|---|---|
| `gr_crlbuf_p1..p4` | CRL dual-rail buffer: 8 pass gates (4 SET, 4 RESET) + 4 clamps, 20 devices, 4.80 x 5.88 um |
| `gr_crlinv_p1..p4` | CRL dual-rail inverter (Y = /A), 20 devices, 4.80 x 5.88 um |
| `gr_crlbuf2_p1..p4`, `gr_crlinv2_p1..p4` | drive x2: every pass gate twice as wide (two columns), 36 devices |
| `gr_crlnand2_p1..p4` | CRL AND/NAND2 (paper fig. 1): S1-S8, R1-R8 + 4 clamps, 36 devices, 7.20 x 5.88 um |
| `gr_crlmaj3_p1..p4` | CRL majority (carry) MAJ3, Y = MAJ(A, B, C), YB = MAJ(/A, /B, /C): 20 SET + 20 RESET pass gates (shared inner nodes) + 4 clamps, 84 devices, 12.96 x 5.88 um |
| `gr_crlsink_p1..p4` | pipeline end (sink box): SET network, clamps, phase-gated clears; ends every chain |
| `gr_rbuf_p1` | retractile dual-rail buffer (issue 17; SET network only, the output retracts with its rails while the input is held): 4 pass gates + 4 clamps, 12 devices, 3.84 x 5.88 um |
| `gr_rxor2_p1` | retractile XOR2/XNOR2 (compact row, a1's gate joins): 12 pass gates (shared inner nodes) + 4 clamps, 28 devices, 5.76 x 5.88 um |
| `gr_rmaj3_p1` | retractile majority (carry), MAJ(A,B,C) and MAJ(/A,/B,/C) (compact row): 20 pass gates + 4 clamps, 44 devices, 8.16 x 5.88 um |
| `gr_rin_p1` | static-to-dual-rail input cell: static inverter (one poly column, `compact.Inverter`) + 4 pass gates + 4 clamps, 14 devices, 5.76 x 5.88 um; pin IN |
| `gr_rout_p1` | dual-rail-to-static output cell: a latch written from the signal's four wires (4 writers to the DC rails, `compact.Writer`) while its window pair (PHI1/PHI1B; in the adder clock pair 0, CK0/CK0B) cuts the latch's own supply (`compact.Latch`): no contention, no crowbar current; 10 devices, 5.76 x 5.88 um, output Q (QB internal); its writer inputs (0.15 um gates) are antenna-fragile in a routed block (`block.antenna_fragile_pins()`): the block flow moves it beside its driver |
| `gr_tap` | substrate and n-well ties |
| `gr_drvsw1` | the stepwise driver's switch: a transmission gate (NMOS 2 x 0.5 um, PMOS 2 x 1.0 um) between A and B (inout), on the template row, no phase tied; no characterised Liberty (the block flow reads a pins-only stub, no timing through it) |
| `gr_fill1`, `gr_fill2` | fill |

Verilog models (`cells/common/gr_crl_common.v`): each box output is a latch on its top rail, so any
legal CRL netlist simulates in Icarus with the phases as digital clocks: at the rail's rising edge
(SET) the output captures its network, at the falling edge (RESET) it returns to rest, and an output
whose network does not conduct at RESET is stranded (X until a SET drives it again). Outputs change
with non-blocking assignments, so a handover (a SET input going idle on its RESET input's edge) has
no race. The per-cell check (extracted cell vs model) and the gate-level checks (the chain and gr_block
against ngspice on their extracted layouts, and gr_mesh) use the same models. gr_block's check covers
its pipeline outputs, the retractile gates' outputs (held inputs changed while PHI1 rests) and the
static output q (gr_rin, a stage-2 box, gr_rout, the switch closed); an open switch is not compared
(its output floats: X at gate level, the charge it kept in ngspice).

A pipeline's signal-level description (`gilt_ramp/netlist.py`): one name a dual-rail signal, gates
(`buf`, `inv` with `drive=1` or `2`, `nand2`, `maj3`) whose stage is one more than their inputs';
held inputs for retractile gates (`rbuf`, `rxor2`, `rmaj3`: one level on the pair of their stage),
static inputs and outputs (`rin`: a static input onto a pair, a signal of that stage; `rout`: a
signal latched while the pair before its stage is up; `switch`: `gr_drvsw1` between static nets),
each where `netlist.timing_rule()` says and checked by `read_verilog`; `expand()` adds, for every signal
that a pipelined box reads, the inverse box that gives it back one stage later (its RESET "shadow"), a buffer where
only NAND2s or MAJ3s read it, and the end of each lane (`netlist.DEFAULT_END`: the sink box `gr_crlsink`,
`netlist.SinkEnd`; `netlist.SelfResetEnd` is the self-resetting inverse box of the paper's fig. 4; an
End's `close()` may add cells of its own).

Second generation (compact, `gilt_ramp/compact.py`): each gate column serves two devices (the
TOP network's in the inner strips, the BOT network's in the outer strips, one poly column a half),
pass gates sharing a rail share diffusion; the layout is stated in `docs/template.md`. A gate
signal may sit on columns that are not neighbours (XOR2, MAJ3): its columns are joined in the gate
rows, on two Metal3 join tracks a row where other columns lie between them, with one pin
(`gilt_ramp/compact.py`, "gate joins"). The pipelined XOR2 is not in the library: no drawing of a
charge-recovering XOR2 fits the row (its bars with the two join tracks; exhaustive search,
`gilt_ramp/colsearch.py`), and the form that fits (a RESET network with inner nodes of its own,
`gr_crlxor2_p1..p4`, drawn and checked in `cells/crl_xor2`, outside the library) strands charge
on its inner nodes: `python -m gilt_ramp.xor2_study` writes `reports/crl_xor2.md`
(`gilt_ramp/figures.py`, 17.crl_xor2_cells).

Conventions stated once: extracted devices are simulated with `pre_layout=0` (Magic's netlist
carries the parasitics); the phases run on Metal5 (template); signal pins are Metal2 (gate pads
by the row edges, output bars in the middle band), each with a stated Metal3 access column to the
row edge, down for n wires and up for p wires.

A signal `X` is four wires: `X_N`, `X_P` (true, driving n and p gates) and `XB_N`, `XB_P`
(complement); `RX_*` are the RESET copies. The suffix `pK` names the phase pair the cell's top/bottom
rails are tied to (see `docs/template.md`). Every CRL cell carries its own ties under the rails.

## Layout of the repository

    gilt_ramp/template.py        every number of the row and the kit layer names (one place)
    gilt_ramp/devices.py         Magic device generation (sg13_lv_nmos / sg13_lv_pmos)
    gilt_ramp/colsearch.py       exhaustive column-order search of a cell's networks on the compact row (why the
                                 pipelined XOR2 does not fit: reports/crl_xor2.md, gilt_ramp/xor2_study.py)
    gilt_ramp/adder_spec.py      every number of the retractile adder (levels, clock pairs, bands); docs/adder.md
    gilt_ramp/adder.py           the adder's description, LVS netlist, vector files, ngspice benches, energy
    gilt_ramp/adder_layout.py    the adder's layout (one row of bit slices; each segment of one clock pair on its own
                                 cut tracks, fed over TopMetal1; channels; ports on the edges)
    cells/<family>/              one folder a cell family: <family>.py (generator), <family>.cdl
                                 (hand-written schematic, never derived from layout), gr_*.v (Verilog
                                 model); cells/common/ shared Verilog; gilt_ramp/cells/ the registry
    gilt_ramp/checks.py          kit DRC, kit LVS, netgen, device-free check; each tool run in a fresh
                                 folder (env.fresh_run_dir), its verdict read from that run only
    gilt_ramp/xor.py             XOR against sg13g2_stdcell that sees near copies (8 orientations, aligned)
    gilt_ramp/figures.py         the one list of unmet figures; reports/unmet.md generated from it
    gilt_ramp/reportcheck.py     every committed report: the command that writes it and what CI checks of it
    gilt_ramp/template_check.py  every cell against the template
    gilt_ramp/mutate.py          damaged copies (layout, schematic, LEF, Liberty, extracted netlists) for the tests
    gilt_ramp/sim.py             ngspice benches on Magic-extracted cells, Verilog (Icarus) comparison
    gilt_ramp/chain.py           the CRL shift register: topology, layout, schematic, simulation
    gilt_ramp/energy.py          energy per cycle vs ramp time and the (RC/T)CV^2 estimate
    gilt_ramp/reference.py       the static reference structures (flow/reference: Verilog, ORFS config)
    gilt_ramp/orfs.py            ORFS runs and OpenROAD scripts shared by reference and block
    gilt_ramp/block.py           the block flow for any CRL design (flow/block: ORFS config, phase straps; gr_block
                                 is one user, its description flow/block/gr_block.py); build/blocks/<name>/
    gilt_ramp/netlist.py         signal-level descriptions -> four-wire Verilog (forward and inverse boxes, the
                                 pipeline's end: netlist.DEFAULT_END), and the checks on a four-wire netlist
    gilt_ramp/gatesim.py         gate-level simulation (Icarus, the cells' models, phases as clocks) and the same
                                 streams through an extracted netlist in ngspice
    gilt_ramp/die.py             the die flow for any die description: pad ring, seal ring, parts, pin escapes, checks
    gilt_ramp/dies.py            the die descriptions (pad map, parts, routing classes): gr_die, gr_die2 (the adder)
    gilt_ramp/dieroute.py        the die's Metal3/Metal4 grid router; gilt_ramp/diereport.py: reports/die*.md
    cells/die_antgate/           gr_antgate, the antenna gate load on each phase pad's net (sg13_lv_nmos from Magic,
                                 W 4 L 1 um, source/drain/guard ring on VSS) and its hand-written schematic
    gilt_ramp/driver_spec.py     every number of the stepwise power-clock driver (docs/driver.md, gilt_ramp/driver_doc.py)
    gilt_ramp/driver.py          the driver in ngspice (extracted switches, cmim tanks, extracted chain), energy, settling, make driver
    gilt_ramp/switchsim.py       the switch cell after extraction vs its Verilog model
    gilt_ramp/drvseq.py          the driver's sequencer: Verilog generated from the spec (flow/driver), ORFS, DRC, LVS,
                                 energy a period (OpenSTA report_power on the routed netlist, Icarus activity; and at
                                 transistor level in ngspice, spice_energy)
    gilt_ramp/drvlayout.py       the whole driver's layout gr_driver (sequencer macro, 36 + 9 switches, level buses,
                                 tank ladder, start-up string, phase-track stub; kit DRC, kit LVS against
                                 cells/drv_driver/drv_driver.cdl, hand-written) and the checks of the tank ladder
                                 (cells/drv_tanks: 7 cmim) and of the start-up string (cells/drv_divider: 8 rppd)
    docs/bringup.md              pad map, phase waveforms, expected outputs and currents for a tester
    gilt_ramp/lef.py             LEF from each cell's GDS, and the LEF-vs-layout check
    gilt_ramp/charbench.py       the characterisation bench (SET/RESET cycles, setup/hold sweeps)
    gilt_ramp/liberty.py         Liberty from the bench's measurements
    gilt_ramp/libcheck.py        the Liberty files against an independent simulation (its own Liberty reader,
                                 ngspice stimulus and measurements; `python -m gilt_ramp.liberty recheck`)
    gilt_ramp/sta.py             OpenSTA on the chain (netlist from chain.py's topology), phases as clocks
    views/lef/gilt_ramp.lef      committed; `make clean && make` reproduces it byte for byte
    views/lib/*.lib              committed, likewise; the kit's corners typ_1p20V_25C, slow_1p08V_125C,
                                 fast_1p32V_m40C (as sg13g2_stdcell), phases at the corner's voltage
    docs/liberty.md              what each Liberty table means on a ramped supply, and what it cannot say
    docs/template.md             generated from template.py, checked in CI
    reports/cells.md             one row a cell (make report)

Reports. Each committed report names in its first lines the command that writes it, and
`gilt_ramp/reportcheck.py` lists every one (reports/*.md, docs/*.md) with what CI checks of it. For
every report CI (tests/test_reports.py) fails when it is not listed there, when the command it names
(a Makefile target, a `python -m gilt_ramp.*` module, a `gilt-ramp` subcommand) or an input file that
command names is not in the repository, when it names a cell that is not in the library, when a
report that lists the cells (cells, sim, xor, liberty) does not list exactly the library's cells, or
when a report with a row a bit stream (chain, reference) lacks a stream of tests/cases at a corner and
temperature it shows:

- Regenerated in CI and compared byte for byte: `reports/cells.md` (from CI's own run of every check), `reports/sta.md`, `reports/unmet.md`, `docs/template.md`, `docs/driver.md`, `docs/adder.md`.
- Compared in CI with the results CI computes itself: `reports/sim.md` (its rows at tt/27 C and ss/125 C are CI's simulation of every cell; its rows at the other four points are `make sim`'s, not rerun), `reports/xor.md` (a row for every cell, each scored on the layout CI builds (the digest of its Activ, GatPoly, Metal1, Cont) with the code's scoring parameters and kit; the tap and fill rows scored again and equal; the other cells' scores (~25 CPU-s a cell), the near copies and the runtime line are `make xor-report`'s), `reports/antenna.md` (its rows of the cells between taps and of the abutment array; the chain, antenna gate load, gr_block and dies rows and every seconds column are `make antenna`'s), `reports/chain.md` (its layout lines, and result and hold violations of the streams CI runs: five at 27 C, prbs64 at -40 and 125 C; the other rows and the ngspice seconds are `make chain`'s), `reports/energy.md` (its rows at the ramp CI runs, 30 ns: the chain table and the static chain but its ngspice seconds, the wire table and the pass-gate line; the other ramps, the per-box table and the Figures are `make energy`'s), `reports/montecarlo.md` (CI's 10 samples a point are the report's first 10, same seeds: none may hold a smaller margin than the report's worst, and the report's worst sample, when among them, is theirs exactly; the other 190 samples a point are `make montecarlo`'s).
- Measured records that CI does not rerun (each takes from several minutes to ~8 CPU-hours, beyond CI's time budget; rerun its command to refresh it; CI checks only what is said above of every report): `reports/driver.md`, `reports/adder.md`, `reports/reference.md`, `reports/liberty.md` (CI regenerates the .lib files it describes byte for byte, and checks its Figures rows, not its tables), `reports/block.md`, `reports/mesh.md`, `reports/die.md`, `reports/die2.md`, `reports/crl_xor2.md`.
- Written by hand: `reports/ci.md` (CI's wall time, measured), `docs/liberty.md`, `docs/bringup.md` (its gr_die2 section is written by `make die2`).

Nothing generated is committed: GDS, extraction and check runs live under `build/`.

# gilt-ramp stepwise power-clock driver (issue 16)

Numbers: docs/driver.md (generated from gilt_ramp/driver_spec.py). Bench: gilt_ramp/driver.py: the
Magic-extracted gr_chain8 (compact cells with the sink box, main at 024c794; the later phase-track
pitch change of main is not yet simulated here) on the Magic-extracted switch cell gr_drvsw1 (4 x 9
line switches), tanks the kit's cmim model (7 x 4.88 pF), enables as ideal sources following the
sequencer's rule (rise/fall 100 ps). Written by hand from the runs below (the full `make driver`
sweep did not run before the deadline: see "Not yet run").

## Measured (tt 27 C unless stated, N = 8, ramp 100 ns, period 500 ns, 2 MHz bit rate)
| quantity | value | run |
|---|---|---|
| C_load of the 4 lines (charge an ideal source sends a cycle / VDD) | 0.236, 0.239, 0.225, 0.219 pF = 0.919 pF; C V^2 = 1323 fJ | ideal-source chain, 8 alternating bits |
| chain on ideal ramp sources | 12.9 fJ a cycle (6.5 fJ a flip-flop equivalent a bit) | same |
| chain on the stepwise driver, from VDD_DRV | 174.3 fJ a cycle, of which the tanks stored 2.7: net 171.6 fJ | CI run tt27 (8 alternating bits, tanks preset) |
| switch gate drive (as CMOS drivers would pay it) | 378.2 fJ a cycle | same |
| chain DC supply | 22.1 fJ a cycle | same |
| total (net), sequencer not counted | 571.9 fJ a cycle = 286 fJ a flip-flop equivalent a bit | same |
| driver loss (total - ideal) | 559.0 fJ = 0.423 x C_load VDD^2 (figure <= 0.2): steps + leakage 180.8 fJ (0.137), gate drive 378.2 fJ (0.286), sequencer not yet measured | same |
| ss 125 C | 182.9 + 368.3 gate + 40.0 DC = 591.2 fJ a cycle; stream passes | CI run ss125 |
| streams | alternating (first 8 bits) passes at tt 27 C and ss 125 C with the chain's swing/hold rule | CI |
| tanks from empty | every tank within 1/4 step (37.5 mV) of k VDD/N after 10 periods (figure 20); start-up mode 8 periods | settling bench, lumped line loads 0.24 pF, 24 periods |
| tank T2 left out (damaged copy) | net 202.7 vs 171.6 fJ from VDD_DRV (+31.1 fJ; predicted C_line (VDD/N)^2 x 8 = 43 fJ); the tanks give up 22.4 fJ a cycle while the ladder re-settles, so the energy is counted net of the tanks' change | tt 27 C, 8 alternating bits (run outside pytest after the CI run; the CI test now checks T2) |
| middle tank T4 left out | 174.2 vs 174.3 fJ from VDD_DRV: no change. A phase and its complement sit on T{N/2} in the same slot and share their charge directly: the middle tank is not needed (the ladder can be 6 tanks) | CI run no_tank (T4) |
| PHI1's VSS and VDD_DRV enables swapped | the stream fails | CI run swap |
| static register chain | 55.3 fJ a flop a bit at 2 MHz (kit schematic, /work/shared/notes/energy-audit.md); my run of the extracted reference at 2 MHz timed out (1 h, fixed 20 ps step) | - |
| MIM area of the ladder | 22,743 um2 = 5.6 % of the die core (13 % of the kit's recommended chip total) | drawn (gr_drvtanks), kit DRC clean, kit LVS match |
| sequencer gr_drvseq | ORFS on sg13g2_stdcell (150 x 150 um die, enable pins placed for the switch row, no core ring), DRC and LVS inside gr_driver's (clean, match); its energy not yet simulated | drvseq.py, drvlayout.py |

Earlier run (before main's compact cells, 0.5/1.0 um switch): ideal 61.7, stepwise 517, one-step driver 1746 fJ a
cycle; the one-step driver is not yet re-run on the compact chain.

Why the loss figure is missed: the switch gate drive. 36 transmission gates, 2 N on/off events a line a
cycle, 6.6 fJ each (the compact engine's column: NMOS 2 x 0.5, PMOS 2 x 1.0 um, the smallest switch this
engine draws) is 420 fJ a cycle against a load of 0.92 pF. The ratio falls with a larger load on the same
switches (the switches are far from their limit at 100 ns: R C = 1.3 ns against a 9.4 ns on-time), with
N = 4 (estimate 140 vs 150 fJ a line) or with single-device switches (NMOS for the lower levels, PMOS for
the upper: about half the gate charge).

## Energy tables at -40 / 27 / 125 C (this landing: `driver.table`, tt, N = 8, ramp 100 ns, 2 MHz)
The Magic-extracted gr_chain8 of today's main (compact cells, sink box, the later phase-track pitch:
C_load 0.883 pF at 27 C where the earlier chain had 0.919 pF) on the extracted gr_drvsw1 and the cmim
tanks (preset), 8 alternating bits; one ngspice run a row; the static chain and the sequencer are not
in these runs (the sequencer's extracted run had not finished at the deadline).

| tt | C_load 4 lines | ideal sources | stepwise, from VDD_DRV + gates + chain DC | one-step driver (same switches, VSS / VDD only) | loss split: steps / gate drive / leakage | loss / C_load VDD^2 |
|---|---|---|---|---|---|---|
| -40 C | 0.882 pF (1270 fJ) | 11.3 fJ, pass | 571.2 fJ (285.6 fJ a ffe a bit), pass | 1321.4 fJ, bits right but 5 hold violations | 180.9 / 378.9 / 0.0 fJ | 0.441 |
| 27 C | 0.883 pF (1271 fJ) | 12.9 fJ, pass | 571.9 fJ (285.9), pass | 1325.5 fJ, 5 hold violations | 180.7 / 377.5 / 0.8 fJ | 0.440 |
| 125 C | 0.964 pF (1388 fJ) | 149.1 fJ, pass | 747.3 fJ (373.7), pass | 1557.0 fJ, 4 hold violations | 172.7 / 377.5 / 48.0 fJ | 0.431 |

The stepwise driver takes 2.3 x less than the one-step driver on the same switches (27 C), and the
chain on it keeps the swing/hold rule at all three temperatures, which the one-step driver's
exponential edges do not. Without the sequencer the loss is 0.44 x C_load VDD^2 (figure <= 0.2);
the gate drive of the 36 transmission gates is two thirds of it. 4 runs a temperature, 3
temperatures side by side: 1686 s wall on a loaded machine (nice 5, 6 cores shared).

## Layout of the whole driver: gr_driver (gilt_ramp/drvlayout.py)
Generated with klayout.db from driver_spec's layout numbers (docs/driver.md "Layout"); build/pictures/gr_driver.png.

| part | what | measured |
|---|---|---|
| gr_driver | the whole driver, one cell | 577.4 x 191.7 um (bounding box); kit DRC (run_drc.py --no_density) **clean**; kit LVS against cells/drv_driver/drv_driver.cdl (hand-written: 36 switches, ladder, sequencer) + the sequencer's ORFS netlist: **match** |
| sequencer gr_drvseq | ORFS (flow/driver), 150 x 150 um, 4329 um2 of cells; its 72 enable pins placed on its right edge for the row (flow/driver/pins.tcl, generated from driver_spec); no core ring (flow/driver/pdn.tcl): with the ring, detailed routing spent over 30 min on the pins between the ring's via stacks and had not finished; VDD / VSS on TopMetal2 straps that reach its edge | ORFS 814 s wall on 3 cores of a loaded machine (detailed routing 637 s, 4 iterations to 0 violations) |
| switch row | 36 x gr_drvsw1 abutted (51.84 x 5.88 um), switch s = line x 9 + level; the cell's A / B straps, EN pins and tracks read from its GDS (never hard-coded), its own Metal4 checked against the driver's (none today) | in DRC / LVS above |
| enables | each one Metal3 wire with one bend from its pin to its switch (a staircase: no crossing, no via) | |
| lines | each switch's A onto its line's Metal5 track (Via3 / Metal4 / Via4); the row's tracks run 16 um on as a stub, where a chain abuts (on the die: the shift register) | |
| levels | each switch's B rises on Metal4 to one of 9 Metal5 buses; TopMetal1 drops to the 7 tanks; VDD_DRV / VSS: the buses, the row's rails, the sequencer's straps (TopMetal2 -> TopMetal1 risers) | |

Damaged copies (tests/test_driver.py): an enable wire moved 0.6 um towards its neighbour: the kit's
M3.b fires in a 14 x 8 um window around it (the same window of the intact layout has no M3.b); the
Via4 joining switch 5's A to the PHI1 track removed: the kit's LVS does not match.

## The driver on the die (gilt_ramp/die.py)
The shift register (gr_chain8) abuts the driver's stub and runs on its phases; the energy chain on
its own E_PHI pads is the ideal-source chain beside it; the block keeps PHI1..PHI2B. The driver's own
supply VDD_DRV (S6, sg13g2_IOPadAnalog) and step clock DRV_CLK (N2) took the pads of X8_BN and N4_BN
(complements of X8_N and N4_N); its reset shares RC_RSTN (reports/die.md, docs/bringup.md give the
reasons and the procedure). Measured: die build 38 s (routing 29 s) with the ORFS results cached;
kit LVS of gr_driver and of gr_core (all blocks and the die's wiring): match; pad connectivity: 50
nets, 0 failures (tests/test_die.py: 8 passed in 76 s on 2 cores); the whole die's kit DRC
(`make die-drc`, run_drc.py --no_density): clean, 1182 s with 2 processes on a loaded machine. The
die's antenna deck marks 24 gates, all sink-box clears on the phase-pad nets of the energy chain and
gr_block (reports/die.md), none in the driver or on its phases.

## CI cost (tests/test_driver.py)
The driven-chain fixture (tt 27, ss 125, T2 missing, swapped enables, ideal twin, settling bench) took
756 s wall on 3 workers with the machine at load ~35 (chgtol=1e-16 on every driver run, needed to get
through, doubles the run time); the layout checks of the tank ladder 45 s (2 cores), the rest < 10 s.
The whole driver's layout (this landing, 2 cores of a loaded machine, ORFS result cached): build
and kit DRC + LVS side by side 158 s (DRC 147 s, LVS 22 s), the damaged copies 35 s (two window
DRCs) + 19 s (LVS). The sequencer's ORFS run (814 s on 3 cores here) is paid once per clean clone,
by whichever of tests/test_die.py and tests/test_driver.py runs first (cached by its inputs).

## Not yet run
The energy tables at -40/27/125 C with the one-step driver and leakage ran (above). Still not run
through: the rest of `make driver` (energy vs N and ramp, settling of the extracted chain from empty
tanks, every stream at -40/27/125 C, the static chain at the same bit rate): about 6 to 7 CPU-hours of
ngspice (a 100 ns-ramp run of the extracted chain on the extracted driver is ~6 min a 10 periods on one
core, prbs64 is 70 periods a temperature). The sequencer's energy on its Magic-extracted layout in
ngspice does not get through its reset (next section); `make driver` now takes it from OpenSTA on the
routed netlist. This report is written by hand from the runs named; `make driver` would rewrite it whole.

## The sequencer's energy (2026-12-16, fifth landing)
`drvseq.power()` (`python -m gilt_ramp.drvseq all`, and `make driver` for its tables): OpenSTA's
`report_power` on the routed gr_drvseq (ORFS's 6_final.v and 6_final.spef, the kit's sg13g2_stdcell Liberty
at typ 1.20 V 25 C, every enable loaded by one switch gate, 2.3 fF) with the activity of Icarus on the same
routed netlist (the kit's Verilog models): reset, the 8 start-up periods, then one period of the normal
sequence dumped (VCD). It takes under a second; tests/test_driver.py runs it. (The Magic-extracted
sequencer in ngspice, `drvseq.energy`, had simulated 6.5 ns of its reset after 45 min on one core: stopped.)

| part | power at 80 MHz (W) | share |
|---|---|---|
| clock network (CTS: 86 sg13g2_buf_4, the clock reaches 72 enable gates and 37 flops) | 5.01e-4 | 69.6 % |
| flip-flops | 1.80e-4 | 25.0 % |
| combinational | 3.87e-5 | 5.4 % |
| total | 7.20e-4 | = **360.0 pJ a period** (500 ns) |

Against the load it serves (C_load V^2 = 1271 fJ a period) the sequencer is 283 times larger: with it the
driver's loss is 283.7 x C_load VDD^2 (figure 16.driver_loss; 0.44 without it), and the chain with the
driver counted costs 180.3 pJ a flip-flop equivalent a bit against 55.3 fJ for the static register chain
(figure 16.ffe_vs_static_driver: 3260 x higher). The sequencer's cost does not grow with the load it
drives: a static sequencer at N steps a ramp pays back only on a load of hundreds of pF (Nakata et al.'s
regenerator drew 230 uW against 24 uW of logic, seed 004), or with a sequencer whose clock reaches only
the 2 N switches that change in a slot (a shift-register ring clocked at the step rate instead of a
counter, decode and 72 clock-gated enables).

## Figures

| figure | what | measured | goal | met |
|---|---|---|---|---|
| 16.driver_loss | driver loss incl. gate drive and sequencer, per cycle | 283.7 x C_load VDD^2 | <= 0.2 x C_load VDD^2 | no |
| 16.ffe_vs_static_driver | energy per flip-flop equivalent with the driver counted vs static chain | 0.000307 x lower | >= 10 x lower | no |
| 16.tank_settle | tanks settle from power-up | 10 cycles | <= 20 cycles | yes |
| 16.mim_area | MIM area of the ladder | 5.6 % of die core | <= 25 % of die core | yes |

# The Liberty views: what the tables mean on a ramped supply

`views/lib/gilt_ramp_typ_1p20V_25C.lib`, `gilt_ramp_slow_1p08V_125C.lib` and
`gilt_ramp_fast_1p32V_m40C.lib` are written by `make views` (`gilt_ramp/liberty.py`) from ngspice
runs of every cell's Magic-extracted netlist (coupling C, extracted devices with `pre_layout=0`),
with the bench in `gilt_ramp/charbench.py`. The corners are the kit's own (the names, voltages and
temperatures of `sg13g2_stdcell_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib`: tt devices
1.20 V 25 C, ss 1.08 V 125 C, ff 1.32 V -40 C), so a design mixing static and CRL cells is signed
off at one set of corners. At each corner the phases swing from 0 to the corner's voltage, as the
static cells' supply does, and the clamps' DC VDD and the inputs' levels are that voltage too
(the phase driver is assumed to run from the core supply; a driver with a supply of its own needs
corners of its own). `python -m gilt_ramp.liberty write --corners typ slow fast` (default: all).

## The model

A CRL box is not combinational, and it is not a latch either. Its rail is its clock and its
supply at once: when the rail rises (SET) the inputs, already valid, decide which output wire is
pulled up with it; then the inputs go idle while the rail stays up, and the selected output stays
at the rail (the pass gates that brought it up are off, the clamps and the RESET pass gates hold
it); when the rail falls (RESET) the output follows it back down to rest. So the output is the
value sampled at the rail's rising edge while the rail is high, and rest (0 for an n wire, 1 for a
p wire) while it is low: a return-to-zero register whose asynchronous clear is its own clock's low
level. A transparent latch would be wrong (its output would follow the inputs going idle), and a
plain flip-flop would be wrong (its output would hold through the low phase). Each Liberty cell
says exactly this with one `ff` group an output:

    ff (IQ_Y_N, IQN_Y_N) { clocked_on : "TOP";  next_state : "<Y in n wires>";  clear : "!TOP"; }
    ff (IQ_Y_P, IQN_Y_P) { clocked_on : "!BOT"; next_state : "<not Y in p wires>"; preset : "BOT"; }
    pin (Y_N) { function : "IQ_Y_N"; ... }

`next_state` is the cell's logic written in the wires the pass-gate networks see, each literal a
wire and no inversion (a signal S of value s: `S_N` = s, `SB_N` = /s, `S_P` = /s, `SB_P` = s): the
NAND2's `Y_N` is `AB_N | BB_N`, its `YB_N` is `(A_N & B_N)`. The RESET inputs (`RA_N`, ...) are not in
any function: they only return the outputs to rest, and their timing is in their setup/hold
tables. yosys `read_liberty` (without `-lib`) turns each cell into four flip-flops with an
asynchronous clear or preset, and OpenSTA sees four registers clocked by the phases; both read
every file without a warning (tests/test_liberty.py). The timing arcs below are the edge-triggered
arcs of those registers.

| Liberty | on the chip |
|---|---|
| clock pins `PHI1 PHI2 PHI1B PHI2B` | the four power-clock phases. A cell `..._pK` ties its top rail TOP and bottom rail BOT to the pair `template.PHASE_PAIRS[K]`; the two other phases pass through on their Metal5 tracks |
| clock edge | the 50 % point of a phase ramp. TOP rising = BOT falling = SET; TOP falling = BOT rising = RESET |
| clock slew (table index `input_net_transition`, `related_pin_transition`) | the phase ramp time T (0-100 %) given as its 20-80 % slew, 0.6 T (the kit's thresholds) |
| `rise_transition`, `fall_transition` | the output's 20-80 % transition, measured at those same thresholds (an output following a ramp of T reads about 0.6 T); `default_max_transition` is the largest slew the tables hold (phase index or tabled output transition) |
| `timing_sense` | none on the edge arcs (Liberty defines unateness for combinational arcs only) |
| `rising_edge` arc TOP -> `Y_N`, `YB_N` (`cell_rise`, `rise_transition`) | SET: the n output that the inputs select follows TOP up. Delay: TOP 50 % -> output 50 % |
| `falling_edge` arc TOP -> `Y_N`, `YB_N` (`cell_fall`, `fall_transition`) | RESET: the output follows TOP back down |
| `falling_edge` arc BOT -> `Y_P`, `YB_P` (`cell_fall`) and `rising_edge` (`cell_rise`) | the p outputs, following BOT down at SET and up at RESET |
| table index `total_output_net_capacitance` | load on each output on top of its own extracted wiring (all four outputs loaded alike) |
| `setup_rising` / `hold_rising` on a SET n input (`A_N`, `AB_N`, `B_N`, `BB_N`) against TOP | the input must be valid (its 50 % point) `setup` before the SET edge, and may go idle only `hold` after it |
| `setup_falling` / `hold_falling` on a SET p input against BOT | the same for the p wires, whose valid transition is a fall |
| `setup_falling` / `hold_falling` on a RESET n input (`RA_N`, ...) against TOP; `setup_rising` / `hold_rising` on a RESET p input against BOT | the same against the RESET edge |
| `internal_power` of `Y_N`, `YB_N` related to TOP: `rise_power`, `fall_power` | energy of a SET half cycle (`rise_power`) and of a RESET half cycle (`fall_power`), drawn from both phases and the clamps' VDD, averaged over the input vectors. Exactly one of `Y_N`, `YB_N` rises in every cycle, so a tool summing internal energy by transitions counts each cycle once. The RESET half is often negative: the phase takes back charge that the SET half delivered; only the sum is dissipated |
| `capacitance` of a signal input | charge its source delivers while it becomes valid, / VDD (gates and wiring) |
| `capacitance` of TOP/BOT | charge a SET draws from the rail at the middle load, / VDD; of the phases passing through: their extracted track capacitance |
| `cell_leakage_power` | DC power at rest (rails at rest, inputs idle), from VDD and the phases |
| the pipeline end `gr_crlsink_pK` | no RESET inputs: its outputs are returned to rest by keeper-size clears gated by the two other phases (n wires while BOT and NXT are high, p wires while TOP and PRV are low), so its `ff` groups clear on `BOT & NXT` / preset on `!TOP & !PRV`, and its RESET arcs (TOP falling -> n output, BOT rising -> p output) time that clear. Its bench moves NXT and PRV as in a pipeline (a quarter period from its rails). Its load grid is 2, 5, 10 fF (`LOAD_GRIDS["short"]`): it drives one box's RESET inputs (~3 fF), and at 30 fF and 1 ns ramps its clears leave the output 7 % short of rest (typ) |
| `gr_tap`, `gr_fill1`, `gr_fill2` | area, leakage 0 (no device: the DC test of `make sim` shows < 1 pA between any two pins), phase pins with their extracted capacitance |

Every cell has its own `cell_footprint`, `dont_use` and `dont_touch`: synthesis never maps to a
CRL cell and a resizer never swaps one; CRL datapaths are instantiated by hand.

## How each number is measured

### Cells that share tables

Characterisation costs CPU time mostly in the setup/hold sweeps (one run a ramp, 40 cycles for a
buffer, 76 for a NAND2). The phase variants `_p1.._p4` of a cell have the same devices with the
same terminals; they differ only in which phase tracks their rails are strapped to, and so in some
wiring parasitics. The inverter is the buffer with its input's true and complement wires exchanged;
since every table holds the worst over all input vectors and is the same for every input pin, the
exchange changes no table. So (`liberty.characterise_corner`):

1. the cells are grouped by core: identical device lists (model, sizes, terminal nets) of the
   extracted netlists, with the rails named by role (TOP, BOT) and, for the inverter, its input's
   wires exchanged (`liberty.core_signature`); a changed device makes a core of its own;
2. every cell of a group is simulated on its own at the middle load of each ramp (default cycles:
   delays, transitions, energy, pin charges);
3. the group's reference is the member whose delays and transitions (SET and RESET, all four
   outputs, all three ramps) lie closest to all the others'; it alone runs every grid point and
   the setup/hold sweeps;
4. every other member takes the reference's delay, transition and setup/hold tables, and is
   checked against the finished tables: each of its own delays and transitions within 10 %
   (`VARIANT_TOLERANCE`) of the shared table at the same point, else it is characterised on its
   own (a variant further than 10 % from the reference already in step 3 is a reference itself).
   Its energy table is the reference's, shifted ramp by ramp by its own offset at the middle load
   (the variants' energies differ by up to ~40 % in the split between SET and RESET halves, much
   less per cycle); its pin and phase capacitances and its leakage are its own.

Each shared cell says so in a comment in its Liberty group, with its deviation; reports/liberty.md
lists the reference and deviation of every cell. In CI the regeneration repeats this check at every
corner, and `test_arc_resimulated_within_10_percent` re-simulates the SET arc of every CRL cell at a
ramp and load between the table points (5 ns, 6 fF) and compares it with its (shared) table, within
10 %.

One transient per (reference cell, corner, ramp, load) drives the cell through every input vector with the
cycle of `charbench.py`: SET inputs valid, phase up, SET inputs idle, RESET inputs valid, phase
down, RESET inputs idle, each 1.5 to 2.5 ramps apart (13 ramps a cycle; the inputs ramp like the
phases, since in a pipeline they are driven by the previous box's phase). Grid: ramps
T = 1, 3, 10 ns; loads 2, 10, 30 fF. ngspice `method=gear reltol=1e-4 chgtol=1e-16`, max step T/10.
Step study (buffer and NAND2, 1 and 10 ns): delays within 0.5 % and setup/hold within 0.1 T of the
same runs at T/50; energy within 5 %. (With the default `chgtol` ngspice stopped on "timestep too
small" at T/50 on a RESET input turning on against a floating output; every run is now checked for
an aborted analysis.)

Setup and hold come from sweeps at the middle load. For SET setup, the SET inputs' 50 % point is
moved from 0.875 ramp before the edge toward it in steps of T/8 (to 0.375); for hold, the SET
inputs' idle 50 % point from 1 ramp after the edge back toward it (to 0.375); the same for the RESET
inputs around the RESET edge. The majority cell (gr_crlmaj3) has hold grids from 0.5 to 1.5 ramps
after the edge (same step and criteria; `liberty.HOLD_GRIDS`): its SET hold at slow, 1 ns lies
beyond 1 ramp. Every boundary measured (typ, slow, fast; 1, 3, 10 ns) lies inside these
grids; one outside stops the characterisation with an error rather than clip. A step fails when,
for any input vector, the half cycle it affects

- leaves an output more than 5 % of VDD off its level (at the end of SET or of RESET), or
- delays an output's 50 % crossing by more than 10 %, or
- draws more than 10 % of the cell's mean dissipation per cycle on top of the same half cycle
  at the sweep's safe end.

The constraint is the failing step interpolated linearly to the boundary; the resolution is the
grid's T/8, and because the excess energy rises steeply past the boundary the interpolation leans
to the safe side. The energy criterion is the one an adiabatic cell needs: an input that arrives
while the rail is already moving is still logically right, but its output then charges abruptly
(up to C V^2 / 2 lost), which is what charge recovery is there to avoid. Measured (compact cells):
setup 0.50 to 0.63 T and hold 0.62 to 0.99 T at every corner and ramp (reports/liberty.md; the
pipeline end's SET hold down to 0.50 T; the NAND2's hold at slow, 1 ns, 0.99 T, lies just inside
the grid's safe end of 1 T); a SET input must be
fully valid about when the phase starts to move, and stay until the phase has nearly arrived.

Two things about floating nodes shaped the bench. The NAND2's inner series node and the idle
outputs carry charge from one cycle to the next, so one cycle's energy depends on the cycles
before it (up to 20 % here, and negative for some vectors at 10 ns: energy stored earlier comes
back); only the mean over the vectors is a dissipation, hence the normalisation above, and every
grid point's vectors follow the same vectors as the reference's. And a failing cycle may leave a
wire off its level for the next one, so each sweep walks from its safe end and is read only up to
its first failure.

## What STA then says, and what it cannot

`make sta` (`gilt_ramp/sta.py`, `reports/sta.md`) times the 8-stage shift register with the phases
as four clocks a quarter period apart. Each box launches at its phase's edge and the next box
captures at the next phase's edge, so each setup slack reads: phase spacing - (delay + setup),
and a spacing shorter than the ramp's setup (phases overlapping too much) is a violation. At the
chain's default timing (10 ns ramps, 12.5 ns spacing) every phase-to-phase path has 4.5 to 7.5 ns
of slack at typ, slow and fast; at 6 ns spacing setup and hold fail by up to 1.4 ns. The chain ends
in the sink box (gr_crlsink), so the last inverse box's RESET inputs come from the next phase like
every other box's and are timed with them; a chain ending as in the paper's fig. 4 (the last box
resetting itself from its own output, `chain.END = "self"`) has one loop that is no phase-to-phase
path, and STA reports it on its own and leaves it out of the verdict.

What Liberty cannot say about a ramped supply:

- **Energy is not per transition.** A CRL cell dissipates roughly (RC/T) C V^2 a cycle whether or
  not its output changes, and recovers most of what it delivered; the tables book the cycle's
  energy on the one n output that rises. A static power tool would read the negative RESET half
  as a fault; only the sum over a cycle means anything, and only at the tabled ramp times.
- **The supply is the clock.** Liberty's power pins are DC (`pg_pin`); a phase declared as a
  power pin disappears from STA, so the phases are plain clock pins and the cells carry no power
  pins at all (VDD/VSS, for the clamps and ties, are in the LEF only).
- **Outputs float when idle.** Between RESET and the next SET an idle output holds its level
  only through its clamp; coupling can move it (reports/sim.md: up to 137 mV beyond rest). Liberty
  has no notion of a floating output, and STA assumes it holds.
- **Rail and ramp shape.** Tables are for linear ramps of 0 to the corner's voltage (1.08 to 1.32 V)
  between 1 and 10 ns. The
  real phase driver (stepwise, resonant) has another shape, and delay depends on it; outside the
  table STA extrapolates.
- **Setup and hold here are energy limits**, not only correctness limits: a late input still
  gives the right bit (the SET output then reaches its rail late), only at several times the energy
  (4x for a buffer at 1 ns with the input at the edge, over 10x at 10 ns).
  A violation means "no longer adiabatic", and STA cannot weigh that.
- **Dual rail is not visible.** STA sees four wires a signal and cannot check that exactly one of
  each true/complement pair switches.

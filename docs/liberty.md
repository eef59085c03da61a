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
| `internal_power` of `Y_N`, `YB_N` related to TOP: `rise_power`, `fall_power` | energy of a SET half cycle (`rise_power`: from rest, through the SET inputs becoming valid and the SET edge, until the SET inputs begin to leave) and of a RESET half cycle (`fall_power`: the rest of the cycle), drawn from both phases and the clamps' VDD (the pipeline end: and the two other phases, which gate its clears; a phase held at rest only exchanges coupling charge, nothing over a cycle, and is not counted), averaged over the input vectors run as one period of a repeating sequence (a warm-up cycle of the last vector first). Exactly one of `Y_N`, `YB_N` rises in every cycle, so a tool summing internal energy by transitions counts each cycle once. The RESET half is often negative: the phase takes back charge that the SET half delivered; only the sum is dissipated |
| `capacitance` of a signal input | charge its source delivers while it becomes valid, / VDD (gates and wiring) |
| `capacitance` of TOP/BOT | charge a SET draws from the rail at the middle load, / VDD; the pipeline end's two other phases (which gate its clears): the charge each draws when they move, a quarter period after the rails, / VDD; of the phases passing through: their extracted track capacitance |
| `cell_leakage_power` | DC power at rest (rails at rest, inputs idle), from VDD and the phases |
| the pipeline end `gr_crlsink_pK` | no RESET inputs: its outputs are returned to rest by keeper-size clears gated by the two other phases (n wires while BOT and NXT are high, p wires while TOP and PRV are low), so its `ff` groups clear on `BOT & NXT` / preset on `!TOP & !PRV`, and its RESET arcs (TOP falling -> n output, BOT rising -> p output) time that clear. Its bench moves NXT and PRV as in a pipeline (a quarter period from its rails). Its load grid is 2, 5, 10 fF (`LOAD_GRIDS["short"]`): it drives one box's RESET inputs (~3 fF), and at 30 fF and 1 ns ramps its clears leave the output 7 % short of rest (typ) |
| `gr_tap`, `gr_fill1`, `gr_fill2` | area, leakage 0 (no device: the DC test of `make sim` shows < 1 pA between any two pins), phase pins with their extracted capacitance |

### The retractile cells (issue 17)

A retractile gate (`gr_rbuf_p1`; `gr_rxor2_p1`, `gr_rmaj3_p1`) has SET networks only: no RESET
inputs. In a retractile cascade its inputs are held while its rails rise and while they fall, so its
output follows its top/bottom rails up with the inputs' value and retracts (back to rest) through
the same switches when the rails fall. The same `ff` groups say it (captured at the rising edge of
the top rail, cleared while it is low), with these arcs and checks:

| Liberty | on the chip |
|---|---|
| clock pins `PHI1` (top rail), `PHI1B` (bottom rail) | the cell's clock pair (one variant, p1: a cascade gives each level a pair of its own, on tracks cut between level groups; `gilt_ramp/cells/__init__.py`) |
| `rising_edge` arc TOP -> `Y_N`, `YB_N` (`cell_rise`); `falling_edge` arc (`cell_fall`) | the n output rising with the top rail; its retraction when the rail falls |
| `falling_edge` arc BOT -> `Y_P`, `YB_P`; `rising_edge` | the p outputs, the same on the bottom rail |
| `setup_rising` on an n input against TOP; `hold_falling` on it against TOP | the input valid before the rail rises, and held until the rail has **fallen**: an input that leaves while the rail is still falling strands the output off rest (measured: at 3 ns ramps the hold sweep's output is left 14 % off rest with the input's idle 50 % point 0.5 T after the rail's falling 50 % point, 52 % off at 0.375 T) |
| `setup_falling` / `hold_rising` on a p input against BOT | the same for the p wires |
| `internal_power` of `Y_N`, `YB_N` related to TOP: `rise_power`, `fall_power` | energy of the rise half cycle and of the retraction (phases + clamps' VDD), mean over the input vectors |

The bench (`charbench.py`) is the CRL cycle with the SET inputs held until 11.5 T (after the
phase's fall at 9 .. 10 T) and no RESET inputs; the hold sweep moves the inputs' idle 50 % point
from 1.25 T to 0.375 T after the falling edge's 50 % point (`liberty.LONG_HOLD_GRID`: the series
networks of the MAJ3 retract last, at slow and 1 ns ramps an input leaving 1.0 T after the edge
leaves an output 5.2 % off rest) and fails, as every sweep, on an output more than 5 % off its
level, a delay 10 % longer or 10 % more energy.

The **input cell** `gr_rin_p1` (one static input `IN` -> the four wires on the level-0 rails) has the
gates' outputs and arcs (`next_state` is `IN` or `!IN`). `IN` is a static CMOS input: it changes
only while the rails rest and holds into the next cycle, so it has setup (`setup_rising` against
PHI1, `setup_falling` against PHI1B) and hold (`hold_falling` against PHI1, `hold_rising` against
PHI1B) like a held input, its `internal_power` (`rise_power`, `fall_power`, 1-D against the input
transition, template `gr_in_energy_3`) is the energy its change draws from the DC supply (the
static inverter and the switches' gates it drives; a run of its own with the rails at rest,
`charbench.static_input_energy`), so its outputs' `internal_power` is that of a cycle in which `IN`
does not change (the bench runs every vector twice: the change, then a cycle without it; a change
costs up to a few fJ at the fast corner, more than the cycle itself), and its leakage is given for
`IN` and `!IN` (`leakage_power` groups; `cell_leakage_power` their mean).

The **output cell** `gr_rout_p1` is a latch written from the four wires of a signal while its
window pair (its rails, PHI1/PHI1B) cuts the latch's supply:

    latch (IQ, IQN) { enable : "PHI1";
                      data_in : "(A_N & !A_P & !AB_N & AB_P) | (IQ & !(AB_N & !AB_P & !A_N & A_P))"; }

(written 1 by a true signal, 0 by a false one, held while the wires rest). Measured (not assumed):
the writers set Q whether or not the window is open (outside it they overpower the powered latch,
at a contention cost), and Q never moves at the window's edges. So Q's arcs are from its wires, the
write: `combinational_rise` from `A_N` (positive unate) and `A_P` (negative unate),
`combinational_fall` from `AB_N` (negative) and `AB_P` (positive), wire 50 % -> Q 50 %, tabled against
the wires' slew (they ramp with the level's rail) and Q's load; the window is the latch's enable
and the clock of the wires' check, `setup_falling` against PHI1: the wires must be valid before
the window closes (the sweep moves their valid 50 % point from 1 T before the window's falling 50 %
point towards it; past the boundary the latch's returning supply fights the write: +10 % energy
first, then a slower write). No hold: the wires retract inside the window in a cascade, and a
write held past the window's fall is still right. Energy: the window's own cycle (Q unchanged) as
the `rise_power`/`fall_power` of PHI1, and the extra of a write that changes Q as Q's
`internal_power` related to `A_N` (rise) and `AB_N` (fall); leakage for `Q` and `!Q`. Its write
delay is not linear in the ramp (the writers turn on at a threshold, early in a slow ramp, and the
unpowered latch does not resist: fast corner, 6 fF, 374 .. 529 ps for T = 1 .. 4 ns and 307 ps at
10 ns), so its tables have four ramps, 1, 3, 6, 10 ns (`liberty.RAMP_GRIDS["out"]`), and the loads
of the pipeline end (2, 5, 10 fF: a keeper-size writer drives a static input; at 30 fF and 1 ns the
slow corner's write is not within 5 % inside the window).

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
corner; that the files are regenerated equal shows only that the writer is deterministic. What the
tables say is checked against a simulation of its own: "The independent check" below.

One transient per (reference cell, corner, ramp, load) drives the cell through a warm-up cycle of the
last vector and then every vector with the cycle of `charbench.py`: SET inputs valid, phase up, SET inputs idle, RESET inputs valid, phase
down, RESET inputs idle, each 1.5 to 2.5 ramps apart (13 ramps a cycle; the inputs ramp like the
phases, since in a pipeline they are driven by the previous box's phase). Grid: ramps
T = 1, 3, 10 ns; loads 2, 10, 30 fF. ngspice `method=gear reltol=1e-4 chgtol=1e-16`, max step T/10.
Step study (buffer and NAND2, 1 and 10 ns): delays within 0.5 % and setup/hold within 0.1 T of the
same runs at T/50; energy within 5 %. (With the default `chgtol` ngspice stopped on "timestep too
small" at T/50 on a RESET input turning on against a floating output; every run is now checked for
an aborted analysis.) Energies and charges are integrated over their windows with the ends
interpolated (`charbench.Run.integral`): a window that took only the samples inside it lost the first
time step of a ramp starting on its edge whenever that sample read a hair late: 30 input pin
capacitances of the files committed before issue 22 (12 at typ, 3 at slow, 15 at fast) were 8-11 % low.

Setup and hold come from sweeps at the middle load. For SET setup, the SET inputs' 50 % point is
moved from 0.875 ramp before the edge toward it in steps of T/8 (to 0.375); for hold, the SET
inputs' idle 50 % point from 1 ramp after the edge back toward it (to 0.375; from 1.25 ramps for
the MAJ3 cells, `liberty.LONG_HOLD_GRID`, whose series networks reset last: at slow, 1 ns, 1 ramp
is not enough); the same for the RESET inputs around the RESET edge. Every boundary measured (typ, slow, fast; 1, 3, 10 ns) lies inside these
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

## The independent check

`python -m gilt_ramp.liberty recheck [--corners ..] [--cells ..] [--lib-dir D] [--verbose]`
(`gilt_ramp/libcheck.py`; CI: `tests/test_libcheck.py`, every cell at every corner) reads what a
Liberty file says and compares it with an ngspice run of each cell that shares no measurement code
with the writer: its own Liberty reader (groups, units and thresholds from the file's header), its
own stimulus (a shorter cycle: 8.25 T for a CRL cell instead of 13 T) and its own measurements
(crossings, slews, energy and charge integrals). What it shares with the writer is the cell's
Magic-extracted netlist, the kit's models (`pre_layout=0`), ngspice's options and the meaning of
each table stated in this file. Exit 0 when every entry agrees, 1 on a mismatch (one line each,
`FAIL`), 2 on bad input; every entry is listed in `build/lib/check/<corner>.txt`.

Each cell is compared at one point of its tables: the middle ramp and the middle load of its delay
tables, read from the file's own index (3 ns and 10 fF; the pipeline end 5 fF; the output cell 6 ns
and 5 fF), where a variant's energy is its own measurement:

| entry | what the check simulates | limit |
|---|---|---|
| `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` | the arc as declared: the related pin's edge (`timing_type`) or transition (`timing_sense`) found in the waves, then the output's transition in the table's direction that follows it; the worst over every input vector that makes it (the least is reported beside it). An arc on the wrong edge or in the wrong sense finds no transition and fails | 8 % |
| `rise_power`, `fall_power` | the SET and RESET half cycles' energy (definition above), mean over the vectors; the input cell's `IN`: the DC supply's energy of its change, rails at rest; the output cell: its window's own cycle, and the extra of a write | 8 % of the sum of the two halves' magnitudes (one half can be near zero) |
| `capacitance` | inputs: the charge their source delivers while they become valid (greatest over the vectors); rails: the mean charge of a SET; the pipeline end's other two phases: the charge of their move; a passing phase, and the pins of tap and fill: its charge moving alone; / VDD | 8 % |
| `cell_leakage_power`, `leakage_power` | DC power at rest from every source, in each `when` state (the output cell's held `Q` set by `.nodeset` and checked to hold) | 5 % |
| setup, hold | as the tables are defined above: each input's valid (setup) or leaving (hold) transition placed from the edge the file names at the two grid points (multiples of T/8) on either side of the table's value, every input of the kind at once; the library's criterion (5 % of VDD off a level, a delay 10 % longer, 10 % of the mean dissipation a cycle more than the same half cycle with every input at the grid's safe end, for any vector; implemented anew) must not fail on the safe point nor pass on the unsafe one, and the boundary it gives (its margins interpolated linearly to 0 between the two; a margin within 0.03 of 0, against -0.09 when nothing moves, puts it on that grid point: two benches differ by ~0.01 there) must lie within 0.03 T of the table. A table that constrains a transition the input does not make (setup on an n wire's fall), names an edge the cell's cycle does not have, or differs between the inputs of one kind (one boundary is measured for them all) fails without a run | 0.03 T |

The phase variants (and the inverter) share a core (`liberty.core_groups`): every cell runs its own
default cycles (every delay, transition, energy, capacitance and leakage of every cell is compared),
and the setup/hold benches run once for each distinct set of constraint values in a core group (a
cell whose tables differ from its group's gets its own); each group's first cell is also compared at
two corners of its delay and energy tables (the shortest ramp with the largest load, the longest ramp
with the smallest). Measured with the committed files (5016 entries, typ, slow, fast): delays agree
within 0.2 % (median), 2.7 % (95 %), at most 7 % (a few ps on the fast corner's 20-40 ps p-output
delays at 10 ns and 2 fF); transitions within 2.2 %; energies within 3.3 % of their scale;
capacitances within 0.9 % (the fill cells' phases 6.8 %: the substrate under a fill is a floating node
of its extracted netlist, which the file counts as ground); leakage within 0.05 %; setup and hold
within 0.008 T of the boundary the check finds (73 interpolated, 14 on a grid point). Cost of the
whole library at the three corners: 347 CPU s (322 of ngspice; 2 jobs, 206 s wall, on a machine at a
load of 15-23 on 8 cores); `tests/test_libcheck.py` (that, 23 damaged copies, the shared case's six
runs of the command): 515-570 CPU s, 5.5 min wall on 2 jobs.

What it catches, and what it cannot: a table off by a factor of 2, an arc on the other edge or with
the other sense, setup and hold exchanged, rise and fall power exchanged, a constraint more than
0.03 T off the boundary either way. The least input vector tabled for the worst is caught where the
vectors differ by more than the limit at the checked points: the delays of outputs set by several
vectors in the NAND2 (32-49 %), the pipelined and retractile MAJ3 (33-62 %); not the retractile XOR2's
(its vectors differ by at most 9 %), nor where one vector drives an output (buffer, inverter, sink) or
the vectors agree (transitions, which follow the ramp): there is nothing to tell there, and the
writer's worst is covered by the unit tests of `liberty._worst` and of the measurements built on it
(`tests/test_liberty.py`). Each table is compared at one point (its group's first cell's delays and
energies at three): a table right there and wrong elsewhere passes, and so does a table between its
grid points (the check compares on them; nothing re-simulates STA's interpolation between them).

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

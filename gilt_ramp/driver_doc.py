"""docs/driver.md, generated from driver_spec.py (`gilt-ramp driver-doc`; `make test` checks it is current)."""
import sys

from . import driver_spec as S
from . import template as T
from .env import REPO

PATH = REPO / "docs" / "driver.md"


def render() -> str:
    S.check_consistency()
    n = S.N_STEPS
    seq = S.sequence()
    head = "| slot | " + " | ".join(str(s) for s in range(S.SLOTS_PER_PERIOD)) + " |"
    rule = "|---|" + "---|" * S.SLOTS_PER_PERIOD
    rows = "\n".join(f"| {ph} | " + " | ".join(str(x) for x in seq[ph]) + " |" for ph in T.PHASES)
    act = "| active pair | " + " | ".join("a" if S.active_pair(s) == 0 else "b" for s in range(S.SLOTS_PER_PERIOD)) + " |"
    tau = 2 - 2 * __import__("math").cos(__import__("math").pi / n)
    levels = "\n".join(f"| T{k} | {S.tank_level(k):.3f} |" for k in range(1, n))
    cells = "\n".join(f"| {c} | TG, NMOS {2 * f} x {T.NMOS_FINGER_W} um, PMOS {2 * f} x {T.PMOS_FINGER_W} um, L {T.L} um |"
                      for c, f in S.SWITCH_CELLS.items())
    return f"""# gilt-ramp stepwise power-clock driver

Generated from `gilt_ramp/driver_spec.py` by `gilt-ramp driver-doc`; `make test` fails if this
file and the module disagree.

## What it is
Each of the four phase lines of a chain has N + 1 transmission-gate switches: to VSS (level 0), to
tanks T1 .. T{n - 1} (level k, nominally k VDD / N) and to the driver's own supply VDD_DRV (level N).
A ramp up walks a line through the levels one *slot* each, a ramp down walks it back. A phase and
its complement ramp at the same time in opposite directions, so in every slot their levels sum to
N: one ladder of N - 1 tanks serves all four lines, the complement walking it in the opposite order.

## Numbers
| quantity | value |
|---|---|
| steps N | {n} (optimum sqrt(C V^2 / 2 E_sw) = {S.optimum_n():.1f}; N a multiple of 4 so the hold is whole slots) |
| load a line (design basis, gr_chain8, measured) | {S.C_LINE * 1e12:.2f} pF |
| lines a driver / on the ladder at once | {S.LINES} / {S.LINES_ON_LADDER} |
| design ramp time | {S.T_RAMP * 1e9:g} ns; hold {S.HOLD_FRACTION:g} x ramp ({S.HOLD_SLOTS} slots) |
| slot (one step) | {S.slot_time() * 1e9:.2f} ns |
| sequencer (step) clock | {S.clock_hz() / 1e6:g} MHz, high {S.CLK_HIGH_FRACTION * 100:g} % of a slot |
| non-overlap: a changing switch is off for | {S.non_overlap() * 1e9:.3f} ns (CLK low) |
| slots a period (counter modulus) | {S.SLOTS_PER_PERIOD} ({S.SLOTS_PER_QUARTER} a quarter), period {S.period() * 1e9:g} ns |
| line switch | {S.SWITCH_CELL} (R mid-rail {S.R_SWITCH_MID / 1e3:g} kOhm, gate energy {S.E_SWITCH * 1e15:g} fJ an on/off) |
| switches a driver | {S.LINES} x {n + 1} = {S.LINES * (n + 1)} |
| start-up (the resistor string on, the lines run the normal sequence) | the first {S.START_CYCLES} periods after reset |
| start-up string | {S.DIV_SEGMENTS} x kit {S.DIV_DEVICE} {S.DIV_W:g} x {S.DIV_L:g} um = {S.DIV_R / 1e3:.2f} kOhm (typ 27 C) in series, VSS to VDD_DRV; {S.DIV_SEGMENTS + 1} x {S.DIV_SWITCH} to VSS, T1 .. T{n - 1}, VDD_DRV on `start` |
| tanks | {S.N_TANKS} x cmim {S.TANK_SIDE:g} x {S.TANK_SIDE:g} um = {S.tank_c() * 1e12:.2f} pF (>= {S.TANK_RATIO} x {S.tank_load() * 1e12:.2f} pF served) |
| MIM area of the ladder | {S.mim_area():.0f} um2 = {100 * S.mim_area() / S.DIE_CORE_UM2:.1f} % of the die core ({S.DIE_CORE_UM2:.0f} um2; figure <= {S.MIM_MAX_CORE_FRACTION * 100:g} %), {100 * S.mim_area() / S.CMIM_RECOMMENDED_TOTAL:.1f} % of the kit's recommended chip total |
| estimate per line and cycle | steps C V^2 / N = {S.step_loss_estimate() * 1e15:.1f} fJ, gate drive 2 (N + {S.HOLD_SLOTS}) E_sw = {S.gate_energy_estimate() * 1e15:.1f} fJ (of C V^2 = {S.C_LINE * T.VDD ** 2 * 1e15:.0f} fJ) |

## Switch cells (cells/drv_switch, on the template row)
| cell | devices |
|---|---|
{cells}

## Tank levels
| tank | nominal V |
|---|---|
{levels}

## Sequence: level of each line in each slot of a period
{head}
{rule}
{rows}
{act}

## Start-up: the resistor string (cells/drv_divider, gr_drvdiv)
The tanks start empty. For the first {S.START_CYCLES} periods after reset the sequencer's `start` is high and
{S.DIV_SEGMENTS + 1} switches join a string of {S.DIV_SEGMENTS} equal poly resistors (kit {S.DIV_DEVICE}, {S.DIV_R / 1e3:.2f} kOhm each) from VSS to
VDD_DRV to the ladder: node k of the string to tank k. At DC no current flows into a tank, so the
tap switches' resistance does not matter; the two end switches carry the string's current
({T.VDD / (S.DIV_SEGMENTS * S.DIV_R) * 1e6:.0f} uA while `start` is high, nothing after) and move the taps by about (4 - k) r / (32 R) VDD
(r = their on-resistance at the rails). The ladder and the string are an RC line whose slowest time
constant is R C / (2 - 2 cos(pi / N)) = {1 / tau:.1f} R C = {S.DIV_R * S.tank_c() / tau * 1e6:.2f} us: {S.START_CYCLES} periods are {S.START_CYCLES * S.period() / (S.DIV_R * S.tank_c() / tau):.1f} of them.
The lines run the normal sequence from the first slot after reset. (The earlier start-up, the lines
pumping their own tanks, filled the ladder on lumped loads but not on the chain: a CRL rail sees
the output wires only through pass gates that are on, so with the data idle a line charges
0.05-0.11 pF instead of the 0.24 pF it draws in operation.)

## Sequencer (flow/driver/gr_drvseq.v, generated by gilt_ramp/drvseq.py; ORFS)
Pair a (PHI1 / PHI1B) and pair b (PHI2 / PHI2B) each have a ring counter of {S.SLOTS_PER_QUARTER} states (a cyclic
Gray code, one bit changes a step) on its own gated clock (a kit clock gate, sg13g2_lgcp_1, on the
inverted step clock), and one quarter flop clocked by its ring's wrap; at each slot boundary only the
ring of the slot's active pair (table above) is clocked. A complement's level j is its phase's level
N - j in every slot, so one decoded enable serves both (en_n[PHI1B, N - j] = en_n[PHI1, j]). `start`
is a chain of {S.START_CYCLES + 1} flops clocked once a period.

Non-overlap: the slot boundary is the falling edge of the step clock. The active pair's gated clock
is high while CLK is low and holds every enable of that pair off (en_n = NOR(not level, gated clock));
the ring counter that changes the pair's level is clocked by the same gated clock, so a switch that
turns on waits for CLK to rise, {S.non_overlap() * 1e9:.3f} ns after the switch it follows went off at the falling edge,
and no two switches of a line are ever on together. The other pair's counter is not clocked and its
switches stay as they are, uninterrupted; a switch of the active pair kept across a boundary (its two
hold slots at VDD_DRV / VSS) is off for the non-overlap time too.

## Layout (gilt_ramp/drvlayout.py: gr_driver, checked by the kit's DRC and LVS in CI)
| part | where (um, the sequencer's lower-left corner at 0, 0) |
|---|---|
| sequencer gr_drvseq (ORFS, flow/driver) | {S.SEQ_SIDE:g} x {S.SEQ_SIDE:g}, core {S.SEQ_CORE_MARGIN:g} inside; enable pins on its right edge (flow/driver/pins.tcl, generated), clk / rst_n on its left edge at y {S.CLK_PIN_Y:g} / {S.RST_PIN_Y:g} |
| switch row | {S.LINES * (n + 1)} x {S.SWITCH_CELL} abutted from x {S.SEQ_SIDE + S.ROW_GAP:g}, VSS edge at y {S.ROW_Y:g}; switch s = l x {n + 1} + j: line l ({", ".join(T.PHASES)}), level j; then the string's {S.DIV_SEGMENTS + 1} switches (level 0 .. {n}) |
| start-up string | gr_drvdiv below its switches: node Dk's Metal2 riser (a staircase, D0 highest, {S.DIV_TOP_GAP:g} um below the row) jogs right to a Via2 / Via3 stack {S.DIV_VIA_OFF:g} um left of switch k's A, Metal4 up to A; start (pin at y {S.seq_pin_y("n", S.LINES * (n + 1)):g}, below the en_n column) and start_b (y {S.seq_pin_y("p", S.LINES * (n + 1)):g}, above the en_p column) run on Metal3 to the string's switches' EN_N / EN_P |
| enables | en_n[s] at y {S.seq_pin_y("n", 0):g} - {S.SEQ_PIN_PITCH:g} s, en_p[s] at y {S.seq_pin_y("p", 0):g} + {S.SEQ_PIN_PITCH:g} s; each one Metal3 wire with one bend to its switch's EN_N (from below) / EN_P (from above): a staircase, no two cross |
| lines | the row's own Metal5 phase tracks (each line switch's A joins its line's track by Via3 / Metal4 / Via4), run on {S.STUB:g} um beyond the last switch: a chain abuts there |
| levels | each switch's B rises on Metal4 to its level's Metal5 bus ({S.BUS_W:g} um, pitch {S.BUS_PITCH:g} um, the first {S.BUS_FIRST:g} um above the row's VSS edge; bottom to top {", ".join(S.BUS_ORDER)}) |
| tanks | gr_drvtanks {S.TANK_GAP_X:g} um right of the sequencer, its Metal5 VSS bar on the VSS bus; bus TKk reaches tank k's top plate by a {S.TANK_DROP_W:g} um TopMetal1 drop |
| supplies | VDD_DRV: its bus, the row's VDD rail (the switches' n-well) and the sequencer's VDD straps (TopMetal2, no core ring); VSS: its bus, the row's VSS rail, the sequencer's VSS straps, the tanks' bottom plates; a Metal4 port pad each |

## Figures (issue 16)
| figure | must reach |
|---|---|
| driver loss incl. gate drive and sequencer, per cycle | <= {S.LOSS_FIGURE:.2f} x C_load VDD^2 |
| energy per flip-flop equivalent with the driver vs static chain | >= {S.FF_RATIO_FIGURE:g} x lower |
| tanks settle from empty | within {S.SETTLE_CYCLES} periods, to {S.SETTLE_TOL:g} x VDD / N |
| MIM area | <= {S.MIM_MAX_CORE_FRACTION * 100:g} % of the die core |
"""


def main(check=False):
    text = render()
    if check:
        if not PATH.exists() or PATH.read_text() != text:
            print(f"{PATH} is out of date with gilt_ramp/driver_spec.py: run `make docs`", file=sys.stderr)
            return 1
        print(f"{PATH} matches gilt_ramp/driver_spec.py")
        return 0
    PATH.write_text(text)
    print(PATH)
    return 0

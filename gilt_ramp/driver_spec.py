"""The stepwise (Svensson-Koller) power-clock driver: every number of it, stated once.

docs/driver.md is generated from this module (`gilt-ramp driver-doc`; `make test` checks it is
current). gilt_ramp/driver.py (benches), cells/drv_switch/ (switch cells) and the tests read these
numbers; nothing else hard-codes them.

What it is. Each of the four phase lines of a chain (template.PHASES) has N + 1 switches: to VSS
(level 0), to the tanks T1 .. T{N-1} (level k, nominally k VDD / N) and to the driver's own supply
VDD_DRV (level N). A ramp up walks a line through levels 0, 1, .., N, one level a *slot*; a ramp
down walks it back N, N-1, .., 0. The chain's phases come in pairs that ramp at the same time in
opposite directions (PHI1 up while PHI1B goes down, a quarter period later PHI2 / PHI2B): in slot k
of a ramp the rising line sits on level k and its complement on level N - k, so one ladder of
N - 1 tanks serves all four lines, the complement walking it in the opposite order. Charge a
falling line gives to a tank is taken back by a rising line: in the limit the loss per line and
cycle falls from C V^2 (one step) to C V^2 / N.
"""
import math

from . import template as T

# --- the load: one phase line of the 8-stage chain (gilt_ramp/chain.py, compact cells, sink box),
# Magic-extracted. Measured (driver.line_load): charge the ideal source of each phase sends out per
# cycle / VDD, tt 27 C, 100 ns ramp, alternating stream: PHI1 0.236, PHI2 0.239, PHI1B 0.225,
# PHI2B 0.219 pF. This is the design basis; the tests re-measure it and check the tanks against it.
C_LINE = 0.24e-12            # F, one phase line of gr_chain8 (the cells' rails and the wires they charge)
LINES = len(T.PHASES)        # 4 lines a driver
LINES_ON_LADDER = 2          # at most two lines (a phase and its complement) are on the ladder at once

# --- steps
N_STEPS = 8
# Why 8: the loss per line and cycle is about C V^2 / N (steps) + 2 N E_sw (each of a line's
# switches but VSS/VDD goes on and off twice a cycle, VSS and VDD once: 2N gate charges). With
# C = 0.24 pF (C V^2 = 346 fJ) and E_sw = 6.6 fJ (gr_drvsw1) the optimum sqrt(C V^2 / (2 E_sw)) is
# 5.1; N must be a multiple of 4 (the hold is a quarter of the ramp, in whole slots): the estimate
# gives 4 and 8 within 10 % (140 and 150 fJ a line); 8 halves each step the chain's pass gates
# see (0.15 V). The measured energy against N is in reports/driver.md.
HOLD_FRACTION = 0.25         # hold time / ramp time, as the chain's own bench (chain.simulate: t_hold = t_ramp / 4)

# --- timing (the sequencer): one slot per step clock cycle
T_RAMP = 100e-9              # design ramp time, s (the chain's lowest energy lies near 100-150 ns, energy-audit)
SLOTS_PER_RAMP = N_STEPS     # one level a slot
HOLD_SLOTS = int(N_STEPS * HOLD_FRACTION)          # 2: a line rests on VDD or VSS for this many slots
SLOTS_PER_QUARTER = SLOTS_PER_RAMP + HOLD_SLOTS    # 10: one pair ramps, then holds
SLOTS_PER_PERIOD = 4 * SLOTS_PER_QUARTER           # 40: the sequencer's counter modulus
CLK_HIGH_FRACTION = 0.75     # step clock duty: switches may be on only while CLK is high ...
# ... so every switch that changes is off for the low part of the slot: the non-overlap time.
# A switch that stays on across a slot boundary (the same level in both slots) is not interrupted.


def slot_time(t_ramp=T_RAMP, n=N_STEPS):
    return t_ramp / n


def clock_hz(t_ramp=T_RAMP, n=N_STEPS):
    """Sequencer (step) clock: N steps a ramp."""
    return n / t_ramp


def non_overlap(t_ramp=T_RAMP, n=N_STEPS):
    """Time between one switch of a line turning off and the next turning on (CLK low)."""
    return (1 - CLK_HIGH_FRACTION) * slot_time(t_ramp, n)


def period(t_ramp=T_RAMP):
    """The chain's period: four quarter periods of ramp + hold."""
    return 4 * t_ramp * (1 + HOLD_FRACTION)


# --- switches: transmission gates on the template row (cells/drv_switch)
SWITCH_CELL = "gr_drvsw1"    # the line switches: one column of the compact engine, a TG of NMOS 2 x 0.5 um || PMOS 2 x 1.0 um
SWITCH_CELLS = {             # cell -> columns (each: NMOS 2 x template.NMOS_FINGER_W, PMOS 2 x template.PMOS_FINGER_W)
    "gr_drvsw1": 1,          # (a 3-column cell fails M1.e: the engine's joined gate pad runs > 1 um beside VSS)
}
R_SWITCH_MID = 5.47e3        # ohm, on-resistance of gr_drvsw1 at mid-rail, extracted, tt 27 C (switchsim)
E_SWITCH = 6.6e-15           # J, gate energy per on/off of gr_drvsw1 from CMOS: (1.69 + 2.87 fF) x VDD^2 (energy.gate_capacitance)
# A line's time constant at mid-rail R C = 1.9 ns against a switch on-time of 0.75 x 12.5 ns.

# --- start-up: the tanks are pumped by the lines themselves (no extra switch)
START_CYCLES = 8             # periods of start-up mode after reset, then the normal sequence
# Why: with the normal sequence alone the ladder fills only by the small per-step differences, a
# diffusion along the ladder (an ideal-switch model: still 300 mV off after 29 periods with 7 pF
# tanks); a string of switches as a divider was tried and is no good: a transmission gate's
# resistance peaks at mid-rail, so equal switches leave T4 170 mV off, and weighted ones are
# right at one corner only (35 mV at tt 27 C, 100 mV at ff -40 C). In start-up mode each line
# pumps its own tanks (start_sequence): VDD_DRV or VSS, then the tank, k times from VDD_DRV and
# N - k times from VSS a round, whose fixed point is exactly k VDD / N whatever the switches'
# resistance (each visit moves C_line (V_source - V_tank) into the tank).
# --- tanks: the kit's MIM capacitor cmim (Metal5 bottom plate, TopMetal1 top plate)
CMIM_F_PER_UM2 = 1.5e-15     # kit cornerCAP.lib cap_carea (typical)
CMIM_F_PER_UM = 40e-18       # perimeter term (capacitors_mod.lib CJSW)
CMIM_MAX_AREA = 5625.0       # um2 a device (kit rule MIM.f)
CMIM_RECOMMENDED_TOTAL = 174800.0   # um2 on a chip (kit, recommended)
TANK_RATIO = 10              # each tank >= this x the load it serves (LINES_ON_LADDER lines)
TANK_SIDE = 57.0             # um, one square cmim a tank
N_TANKS = N_STEPS - 1


def tank_c(side=None):
    side = TANK_SIDE if side is None else side
    return CMIM_F_PER_UM2 * side * side + CMIM_F_PER_UM * 4 * side


def tank_load(c_line=None):
    c_line = C_LINE if c_line is None else c_line
    return LINES_ON_LADDER * c_line


def mim_area(n=N_STEPS, side=None):
    side = TANK_SIDE if side is None else side
    return (n - 1) * side * side


# --- layout of the whole driver (gilt_ramp/drvlayout.py: cell gr_driver; docs/driver.md "Layout")
# The sequencer macro (ORFS, flow/driver) sits at the cell's origin; its 2 (N + 1) x 4 enable pins
# are placed on its right edge (flow/driver/pins.tcl, generated from these numbers), en_n in a
# column below the switch row's VSS edge and en_p above its VDD edge, so that each enable reaches
# its switch by one Metal3 wire with one bend (a staircase: no two of them cross). The switch row
# (4 x (N + 1) gr_drvsw1 abutted, switch s = l (N + 1) + j: line l in template.PHASES order, level j)
# lies beside the macro; its Metal5 phase tracks are the four lines and run on as a stub where a
# chain abuts. The level terminals rise on Metal4 to N + 1 Metal5 buses above the enable columns;
# the tank buses reach the ladder (gr_drvtanks, one row above the buses) by TopMetal1.
SEQ_SIDE = 150.0             # um, the sequencer macro (ORFS DIE_AREA, a square)
SEQ_CORE_MARGIN = 17.5       # um, macro edge to its core (the power ring lies between)
SEQ_TRACK = 0.48             # um, the platform's Metal3 track pitch: every pin y a multiple of it
SEQ_PIN_PITCH = 0.96         # um, enable pins on the macro's right edge (two Metal3 tracks)
ROW_Y = 72.0                 # um, the switch row's VSS edge above the macro's bottom (a track)
ROW_GAP = 4.8                # um, macro edge to the first switch (the row supplies' Metal4 rise there)
EN_N_FIRST = 0.96            # um, first en_n pin below the row's VSS edge
EN_P_FIRST = 6.72            # um, first en_p pin above the row's VSS edge (0.84 above the VDD edge)
CLK_PIN_Y = 74.4             # um, clk and rst_n on the macro's left edge
RST_PIN_Y = 69.6
STUB = 16.0                  # um, the phase tracks beyond the last switch; a chain abuts the stub's end
BUS_FIRST = 42.0             # um, first level bus above the row's VSS edge (above the en_p column)
BUS_PITCH = 2.0              # um, Metal5 level buses
BUS_W = 1.0
BUS_ORDER = ["VDD_DRV"] + [f"TK{k}" for k in range(N_STEPS - 1, 0, -1)] + ["VSS"]   # bottom to top
TANK_GAP_X = 2.0             # um, macro edge to the tank ladder
TANK_DROP_W = 2.0            # um, TopMetal1 from a bus to its tank's top plate (kit TM1 min width 1.64)


def seq_pin_y(kind, s):
    """y of enable pin en_<kind>[s] in the macro's (and the driver cell's) coordinates."""
    if kind == "n":
        return round(ROW_Y - EN_N_FIRST - s * SEQ_PIN_PITCH, 3)
    return round(ROW_Y + EN_P_FIRST + s * SEQ_PIN_PITCH, 3)


def level_net(j, n=N_STEPS):
    return "VSS" if j == 0 else ("VDD_DRV" if j == n else f"TK{j}")


DIE_CORE_UM2 = 640.0 * 640.0   # gilt_ramp/die.py core (8 pads x 80 um a side); the test says equal
MIM_MAX_CORE_FRACTION = 0.25   # issue 16 figure

# --- figures (issue 16)
LOSS_FIGURE = 1 / 5          # driver loss (steps, gate drive, sequencer, leakage) <= this x C_load VDD^2
FF_RATIO_FIGURE = 10.0       # static flop energy / CRL per flip-flop equivalent with the driver >= this
SETTLE_CYCLES = 20           # tanks settle from empty within this many periods
SETTLE_TOL = 0.25            # ... to within this fraction of a step (VDD / N) of k VDD / N


def tank_level(k, n=N_STEPS):
    return k * T.VDD / n


def sequence(n=N_STEPS):
    """Level of every line in every slot of one period: {phase: [level per slot]}.
    PHI1 ramps up in quarter 0 (PHI1B down), PHI2 up in quarter 1 (PHI2B down), PHI1 down in
    quarter 2 (PHI1B up), PHI2 down in quarter 3 (PHI2B up); each ramp is followed by HOLD_SLOTS."""
    if n % 4 or n < 4:
        raise ValueError(f"N = {n}: the number of steps must be a multiple of 4 (whole hold slots)")
    hold = int(n * HOLD_FRACTION)
    q = n + hold
    up = list(range(1, n + 1)) + [n] * hold          # a rising line's levels over its quarter
    seq = {}
    for ph, q_up in (("PHI1", 0), ("PHI2", 1)):
        lv = []
        for s in range(4 * q):
            quarter, i = divmod(s, q)
            if quarter == q_up:
                lv.append(up[i])
            elif quarter == (q_up + 2) % 4:
                lv.append(n - up[i])
            else:
                lv.append(n if (quarter - q_up) % 4 == 1 else 0)
        seq[ph] = lv
        seq[ph + "B"] = [n - x for x in lv]
    return seq


def start_tanks(n=N_STEPS):
    """Tanks each line pumps in start-up mode: T_k by line (k - 1) mod 4."""
    return {ph: [k for k in range(1, n) if (k - 1) % LINES == i] for i, ph in enumerate(T.PHASES)}


def pump_round(k, n=N_STEPS):
    """One round for tank k: n visits, k of them from VDD_DRV (level n) and n - k from VSS (level 0),
    spread evenly; a visit is two slots, source then tank."""
    out, acc = [], 0
    for _ in range(n):
        acc += k
        src = n if acc >= n else 0
        if acc >= n:
            acc -= n
        out += [src, k]
    return out


def start_sequence(n=N_STEPS):
    """Level of every line in every slot of a start-up period: {phase: [level per slot]}. Each line
    runs whole rounds of its tanks in turn, as many as fit in a period; the rest of the period at VSS."""
    slots = 5 * n
    seq = {}
    for ph, tanks in start_tanks(n).items():
        rounds = [pump_round(k, n) for k in tanks]
        lv = []
        while rounds and len(lv) + sum(len(r) for r in rounds) <= slots:
            for r in rounds:
                lv += r
        seq[ph] = lv + [0] * (slots - len(lv))
    return seq


def check_consistency():
    errs = []
    if N_STEPS % 4:
        errs.append("N_STEPS not a multiple of 4")
    if tank_c() < TANK_RATIO * tank_load():
        errs.append(f"tank {tank_c() * 1e12:.2f} pF < {TANK_RATIO} x {tank_load() * 1e12:.2f} pF")
    if TANK_SIDE * TANK_SIDE > CMIM_MAX_AREA:
        errs.append("tank larger than one cmim may be")
    if mim_area() > MIM_MAX_CORE_FRACTION * DIE_CORE_UM2:
        errs.append("MIM ladder above the core fraction")
    if SWITCH_CELL not in SWITCH_CELLS:
        errs.append("SWITCH_CELL not a switch cell")
    seq = sequence()
    for s in range(SLOTS_PER_PERIOD):
        # a phase and its complement always sum to N (the complement walks the ladder in the opposite order)
        if seq["PHI1"][s] + seq["PHI1B"][s] != N_STEPS or seq["PHI2"][s] + seq["PHI2B"][s] != N_STEPS:
            errs.append("complement not opposite")
            break
    lines = LINES * (N_STEPS + 1)
    ys = [seq_pin_y("n", s) for s in range(lines)] + [seq_pin_y("p", s) for s in range(lines)] + [CLK_PIN_Y, RST_PIN_Y]
    if any(abs(y / SEQ_TRACK - round(y / SEQ_TRACK)) > 1e-6 for y in ys):
        errs.append("a sequencer pin off the Metal3 track grid")
    if min(ys) < SEQ_CORE_MARGIN or max(ys) > SEQ_SIDE - SEQ_CORE_MARGIN:
        errs.append("sequencer pins beyond the macro's core span")
    if seq_pin_y("p", lines - 1) + 1.0 > ROW_Y + BUS_FIRST:
        errs.append("level buses overlap the en_p column")
    if sorted(BUS_ORDER) != sorted(level_net(j) for j in range(N_STEPS + 1)):
        errs.append("BUS_ORDER is not the levels")
    if errs:
        raise ValueError("; ".join(errs))
    return True


def gate_energy_estimate(n=N_STEPS, e_sw=E_SWITCH):
    """Gate drive per line and cycle: 2N on/off events."""
    return 2 * n * e_sw


def step_loss_estimate(n=N_STEPS, c=C_LINE):
    return c * T.VDD ** 2 / n


def optimum_n(c=C_LINE, e_sw=E_SWITCH):
    return math.sqrt(c * T.VDD ** 2 / (2 * e_sw))

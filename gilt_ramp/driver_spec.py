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

# --- the load: one phase line of the 8-stage chain (gilt_ramp/chain.py), Magic-extracted
# Measured: charge the ideal source of each phase sends out per cycle / VDD, tt 27 C, 10 ns ramp,
# stream 10110010 (PHI1 0.350, PHI2 0.335, PHI1B 0.322, PHI2B 0.336 pF). This is the design basis;
# the driver bench re-measures it (driver.line_load) and the tank check uses the measured value.
C_LINE = 0.34e-12            # F, one phase line of gr_chain8 (the cells' rails and the wires they charge)
LINES = len(T.PHASES)        # 4 lines a driver
LINES_ON_LADDER = 2          # at most two lines (a phase and its complement) are on the ladder at once

# --- steps
N_STEPS = 8
# Why 8: the loss per line and cycle is about C V^2 / N (steps) + 2 N E_sw (each of a line's
# switches but VSS/VDD goes on and off twice a cycle, VSS and VDD once: 2N gate charges). With
# C = 0.34 pF (C V^2 = 490 fJ) and E_sw = 3.3 fJ (gate charge of the 0.5/1.0 um transmission gate,
# 0.85 + 1.43 fF, times VDD^2) the optimum sqrt(C V^2 / (2 E_sw)) is 8.6; N must be a multiple of 4
# (the hold is a quarter of the ramp, in whole slots, see HOLD_SLOTS): 8.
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
R_SWITCH_MID = 11.0e3        # ohm, measured on-resistance at mid-rail of the 1-finger TG (energy.pass_gate_resistance)
E_SWITCH = 3.3e-15           # J, gate energy per on/off of the 1-finger TG from CMOS (0.85 + 1.43 fF) x VDD^2
# A line's time constant at mid-rail R C = 3.7 ns against a switch on-time of 0.75 x 12.5 ns: the
# line settles to within 8 % of the step at mid-rail, and better near the rails.
START_SWITCHES = N_STEPS     # start-up string: N switches in series VSS - T1 - .. - T{N-1} - VDD_DRV
START_CYCLES = 4             # the string is on for the first START_CYCLES periods after power-up, then off
# Why a string: without it the ladder fills only by the small per-step differences and takes
# hundreds of periods from empty (an ideal-switch model: 300 mV off after 29 periods with 7 pF
# tanks); the string of equal switches is a divider that brings every tank near k VDD / N in a
# few R C_tank, and normal stepping corrects the rest.

# --- tanks: the kit's MIM capacitor cmim (Metal5 bottom plate, TopMetal1 top plate)
CMIM_F_PER_UM2 = 1.5e-15     # kit cornerCAP.lib cap_carea (typical)
CMIM_F_PER_UM = 40e-18       # perimeter term (capacitors_mod.lib CJSW)
CMIM_MAX_AREA = 5625.0       # um2 a device (kit rule MIM.f)
CMIM_RECOMMENDED_TOTAL = 174800.0   # um2 on a chip (kit, recommended)
TANK_RATIO = 10              # each tank >= this x the load it serves (LINES_ON_LADDER lines)
TANK_SIDE = 68.0             # um, one square cmim a tank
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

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
# The sequencer (gilt_ramp/drvseq.py) clocks, at each slot's start, only the counter of the pair
# whose quarter it is (active_pair), and holds all of that pair's switches off while CLK is low (its
# gated clock is the mask); the other pair's switches stay as they are, uninterrupted. So a switch
# of the active pair kept across a boundary (the two hold slots at VDD_DRV / VSS) is off for the
# non-overlap time too: 2 N + 4 on/off events a line and period instead of 2 N (the gate drive
# that costs is in reports/driver.md; a second latched mask a pair to spare it would cost more).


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

# --- start-up: a resistor string pre-charges the ladder (cells/drv_divider; no pumping by the lines)
START_CYCLES = 4             # periods after reset with the string on (the sequencer's `start`), then it is cut off
# Why a string. The lines cannot fill the ladder fast: a CRL rail sees the output wires only through
# pass gates that are on, so with the data idle (as at power-up) each line of gr_chain8 charges
# 0.09-0.11 pF alone and 0.05-0.09 pF when all four move together (measured, reports/driver.md),
# not the 0.22-0.24 pF of the running chain; pumping the 4.9 pF tanks through the lines left them at
# 40-72 % after 8 periods. A string of DIV_SEGMENTS equal resistors from VDD_DRV to VSS has its taps
# at k VDD / N whatever the tap switches' resistance (at DC no current flows into a tank); only the
# two end switches carry the string's current and shift the taps by about (4 - k) r / (32 R) VDD
# (r ~ 0.7-1.2 kOhm at the rails: < 15 mV at R = 10 kOhm). Equal transmission gates as the divider
# were tried before and are no good: a TG's resistance peaks at mid-rail (T4 170 mV off).
# Settling: the string and the tanks are an RC ladder whose slowest time constant is
# R C / (2 - 2 cos(pi / N)) = 6.6 R C = 0.32 us at 10 kOhm and 4.9 pF; START_CYCLES periods (2 us) are
# six of them. The string draws VDD / (N R) = 15 uA while it is on (36 pJ once), nothing after.
DIV_SEGMENTS = N_STEPS       # one resistor a step: tap k (between resistor k and k + 1) is tank k's level
DIV_DEVICE = "rppd"          # the kit's P+ unsalicided poly resistor (Magic's generator sg13g2::rppd)
DIV_W = 0.5                  # um, drawn width of each resistor
DIV_L = 19.4                 # um, drawn length: 9.99 kOhm a segment (kit model, typ, 27 C)
DIV_R = 9.99e3               # ohm, one segment as the kit's model gives it (typ 27 C); driver_spec states it once
DIV_SWITCH = SWITCH_CELL     # the string's N + 1 switches (its taps to the tanks, its ends to VSS / VDD_DRV), on `start`
DIV_RISER_TOP = 5.8          # um above the string's guard ring: node D0's Metal2 riser ends there, ...
DIV_RISER_PITCH = 0.6        # ... node Dk's DIV_RISER_PITCH x k lower (a staircase: the driver's jogs cross no riser)
DIV_JOG = 0.5                # um, node D0's riser left of its switch's A column (each Dk jogs right on Metal2)
DIV_TOP_GAP = 2.0            # um, D0's riser top below the switch row's VSS edge
DIV_VIA_OFF = 0.3            # um, each node's Via2 / Via3 stack left of its switch's A column (Metal4 jogs back)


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
STUB = 16.0                  # um, the phase tracks beyond the last switch (the string's); a chain abuts the stub's end
# (the die routes the abutting chain's data inputs out to the left, through the stub's length)
BUS_FIRST = 43.0             # um, first level bus above the row's VSS edge (above the en_p column and start_b)
BUS_PITCH = 2.0              # um, Metal5 level buses
BUS_W = 1.0
BUS_ORDER = ["VDD_DRV"] + [f"TK{k}" for k in range(N_STEPS - 1, 0, -1)] + ["VSS"]   # bottom to top
TANK_GAP_X = 2.0             # um, macro edge to the tank ladder
TANK_DROP_W = 2.0            # um, TopMetal1 from a bus to its tank's top plate (kit TM1 min width 1.64)


def seq_pin_y(kind, s):
    """y of enable pin en_<kind>[s] in the macro's (and the driver cell's) coordinates. s = 4 (N + 1)
    (one past the last enable) is the pin of `start` (kind n, below the en_n column) or `start_b`
    (kind p, above the en_p column), which switch the resistor string (DIV_SWITCH, on their EN_N /
    EN_P)."""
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


def active_pair(slot, n=N_STEPS):
    """The pair (0: PHI1 / PHI1B, 1: PHI2 / PHI2B) whose quarter holds this slot of a period: the
    sequencer clocks only its counter at the slot's start, so only its switches are held off while
    CLK is low (the other pair's switches do not change and are not interrupted)."""
    q = n + int(n * HOLD_FRACTION)
    return (slot % (4 * q)) // q % 2


def pair_of(line):
    return T.PHASES.index(line) % 2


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
    ys = [seq_pin_y("n", s) for s in range(lines + 1)] + [seq_pin_y("p", s) for s in range(lines + 1)] + \
        [CLK_PIN_Y, RST_PIN_Y]
    if any(abs(y / SEQ_TRACK - round(y / SEQ_TRACK)) > 1e-6 for y in ys):
        errs.append("a sequencer pin off the Metal3 track grid")
    if min(ys) < SEQ_CORE_MARGIN or max(ys) > SEQ_SIDE - SEQ_CORE_MARGIN:
        errs.append("sequencer pins beyond the macro's core span")
    if seq_pin_y("p", lines) + 1.0 > ROW_Y + BUS_FIRST:
        errs.append("level buses overlap the en_p column")
    if sorted(BUS_ORDER) != sorted(level_net(j) for j in range(N_STEPS + 1)):
        errs.append("BUS_ORDER is not the levels")
    if errs:
        raise ValueError("; ".join(errs))
    return True


def gate_energy_estimate(n=N_STEPS, e_sw=E_SWITCH):
    """Gate drive per line and cycle: one on/off event each slot of the line's pair's two quarters
    (2 N level changes and the 2 x 2 hold slots, see CLK_HIGH_FRACTION)."""
    return 2 * (n + int(n * HOLD_FRACTION)) * e_sw


def step_loss_estimate(n=N_STEPS, c=C_LINE):
    return c * T.VDD ** 2 / n


def optimum_n(c=C_LINE, e_sw=E_SWITCH):
    return math.sqrt(c * T.VDD ** 2 / (2 * e_sw))

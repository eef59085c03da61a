"""Characterisation bench for the Liberty views: one ngspice transient of a Magic-extracted CRL
cell, driven through a list of SET/RESET cycles, measured cycle by cycle.

Every cycle lasts 13 ramp times (T = the phase ramp, 0 -> 100 %); times in units of T:

     2.5 ..  3.5  SET inputs become valid       (setup sweep: their 50 % point at phase mid + delta)
     4   ..  5    phase up: TOP rises, BOT falls (mid point 4.5: the SET edge)
     6.5          sample "S": every output at its SET level?
     7   ..  8    SET inputs go idle            (hold sweep: their 50 % point at phase mid + delta)
     7.5 ..  8.5  RESET inputs become valid (copies of the SET inputs)
     9   .. 10    phase down (mid point 9.5: the RESET edge)
    11.5 .. 12.5  RESET inputs go idle
    13            sample "R", end of the cycle

The inputs' own ramp equals the phase ramp (in a pipeline every wire is driven by a box on a
phase with the same ramp). Each output carries a load capacitor to VSS on top of its extracted
wiring. Energy per cycle: the two phase sources and the DC supply (clamps), integrated over the
cycle; the input sources are ideal and not counted (in a pipeline they are the previous box's
phase). Convention of sim.py: extracted devices with pre_layout=0.
"""
import itertools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells
from . import template as T
from .env import fresh_run_dir, pdk_root
from .sim import CORNERS, OUTPUTS, read_wave, run_ngspice, signal_names, subckt_pins, wires

CYCLE = 13.0          # cycle length in ramp times
SET_VALID, PHASE_UP, SAMPLE_S, SET_IDLE = 2.5, 4.0, 6.5, 7.0
RESET_VALID, PHASE_DOWN, RESET_IDLE = 7.5, 9.0, 11.5
EDGE_UP, EDGE_DOWN = PHASE_UP + 0.5, PHASE_DOWN + 0.5
SWING = 0.05          # a driven wire within 5 % of its rail, an idle one within 5 % of rest


def logic(name, vec):
    """Y of the cell for an input vector (YB is its complement)."""
    fam = cells.family(name)
    if fam == "crl_buf":
        return vec[0]
    if fam == "crl_inv":
        return 1 - vec[0]
    if fam == "crl_nand2":
        return 1 - (vec[0] & vec[1])
    if fam == "crl_sink":
        return vec[0]
    if fam == "crl_maj3":
        return int(sum(vec) >= 2)
    raise ValueError(f"{name} has no logic")


def out_levels(name, vec):
    """Level of each output wire when SET (dual rail: Y_N = Y, Y_P = /Y, YB_N = /Y, YB_P = Y)."""
    y = logic(name, vec)
    return {"Y_N": y, "Y_P": 1 - y, "YB_N": 1 - y, "YB_P": y}


def vectors(name):
    return list(itertools.product((0, 1), repeat=len(signal_names(name))))


def rails(name):
    """(TOP, BOT, [NXT, PRV]): the cell's rails and the two other phases by their role, NXT the phase
    a quarter period after TOP, PRV the one before it (at rest NXT is low and PRV high)."""
    top, bot = T.PHASE_PAIRS[int(name[-1])]
    i = T.PHASES.index(top)
    return top, bot, [T.PHASES[(i + 1) % 4], T.PHASES[(i + 3) % 4]]


@dataclass
class Cycle:
    vector: tuple
    setup: float = None      # SET inputs' valid 50 % point relative to the phase-up mid point (units of T)
    hold: float = None       # SET inputs' idle 50 % point relative to the phase-up mid point (units of T)
    reset_setup: float = None  # RESET inputs' valid 50 % point relative to the phase-down mid point
    reset_hold: float = None   # RESET inputs' idle 50 % point relative to the phase-down mid point


@dataclass
class Run:
    name: str
    corner: str
    temp: float
    t_ramp: float
    load: float
    cycles: list
    t: np.ndarray = field(repr=False)
    w: dict = field(repr=False)
    seconds: float = 0.0
    vdd: float = T.VDD       # the corner's supply: DC VDD, the phases' swing and the inputs' levels

    def window(self, k, a, b):
        t0 = k * CYCLE * self.t_ramp
        return (self.t >= t0 + a * self.t_ramp) & (self.t <= t0 + b * self.t_ramp)

    def v(self, wire):
        return self.w[f"v({wire.lower()})"]

    def at(self, k, when, wire):
        tt = k * CYCLE * self.t_ramp + when * self.t_ramp
        return float(np.interp(tt, self.t, self.v(wire)))

    def crossing(self, k, a, b, wire, level):
        """First time in [a, b] (units of T, cycle k) at which wire crosses level; None if never."""
        m = self.window(k, a, b)
        tt, vv = self.t[m], self.v(wire)[m] - level
        s = np.nonzero(np.sign(vv[:-1]) != np.sign(vv[1:]))[0]
        if not len(s):
            return None
        i = s[0]
        return float(tt[i] - vv[i] * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i]))

    def energy(self, k, a=0.0, b=CYCLE):
        """Energy delivered over [a, b] of cycle k by the DC supply and every phase that moves (the
        rails; NXT and PRV too for a cell whose devices they gate)."""
        p = -self.vdd * self.w["i(vvdd)"]
        for ph in T.PHASES:
            if f"i(v{ph.lower()})" in self.w:
                p = p - self.v(ph) * self.w[f"i(v{ph.lower()})"]
        m = self.window(k, a, b)
        return float(np.trapezoid(p[m], self.t[m]))

    def charge(self, k, a, b, source):
        """Charge delivered by a source (C) over [a, b] of cycle k."""
        m = self.window(k, a, b)
        return float(-np.trapezoid(self.w[f"i(v{source.lower()})"][m], self.t[m]))

    # ---- what the Liberty tables are made of
    def set_ok(self, k):
        """Every output at its SET level within 5 % at sample S."""
        return self.level_error(k, "S") <= SWING

    def level_error(self, k, sample):
        """Worst distance (fraction of VDD) of an output from where it must be at sample "S" (its SET
        level) or "R" (rest; an output idle through the cycle only counts toward its gates' threshold:
        coupling that pushes it beyond rest turns its gates further off, see sim.judge)."""
        lv = out_levels(self.name, self.cycles[k].vector)
        when = SAMPLE_S if sample == "S" else CYCLE - 0.02
        worst = 0.0
        for o in OUTPUTS:
            v = self.at(k, when, o) / self.vdd
            rest = 0 if o.endswith("_N") else 1
            if sample == "S":
                e = abs(v - lv[o])
            elif lv[o] != rest:
                e = abs(v - rest)
            else:
                e = v if rest == 0 else 1 - v
            worst = max(worst, e)
        return worst

    def reset_ok(self, k):
        return self.level_error(k, "R") <= SWING

    def signal_pins(self):
        return sorted(k[3:-1].upper() for k in self.w if k.startswith("i(v") and k[3:-1].upper() not in
                      set(T.PHASES) | {"VDD"})

    def driven(self, k):
        """The outputs that SET moves away from rest: the n wire and the p wire that switch."""
        lv = out_levels(self.name, self.cycles[k].vector)
        return [o for o in OUTPUTS if lv[o] != (0 if o.endswith("_N") else 1)]

    def set_delay(self, k, wire):
        """Phase-up mid point (50 %) to the wire's 50 % crossing (s)."""
        c = self.crossing(k, PHASE_UP - 2.5, SAMPLE_S, wire, self.vdd / 2)
        return None if c is None else c - (k * CYCLE + EDGE_UP) * self.t_ramp

    def reset_delay(self, k, wire):
        c = self.crossing(k, PHASE_DOWN, CYCLE, wire, self.vdd / 2)
        return None if c is None else c - (k * CYCLE + EDGE_DOWN) * self.t_ramp

    def slew(self, k, wire, a, b, lo, hi):
        """Transition time of the wire in [a, b] (s) between the fractions lo and hi of the swing
        (the Liberty file's declared slew thresholds, e.g. 0.2 and 0.8)."""
        t_lo = self.crossing(k, a, b, wire, lo * self.vdd)
        t_hi = self.crossing(k, a, b, wire, hi * self.vdd)
        return None if t_lo is None or t_hi is None else abs(t_hi - t_lo)


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


# A cell whose devices are gated by the two other phases (the pipeline end, gr_crlsink) sees them
# move as in a pipeline, a quarter period from its rails: PRV falls and NXT rises between the SET
# and RESET edges, NXT falls and PRV rises after RESET (every other cell: both held at rest).
PASSING_MOVE, PASSING_BACK = 6.5, 11.5


def stimuli(name, cycles, t_ramp, vdd=T.VDD, reset_inputs=True, passing=False):
    """PWL points of every driven pin: {pin: [(t, v), ...]}. reset_inputs: the cell has RESET copies
    of its inputs; passing: the two other phases move (see PASSING_MOVE)."""
    top, bot, others = rails(name)
    sigs = signal_names(name)
    T_ = t_ramp
    V = vdd
    pts = {}

    def ramp(pin, t_start, to):
        p = pts.setdefault(pin, [])
        frm = p[-1][1]
        if abs(frm - to) < 1e-12:
            return
        if p[-1][0] < t_start - 1e-15:    # no repeated time point (ngspice's PWL breakpoints)
            p.append((t_start, frm))
        p.append((t_start + T_, to))

    idle = {}
    for s in sigs:
        idle.update(wires(s, 0, idle=True))
        if reset_inputs:
            idle.update({("R" + k): v for k, v in wires(s, 0, idle=True).items()})
    for pin, lv in idle.items():
        pts[pin] = [(0.0, lv * V)]
    pts[top], pts[bot] = [(0.0, 0.0)], [(0.0, V)]
    if passing:
        pts[others[0]], pts[others[1]] = [(0.0, 0.0)], [(0.0, V)]
    for k, c in enumerate(cycles):
        t0 = k * CYCLE * T_
        valid = {}
        for s, v in zip(sigs, c.vector):
            valid.update(wires(s, v))
        t_valid = t0 + (SET_VALID if c.setup is None else EDGE_UP + c.setup - 0.5) * T_
        t_idle = t0 + (SET_IDLE if c.hold is None else EDGE_UP + c.hold - 0.5) * T_
        t_rvalid = t0 + (RESET_VALID if c.reset_setup is None else EDGE_DOWN + c.reset_setup - 0.5) * T_
        t_ridle = t0 + (RESET_IDLE if c.reset_hold is None else EDGE_DOWN + c.reset_hold - 0.5) * T_
        for pin, lv in valid.items():
            ramp(pin, t_valid, lv * V)
            ramp(pin, t_idle, idle[pin] * V)
            if reset_inputs:
                ramp("R" + pin, t_rvalid, lv * V)
                ramp("R" + pin, t_ridle, idle["R" + pin] * V)
        ramp(top, t0 + PHASE_UP * T_, V)
        ramp(bot, t0 + PHASE_UP * T_, 0.0)
        ramp(top, t0 + PHASE_DOWN * T_, 0.0)
        ramp(bot, t0 + PHASE_DOWN * T_, V)
        if passing:
            ramp(others[1], t0 + PASSING_MOVE * T_, 0.0)
            ramp(others[0], t0 + PASSING_MOVE * T_, V)
            ramp(others[0], t0 + PASSING_BACK * T_, 0.0)
            ramp(others[1], t0 + PASSING_BACK * T_, V)
    t_end = len(cycles) * CYCLE * T_
    for p in pts.values():
        p.append((t_end, p[-1][1]))
    if not passing:
        for o, lv in zip(others, (0.0, V)):
            pts[o] = [(0.0, lv), (t_end, lv)]
    return pts


def passing_gates(netlist: Path, name):
    """True when a device of the cell is connected to one of the two other phases (NXT, PRV)."""
    _, _, others = rails(name)
    for line in netlist.read_text().splitlines():
        t = line.split()
        if t and t[0][:1].upper() in "XM" and set(t[1:5]) & set(others):
            return True
    return False


def deck(name, netlist: Path, corner, temp, t_ramp, load, cycles, folder: Path, max_step=None, vdd=T.VDD):
    folder = Path(folder).resolve()
    pins = subckt_pins(netlist, name)
    top, bot, others = rails(name)
    passing = passing_gates(netlist, name)
    pts = stimuli(name, cycles, t_ramp, vdd, reset_inputs=any(p.startswith("R") for p in pins), passing=passing)
    t_end = len(cycles) * CYCLE * t_ramp
    lines = [f"* gilt-ramp characterisation: {name}, {corner}, {temp:g} C, ramp {t_ramp * 1e9:g} ns, "
             f"load {load * 1e15:g} fF, {vdd:.2f} V, {len(cycles)} cycles",
             f".lib {pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {CORNERS[corner]}",
             f".include {netlist}", f".temp {temp:g}",
             ".option method=gear reltol=1e-4 chgtol=1e-16",
             f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0"]
    for pin in sorted(pts):
        lines.append(f"V{pin} {pin} 0 {_pwl(pts[pin])}")
    lines.append(f"Xdut {' '.join(pins)} {name}")
    for o in OUTPUTS:
        lines.append(f"CL{o} {o} VSS {load:.4e}")
    sig_pins = sorted(p for p in pts if p not in T.PHASES)
    save = ([f"v({o.lower()})" for o in OUTPUTS] + [f"v({top.lower()})", f"v({bot.lower()})",
            f"i(v{top.lower()})", f"i(v{bot.lower()})", "i(vvdd)"] + [f"i(v{p.lower()})" for p in sig_pins])
    if passing:
        save += [f"v({o.lower()})" for o in others] + [f"i(v{o.lower()})" for o in others]
    out = folder / "wave.txt"
    lines += [f".tran {(max_step or t_ramp / 20):.4e} {t_end:.6e} 0 {(max_step or t_ramp / 20):.4e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {out} {' '.join(save)}", "quit", ".endc", ".end"]
    fresh_run_dir(folder)                # the wave read back is this run's own
    d = folder / "char.cir"
    d.write_text("\n".join(lines) + "\n")
    return d, out


def simulate(name, netlist: Path, corner, temp, t_ramp, load, cycles, folder: Path, max_step=None,
             vdd=T.VDD) -> Run:
    d, out = deck(name, netlist, corner, temp, t_ramp, load, cycles, folder, max_step, vdd)
    secs = run_ngspice(d, cpu=True)          # CPU seconds of the ngspice process (the cost measure)
    w = read_wave(out)
    return Run(name, corner, temp, t_ramp, load, cycles, w["time"], w, secs, vdd)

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

A retractile cell (SET network only, cells.RETRACTILE; not the output cell, see ROUT below) keeps
its inputs valid through the phase's fall: they go idle at 11.5 .. 12.5 like a CRL cell's RESET
inputs (hold sweep: their 50 % point at the falling edge's mid point + delta), and its outputs
retract with the phase (the RESET half of the cycle is the retraction). The input cell gr_rin's
static input IN changes to a cycle's value at 2.5 .. 3.5 and holds it into the next cycle (a
static input changes only while the rails rest); in a hold sweep's cycle it falls to 0 at the hold
point. Its energy per change: static_input_energy (a run of its own, rails at rest).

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
from .sim import CORNERS, OUTPUTS, input_wires, read_wave, run_ngspice, signal_names, subckt_pins, wires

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
    if fam in ("crl_sink", "rbuf", "rin"):
        return vec[0]
    if fam == "rxor2":
        return vec[0] ^ vec[1]
    if fam == "rmaj3":
        return int(vec[0] + vec[1] + vec[2] >= 2)
    if fam == "crl_maj3":
        return int(sum(vec) >= 2)
    raise ValueError(f"{name} has no logic")


STATIC_INPUTS = ("IN",)      # the input cell's static input


def retractile(name):
    """A retractile gate or the input cell: inputs held through the phase's fall, outputs retract."""
    return cells.family(name) in cells.RETRACTILE and cells.family(name) != "rout"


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

    def integral(self, key, y, k, a, b):
        """The integral of y over [a, b] of cycle k (units of T), from its cumulative trapezoid
        interpolated at both ends: a window that only selected the samples inside it lost the
        first time step of a ramp starting on its edge whenever that sample's time read a hair
        above the edge (up to 10 % of an input's charge at a max step of T/10)."""
        cum = self.__dict__.setdefault("_cumulative", {})
        if key not in cum:
            cum[key] = np.concatenate([[0.0], np.cumsum((y[1:] + y[:-1]) / 2 * np.diff(self.t))])
        t0 = k * CYCLE * self.t_ramp
        ta, tb = t0 + a * self.t_ramp, t0 + b * self.t_ramp
        return float(np.interp(tb, self.t, cum[key]) - np.interp(ta, self.t, cum[key]))

    def energy(self, k, a=0.0, b=CYCLE):
        """Energy delivered over [a, b] of cycle k by the DC supply and every phase that moves (the
        rails; NXT and PRV too for a cell whose devices they gate)."""
        if "_power" not in self.__dict__:
            p = -self.vdd * self.w["i(vvdd)"]
            for ph in T.PHASES:
                if f"i(v{ph.lower()})" in self.w:
                    p = p - self.v(ph) * self.w[f"i(v{ph.lower()})"]
            self._power = p
        return self.integral("energy", self._power, k, a, b)

    def supply_energy(self, k, a=0.0, b=CYCLE):
        """Energy delivered over [a, b] of cycle k by the DC supply alone."""
        return self.integral("supply", -self.vdd * self.w["i(vvdd)"], k, a, b)

    def charge(self, k, a, b, source):
        """Charge delivered by a source (C) over [a, b] of cycle k."""
        return self.integral(f"q_{source}", -self.w[f"i(v{source.lower()})"], k, a, b)

    # ---- what the Liberty tables are made of
    def set_ok(self, k):
        """Every output at its SET level within 5 % at sample S."""
        return self.level_error(k, "S") <= SWING

    def level_error(self, k, sample):
        """Worst distance (fraction of VDD) of an output from where it must be at sample "S" (its SET
        level) or "R" (rest; an output idle through the cycle, and every output of a retractile cell,
        only counts toward its gates' threshold: coupling that pushes it beyond rest turns its gates
        further off, see sim.judge and adder.at_rest)."""
        lv = out_levels(self.name, self.cycles[k].vector)
        when = SAMPLE_S if sample == "S" else CYCLE - 0.02
        worst = 0.0
        one_sided = retractile(self.name)
        for o in OUTPUTS:
            v = self.at(k, when, o) / self.vdd
            rest = 0 if o.endswith("_N") else 1
            if sample == "S":
                e = abs(v - lv[o])
            elif one_sided:
                # a retractile cell's outputs float at rest after the retraction, while its inputs go
                # idle: only the side of the gates' threshold counts (the adder's rule, adder.at_rest;
                # gr_rmaj3_p1 at 1 ns, 2 fF: a retracted p output pushed 61 mV above VDD as its inputs leave)
                e = v if rest == 0 else 1 - v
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

    held = retractile(name)
    idle = {}
    for s in sigs:
        idle.update(input_wires(name, s, 0, idle=True))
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
            valid.update(input_wires(name, s, v))
        t_valid = t0 + (SET_VALID if c.setup is None else EDGE_UP + c.setup - 0.5) * T_
        if held:            # a retractile cell's inputs are held until its phase has fallen
            t_idle = t0 + (RESET_IDLE if c.hold is None else EDGE_DOWN + c.hold - 0.5) * T_
        else:
            t_idle = t0 + (SET_IDLE if c.hold is None else EDGE_UP + c.hold - 0.5) * T_
        t_rvalid = t0 + (RESET_VALID if c.reset_setup is None else EDGE_DOWN + c.reset_setup - 0.5) * T_
        t_ridle = t0 + (RESET_IDLE if c.reset_hold is None else EDGE_DOWN + c.reset_hold - 0.5) * T_
        for pin, lv in valid.items():
            ramp(pin, t_valid, lv * V)
            if pin not in STATIC_INPUTS or c.hold is not None:     # a static input holds its value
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


def static_input_energy(name, netlist: Path, corner, temp, t_ramp, load, folder: Path, vdd=T.VDD):
    """Energy drawn from the DC supply when the input cell's static input IN rises and when it falls
    (ramps of t_ramp, rails at rest, every output loaded by `load`), the IN source not counted:
    (rise J, fall J, ngspice CPU s)."""
    folder = Path(folder).resolve()
    pins = subckt_pins(netlist, name)
    top, bot, others = rails(name)
    T_, V = t_ramp, vdd
    rest = {top: 0.0, bot: V, others[0]: 0.0, others[1]: V}
    lines = [f"* gilt-ramp static input energy: {name}, {corner}, {temp:g} C, ramp {t_ramp * 1e9:g} ns",
             f".lib {pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {CORNERS[corner]}",
             f".include {netlist}", f".temp {temp:g}", ".option method=gear reltol=1e-4 chgtol=1e-16",
             f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0"]
    lines += [f"V{p} {p} 0 {v:g}" for p, v in rest.items()]
    lines.append(f"VIN IN 0 {_pwl([(0, 0), (2 * T_, 0), (3 * T_, V), (8 * T_, V), (9 * T_, 0), (14 * T_, 0)])}")
    lines.append(f"Xdut {' '.join(pins)} {name}")
    lines += [f"CL{o} {o} VSS {load:.4e}" for o in OUTPUTS if o in pins]
    out = folder / "wave.txt"
    lines += [f".tran {T_ / 20:.4e} {14 * T_:.6e} 0 {T_ / 20:.4e}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {out} i(vvdd)", "quit", ".endc", ".end"]
    fresh_run_dir(folder)
    d = folder / "in.cir"
    d.write_text("\n".join(lines) + "\n")
    secs = run_ngspice(d, cpu=True)
    w = read_wave(out)
    t, p = w["time"], -vdd * w["i(vvdd)"]
    cum = np.concatenate([[0.0], np.cumsum((p[1:] + p[:-1]) / 2 * np.diff(t))])   # ends interpolated (Run.integral)
    e = [float(np.interp(b * T_, t, cum) - np.interp(a * T_, t, cum)) for a, b in ((2, 8), (8, 14))]
    return e[0], e[1], secs


# ------------------------------------------------------------------------------ the output cell
# gr_rout: a latch written from the four wires of a signal while its window pair (its rails TOP/BOT)
# cuts the latch's supply. One cycle, in units of T (13 T as above):
#      1.5 ..  2.5  window up: TOP rises, BOT falls
#      4   ..  5    the wires become valid (setup sweep: their 50 % point at the window's falling
#                   edge's mid point + delta; they then stay valid until 11.5)
#      6.5          sample "S": Q written?
#      7   ..  8    the wires go idle (retract)
#      9   .. 10    window down (mid point 9.5: the edge the wires' setup is against)
#     13            sample "R": Q held by the powered latch?
OUT_WIN_UP, OUT_VALID, OUT_IDLE, OUT_WIN_DOWN = 1.5, 4.0, 7.0, 9.0
OUT_EDGE_DOWN = OUT_WIN_DOWN + 0.5
OUT_LATE_IDLE = 11.5


def out_stimuli(name, cycles, t_ramp, vdd=T.VDD):
    """PWL points of the output cell's driven pins; Cycle.setup moves the wires' valid 50 % point to the
    window's falling edge + setup (and holds them valid until OUT_LATE_IDLE)."""
    top, bot, others = rails(name)
    T_, V = t_ramp, vdd
    pts = {p: [(0.0, v * V)] for p, v in wires("A", 0, idle=True).items()}
    pts[top], pts[bot] = [(0.0, 0.0)], [(0.0, V)]

    def ramp(pin, t_start, to):
        p = pts[pin]
        if abs(p[-1][1] - to) < 1e-12:
            return
        if p[-1][0] < t_start - 1e-15:
            p.append((t_start, p[-1][1]))
        p.append((t_start + T_, to))
    for k, c in enumerate(cycles):
        t0 = k * CYCLE * T_
        ramp(top, t0 + OUT_WIN_UP * T_, V)
        ramp(bot, t0 + OUT_WIN_UP * T_, 0.0)
        if c.setup is None:
            t_valid, t_idle = OUT_VALID, OUT_IDLE
        else:
            t_valid, t_idle = OUT_EDGE_DOWN + c.setup - 0.5, OUT_LATE_IDLE
        for pin, lv in wires("A", c.vector[0]).items():
            ramp(pin, t0 + t_valid * T_, lv * V)
            ramp(pin, t0 + t_idle * T_, (0 if pin.endswith("_N") else 1) * V)
        ramp(top, t0 + OUT_WIN_DOWN * T_, 0.0)
        ramp(bot, t0 + OUT_WIN_DOWN * T_, V)
    t_end = len(cycles) * CYCLE * T_
    for p in pts.values():
        p.append((t_end, p[-1][1]))
    for o, lv in zip(others, (0.0, V)):
        pts[o] = [(0.0, lv), (t_end, lv)]
    return pts


def out_simulate(name, netlist: Path, corner, temp, t_ramp, load, cycles, folder: Path, max_step=None, vdd=T.VDD):
    """One ngspice transient of the output cell through `cycles` (Q starts at 0); returns a Run whose
    waves hold v(q), the wires, the window's rails and every source's current."""
    folder = Path(folder).resolve()
    pins = subckt_pins(netlist, name)
    top, bot, _ = rails(name)
    pts = out_stimuli(name, cycles, t_ramp, vdd)
    t_end = len(cycles) * CYCLE * t_ramp
    step = max_step or t_ramp / 20
    lines = [f"* gilt-ramp characterisation: {name} (output cell), {corner}, {temp:g} C, ramp {t_ramp * 1e9:g} ns, "
             f"load {load * 1e15:g} fF, {vdd:.2f} V, {len(cycles)} cycles",
             f".lib {pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {CORNERS[corner]}",
             f".include {netlist}", f".temp {temp:g}", ".option method=gear reltol=1e-4 chgtol=1e-16",
             f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0"]
    lines += [f"V{p} {p} 0 {_pwl(pts[p])}" for p in sorted(pts)]
    lines.append(f"Xdut {' '.join(pins)} {name}")
    lines += [f"CLQ Q VSS {load:.4e}", ".ic v(q)=0"]
    sig = sorted(p for p in pts if p not in T.PHASES)
    save = (["v(q)", f"v({top.lower()})", f"v({bot.lower()})", f"i(v{top.lower()})", f"i(v{bot.lower()})", "i(vvdd)"]
            + [f"v({p.lower()})" for p in sig] + [f"i(v{p.lower()})" for p in sig])
    out = folder / "wave.txt"
    lines += [f".tran {step:.4e} {t_end:.6e} 0 {step:.4e}", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", f"wrdata {out} {' '.join(save)}", "quit", ".endc", ".end"]
    fresh_run_dir(folder)
    d = folder / "char.cir"
    d.write_text("\n".join(lines) + "\n")
    secs = run_ngspice(d, cpu=True)
    w = read_wave(out)
    return Run(name, corner, temp, t_ramp, load, cycles, w["time"], w, secs, vdd)


def out_q_level(run: Run, k, sample):
    """Q's level the cycle writes (its vector) and its distance (fraction of VDD) from it at sample
    "S" (end of the write) or "R" (end of the cycle, the latch powered again)."""
    want = run.cycles[k].vector[0]
    when = SAMPLE_S if sample == "S" else CYCLE - 0.02
    return abs(run.at(k, when, "Q") / run.vdd - want)


def out_write_delay(run: Run, k):
    """The wires' 50 % point to Q's 50 % crossing (s), None when Q does not cross (no change)."""
    c = run.cycles[k]
    valid = OUT_VALID + 0.5 if c.setup is None else OUT_EDGE_DOWN + c.setup
    q = run.crossing(k, valid - 0.5, CYCLE, "Q", run.vdd / 2)
    return None if q is None else q - (k * CYCLE + valid) * run.t_ramp

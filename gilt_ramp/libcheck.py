"""The Liberty files against an independent simulation (issue 22): every entry type of every cell.

    python -m gilt_ramp.liberty recheck [--corners ..] [--cells ..] [--lib-dir D] [--jobs N] [--verbose]

For each cell and corner the check reads what the Liberty file says (a small Liberty parser of its
own, the tables' units and thresholds from the file's header) and what an ngspice run of the cell's
Magic-extracted netlist (sim.pex_netlist, extracted devices with pre_layout=0, the kit's models at
the corner) shows, with a stimulus and measurements of its own: nothing here calls the
characterisation bench (charbench.py) or the writer's measurement code (liberty.py's _measure_*,
_worst, ...). What the check shares with them is the netlist, the kit's models, ngspice's options,
and the meaning of each table as docs/liberty.md states it.

One grid point of each cell's tables (the middle ramp and the middle load of its delay tables; the
file's own index) is compared, and two more (the tables' corners) for each core group's first cell:

  * each timing arc as the file declares it (related pin, timing_type, timing_sense, table kind): the
    related pin's edge (or transition) is found in the simulated waves, then the output's transition
    in the table's direction that follows it; delay (input to output threshold) and transition (slew
    thresholds) are the worst over every input vector that makes that transition. An arc on the
    wrong edge, or in the wrong direction, finds no transition and fails;
  * setup and hold, as docs/liberty.md defines them: each input's valid (or leaving) transition is
    placed, from the edge the file names, at the grid points (T/8 apart) on either side of the table's
    value; the library's criterion (an output more than 5 % of VDD off its level, a delay 10 % longer,
    or more than 10 % of the cell's mean dissipation a cycle on top of the same half cycle with every
    input at the grid's safe end, for any input vector) must not fail on the safe one nor pass on the
    unsafe one, and the boundary its margins give (interpolated linearly to 0) must be the table's;
  * internal power: the energy of the SET and RESET half cycles (phases and DC supply), mean over
    the input vectors; the input cell's static input: the DC supply's energy of its change; the
    output cell: its window's own cycle and the extra of a write;
  * capacitance: the charge each input's source delivers while it becomes valid, the charge a SET
    draws from each rail (the rails' pins), a passing phase's charge when it moves alone, / VDD;
  * leakage: DC power at rest from every source (and in each `when` state).

The phase variants p1..p4 (and the inverter, the buffer with its input's wires exchanged) share a
core (liberty.core_groups): every cell runs its own short default cycles (delays, transitions,
energy, capacitance, leakage: every table value of every cell at the chosen point), and the setup and
hold benches run once for each distinct set of constraint values within a core group. Tolerances
(TOLERANCE, CONSTRAINT_TOLERANCE) are stated once; they are not widened to pass.
"""
import hashlib
import itertools
import json
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import cells
from . import template as T
from .env import BUILD, SetupError, fresh_run_dir, pdk_root
from .sim import CORNERS as MODEL_SECTIONS
from .sim import SimError, pex_netlist, run_ngspice, subckt_pins


# ------------------------------------------------------------------------------ tolerances
# Each relative to the simulated value (energy: to the scale of the cell's two half cycles, see
# _energy_scale). Measured with the committed files (docs/liberty.md, "The independent check"): the
# largest disagreements are 7 % (a 1 ps difference on the fast corner's 20 ps delays of a variant that
# shares its reference's tables), 7 % on a capacitance, 3 % on an energy. A halved table is 50 % off,
# the least of the input vectors where the worst is tabled 30-60 % (NAND2, MAJ3 delays).
TOLERANCE = {"delay": 0.08, "transition": 0.08, "capacitance": 0.08, "leakage": 0.05, "energy": 0.08}
SWING = 0.05           # the library's criterion (docs/liberty.md): an output within 5 % of VDD of its level
MARGIN = 0.10          # ... a delay at most 10 % longer, at most 10 % of the mean dissipation a cycle more
GRID_STEP = 0.125      # the constraint grids' step, in ramps (docs/liberty.md: T/8)
# A setup or hold table is the boundary of that criterion as docs/liberty.md defines it: its margin
# interpolated linearly to 0 between the grid point where it last passes and the next. The check
# evaluates the criterion at the grid points on either side of the table's value and interpolates its
# own margins the same way; the boundary must lie within CONSTRAINT_TOLERANCE of the table. A margin
# within ZERO_MARGIN of 0 is 0 (two benches differ by ~0.01 there; a table on a grid point is one
# whose margin was ~0 on it): the boundary is that grid point.
CONSTRAINT_TOLERANCE = 0.03   # ramps (a quarter of the grid step)
ZERO_MARGIN = 0.03            # the criterion's margin (-0.09 when nothing moves)
# The sweeps' safe ends (docs/liberty.md), in ramps: inputs valid 0.875 T before the edge; idle 1 T
# after it (1.25 T for the pipelined MAJ3 and the retractile cells, the long hold grid); the output
# cell's wires valid 1 T before its window's falling edge.
SAFE_SETUP, SAFE_HOLD, SAFE_LONG_HOLD, SAFE_OUT_SETUP = 0.875, 1.0, 1.25, 1.0
LONG_HOLD = ("crl_maj3", "rbuf", "rxor2", "rmaj3", "rin")
MAX_STEP = 0.1         # ngspice max step, in ramps (the step study of docs/liberty.md)


class LibertyError(ValueError):
    """The file cannot be read as this library's Liberty (a parse error, a missing group)."""


# ------------------------------------------------------------------------------ Liberty, read
_TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\r?\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)       # simple attributes: name -> value (unquoted)
    complex: list = field(default_factory=list)     # complex attributes: (name, [args])
    groups: list = field(default_factory=list)

    def sub(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def cx(self, name):
        return [a for n, a in self.complex if n == name]


def parse_liberty(text: str) -> Group:
    """A Liberty file as nested groups (any Liberty syntax of groups, simple and complex attributes)."""
    toks = [t for t in _TOKEN.findall(text) if t.strip() and not t.startswith("/*") and not t.startswith("\\")]
    if "".join(_TOKEN.findall(text)) != text:
        raise LibertyError("unreadable characters in the file")
    pos = 0

    def unq(t):
        return t[1:-1] if t.startswith('"') else t

    def body(g, top=False):
        nonlocal pos
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                if top:
                    raise LibertyError("unbalanced '}'")
                pos += 1
                return
            name = t
            pos += 1
            if pos >= len(toks):
                raise LibertyError(f"file ends after '{name}'")
            if toks[pos] == ":":
                pos += 1
                vals = []
                while pos < len(toks) and toks[pos] not in (";", "}"):
                    vals.append(unq(toks[pos]))
                    pos += 1
                if pos < len(toks) and toks[pos] == ";":
                    pos += 1
                g.attrs[name] = " ".join(vals)
            elif toks[pos] == "(":
                pos += 1
                args, cur = [], []
                while pos < len(toks) and toks[pos] != ")":
                    if toks[pos] == ",":
                        args.append(" ".join(cur))
                        cur = []
                    else:
                        cur.append(unq(toks[pos]))
                    pos += 1
                if pos >= len(toks):
                    raise LibertyError(f"'{name} (' not closed")
                if cur or args:
                    args.append(" ".join(cur))
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sub = Group(name, args)
                    body(sub)
                    g.groups.append(sub)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.complex.append((name, args))
            else:
                raise LibertyError(f"unexpected '{toks[pos]}' after '{name}'")
        if not top:
            raise LibertyError(f"group {g.kind} ({', '.join(g.args)}) not closed")

    root = Group("root", [])
    body(root, top=True)
    libs = root.sub("library")
    if len(libs) != 1:
        raise LibertyError("no single library group")
    return libs[0]


def _numbers(s):
    return [float(x) for x in s.replace(",", " ").split()]


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit(text, base):
    m = re.fullmatch(r"\s*([0-9.]+)\s*([fpnumk]?)" + base + r"\s*", text or "")
    if not m:
        raise LibertyError(f"unit '{text}' not understood (expected a multiple of {base})")
    return float(m.group(1)) * _SCALE[m.group(2)]


@dataclass
class Table:
    kind: str
    var: list            # variable names, in index order
    index: list          # [index_1, index_2] in the file's units
    values: np.ndarray

    def at(self, **point):
        """Value at the point (variable name -> value in the file's units), interpolated (and
        extrapolated) linearly in each variable as a table-lookup tool does."""
        x = [point[v] for v in self.var]
        v = self.values
        if len(self.var) == 1:
            return float(_lin(self.index[0], v.reshape(-1), x[0]))
        col = np.array([_lin(self.index[1], v[i, :], x[1]) for i in range(v.shape[0])])
        return float(_lin(self.index[0], col, x[0]))


def _lin(xs, ys, x):
    xs, ys = list(xs), list(ys)
    if len(xs) == 1:
        return ys[0]
    i = max(0, min(len(xs) - 2, int(np.searchsorted(xs, x)) - 1))
    return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])


class Library:
    """The parts of a Liberty file the check reads: units, thresholds, templates, cells."""

    def __init__(self, text: str, path=None):
        self.path = path
        g = parse_liberty(text)
        self.g = g
        a = g.attrs
        try:
            self.time = _unit(a["time_unit"], "s")
            self.volt = _unit(a["voltage_unit"], "V")
            self.leak = _unit(a["leakage_power_unit"], "W")
            cap = g.cx("capacitive_load_unit")[0]
            self.cap = float(cap[0]) * {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}[cap[1].strip().lower()]
            self.energy = self.cap * self.volt ** 2         # internal power tables: C V^2
            self.th = {k: float(a[k]) / 100 for k in (
                "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")}
            self.derate = float(a.get("slew_derate_from_library", 1.0))
        except (KeyError, IndexError, ValueError) as e:
            raise LibertyError(f"library header: {e}")
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for t in g.sub(kind):
                var = [t.attrs[f"variable_{i}"] for i in (1, 2, 3) if f"variable_{i}" in t.attrs]
                idx = [_numbers(t.cx(f"index_{i}")[0][0]) for i in range(1, len(var) + 1)]
                self.templates[t.args[0]] = (var, idx)
        self.cells = {c.args[0]: c for c in g.sub("cell")}

    def table(self, grp: Group):
        name = grp.args[0] if grp.args else None
        if name not in self.templates:
            raise LibertyError(f"{grp.kind}: unknown template '{name}'")
        var, idx = self.templates[name]
        idx = [(_numbers(grp.cx(f"index_{i}")[0][0]) if grp.cx(f"index_{i}") else idx[i - 1])
               for i in range(1, len(var) + 1)]
        vals = grp.cx("values")
        if not vals:
            raise LibertyError(f"{grp.kind}: no values")
        rows = np.array([_numbers(r) for r in vals[0]])
        shape = tuple(len(i) for i in idx)
        if rows.size != int(np.prod(shape)):
            raise LibertyError(f"{grp.kind} ({name}): {rows.size} values for a {'x'.join(map(str, shape))} table")
        return Table(grp.kind, var, idx, rows.reshape(shape))

    def validate(self, names):
        """Every table of the named cells read once, before anything is extracted or simulated: a value
        that is not a number, a table of the wrong size or an unknown template is one LibertyError."""
        def walk(grp, where):
            for g in grp.groups:
                if g.cx("values"):
                    try:
                        self.table(g)
                    except ValueError as e:         # float() of a non-number, or the LibertyError above
                        raise LibertyError(f"{where}: {g.kind}: {e}")
                walk(g, where)
        for n in names:
            if n in self.cells:
                walk(self.cells[n], f"cell {n}")


# ------------------------------------------------------------------------------ the cells' logic (docs/liberty.md)
def _maj(*v):
    return int(sum(v) >= 2)


# family -> (input signals, Y as a function of their values); YB is its complement
LOGIC = {"crl_buf": ("A", lambda a: a), "crl_inv": ("A", lambda a: 1 - a),
         "crl_nand2": ("AB", lambda a, b: 1 - (a & b)), "crl_maj3": ("ABC", _maj), "crl_sink": ("A", lambda a: a),
         "rbuf": ("A", lambda a: a), "rxor2": ("AB", lambda a, b: a ^ b), "rmaj3": ("ABC", _maj),
         "rin": (("IN",), lambda a: a), "rout": ("A", lambda a: a)}
KIND = {"crl_buf": "crl", "crl_inv": "crl", "crl_nand2": "crl", "crl_maj3": "crl", "crl_sink": "sink",
        "rbuf": "held", "rxor2": "held", "rmaj3": "held", "rin": "held", "rout": "out",
        "tap": "static", "fill": "static"}
OUTS = ("Y_N", "Y_P", "YB_N", "YB_P")

# The cycle of each kind, in ramps T (edges are the phases' 50 % points):
#   crl  : SET inputs valid 1 T before the SET edge (up), idle after the split S; RESET inputs valid
#          1 T before the RESET edge (dn), idle 1.5 T after it
#   sink : no RESET inputs; the two other phases move a quarter period from its rails (the clears)
#   held : retractile cells and the input cell: inputs held until after the falling edge
#   out  : the output cell: window (TOP) up, wires valid, write, wires idle, window down
# S splits the SET (rise) half from the RESET (retract) half; samples: S (SET levels), L (rest).
CYCLES = {
    "crl": dict(L=8.25, up=2.0, S=4.0, dn=6.0, set_valid=1.0, set_idle=2.5, reset_valid=1.0, reset_idle=1.5),
    "sink": dict(L=9.5, up=2.0, S=4.0, dn=6.0, set_valid=1.0, set_idle=3.0, move=4.5, back=8.5),
    "held": dict(L=7.25, up=2.0, S=4.0, dn=5.0, set_valid=1.0, set_idle=1.5),
    "out": dict(L=10.0, up=1.0, S=4.5, dn=6.5, valid_at=2.5, idle_at=5.0, late_idle=2.0),
}


def kind(name):
    fam = cells.family(name)
    if fam not in KIND:
        raise SimError(f"{name}: the Liberty check has no bench for cell family '{fam}'")
    return KIND[fam]


def rails(name):
    """TOP, BOT and the two other phases NXT (a quarter period after TOP) and PRV."""
    top, bot = T.PHASE_PAIRS[cells.variant(name)]
    i = T.PHASES.index(top)
    return top, bot, T.PHASES[(i + 1) % 4], T.PHASES[(i + 3) % 4]


def signals(name):
    sig, _ = LOGIC[cells.family(name)]
    return list(sig) if isinstance(sig, str) else list(sig)


def y_of(name, vec):
    return LOGIC[cells.family(name)][1](*vec)


def vectors(name):
    return list(itertools.product((0, 1), repeat=len(signals(name))))


def set_levels(name, vec):
    y = y_of(name, vec)
    return {"Y_N": y, "Y_P": 1 - y, "YB_N": 1 - y, "YB_P": y}


def rest(wire):
    return 0 if wire.endswith("_N") else 1


def signal_wires(sig, value):
    return {f"{sig}_N": value, f"{sig}_P": 1 - value, f"{sig}B_N": 1 - value, f"{sig}B_P": value}


# ------------------------------------------------------------------------------ the bench
class BenchError(ValueError):
    """A stimulus that cannot be drawn (transitions overlapping or outside their cycle)."""


@dataclass
class Cyc:
    vector: tuple
    block: str                        # "warm", "default", "ref", "restore" or a test block's name
    times: dict = field(default_factory=dict)   # input pin -> (valid 50 %, leave 50 % or None), in T from the cycle's start


@dataclass
class Bench:
    name: str
    kind: str
    T: float                          # ramp, s
    load: float                       # F on each output
    vdd: float
    cycles: list
    pins: list                        # driven pins (inputs and phases)
    inputs: list                      # signal input pins
    extra: list = field(default_factory=list)   # segments after the cycles: (name, start in T, length in T)

    @property
    def c(self):
        return CYCLES[self.kind]

    def t0(self, k):
        return k * self.c["L"] * self.T

    def end_cycles(self):
        return len(self.cycles) * self.c["L"]


def input_pins(name, pins):
    """The signal inputs of a cell (its subckt's pins but the outputs, the phases and the supplies)."""
    return [p for p in pins if p not in OUTS + ("Q", "VDD", "VSS") and p not in T.PHASES]


def reset_pin(p):
    return p.startswith("R") and p[1:] in _set_wire_names()


def _set_wire_names():
    out = set()
    for sig in ("A", "B", "C"):
        out |= set(signal_wires(sig, 0))
    return out


def wire_level(name, pin, vec):
    """The level a vector gives an input wire (a RESET copy: as its SET wire; the static IN: its value)."""
    sigs = signals(name)
    if pin in sigs:                      # a static input
        return vec[sigs.index(pin)]
    base = pin[1:] if reset_pin(pin) else pin
    for s, v in zip(sigs, vec):
        lv = signal_wires(s, v)
        if base in lv:
            return lv[base]
    raise BenchError(f"{name}: input pin {pin} belongs to no signal of {sigs}")


def default_times(name, pin, bk):
    c = CYCLES[bk]
    if bk == "out":
        return (c["valid_at"], c["idle_at"])
    if pin in signals(name):             # the static input: changes at the SET inputs' time, holds
        return (c["up"] - c["set_valid"], None)
    if reset_pin(pin):
        return (c["dn"] - c["reset_valid"], c["dn"] + c["reset_idle"])
    if bk == "held":
        return (c["up"] - c["set_valid"], c["dn"] + c["set_idle"])
    return (c["up"] - c["set_valid"], c["up"] + c["set_idle"])


def safe_times(name, pin, bk):
    """Every input at its sweep's safe end (docs/liberty.md)."""
    c = CYCLES[bk]
    h = SAFE_LONG_HOLD if cells.family(name) in LONG_HOLD else SAFE_HOLD
    if bk == "out":
        return (c["dn"] - SAFE_OUT_SETUP, c["dn"] + c["late_idle"])
    if reset_pin(pin):
        return (c["dn"] - SAFE_SETUP, c["dn"] + h)
    if bk == "held":
        return (c["up"] - SAFE_SETUP, c["dn"] + h)
    return (c["up"] - SAFE_SETUP, c["up"] + h)


def edges(name, bk):
    """Each phase's edges in a cycle: {(pin, 'rise'|'fall'): 50 % time in T from the cycle's start}."""
    top, bot, nxt, prv = rails(name)
    c = CYCLES[bk]
    e = {(top, "rise"): c["up"], (top, "fall"): c["dn"], (bot, "fall"): c["up"], (bot, "rise"): c["dn"]}
    if bk == "sink":
        e.update({(nxt, "rise"): c["move"], (prv, "fall"): c["move"], (nxt, "fall"): c["back"], (prv, "rise"): c["back"]})
    return e


def moving_phases(name, bk):
    return sorted({ph for ph, _ in edges(name, bk)})


class _Wave:
    def __init__(self, level):
        self.pts = [(0.0, level)]

    def ramp(self, t_mid, to, T_, pin):
        a = t_mid - T_ / 2
        t_last, v_last = self.pts[-1]
        if abs(v_last - to) < 1e-12:
            return
        if a < t_last - 1e-15:
            raise BenchError(f"{pin}: a transition at {a * 1e9:.3f} ns overlaps the one before it")
        if a > t_last + 1e-15:
            self.pts.append((a, v_last))
        self.pts.append((a + T_, to))

    def pwl(self, t_end):
        pts = self.pts + [(t_end, self.pts[-1][1])] if t_end > self.pts[-1][0] + 1e-15 else self.pts
        return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


PASSING_SEGMENT = 5.0     # T: each passing phase moved alone (capacitance), rails at rest
IN_SEGMENT = 6.0          # T: the static input's change with the rails at rest (its energy)


def stimulus(b: Bench):
    """PWL of every driven pin."""
    name, bk, T_, V = b.name, b.kind, b.T, b.vdd
    c = b.c
    top, bot, nxt, prv = rails(name)
    waves = {top: _Wave(0.0), bot: _Wave(V), nxt: _Wave(0.0), prv: _Wave(V)}
    sigs = signals(name)
    for p in b.inputs:
        waves[p] = _Wave((0 if p in sigs else rest(p)) * V)
    events = {p: [] for p in waves}
    static = [p for p in b.inputs if p in sigs]
    last = {p: 0 for p in static}
    for k, cy in enumerate(b.cycles):
        t0 = k * c["L"]
        for (ph, d), t in edges(name, bk).items():
            events[ph].append((t0 + t, V if d == "rise" else 0.0))
        for p in b.inputs:
            valid, leave = cy.times[p]
            lv = wire_level(name, p, cy.vector)
            if p in static:
                events[p].append((t0 + valid, lv * V))
                last[p] = lv
                if leave is not None:
                    events[p].append((t0 + leave, (1 - lv) * V))
                    last[p] = 1 - lv
                continue
            if lv == rest(p):
                continue
            if not (0.5 <= valid and (leave is None or valid + 1.0 <= leave) and (leave or 0) + 0.5 <= c["L"]):
                raise BenchError(f"{p}: valid at {valid:.3f} T, idle at {leave:.3f} T does not fit its cycle "
                                 f"(0 .. {c['L']:g} T)")
            events[p].append((t0 + valid, lv * V))
            events[p].append((t0 + leave, rest(p) * V))
    t = b.end_cycles()
    for seg, start, length in b.extra:
        if seg == "passing":                 # NXT up alone, then PRV down alone (and back)
            events[nxt] += [(start + 1.0, V), (start + 4.0, 0.0)]
            events[prv] += [(start + 2.5, 0.0), (start + 4.0, V)]
        if seg == "in":                      # the static input's change, rails at rest
            for p in static:
                lv = last[p]
                events[p] += [(start + 1.0, (1 - lv) * V), (start + 4.0, lv * V)]
        t = max(t, start + length)
    for p, ev in events.items():
        for tm, v in sorted(ev, key=lambda x: x[0]):
            waves[p].ramp(tm * T_, v, T_, p)
    return {p: w.pwl(t * T_) for p, w in waves.items()}, t * T_


def deck(b: Bench, netlist: Path, corner, folder: Path):
    pins = subckt_pins(netlist, b.name)
    pwl, t_end = stimulus(b)
    outs = [o for o in OUTS + ("Q",) if o in pins]
    sources = ["VDD"] + sorted(pwl)
    lines = [f"* gilt-ramp independent Liberty check: {b.name}, {corner.tag}, ramp {b.T * 1e9:g} ns, "
             f"load {b.load * 1e15:g} fF, {len(b.cycles)} cycles",
             f".lib {pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {MODEL_SECTIONS[corner.key]}",
             f".include {netlist}", f".temp {corner.temp:g}",
             ".option method=gear reltol=1e-4 chgtol=1e-16",
             f"VVDD VDD 0 {b.vdd:g}", "VVSS VSS 0 0"]
    lines += [f"V{p} {p} 0 {pwl[p]}" for p in sorted(pwl)]
    missing = [p for p in pins if p not in pwl and p not in outs and p not in ("VDD", "VSS")]
    if missing:
        raise BenchError(f"{b.name}: pins {missing} are not driven by the bench")
    lines.append(f"Xdut {' '.join(pins)} {b.name}")
    lines += [f"CL{o} {o} VSS {b.load:.6e}" for o in outs]
    wave, leak = folder / "wave.txt", folder / "leak.txt"
    step = b.T * MAX_STEP
    save = ([f"v({p.lower()})" for p in outs + sorted(pwl)] + [f"i(v{s.lower()})" for s in sources])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              f"wrdata {leak} " + " ".join(f"v({s.lower()}) i(v{s.lower()})" for s in sources),
              f"tran {step:.4e} {t_end:.6e} 0 {step:.4e}", f"wrdata {wave} {' '.join(save)}", "quit", ".endc", ".end"]
    d = folder / "check.cir"
    d.write_text("\n".join(lines) + "\n")
    return d, wave, leak


def _read(path: Path):
    """ngspice wrdata (wr_singlescale, wr_vecnames): {vector name: array}."""
    if not path.exists():
        raise SimError(f"ngspice wrote no {path.name}; see {path.parent}/ngspice.log")
    lines = path.read_text().splitlines()
    head = lines[0].split()
    data = np.array([[float(x) for x in l.split()] for l in lines[1:] if l.strip()])
    if data.ndim != 2 or data.shape[1] != len(head):
        raise SimError(f"{path}: unexpected ngspice output")
    return {h.lower(): data[:, i] for i, h in enumerate(head)}


@dataclass
class Sim:
    bench: Bench
    t: np.ndarray
    w: dict
    leak: dict
    seconds: float
    lib: "Library" = None

    def v(self, pin):
        return self.w[f"v({pin.lower()})"]

    def i(self, src):
        return self.w[f"i(v{src.lower()})"]

    def cross(self, pin, level, direction, a, b):
        """First time in [a, b] (s) at which pin crosses level (V) going up ('rise') or down; None."""
        t, v = self.t, self.v(pin) - level
        i0 = max(0, int(np.searchsorted(t, a)) - 1)
        i1 = min(len(t) - 1, int(np.searchsorted(t, b)) + 1)
        for i in range(i0, i1):
            x, y = v[i], v[i + 1]
            hit = (x < 0 <= y) if direction == "rise" else (x > 0 >= y)
            if hit:
                tc = t[i] + (t[i + 1] - t[i]) * (0 - x) / (y - x)
                if a <= tc <= b:
                    return float(tc)
        return None

    def at(self, pin, when):
        return float(np.interp(when, self.t, self.v(pin)))

    def _cum(self, y):
        return np.concatenate([[0.0], np.cumsum((y[1:] + y[:-1]) / 2 * np.diff(self.t))])

    def energy(self, a, b, sources=None):
        """Energy (J) delivered over [a, b] (s) by the DC supply and the phases that move in the cell's
        cycle (its rails; the pipeline end's two other phases too, which gate its clears), or by the
        sources given. A phase held at rest only exchanges its coupling charge, nothing over a cycle:
        docs/liberty.md books the energy "drawn from both phases and the clamps' VDD"."""
        key = tuple(sources or ())
        if key not in self.__dict__.setdefault("_ecum", {}):
            srcs = sources or ["VDD"] + moving_phases(self.bench.name, self.bench.kind)
            p = sum(-self.v(s) * self.i(s) if s != "VDD" else -self.bench.vdd * self.i(s) for s in srcs)
            self._ecum[key] = self._cum(p)
        cum = self._ecum[key]
        return float(np.interp(b, self.t, cum) - np.interp(a, self.t, cum))

    def charge(self, src, a, b):
        """Charge (C) a source delivers into the circuit over [a, b] (s)."""
        cum = self.__dict__.setdefault("_qcum", {})
        if src not in cum:
            cum[src] = self._cum(-self.i(src))
        return float(np.interp(b, self.t, cum[src]) - np.interp(a, self.t, cum[src]))


def simulate(b: Bench, netlist: Path, corner, folder: Path) -> Sim:
    folder = fresh_run_dir(folder)
    d, wave, leak = deck(b, netlist, corner, folder)
    secs = run_ngspice(d, cpu=True)
    w = _read(wave)
    lk = _read(leak)
    return Sim(b, w["time"] if "time" in w else w[list(w)[0]], w, {k: float(v[0]) for k, v in lk.items()}, secs)


def op_leakage(name, netlist: Path, corner, vdd, state: dict, folder: Path):
    """DC power (W) at rest with the given static levels ({pin: 0/1}) or held states ({node: 0/1},
    set by .nodeset and checked afterwards); (power, the nodes' levels, CPU s)."""
    folder = fresh_run_dir(folder)
    pins = subckt_pins(netlist, name)
    top, bot, nxt, prv = rails(name)
    lv = {top: 0.0, bot: vdd, nxt: 0.0, prv: vdd}
    for p in input_pins(name, pins):
        lv[p] = (state[p] if p in state else (0 if p in signals(name) else rest(p))) * vdd
    nodes = {k: v for k, v in state.items() if k not in lv}
    lines = [f"* gilt-ramp independent Liberty check, leakage: {name} {corner.tag} {state}",
             f".lib {pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {MODEL_SECTIONS[corner.key]}",
             f".include {netlist}", f".temp {corner.temp:g}", f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0"]
    lines += [f"V{p} {p} 0 {v:g}" for p, v in sorted(lv.items())]
    lines.append(f"Xdut {' '.join(pins)} {name}")
    if nodes:
        lines.append(".nodeset " + " ".join(f"v({k.lower()})={v * vdd:g}" for k, v in nodes.items()))
    out = folder / "op.txt"
    srcs = ["VDD"] + sorted(lv)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              f"wrdata {out} " + " ".join(f"i(v{s.lower()})" for s in srcs) + "".join(f" v({k.lower()})" for k in nodes),
              "quit", ".endc", ".end"]
    d = folder / "op.cir"
    d.write_text("\n".join(lines) + "\n")
    secs = run_ngspice(d, cpu=True)
    r = {k: float(v[0]) for k, v in _read(out).items()}
    volts = dict(lv, VDD=vdd)
    power = sum(-volts[s] * r[f"i(v{s.lower()})"] for s in srcs)
    return power, {k: r[f"v({k.lower()})"] / vdd for k in nodes}, secs


# ------------------------------------------------------------------------------ what the file says of a cell
EDGE_TYPES = {"rising_edge": "rise", "falling_edge": "fall"}
COMB_TYPES = ("combinational", "combinational_rise", "combinational_fall")
ARC_TABLES = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
              "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall")}


@dataclass
class Claim:
    pin: str
    mode: str            # setup | hold
    related: str
    edge: str            # rise | fall (the related pin's edge)
    pin_dir: str         # rise | fall (the constrained pin's transition)
    value: float         # s, at the check's point
    ttype: str


class LibCell:
    """One cell group of a Liberty file, read for the check at one point of its tables."""

    def __init__(self, lib: Library, name, at=None):
        """at: the indices (ramp, load) of the point in the delay tables' index (default the middle)."""
        if name not in lib.cells:
            raise LibertyError(f"no cell group {name}")
        self.lib, self.name, self.g = lib, name, lib.cells[name]
        self.pins = {p.args[0]: p for p in self.g.sub("pin")}
        self.slew = self.load = None
        arcs = [(p, t) for p in self.pins.values() for t in p.sub("timing")
                if t.attrs.get("timing_type", "combinational") in tuple(EDGE_TYPES) + COMB_TYPES]
        for p, t in arcs:
            for tg in t.groups:
                if tg.kind in ARC_TABLES:
                    tab = lib.table(tg)
                    if "input_net_transition" not in tab.var or "total_output_net_capacitance" not in tab.var:
                        raise LibertyError(f"{name}.{p.args[0]} {tg.kind}: variables {tab.var}")
                    i_s, i_c = tab.var.index("input_net_transition"), tab.var.index("total_output_net_capacitance")
                    a, b = at or (len(tab.index[i_s]) // 2, len(tab.index[i_c]) // 2)
                    self.slew = tab.index[i_s][a]
                    self.load_file = tab.index[i_c][b]
                    break
            if self.slew is not None:
                break
        if self.slew is not None:
            th = lib.th
            if (th["slew_lower_threshold_pct_rise"], th["slew_upper_threshold_pct_rise"]) != \
                    (th["slew_lower_threshold_pct_fall"], th["slew_upper_threshold_pct_fall"]) or lib.derate != 1.0:
                raise LibertyError("slew thresholds differ for rise and fall, or slew_derate_from_library != 1: "
                                   "not supported by the check")
            frac = th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]
            self.T = self.slew * lib.time / frac          # the linear ramp (0-100 %) whose slew that is
            self.load = self.load_file * lib.cap

    def point(self):
        return {"input_net_transition": self.slew, "related_pin_transition": self.slew,
                "constrained_pin_transition": self.slew, "input_transition_time": self.slew,
                "total_output_net_capacitance": self.load_file}

    def value(self, grp):
        return self.lib.table(grp).at(**self.point())

    def arcs(self):
        """[(output pin, related pin, timing_type, timing_sense, table kind, value in s or None)]"""
        out = []
        for pn, p in self.pins.items():
            for t in p.sub("timing"):
                tt = t.attrs.get("timing_type", "combinational")
                if tt not in tuple(EDGE_TYPES) + COMB_TYPES:
                    continue
                for tg in t.groups:
                    if tg.kind in ARC_TABLES:
                        out.append((pn, t.attrs.get("related_pin", ""), tt, t.attrs.get("timing_sense", ""), tg.kind,
                                    self.value(tg) * self.lib.time))
        return out

    def claims(self, pin):
        out = []
        p = self.pins.get(pin)
        for t in (p.sub("timing") if p else []):
            tt = t.attrs.get("timing_type", "")
            m = re.fullmatch(r"(setup|hold)_(rising|falling)", tt)
            if not m:
                continue
            for tg in t.groups:
                if tg.kind in ("rise_constraint", "fall_constraint"):
                    out.append(Claim(pin, m.group(1), t.attrs.get("related_pin", ""),
                                     "rise" if m.group(2) == "rising" else "fall", tg.kind.split("_")[0],
                                     self.value(tg) * self.lib.time, tt))
        return out

    def powers(self, pin):
        """[(related pin or None, rise_power|fall_power, J)]"""
        p = self.pins.get(pin)
        out = []
        for ip in (p.sub("internal_power") if p else []):
            for tg in ip.groups:
                if tg.kind in ("rise_power", "fall_power"):
                    out.append((ip.attrs.get("related_pin"), tg.kind, self.value(tg) * self.lib.energy))
        return out

    def capacitance(self, pin):
        p = self.pins.get(pin)
        if p is None or "capacitance" not in p.attrs:
            return None
        return float(p.attrs["capacitance"]) * self.lib.cap

    def leakage(self):
        cl = self.g.attrs.get("cell_leakage_power")
        whens = [(lp.attrs.get("when"), float(lp.attrs["value"]) * self.lib.leak) for lp in self.g.sub("leakage_power")]
        return (None if cl is None else float(cl) * self.lib.leak), whens


def role(name, pin):
    top, bot, nxt, prv = rails(name)
    return {top: "TOP", bot: "BOT", nxt: "NXT", prv: "PRV"}.get(pin, pin)


def claim_key(lc: LibCell, inputs):
    """What a cell's setup/hold tables claim, with its phases named by role: two cells of one core with
    the same key need one bracket run."""
    return tuple(sorted((c.pin, c.mode, role(lc.name, c.related), c.edge, c.pin_dir, round(c.value * 1e15))
                        for p in inputs for c in lc.claims(p)))


# ------------------------------------------------------------------------------ results
@dataclass
class Entry:
    cell: str
    corner: str
    type: str            # delay, transition, energy, setup, hold, capacitance, leakage, cell
    what: str
    ok: bool
    text: str
    sim: float = None    # the simulated value (SI units), the table's, and the least over the vectors
    table: float = None
    least: float = None

    def line(self):
        return f"{self.cell} {self.corner} {self.type} {self.what}: {self.text}: {'ok' if self.ok else 'FAIL'}"


def _cmp(cell, corner, typ, what, sim, table, unit, scale=None, note=""):
    """Entry comparing a simulated value with the table's, relative to |sim| (or to a scale)."""
    f = {"s": (1e12, "ps"), "F": (1e15, "fF"), "J": (1e15, "fJ"), "W": (1e12, "pW")}[unit]
    ref = abs(scale if scale is not None else sim)
    if sim is None or table is None:
        return Entry(cell, corner, typ, what, False, f"simulated {sim}, table {table}")
    err = abs(table - sim) / ref if ref > 0 else (0.0 if table == sim else float("inf"))
    tol = TOLERANCE[typ]
    return Entry(cell, corner, typ, what, err <= tol,
                 f"simulated {sim * f[0]:.3f} {f[1]}{note}, table {table * f[0]:.3f} {f[1]}: "
                 f"{err * 100:.1f} %{' of ' + format(ref * f[0], '.3f') + ' ' + f[1] if scale is not None else ''} "
                 f"(limit {tol * 100:g} %)", sim, table)


# ------------------------------------------------------------------------------ setup and hold: where the tables put each input
TESTS = {   # kind -> [(test, mode, inputs ("set" | "reset" | "all"), half the test can break)]
    "crl": [("set_setup", "setup", "set", "set"), ("reset_setup", "setup", "reset", "reset"),
            ("set_hold", "hold", "set", "set"), ("reset_hold", "hold", "reset", "reset")],
    "sink": [("set_setup", "setup", "set", "set"), ("set_hold", "hold", "set", "set")],
    "held": [("set_setup", "setup", "set", "set"), ("set_hold", "hold", "set", "reset")],
    "out": [("set_setup", "setup", "set", "cycle")],
}
# The bench's blocks after the reference, each (name, A | B, tests) or a restoring cycle: the setup
# tests of SET and RESET inputs share their cycles (each half answers for its inputs); so do the hold
# tests at their passing points (A), while each failing point (B) has cycles of its own, so that a
# SET half broken on purpose cannot fail the RESET half's test in its place.
BLOCKS = {"crl": [("late", "A", ("set_setup", "reset_setup")), ("late", "B", ("set_setup", "reset_setup")), "restore",
                  ("hold", "A", ("set_hold", "reset_hold")), ("set_hold", "B", ("set_hold",)), "restore",
                  ("reset_hold", "B", ("reset_hold",))],
          "sink": [("late", "A", ("set_setup",)), ("late", "B", ("set_setup",)), "restore",
                   ("hold", "A", ("set_hold",)), ("hold", "B", ("set_hold",))],
          "held": [("late", "A", ("set_setup",)), ("late", "B", ("set_setup",)), "restore",
                   ("hold", "A", ("set_hold",)), ("hold", "B", ("set_hold",))],
          "out": [("late", "A", ("set_setup",)), ("late", "B", ("set_setup",))]}


def block_of(bk, test, stage):
    """The label of the cycles that hold a test's A or B point."""
    return next(f"{b[0]}.{b[1]}" for b in BLOCKS[bk] if b != "restore" and b[1] == stage and test in b[2])


def directions(name, pin, mode):
    """The transitions of an input that a setup (it becomes valid) or hold (it leaves) constrains."""
    if pin in signals(name):
        return ("rise", "fall")                    # the static input changes either way
    valid = "rise" if pin.endswith("_N") else "fall"
    leave = "fall" if valid == "rise" else "rise"
    return (valid,) if mode == "setup" else (leave,)


@dataclass
class Placement:
    test: str
    mode: str
    pins: list
    half: str
    times: dict = field(default_factory=dict)    # (pin, dir) -> (A time, B time), T from the cycle's start
    problems: list = field(default_factory=list)
    values: dict = field(default_factory=dict)   # (pin, dir) -> [(claim, value in T)]


def place(lc: LibCell, name, bk, inputs):
    """Each test's inputs placed where the file's setup/hold tables put them (A: the least
    conservative table value of each transition; B: the most conservative one, one grid step toward
    the unsafe side)."""
    out = []
    ed = edges(name, bk)
    for test, mode, which, half in TESTS[bk]:
        pins = [p for p in inputs if (which == "reset") == reset_pin(p)]
        pl = Placement(test, mode, pins, half)
        for p in pins:
            cl = [c for c in lc.claims(p) if c.mode == mode]
            dirs = directions(name, p, mode)
            for c in cl:
                if c.pin_dir not in dirs:
                    pl.problems.append(f"{p}: {c.ttype} {c.pin_dir}_constraint against {c.related} constrains its "
                                       f"{c.pin_dir}, but {p} {'becomes valid' if mode == 'setup' else 'leaves'} "
                                       f"{' or '.join({'rise': 'rising', 'fall': 'falling'}[d] for d in dirs)}")
            for d in dirs:
                mine = [c for c in cl if c.pin_dir == d]
                if not mine:
                    pl.problems.append(f"{p}: no {mode} table for its {d}")
                    continue
                ts = []
                for c in mine:
                    e = ed.get((c.related, c.edge))
                    if e is None:
                        pl.problems.append(f"{p}: {c.ttype} against {c.related}, which has no {c.edge}ing edge in "
                                           f"{name}'s cycle")
                        continue
                    v = c.value / lc.T
                    pl.values.setdefault((p, d), []).append((c, v))
                    g = grid_bracket(v)                     # the grid points on its safe and unsafe sides
                    ts.append(tuple(e - x if mode == "setup" else e + x for x in g))
                if ts:      # A: the least safe of the claims' passing points; B: the safest failing one
                    pl.times[(p, d)] = ((max if mode == "setup" else min)(t[0] for t in ts),
                                        (min if mode == "setup" else max)(t[1] for t in ts))
        vals = {round(v, 6) for vs in pl.values.values() for _, v in vs}
        if len(vals) > 1:
            pl.problems.append("the inputs' tables differ (" + ", ".join(
                f"{p} {d} {v * lc.T * 1e9:.4f} ns" for (p, d), vs in sorted(pl.values.items()) for _, v in vs) +
                "): docs/liberty.md defines one boundary, every input of the kind moving together")
        out.append(pl)
    for p in inputs:          # a table of a kind the cell has none of (the output cell's wires: setup only)
        if bk == "out" and any(c.mode == "hold" for c in lc.claims(p)):
            out[0].problems.append(f"{p}: a hold table, but the output cell's wires have none (docs/liberty.md)")
    return out


def grid_bracket(v):
    """The grid points on either side of a setup or hold value v (in ramps, larger = safer; every grid
    is a multiple of T/8): (safe, unsafe)."""
    g = float(np.ceil(v / GRID_STEP - 1e-9) * GRID_STEP)
    return g, g - GRID_STEP


def boundary(v, m_safe, m_unsafe):
    """Where the check's own criterion puts the boundary, from its margins at the grid points around a
    table's value v (docs/liberty.md: interpolated linearly to 0): (ramps or None, why)."""
    gs, gu = grid_bracket(v)
    if m_safe > ZERO_MARGIN:
        return None, "fails on the safe side"
    if m_unsafe < -ZERO_MARGIN:
        return None, "passes on the unsafe side"
    if abs(m_safe) <= ZERO_MARGIN and abs(m_unsafe) <= ZERO_MARGIN:
        return v, "0 on both grid points"
    if abs(m_safe) <= ZERO_MARGIN:
        return gs, "0 on the safe grid point"
    if abs(m_unsafe) <= ZERO_MARGIN:
        return gu, "0 on the unsafe grid point"
    return gs - GRID_STEP * (0 - m_safe) / (m_unsafe - m_safe), "interpolated"


# ------------------------------------------------------------------------------ benches
def _idx_cyc(cyc, block):
    return [k for k, c in enumerate(cyc) if c.block == block]


def _cycle(name, bk, vec, block, inputs, times_of):
    return Cyc(vec, block, {p: times_of(p) for p in inputs})


def make_bench(name, lc: LibCell, pins, vdd, placements=None):
    """The cell's bench: a warm-up cycle, its default cycles (every input vector), and with placements
    the setup/hold blocks: the reference (every input at its safe end), then for each block the
    inputs where the tables put them (A) and one grid step beyond (B)."""
    bk = kind(name)
    inputs = input_pins(name, pins)
    vecs = vectors(name)
    static = [p for p in inputs if p in signals(name)]
    if bk == "out":
        dflt = [(1,), (1,), (0,), (0,)]        # a write of 1 over 0, the same again, 0 over 1, the same
        warm, tvecs = (0,), [(1,), (0,)]
    elif static:                               # each vector twice: its change, then a cycle without one
        dflt, warm, tvecs = [v for v in vecs for _ in (0, 1)], vecs[-1], vecs
    else:
        dflt, warm, tvecs = vecs, vecs[-1], vecs

    def dtimes(p):
        return default_times(name, p, bk)

    def stimes(p, leave_static=False):
        v, l = safe_times(name, p, bk)
        return (v, l if (p not in static or leave_static) else None)

    cyc = [_cycle(name, bk, warm, "warm", inputs, dtimes)]
    cyc += [_cycle(name, bk, v, "default", inputs, dtimes) for v in dflt]
    broken = []
    if placements:
        by_test = {pl.test: pl for pl in placements}
        cyc += [_cycle(name, bk, v, "ref", inputs, stimes) for v in tvecs]
        for blk in BLOCKS[bk]:
            if blk == "restore":
                cyc.append(_cycle(name, bk, tvecs[-1], "restore", inputs, stimes))
                continue
            block, stage, tests = blk
            ab = "AB".index(stage)
            pls = [by_test[t] for t in tests if t in by_test and not by_test[t].problems]
            if not pls:                # the tables already fail without a run
                continue
            hold = any(pl.mode == "hold" for pl in pls)
            if hold and static and not _idx_cyc(cyc, "ref_hold"):   # the static input's own reference,
                cyc += [_cycle(name, bk, v, "ref_hold", inputs, lambda p: stimes(p, True))   # leaving at
                        for v in tvecs]                                                      # the safe end
            block_cyc = []
            for v in tvecs:
                times = {}
                for p in inputs:
                    t = list(stimes(p, hold))
                    lv = wire_level(name, p, v)
                    for pl in pls:
                        if p not in pl.pins:
                            continue
                        if p in static:
                            d = ("rise" if lv else "fall") if pl.mode == "setup" else ("fall" if lv else "rise")
                        elif lv == rest(p):
                            continue
                        else:
                            d = directions(name, p, pl.mode)[0]
                        if (p, d) in pl.times:
                            t[0 if pl.mode == "setup" else 1] = pl.times[(p, d)][ab]
                    times[p] = tuple(t)
                block_cyc.append(Cyc(v, f"{block}.{stage}", times))
            b = Bench(name, bk, lc.T, lc.load, vdd, block_cyc, [], inputs)
            try:
                stimulus(b)
                cyc += block_cyc
            except BenchError as e:            # the tables' values give no stimulus: that block fails
                broken.append((f"{block}.{stage}", str(e)))
    extra = []
    t = len(cyc) * CYCLES[bk]["L"]
    if static:
        extra.append(("in", t, IN_SEGMENT))
        t += IN_SEGMENT
    extra.append(("passing", t, PASSING_SEGMENT))
    return Bench(name, bk, lc.T, lc.load, vdd, cyc, [], inputs, extra), broken


# ------------------------------------------------------------------------------ measurements on the waves
def _idx(b: Bench, block):
    return [k for k, c in enumerate(b.cycles) if c.block == block]


def arc_events(s: Sim, ks, rel, rel_dir, out, out_dir):
    """For each cycle in ks: the related pin's transition (rel_dir) and the output's following
    transition (out_dir): [(cycle, delay s, transition s)], delay between the file's input and output
    thresholds, transition between its slew thresholds (first crossings after the related pin's)."""
    b, lib = s.bench, s.lib
    V, T_, L = b.vdd, b.T, b.c["L"] * b.T
    res = []
    for k in ks:
        t0 = b.t0(k)
        te = s.cross(rel, lib.th[f"input_threshold_pct_{rel_dir}"] * V, rel_dir, t0, t0 + L)
        if te is None:
            continue
        back = s.cross(rel, lib.th[f"input_threshold_pct_{'fall' if rel_dir == 'rise' else 'rise'}"] * V,
                       "fall" if rel_dir == "rise" else "rise", te, t0 + L)
        a, z = te - T_ / 2, min(back if back is not None else t0 + L, t0 + L)
        to = s.cross(out, lib.th[f"output_threshold_pct_{out_dir}"] * V, out_dir, a, z)
        if to is None:
            continue
        lo = s.cross(out, lib.th[f"slew_lower_threshold_pct_{out_dir}"] * V, out_dir, a, z)
        hi = s.cross(out, lib.th[f"slew_upper_threshold_pct_{out_dir}"] * V, out_dir, a, z)
        res.append((k, to - te, None if lo is None or hi is None else abs(hi - lo)))
    return res


def greatest(vals):
    """The greatest of the values (None ignored; None when there is none): the worst delay, transition,
    charge over the input vectors."""
    vals = [v for v in vals if v is not None]
    return max(vals) if vals else None


def least(vals):
    """The least of the values (None ignored): reported beside the worst, never tabled."""
    vals = [v for v in vals if v is not None]
    return min(vals) if vals else None


def half_measure(s: Sim, k, half):
    """What a half cycle shows for the library's criterion: (level error / VDD, {output: delay}, energy)."""
    b = s.bench
    name, c, T_, V = b.name, b.c, b.T, b.vdd
    t0, L, S = b.t0(k), c["L"] * b.T, c["S"] * b.T
    vec = b.cycles[k].vector
    if b.kind == "out":
        v = vec[0]
        lev = abs(s.at("Q", t0 + L - 0.02 * T_) / V - v)
        tw = s.cross("A_N" if v else "AB_N", V / 2, "rise", t0, t0 + L)
        tq = None if tw is None else s.cross("Q", V / 2, "rise" if v else "fall", tw - T_ / 2, t0 + L)
        return lev, {"Q": None if tq is None else tq - tw}, s.energy(t0, t0 + L)
    top, bot, _, _ = rails(name)
    lv = set_levels(name, vec)
    sw = [o for o in OUTS if lv[o] != rest(o)]
    d = {}
    if half == "set":
        when, a, z = t0 + S, t0, t0 + S
        errs = [abs(s.at(o, when) / V - lv[o]) if o in sw else
                (s.at(o, when) / V if rest(o) == 0 else 1 - s.at(o, when) / V) for o in OUTS]
    else:
        when, a, z = t0 + L - 0.02 * T_, t0 + S, t0 + L
        errs = [s.at(o, when) / V if rest(o) == 0 else 1 - s.at(o, when) / V for o in OUTS]
    for o in sw:
        n = o.endswith("_N")
        rail = top if n else bot
        if half == "set":
            edge, od = ("rise" if n else "fall"), ("rise" if n else "fall")
        else:
            edge, od = ("fall" if n else "rise"), ("fall" if n else "rise")
        te = s.cross(rail, V / 2, edge, t0, t0 + L)
        to = None if te is None else s.cross(o, V / 2, od, te - T_ / 2, z)
        d[o] = None if to is None else to - te
    return max(errs), d, s.energy(a, z)


def margin(m, r, e_mean):
    """The library's criterion as one number (> 0: fails): level, delay, excess energy against the reference."""
    worst = [m[0] / SWING, (m[2] - r[2]) / (MARGIN * e_mean)]
    for o, dr in r[1].items():
        dm = m[1].get(o)
        worst.append(np.inf if dm is None or dr is None else dm / dr / (1 + MARGIN))
    return max(worst) - 1


def _energy_scale(a, b):
    """The energies of a cell's two halves are compared on their common scale, |SET| + |RESET|: one
    half can be near zero (the RESET half takes back what the SET half delivered)."""
    return abs(a) + abs(b)


# ------------------------------------------------------------------------------ one cell: the file against its simulation
def _default_ks(b: Bench):
    return _idx(b, "default")


def static_level(b: Bench, p, k):
    """The static input's level at the start of cycle k (0 before the first)."""
    lv = 0
    for c in b.cycles[:k]:
        lv = wire_level(b.name, p, c.vector)
        if c.times[p][1] is not None:
            lv = 1 - lv
    return lv


def _transitions(b: Bench, k, p):
    """True when input p makes its valid transition in cycle k (a static input: when its value changes)."""
    lv = wire_level(b.name, p, b.cycles[k].vector)
    if p in signals(b.name):
        return static_level(b, p, k) != lv
    return lv != rest(p)


def evaluate(name, corner, lc: LibCell, s: Sim, placements, broken, states=None, shared=None, tables_only=False):
    """Every entry of the cell at the check's point against the simulation. states: {when: (W, levels)}
    of a cell with leakage in states; shared: {test: Entry} of the cell whose bench bracketed the same
    setup/hold tables; tables_only: the delay, transition and energy tables alone (another point)."""
    b = s.bench
    c, T_, V = b.c, b.T, b.vdd
    tag = corner.tag
    E = []
    ks = _default_ks(b)
    top, bot, nxt, prv = rails(name)
    pt = f" at {lc.slew:g} ({T_ * 1e9:g} ns ramp), {b.load * 1e15:g} fF"
    # --- timing arcs
    for o, rel, tt, sense, tk, val in lc.arcs():
        typ, od = ARC_TABLES[tk]
        if tt in EDGE_TYPES:
            rds = [EDGE_TYPES[tt]]
        else:
            flip = {"rise": "fall", "fall": "rise"}
            rds = {"positive_unate": [od], "negative_unate": [flip[od]]}.get(sense, ["rise", "fall"])
        ev = [e for rd in rds for e in arc_events(s, ks, rel, rd, o, od)]
        what = f"{o} {tk} ({rel} {tt}{', ' + sense if sense else ''}){pt}"
        if not ev:
            E.append(Entry(name, tag, typ, what, False, f"no {o} {od} follows {rel}'s "
                           f"{'/'.join(rds)} in any input vector ({len(ks)} cycles)"))
            continue
        vals = [x[1] if typ == "delay" else x[2] for x in ev]
        sim = greatest(vals)
        lo = least(vals)
        E.append(_cmp(name, tag, typ, what, sim, val, "s", note=f" (worst of {len(ev)} vectors" + (
            f"; the least {lo * 1e12:.1f} ps)" if len(ev) > 1 and lo is not None else ")")))
        E[-1].least = lo
    for pn, pg in ([] if tables_only else lc.pins.items()):        # nothing in the file goes unchecked
        for t in pg.sub("timing"):
            tt = t.attrs.get("timing_type", "combinational")
            if tt not in tuple(EDGE_TYPES) + COMB_TYPES and not re.fullmatch(r"(setup|hold)_(rising|falling)", tt):
                E.append(Entry(name, tag, "cell", f"{pn} timing_type {tt}", False, "a timing type the check does not know"))
            elif not [g for g in t.groups if g.kind in ARC_TABLES or g.kind in ("rise_constraint", "fall_constraint")]:
                E.append(Entry(name, tag, "cell", f"{pn} {tt} against {t.attrs.get('related_pin')}", False, "no table"))
    # --- internal power
    e_set = [s.energy(b.t0(k), b.t0(k) + c["S"] * T_) for k in ks]
    e_res = [s.energy(b.t0(k) + c["S"] * T_, b.t0(k) + c["L"] * T_) for k in ks]
    e_in = {}
    for p in b.inputs:
        if p in signals(name):      # the static input's change, rails at rest (DC supply): booked on the input,
            seg = [st for sg, st, _ in b.extra if sg == "in"][0] * T_
            lv = static_level(b, p, len(b.cycles))     # first to 1 - lv, then back
            first = s.energy(seg, seg + 3.5 * T_, ["VDD"])
            second = s.energy(seg + 3.5 * T_, seg + IN_SEGMENT * T_, ["VDD"])
            e_in[p] = {"rise": first, "fall": second} if lv == 0 else {"rise": second, "fall": first}
            keep = [i for i, k in enumerate(ks) if not _transitions(b, k, p)]   # so the outputs' is a cycle's
            e_set, e_res = [e_set[i] for i in keep], [e_res[i] for i in keep]  # without a change of it
    for p in lc.pins:
        for rel, pk, val in lc.powers(p):
            what = f"{p} {pk}" + (f" (related {rel})" if rel else "") + pt
            if b.kind == "out":
                same = [i for i, k in enumerate(ks) if b.cycles[k].vector == b.cycles[k - 1].vector]
                if p == top and rel is None:
                    sim = float(np.mean([(e_set if pk == "rise_power" else e_res)[i] for i in same]))
                    scale = _energy_scale(np.mean([e_set[i] for i in same]), np.mean([e_res[i] for i in same]))
                elif p == "Q":
                    q = 1 if pk == "rise_power" else 0
                    wr = [i for i, k in enumerate(ks) if i not in same and b.cycles[k].vector == (q,)]
                    ok_rel = rel and arc_events(s, [ks[i] for i in wr], rel, "rise" if rel.endswith("_N") else "fall",
                                                "Q", "rise" if q else "fall")
                    if not ok_rel:
                        E.append(Entry(name, tag, "energy", what, False, f"Q is not written {'up' if q else 'down'} "
                                       f"by {rel}'s valid transition"))
                        continue
                    e_same = np.mean([e_set[i] + e_res[i] for i in same])
                    sim = float(np.mean([e_set[i] + e_res[i] for i in wr]) - e_same)
                    scale = abs(sim)
                else:
                    E.append(Entry(name, tag, "energy", what, False, "not an energy the output cell has"))
                    continue
            elif p in e_in:                      # the static input's change, rails at rest: DC supply
                rise, fall = e_in[p]["rise"], e_in[p]["fall"]
                sim = rise if pk == "rise_power" else fall
                scale = _energy_scale(rise, fall)
            else:
                if not arc_events(s, ks, rel, "rise", p, "rise"):
                    E.append(Entry(name, tag, "energy", what, False, f"internal power related to {rel}, but {p} "
                                   f"does not rise with {rel}'s rising edge"))
                    continue
                sim = float(np.mean(e_set if pk == "rise_power" else e_res))
                scale = _energy_scale(np.mean(e_set), np.mean(e_res))
            E.append(_cmp(name, tag, "energy", what, sim, val, "J", scale=scale,
                          note=" (mean over the vectors)" if b.kind != "out" and p not in signals(name) else ""))
    if tables_only:
        return E
    # --- capacitance
    for p in lc.pins:
        val = lc.capacitance(p)
        if val is None:
            continue
        what = f"{p} capacitance"
        if p in b.inputs:
            qs = []
            for k in ks:
                if _transitions(b, k, p):
                    tv = b.t0(k) + b.cycles[k].times[p][0] * T_
                    qs.append(abs(s.charge(p, tv - T_ / 2, tv + T_ / 2)))
            sim = None if not qs else greatest(qs) / V
            note = f" (greatest of {len(qs)} vectors, charge while it becomes valid / VDD)"
        elif p in (top, bot):
            up = c["up"]
            end = (up + 1.0) if b.kind == "out" else c["S"]
            sim = float(np.mean([abs(s.charge(p, b.t0(k) + (up - 0.5) * T_, b.t0(k) + end * T_)) for k in ks])) / V
            note = " (mean charge of a SET / VDD)"
        elif p in (nxt, prv) and b.kind == "sink":     # they gate its clears: moving as in a pipeline
            a = c["move"] - 0.5
            sim = float(np.mean([abs(s.charge(p, b.t0(k) + a * T_, b.t0(k) + (a + 1.5) * T_)) for k in ks])) / V
            note = " (mean charge of its move, a quarter period after the rails / VDD)"
        elif p in (nxt, prv):
            seg = [st for sg, st, _ in b.extra if sg == "passing"][0]
            a = seg + (0.5 if p == nxt else 2.0)
            sim = abs(s.charge(p, a * T_, (a + 1.25) * T_)) / V
            note = " (its charge moving alone / VDD)"
        else:
            E.append(Entry(name, tag, "capacitance", what, False, "a capacitance on a pin the check cannot drive"))
            continue
        E.append(_cmp(name, tag, "capacitance", what, sim, val, "F", note=note))
    # --- leakage
    cl, whens = lc.leakage()
    if states is None:
        srcs = [k[3:-1] for k in s.leak if k.startswith("i(v")]
        sim = sum(-s.leak[f"v({x})"] * s.leak[f"i(v{x})"] for x in srcs)
        E.append(_cmp(name, tag, "leakage", "cell_leakage_power (at rest)", sim, cl, "W"))
        for w, val in whens:
            E.append(Entry(name, tag, "leakage", f"leakage_power when {w}", False, "a state the check does not know"))
    else:
        for w, val in whens:
            if w not in states:
                E.append(Entry(name, tag, "leakage", f"leakage_power when {w}", False, "a state the check does not know"))
                continue
            pw, lv = states[w]
            held = all(abs(got - want) <= SWING for want, got in lv.values())
            e = _cmp(name, tag, "leakage", f"leakage_power when {w}", pw, val, "W",
                     note=f" ({', '.join(f'{k} at {got:.2f} VDD' for k, (_, got) in lv.items())})" if lv else "")
            if not held:
                e.ok, e.text = False, e.text + f"; the state did not hold ({lv})"
            E.append(e)
        E.append(_cmp(name, tag, "leakage", "cell_leakage_power (mean of the states)",
                      float(np.mean([pw for pw, _ in states.values()])), cl, "W"))
    # --- setup and hold
    for pl in placements:
        what = f"{pl.test} of {' '.join(pl.pins)}"
        typ = pl.mode
        if shared is not None:
            r = shared[pl.test]
            E.append(Entry(name, tag, typ, what, r.ok, f"the same tables as {r.cell}'s (identical core), "
                           f"bracketed there: {r.text}"))
            continue
        if pl.problems:
            E.append(Entry(name, tag, typ, what, False, "; ".join(pl.problems)))
            continue
        labels = [block_of(b.kind, pl.test, st) for st in "AB"]
        brk = [x for x in broken if x[0] in labels]
        if brk:
            E.append(Entry(name, tag, typ, what, False, "; ".join(f"{x[0]}: {x[1]}" for x in brk)))
            continue
        ref = (_idx(b, "ref_hold") if pl.mode == "hold" else []) or _idx(b, "ref")
        e_mean = float(np.mean([s.energy(b.t0(k), b.t0(k) + c["L"] * T_) for k in ref]))
        if e_mean <= 0:
            E.append(Entry(name, tag, typ, what, False, f"no energy dissipated per cycle at the safe end ({e_mean:g} J)"))
            continue
        rm = [half_measure(s, k, pl.half) for k in ref]
        mg = []
        for label in labels:
            ts = _idx(b, label)
            mg.append(max(margin(half_measure(s, k, pl.half), r, e_mean) for k, r in zip(ts, rm)))
        v = pl.values[next(iter(pl.values))][0][1]          # one value (problems above when they differ)
        gs, gu = grid_bracket(v)
        mine, why = boundary(v, *mg)
        ok = mine is not None and abs(mine - v) <= CONSTRAINT_TOLERANCE
        E.append(Entry(name, tag, typ, what, ok,
                       f"table {v * T_ * 1e9:.4f} ns ({v:.3f} T) at {lc.slew:g}: the criterion's margin {mg[0]:+.2f} at "
                       f"{gs:.3f} T, {mg[1]:+.2f} at {gu:.3f} T: " + (why if mine is None else
                       f"boundary {mine:.3f} T ({why}), {(v - mine) * T_ * 1e12:+.0f} ps from the table (limit "
                       f"{CONSTRAINT_TOLERANCE:g} T)"), None if mine is None else mine * T_, v * T_))
    return E


def parse_when(when):
    """A `when` of single literals joined by & (IN, !Q, A & !B): {pin: level}."""
    out = {}
    for lit in (when or "").split("&"):
        lit = lit.strip()
        m = re.fullmatch(r"(!?)\s*([A-Za-z_][A-Za-z0-9_]*)", lit)
        if not m:
            raise LibertyError(f"when '{when}' not understood by the check")
        out[m.group(2)] = 0 if m.group(1) else 1
    return out


def static_sim(name, netlist: Path, vdd, folder: Path):
    """A cell without devices (tap, fill): each pin's charge when it alone moves by VDD, / VDD, and the DC
    power at rest. ({pin: F}, W, CPU s)."""
    pins = subckt_pins(netlist, name)
    T_ = 1e-9
    moving = [p for p in pins if p not in ("VDD", "VSS")]
    lines = [f"* gilt-ramp independent Liberty check: {name} (no device)",
             # the DC power at rest: an operating point; a netlist of capacitors has floating nodes
             # (substrate, well), on which it is ill-posed: every node gets 1e18 ohm to ground (< 1e-17 W)
             ".option rshunt=1e18", f".include {netlist}", f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0"]
    t_end = (2 * len(moving) + 1) * T_
    for i, p in enumerate(moving):
        a = (2 * i + 0.5) * T_
        lines.append(f"V{p} {p} 0 PWL(0 0 {a:.4e} 0 {a + T_:.4e} {vdd:g} {t_end:.4e} {vdd:g})")
    lines.append(f"Xdut {' '.join(pins)} {name}")
    folder = fresh_run_dir(folder)
    wave, leak = folder / "wave.txt", folder / "leak.txt"
    srcs = ["VDD"] + moving
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              f"wrdata {leak} " + " ".join(f"v({x.lower()}) i(v{x.lower()})" for x in srcs),
              f"tran {T_ / 20:.4e} {t_end:.4e} 0 {T_ / 20:.4e}",
              f"wrdata {wave} " + " ".join(f"i(v{x.lower()})" for x in srcs), "quit", ".endc", ".end"]
    d = folder / "check.cir"
    d.write_text("\n".join(lines) + "\n")
    secs = run_ngspice(d, cpu=True)
    w, lk = _read(wave), {k: float(v[0]) for k, v in _read(leak).items()}
    t = w["time"]
    caps = {}
    for i, p in enumerate(moving):
        m = (t >= 2 * i * T_) & (t <= (2 * i + 2) * T_)
        y = w[f"i(v{p.lower()})"][m]
        caps[p] = abs(float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(t[m])))) / vdd
    return caps, sum(-lk[f"v({x.lower()})"] * lk[f"i(v{x.lower()})"] for x in srcs), secs


def static_eval(name, corner, lc: LibCell, caps, power):
    tag = corner.tag
    E = []
    for p in lc.pins:
        val = lc.capacitance(p)
        if p not in caps:
            E.append(Entry(name, tag, "capacitance", f"{p} capacitance", False, "a pin the cell's netlist does not have"))
        elif val is not None:
            E.append(_cmp(name, tag, "capacitance", f"{p} capacitance", caps[p], val, "F",
                          note=" (its charge moving alone / VDD)"))
    cl, whens = lc.leakage()
    if cl is None or whens:
        E.append(Entry(name, tag, "leakage", "cell_leakage_power", False, "missing, or in states a cell without "
                       "devices does not have"))
    else:
        res = 1e-6 * lc.lib.leak            # the file's resolution (6 decimals)
        E.append(Entry(name, tag, "leakage", "cell_leakage_power (at rest)",
                       abs(cl - power) <= TOLERANCE["leakage"] * abs(power) + res,
                       f"simulated {power * 1e12:.6f} pW, table {cl * 1e12:.6f} pW (limit "
                       f"{TOLERANCE['leakage'] * 100:g} % + {res * 1e12:g} pW)"))
    return E


# ------------------------------------------------------------------------------ a corner, every cell
def _key(b: Bench):
    return json.dumps(asdict(b), sort_keys=True, default=str)


# Besides the middle point (every cell), the first cell of each core group (whose timing tables its
# variants share) is compared at two corners of its tables: the shortest ramp with the largest load,
# the longest ramp with the smallest load (delays, transitions, energy).
EXTRA_POINTS = ((0, -1), (-1, 0))
_NETS, _NETS_LOCK = {}, threading.Lock()


def netlist(name):
    """The cell's Magic-extracted netlist (sim.pex_netlist), extracted once a process."""
    with _NETS_LOCK:
        if name not in _NETS:
            _NETS[name] = pex_netlist(name)
        return _NETS[name]


def check_corner(corner, lib_paths, names, jobs=2, work: Path = None, memo: dict = None):
    """Every entry of every named cell of one or more Liberty files of one corner against its simulation
    (a bench the files' tables make alike is simulated once; memo: a dict that keeps this process's
    simulations for a later call). Returns ({path: [Entry]}, ngspice CPU s of the runs made)."""
    from .liberty import core_groups, output_cell
    work = Path(work or BUILD / "lib" / "check") / corner.tag
    paths = [Path(p) for p in lib_paths]
    libs = {}
    for p in paths:
        if not p.exists():
            raise SetupError(f"no Liberty file {p}")
        try:
            libs[p] = Library(p.read_text(), p)
            libs[p].validate(names)
        except LibertyError as e:
            raise LibertyError(f"{p}: {e}")
    for n in names:
        kind(n)
    nets = {n: netlist(n) for n in names}
    vdd = corner.vdd
    static = [n for n in names if kind(n) == "static"]
    logic = [n for n in names if n not in static]
    plan = {p: {} for p in paths}        # path -> cell -> (LibCell, placements, runner, bench key, broken, states)
    out = {p: [] for p in paths}
    benches, ops, extra = {}, {}, {}
    for p, lib in libs.items():
        lcs = {}
        for n in names:
            try:
                lcs[n] = LibCell(lib, n)
            except LibertyError as e:
                out[p].append(Entry(n, corner.tag, "cell", "group", False, str(e)))
                continue
            if n in logic and lcs[n].slew is None:
                out[p].append(Entry(n, corner.tag, "cell", "timing tables", False,
                                    "no delay table to take the check's point from"))
                del lcs[n]
        ok = [n for n in logic if n in lcs]
        groups = core_groups([n for n in ok if not output_cell(n)], nets) + [[n] for n in ok if output_cell(n)]
        for g in groups:
            for at in EXTRA_POINTS:               # the group's first cell at the tables' other corners
                n = g[0]
                lx = LibCell(lib, n, at=at)
                b, _ = make_bench(n, lx, subckt_pins(nets[n], n), vdd, None)
                bk = _key(b)
                benches.setdefault(bk, b)
                extra.setdefault(p, []).append((n, lx, bk))
            seen = {}
            for n in g:
                ins = input_pins(n, subckt_pins(nets[n], n))
                key = (claim_key(lcs[n], ins), lcs[n].slew, lcs[n].load_file)
                pls = place(lcs[n], n, kind(n), ins)
                runner = seen.get(key)
                seen.setdefault(key, n)
                b, broken = make_bench(n, lcs[n], subckt_pins(nets[n], n), vdd, None if runner else pls)
                bk = _key(b)
                benches.setdefault(bk, b)
                states = {}
                _, whens = lcs[n].leakage()
                for w, _ in whens:
                    try:
                        st = parse_when(w)
                    except LibertyError:
                        continue
                    ok_key = (n, tuple(sorted(st.items())))
                    ops.setdefault(ok_key, st)
                    states[w] = ok_key
                plan[p][n] = (lcs[n], pls, runner, bk, broken, states if whens else None)
        for n in static:
            if n in lcs:
                plan[p][n] = (lcs[n], None, None, None, None, None)
    memo = {} if memo is None else memo
    memo.setdefault("sims", {})
    memo.setdefault("ops", {})
    memo.setdefault("static", {})
    folders = {bk: work / b.name / f"run_{hashlib.sha1(bk.encode()).hexdigest()[:10]}" for bk, b in benches.items()}
    cpu = 0.0

    def one(bk):
        b = benches[bk]
        s = simulate(b, nets[b.name], corner, folders[bk])
        return bk, s

    def one_op(k):
        n, _ = k
        st = ops[k]
        pw, lv, secs = op_leakage(n, nets[n], corner, vdd, st,
                                  work / n / ("leak_" + "_".join(f"{a}{v}" for a, v in k[1])))
        return k, (pw, {a: (st[a], x) for a, x in lv.items()}), secs

    def one_static(n):
        return n, static_sim(n, nets[n], vdd, work / n)

    sims, opres, stres = memo["sims"], memo["ops"], memo["static"]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        devices = {n: sum(1 for l in nets[n].read_text().splitlines() if l[:1] in "XM") for n in logic}
        todo = [k for k in benches if (corner.tag, k) not in sims]
        todo.sort(key=lambda k: -len(benches[k].cycles) * devices[benches[k].name])     # longest first
        for bk, s in pool.map(one, todo):
            sims[(corner.tag, bk)] = s
            cpu += s.seconds
        for k, r, secs in pool.map(one_op, [k for k in ops if (corner.tag, k) not in opres]):
            opres[(corner.tag, k)] = r
            cpu += secs
        for n, (caps, pw, secs) in pool.map(one_static, [n for n in static if (corner.tag, n) not in stres]):
            stres[(corner.tag, n)] = (caps, pw)
            cpu += secs
    for p, lib in libs.items():
        bracket = {}
        cellplan = plan[p]
        first = [n for n in cellplan if n in logic and cellplan[n][2] is None]
        for n in first + [n for n in cellplan if n in logic and n not in first]:
            lc, pls, runner, bk, broken, states = cellplan[n]
            s = sims[(corner.tag, bk)]
            s.lib = lib
            st = None if states is None else {w: opres[(corner.tag, k)] for w, k in states.items()}
            es = evaluate(n, corner, lc, s, pls, broken, st, shared=None if runner is None else bracket[runner])
            if runner is None:
                bracket[n] = {e.what.split(" of ")[0]: e for e in es if e.type in ("setup", "hold")}
            out[p] += es
        for n, lx, bk in extra.get(p, []):
            s = sims[(corner.tag, bk)]
            s.lib = lib
            out[p] += evaluate(n, corner, lx, s, [], [], tables_only=True)
        for n in static:
            if n in cellplan:
                out[p] += static_eval(n, corner, cellplan[n][0], *stres[(corner.tag, n)])
    return out, cpu


# ------------------------------------------------------------------------------ command line
def cli(corners=None, cells_=None, lib_dir=None, jobs=None, verbose=False, out=sys.stdout):
    """`python -m gilt_ramp.liberty recheck`: every entry of the named cells (default: the library) of the
    Liberty file of each corner (default: every corner whose file is in lib_dir; without lib_dir, the
    committed views/lib at every corner). 0: every entry agrees; 1: a mismatch; 2: bad input."""
    from . import liberty
    names = cells_ or liberty.library_cells()
    for n in names:
        cells.family(n)
        if cells.family(n) in liberty.NO_LIBERTY_FAMILIES:
            raise SimError(f"{n} has no Liberty view")
        kind(n)
    base = Path(lib_dir) if lib_dir else liberty.LIB_DIR
    if lib_dir and not base.is_dir():
        raise SetupError(f"--lib-dir {base}: no such folder")
    if corners:
        cs = [liberty.check_corner(c) for c in corners]
    else:
        cs = [c for c in liberty.CORNERS.values() if (base / c.path.name).exists()] if lib_dir \
            else list(liberty.CORNERS.values())
        if not cs:
            raise SetupError(f"no Liberty file of a known corner in {base} "
                             f"({', '.join(c.path.name for c in liberty.CORNERS.values())})")
    jobs = jobs or int(os.environ.get("GILT_RAMP_JOBS", os.cpu_count() or 2))
    total, bad, cpu = 0, 0, 0.0
    for c in cs:
        path = base / c.path.name
        res, secs = check_corner(c, [path], names, jobs=jobs)
        cpu += secs
        E = res[path]
        report = BUILD / "lib" / "check" / f"{c.tag}.txt"
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text("\n".join(e.line() for e in E) + "\n")
        for n in names:
            mine = [e for e in E if e.cell == n]
            for e in mine:
                if verbose or not e.ok:
                    print(e.line(), file=out)
            kinds = {}
            for e in mine:
                kinds[e.type] = kinds.get(e.type, 0) + 1
            nbad = sum(not e.ok for e in mine)
            print(f"{n} {c.tag}: {len(mine) - nbad} of {len(mine)} entries agree with the independent simulation "
                  f"({', '.join(f'{k} {v}' for k, v in sorted(kinds.items()))}): {'ok' if not nbad else 'MISMATCH'}",
                  file=out)
        total += len(E)
        bad += sum(not e.ok for e in E)
        print(f"{c.tag}: {path}: every entry in {report}", file=out)
    print(f"gilt-ramp liberty recheck: {total} entries of {len(names)} cells at {len(cs)} corner(s) against "
          f"ngspice ({cpu:.0f} CPU s): {'no mismatch' if not bad else f'{bad} MISMATCHES'}", file=out)
    return 0 if not bad else 1

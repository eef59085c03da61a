"""Liberty views of the library, from the project's own ngspice characterisation.

    python -m gilt_ramp.liberty write [--corners typ slow fast] [--jobs N]   views/lib/*.lib
    python -m gilt_ramp.liberty recheck [--corners ..] [--lib-dir D]    one arc a cell re-simulated
                                                                         off the table points, within 10 %

The model (docs/liberty.md says it at length):
  * corners: the kit's own (typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C), phases at the corner's
    voltage;
  * each phase PHI1, PHI2, PHI1B, PHI2B is a clock pin; a cell's top rail TOP clocks its n wires,
    its bottom rail BOT (the complement phase) its p wires;
  * each output is the state of an ff group (a return-to-zero register): captured at its rail's SET
    edge with the cell's logic in dual-rail wires as next_state, cleared (n) / preset (p) to rest
    while the rail is at rest, so yosys reads the file without -lib and OpenSTA sees registers;
  * outputs: an edge-triggered arc from the phase, tabled against the phase's ramp (as its
    20-80 % slew) and the output load: n outputs rise at TOP's rising edge (SET) and fall at its
    falling edge (RESET); p outputs fall at BOT's falling edge (SET) and rise at its rising edge;
    output transitions measured at the same 20-80 % thresholds;
  * SET inputs: setup and hold against the SET edge (n wires: rising TOP, p wires: falling BOT);
    RESET inputs: setup and hold against the RESET edge (the opposite edges);
  * energy per SET and per RESET half cycle (phases + DC supply) as the rise/fall internal power
    of the n outputs (exactly one of Y_N, YB_N rises each cycle, so each cycle is counted once);
  * leakage at rest; tap and fill cells: area, leakage (no device) and their phase pins;
  * cells with identical cores (phase variants; the inverter = the buffer with its input's wires
    exchanged) share one reference's timing tables, each checked within 10 % of its own runs.

Everything is measured on the Magic-extracted netlist (pre_layout=0) by gilt_ramp.charbench.
"""
import argparse
import itertools
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells
from . import charbench as cb
from . import template as T
from .env import BUILD, REPO, SetupError, build_dir, fresh_run_dir, log, tool
from .sim import OUTPUTS, SimError, input_wires, pex_netlist, run_ngspice, signal_names, subckt_pins

LIB_DIR = REPO / "views" / "lib"


@dataclass(frozen=True)
class Corner:
    name: str          # typ | slow | fast (the kit's sg13g2_stdcell naming)
    key: str           # process corner (kit section mos_<key>)
    temp: float
    vdd: float         # DC supply (clamps, ties) and the phases' swing
    tag: str           # file name part, as the kit's sg13g2_stdcell_<tag>.lib

    @property
    def lib_name(self):
        return f"gilt_ramp_{self.tag}"

    @property
    def path(self):
        return LIB_DIR / f"{self.lib_name}.lib"


# The kit's own corners (sg13g2_stdcell_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib), so that
# a design mixing static and CRL cells is signed off at one set of corners; the phases swing to the
# corner's voltage, like the static cells' supply.
CORNERS = {
    "typ": Corner("typ", "tt", 25.0, 1.20, "typ_1p20V_25C"),
    "slow": Corner("slow", "ss", 125.0, 1.08, "slow_1p08V_125C"),
    "fast": Corner("fast", "ff", -40.0, 1.32, "fast_1p32V_m40C"),
}

# --- the characterisation grid (stated once; docs/liberty.md is written from these)
RAMPS = (1e-9, 3e-9, 10e-9)          # phase ramp time, 0 -> 100 %
# The output cell's write delay (wires' 50 % -> Q's 50 %) is not linear in the ramp: its writers turn
# on at a threshold, early in a slow ramp, and its latch has no supply to resist (fast corner, 6 fF:
# 374, 472, 516, 529, 521, 499 ps at T = 1 .. 6 ns, 307 ps at 10 ns), so its tables take one more ramp.
RAMP_GRIDS = {"": RAMPS, "out": (1e-9, 3e-9, 6e-9, 10e-9)}
FAMILY_RAMPS = {"rout": "out"}


def ramps_of(name):
    """The ramp grid of a cell's tables."""
    return RAMP_GRIDS[FAMILY_RAMPS.get(cells.family(name), "")]
LOADS = (2e-15, 10e-15, 30e-15)      # load on each output, on top of its extracted wiring
CONSTRAINT_LOAD = 1                  # setup/hold are measured at LOADS[1]
# The pipeline end (gr_crlsink) drives only one box's RESET inputs (a short wire and four gates, ~3 fF)
# and returns its outputs to rest through keeper-size clears within a quarter period: at 30 fF and
# 1 ns ramps it stays 7 % short of rest (typ), so its tables span the loads it can drive.
LOAD_GRIDS = {"": LOADS, "short": (2e-15, 5e-15, 10e-15)}
# The output cell's Q (a keeper-size writer) drives a static input (a kit cell or a pad's buffer, a
# few fF): at 30 fF and 1 ns ramps its writer does not bring Q within 5 % inside the window (slow):
# the same grid.
FAMILY_LOADS = {"crl_sink": "short", "rout": "short"}


# Cells drawing a DC current that depends on a static input or a held state: leakage in each state
# (Liberty leakage_power groups with `when`), cell_leakage_power their mean.
LEAKAGE_STATES = {"rin": "IN", "rout": "Q"}


def load_grid(name):
    """(suffix of the table templates, the loads) of a cell."""
    key = FAMILY_LOADS.get(cells.family(name), "")
    return key, LOAD_GRIDS[key]
# Sweep grids, in ramps, step T/8. Every boundary measured at typ/slow/fast, 1-10 ns lies inside them
# (compact cells: setup 0.50-0.63 T, hold 0.50-0.99 T); one outside makes the characterisation stop, never clip.
SETUP_GRID = tuple(-0.875 + 0.125 * k for k in range(5))  # valid 50 % - edge 50 %: -0.875 .. -0.375
HOLD_GRID = tuple(0.375 + 0.125 * k for k in range(6))    # idle 50 % - edge 50 %: 0.375 .. 1.0
# (the pipeline end's hold reaches 0.5 T at 10 ns ramps: its outputs float once set, no RESET
# network pulls them; the grid's unsafe end is 0.375 T so that its boundary lies inside)
MARGIN = 0.10                        # a late/early input may cost 10 % energy or delay, no more
SLEW_LO, SLEW_HI = 0.2, 0.8          # slew thresholds (as the kit's sg13g2_stdcell)
MAX_STEP = 1 / 10                    # ngspice max step, in ramps (step study: docs/liberty.md)
RECHECK_TOLERANCE = 0.10
VARIANT_TOLERANCE = 0.10             # a phase variant's own delays/transitions vs the shared table


def slew_of_ramp(t_ramp):
    """20-80 % slew of a linear 0-100 % ramp."""
    return (SLEW_HI - SLEW_LO) * t_ramp


# The Liberty library holds the block's cells (CRL logic, tap, fill). The stepwise driver's switches
# (cells/drv_switch) are placed by the driver's own layout, not by a flow: they have no Liberty view.
NO_LIBERTY_FAMILIES = ("drv_switch",)


def library_cells():
    return [n for n in sorted(cells.CELLS) if cells.family(n) not in NO_LIBERTY_FAMILIES]


def crl_cells():
    return [n for n in library_cells() if cells.family(n) not in ("tap", "fill")]


def check_corner(key):
    """A corner by name (typ, slow, fast) or by tag (typ_1p20V_25C, ...)."""
    for c in CORNERS.values():
        if key in (c.name, c.tag):
            return c
    raise SimError(f"unknown Liberty corner '{key}'; known: {', '.join(CORNERS)} "
                   f"({', '.join(c.tag for c in CORNERS.values())})")


# ------------------------------------------------------------------------------ measurement
def _cycles_default(name):
    v = cb.vectors(name)
    return [cb.Cycle(v[0])] + [cb.Cycle(x) for x in v]       # a warm-up cycle, then every vector


# The constraint sweeps, each a sequence of cycles walking from the safe end of its grid (early
# valid, late idle) to the unsafe one; a failing cycle may leave a wire off its level for the next
# cycle, so a sweep is read only up to its first failure. The two "valid late" sweeps share their
# cycles (a late input leaves every wire at its level): the SET half of a cycle (up to sample S)
# answers for the SET inputs, the RESET half for the RESET inputs.
SWEEPS = (("late", (("set_setup", "setup", "set"), ("reset_setup", "reset_setup", "reset"))),
          ("set_hold", (("set_hold", "hold", "set"),)),
          ("reset_hold", (("reset_hold", "reset_hold", "reset"),)))


# A retractile cell's inputs are held through the retraction: setup before the SET edge, hold after
# the falling (retract) edge, which the hold can break (the output stranded off rest).
RETRACTILE_SWEEPS = (("late", (("set_setup", "setup", "set"),)),
                     ("set_hold", (("set_hold", "hold", "reset"),)))


def sweeps(name):
    """SWEEPS of a cell: without RESET inputs (the pipeline end) only the SET inputs' members; a
    retractile cell's RETRACTILE_SWEEPS."""
    if cb.retractile(name):
        return RETRACTILE_SWEEPS
    if has_reset_inputs(name):
        return SWEEPS
    out = []
    for seq, members in SWEEPS:
        ms = tuple(m for m in members if m[2] == "set")
        if ms:
            out.append((seq, ms))
    return tuple(out)


def has_reset_inputs(name):
    return any(p.startswith("R") for p in _cell_pins(name))


# A retractile cell's hold (idle 50 % - falling edge 50 %): its output must have retracted when the
# input leaves; the series networks (MAJ3) retract last: at slow, 1 ns ramps, 1.0 T leaves an output
# 5.2 % off rest (0.875 T: 17 %), so the grid reaches 1.25 T. The pipelined MAJ3 (gr_crlmaj3, its
# series RESET chains) needs the same at slow, 1 ns; every other cell keeps HOLD_GRID (its tables as
# they were).
LONG_HOLD_GRID = tuple(0.375 + 0.125 * k for k in range(8))    # 0.375 .. 1.25
LONG_HOLD_FAMILIES = ("crl_maj3",)


def _sweep_grid(seq, name=None):
    if seq == "late":
        return SETUP_GRID
    long_ = name and (cb.retractile(name) or cells.family(name) in LONG_HOLD_FAMILIES)
    return tuple(reversed(LONG_HOLD_GRID if long_ else HOLD_GRID))


def _cycles_sweep(name):
    """Default cycles, then each sweep (every grid point, every vector), each after one default
    cycle that restores every wire."""
    v = cb.vectors(name)
    cyc = _cycles_default(name)
    for seq, members in sweeps(name):
        cyc.append(cb.Cycle(v[-1]))     # each grid point's vectors then follow the same vectors
        for d in _sweep_grid(seq, name):
            cyc += [cb.Cycle(x, **{f: d for _, f, _ in members}) for x in v]
    return cyc


def _worst(vals):
    vals = [x for x in vals if x is not None]
    return max(vals) if vals else None


def _measure_defaults(run: cb.Run):
    """Delays, slews, energies and pin charges from the default cycles of a run."""
    name = run.name
    nv = len(cb.vectors(name))
    ks = range(1, 1 + nv)
    m = {"set_delay": {}, "set_slew": {}, "reset_delay": {}, "reset_slew": {}}
    for o in OUTPUTS:
        dk = [k for k in ks if o in run.driven(k)]
        m["set_delay"][o] = _worst(run.set_delay(k, o) for k in dk)
        m["set_slew"][o] = _worst(run.slew(k, o, cb.PHASE_UP - 1, cb.SAMPLE_S, SLEW_LO, SLEW_HI) for k in dk)
        m["reset_delay"][o] = _worst(run.reset_delay(k, o) for k in dk)
        m["reset_slew"][o] = _worst(run.slew(k, o, cb.PHASE_DOWN - 1, cb.CYCLE, SLEW_LO, SLEW_HI) for k in dk)
    for k in ks:
        if not (run.set_ok(k) and run.reset_ok(k)):
            raise SimError(f"{name} {run.corner} ramp {run.t_ramp * 1e9:g} ns load {run.load * 1e15:g} fF: "
                           f"cycle {k} (inputs {run.cycles[k].vector}) does not reach its SET/RESET levels")
    m["energy_set"] = float(np.mean([run.energy(k, 0, cb.SAMPLE_S) for k in ks]))
    m["energy_reset"] = float(np.mean([run.energy(k, cb.SAMPLE_S, cb.CYCLE) for k in ks]))
    top, bot, _ = cb.rails(name)
    m["phase_charge"] = {top: float(np.mean([abs(run.charge(k, cb.PHASE_UP, cb.SAMPLE_S, top)) for k in ks])),
                         bot: float(np.mean([abs(run.charge(k, cb.PHASE_UP, cb.SAMPLE_S, bot)) for k in ks]))}
    pins = {}
    for k in ks:
        for p in run.signal_pins():
            a = cb.SET_VALID if not p.startswith("R") else cb.RESET_VALID
            q = abs(run.charge(k, a, a + 1, p))
            if q > 0:
                pins.setdefault(p, []).append(q)
    m["pin_charge"] = {p: float(max(q)) for p, q in pins.items()}
    return m


def _measure_constraints(run: cb.Run):
    """Setup and hold of SET and RESET inputs, in units of the ramp (see SWEEPS). A grid point fails
    when, for any input vector, the half cycle it can break (a) leaves an output more than 5 % off
    its level, (b) delays an output's 50 % crossing by more than MARGIN, or (c) draws more than
    MARGIN x the cell's mean dissipation per cycle on top of the reference half cycle. The
    reference is the same vector at the sweep's safe end, with the same history: floating nodes
    (the NAND2's inner series node, idle outputs) carry charge from cycle to cycle, so one cycle's
    energy depends on the vectors before it and can even be negative; only the mean over the
    vectors is a dissipation."""
    name = run.name
    nv = len(cb.vectors(name))

    def measures(k, half):
        a, b = (0, cb.SAMPLE_S) if half == "set" else (cb.SAMPLE_S, cb.CYCLE)
        delay = run.set_delay if half == "set" else run.reset_delay
        return {"e": run.energy(k), "half": run.energy(k, a, b),
                "level": run.level_error(k, "S" if half == "set" else "R"),
                "d": {o: delay(k, o) for o in run.driven(k)}}

    def margin(m, r, e_mean):
        worst = [(m["half"] - r["half"]) / (MARGIN * e_mean), m["level"] / cb.SWING]
        for o, d in r["d"].items():
            dd = m["d"][o]
            worst.append(np.inf if dd is None or d is None else dd / d / (1 + MARGIN))
        return max(worst) - 1

    out, margins = {}, {}
    k = 1 + nv
    for seq, members in sweeps(name):
        k += 1                                  # the restoring default cycle
        g = _sweep_grid(seq, name)
        for key, _, half in members:
            ref = [measures(k + j, half) for j in range(nv)]
            e_mean = float(np.mean([r["e"] for r in ref]))
            if e_mean <= 0:
                raise SimError(f"{name} {run.corner} ramp {run.t_ramp * 1e9:g} ns: no energy dissipated per cycle")
            margins[key] = [max(margin(measures(k + i * nv + j, half), ref[j], e_mean) for j in range(nv))
                            for i in range(len(g))]
        k += len(g) * nv
        for key, _, half in members:
            m = margins[key]
            if m[0] > 0:
                raise SimError(f"{name} {run.corner} ramp {run.t_ramp * 1e9:g} ns: {key} fails at the safe end "
                               f"of its grid ({g[0]} ramps): widen the grid")
            d = None
            for i in range(1, len(g)):          # the first failing point, interpolated to margin 0
                if m[i] > 0:
                    d = g[i - 1] + (g[i] - g[i - 1]) * (0 - m[i - 1]) / (m[i] - m[i - 1])
                    break
            if d is None:
                raise SimError(f"{name} {run.corner} ramp {run.t_ramp * 1e9:g} ns: {key} never fails on its "
                               "grid: widen the grid")
            out[key] = -d if seq == "late" else d
    out["margins"] = margins
    return out


def _job_folder(name, corner, i, j):
    return build_dir("lib", corner.name, name, f"r{i}_l{j}")


def _one_point(name, netlist, corner: Corner, i, j, sweep=None):
    """One grid point; the constraint sweeps run at the middle load (sweep=None) unless told not to."""
    t_ramp, load = ramps_of(name)[i], load_grid(name)[1][j]
    sweep = (j == CONSTRAINT_LOAD) if sweep is None else sweep
    cyc = _cycles_sweep(name) if sweep else _cycles_default(name)
    folder = _job_folder(name, corner, i, j)          # emptied by the bench (fresh_run_dir)
    run = cb.simulate(name, netlist, corner.key, corner.temp, t_ramp, load, cyc, folder,
                      max_step=t_ramp * MAX_STEP, vdd=corner.vdd)
    out = _measure_defaults(run)
    if sweep:
        out["constraints"] = _measure_constraints(run)
    out["seconds"] = run.seconds
    if cells.family(name) == "rin":         # energy per change of the static input (DC supply)
        rise, fall, secs = cb.static_input_energy(name, netlist, corner.key, corner.temp, t_ramp, load,
                                                  folder / "in", vdd=corner.vdd)
        out["in_energy"] = {"rise": rise, "fall": fall}
        out["seconds"] += secs
    return out


# ------------------------------------------------------------------------------ the output cell
# gr_rout (docs/liberty.md): a latch written from its four wires (Q's arcs from them: the write delay),
# its window pair the latch's enable, the wires' setup against the window's falling edge (the latch
# powered again before Q is written costs contention energy; Q is written whether or not the window
# is open). Vectors: Q written 1 over 0, 1 over 1, 0 over 1, 0 over 0; the setup sweep writes 1 and 0.
OUT_SEQUENCE = ((0,), (1,), (1,), (0,), (0,))          # a warm-up write of 0, then rise, same, fall, same
OUT_SETUP_GRID = tuple(-1.0 + 0.125 * k for k in range(11))   # wires' valid 50 % - window's falling 50 %


def output_cell(name):
    return cells.family(name) == "rout"


def _out_cycles(sweep):
    cyc = [cb.Cycle(v) for v in OUT_SEQUENCE]
    if sweep:
        for d in OUT_SETUP_GRID:
            cyc += [cb.Cycle((1,), setup=d), cb.Cycle((0,), setup=d)]
    return cyc


def _out_measure(run: cb.Run, sweep):
    """Write delays and Q's transitions (rise: cycle 1, fall: cycle 3), energies (a cycle that leaves
    Q as it was; the extra of a rise and of a fall), the wires' and the window's charges, the setup."""
    m = {"write_delay": {}, "write_slew": {}}
    for kind, k in (("rise", 1), ("fall", 3)):
        if cb.out_q_level(run, k, "S") > cb.SWING or cb.out_q_level(run, k, "R") > cb.SWING:
            raise SimError(f"{run.name} {run.corner} ramp {run.t_ramp * 1e9:g} ns load {run.load * 1e15:g} fF: "
                           f"cycle {k} does not write Q = {run.cycles[k].vector[0]}")
        m["write_delay"][kind] = cb.out_write_delay(run, k)
        m["write_slew"][kind] = run.slew(k, "Q", cb.OUT_VALID, cb.CYCLE, SLEW_LO, SLEW_HI)
    same = (2, 4)
    e_same = float(np.mean([run.energy(k) for k in same]))
    m["energy_window"] = {"rise": float(np.mean([run.energy(k, 0, cb.SAMPLE_S) for k in same])),
                          "fall": float(np.mean([run.energy(k, cb.SAMPLE_S, cb.CYCLE) for k in same]))}
    m["energy_write"] = {"rise": run.energy(1) - e_same, "fall": run.energy(3) - e_same}
    top, bot, _ = cb.rails(run.name)
    win = (cb.OUT_WIN_UP, cb.OUT_WIN_UP + 1.5)
    m["phase_charge"] = {r: float(np.mean([abs(run.charge(k, *win, r)) for k in (1, 2, 3, 4)])) for r in (top, bot)}
    m["pin_charge"] = {p: float(max(abs(run.charge(k, cb.OUT_VALID, cb.OUT_VALID + 1, p)) for k in (1, 3)))
                       for p in run.signal_pins()}
    if not sweep:
        return m
    k0 = len(OUT_SEQUENCE)
    ref = [(run.energy(k0 + j), cb.out_write_delay(run, k0 + j)) for j in range(2)]
    e_mean = float(np.mean([e for e, _ in ref]))
    margins = []
    for i in range(len(OUT_SETUP_GRID)):
        worst = -np.inf
        for j in range(2):
            k = k0 + 2 * i + j
            d = cb.out_write_delay(run, k)
            worst = max(worst, (run.energy(k) - ref[j][0]) / (MARGIN * e_mean), cb.out_q_level(run, k, "R") / cb.SWING,
                        np.inf if d is None else d / ref[j][1] / (1 + MARGIN))
        margins.append(worst - 1)
    g = OUT_SETUP_GRID
    if margins[0] > 0:
        raise SimError(f"{run.name} {run.corner} ramp {run.t_ramp * 1e9:g} ns: setup fails at the safe end of its grid")
    for i in range(1, len(g)):
        if margins[i] > 0:
            m["constraints"] = {"set_setup": -(g[i - 1] + (g[i] - g[i - 1]) * (0 - margins[i - 1]) / (margins[i] - margins[i - 1])),
                                "margins": {"set_setup": margins}}
            return m
    raise SimError(f"{run.name} {run.corner} ramp {run.t_ramp * 1e9:g} ns: setup never fails on its grid: widen it")


def _out_point(name, netlist, corner: Corner, i, j):
    t_ramp, load = ramps_of(name)[i], load_grid(name)[1][j]
    sweep = j == CONSTRAINT_LOAD
    run = cb.out_simulate(name, netlist, corner.key, corner.temp, t_ramp, load, _out_cycles(sweep),
                          _job_folder(name, corner, i, j), max_step=t_ramp * MAX_STEP, vdd=corner.vdd)
    out = _out_measure(run, sweep)
    out["seconds"] = run.seconds
    return out


def leakage(name, netlist, corner: Corner, state=None):
    """Power (W) drawn at rest: rails at rest, every input idle; DC operating point. state: a static
    pin's level (the input cell's IN: {"IN": 1}) or, for a node that holds a state (the output
    cell's Q), the level it starts from ({"Q": 1}, a .nodeset)."""
    top, bot, others = cb.rails(name)
    pins = subckt_pins(netlist, name)
    state = state or {}
    tag = "".join(f"_{k}{v}" for k, v in sorted(state.items()))
    folder = fresh_run_dir(BUILD / "lib" / corner.name / name / f"leak{tag}")
    lv = {}
    for s in signal_names(name):
        for pre in (("", "R") if has_reset_inputs(name) else ("",)):
            lv.update({pre + k: v * corner.vdd for k, v in input_wires(name, s, 0, idle=True).items()})
    V = corner.vdd
    lv.update({top: 0.0, bot: V, others[0]: 0.0, others[1]: V, "VDD": V, "VSS": 0.0})
    nodeset = {}
    for k, v in state.items():
        (lv if k in lv else nodeset)[k] = v * V
    from .env import pdk_root
    from .sim import CORNERS as SIMC
    lines = [f"* gilt-ramp leakage at rest: {name} {corner.key} {corner.temp:g} C",
             f".lib {pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {SIMC[corner.key]}",
             f".include {netlist}", f".temp {corner.temp:g}"]
    for p in pins:
        if p in lv:                      # outputs float, as they do at rest
            lines.append(f"V{p} {p} 0 {lv[p]:.4g}")
    lines.append(f"Xdut {' '.join(pins)} {name}")
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({k.lower()})={v:.4g}" for k, v in nodeset.items()))
    out = folder.resolve() / "op.txt"
    supplies = [p for p in pins if lv.get(p, 0) > 0]
    lines += [".op", ".control", "run", f"wrdata {out} " + " ".join(f"i(v{p.lower()})" for p in supplies),
              "quit", ".endc", ".end"]
    deck = folder / "leak.cir"
    deck.write_text("\n".join(lines) + "\n")
    if out.exists():
        out.unlink()
    secs = run_ngspice(deck, cpu=True)
    vals = np.atleast_2d(np.loadtxt(out))[0][1::2]
    return float(sum(-lv[p] * i for p, i in zip(supplies, vals))), secs


def _extracted_pin_caps(netlist: Path, name):
    """Total extracted capacitance (F) on each pin net of a device-free cell."""
    caps = {p: 0.0 for p in subckt_pins(netlist, name)}
    unit = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    for line in netlist.read_text().splitlines():
        t = line.split()
        if not t or not t[0].upper().startswith("C") or len(t) < 4:
            continue
        m = re.match(r"([0-9.eE+-]+)([fap]?)", t[3])
        val = float(m.group(1)) * unit.get(m.group(2), 1.0)
        for n in t[1:3]:
            if n in caps:
                caps[n] += val
    return caps


# ------------------------------------------------------------------------------ phase variants
def core_signature(netlist: Path, name, swap=()):
    """The cell's devices (model, W, L, areas, perimeters and the nets of each terminal; drain and
    source in a canonical order, a MOS device being symmetric) with its
    rails named by role (TOP, BOT) and the other phases too (NXT, PRV); the signals in swap have their
    true and complement wires exchanged (S_N <-> SB_N, S_P <-> SB_P, and their RESET copies). Two
    cells with the same signature have identical cores: a phase variant differs only in which phase
    tracks its rails are strapped to, the inverter is the buffer with its input's wires exchanged
    (and both differ in the wiring parasitics that follow, which the variant check bounds)."""
    top, bot, others = cb.rails(name)
    ren = {top: "TOP", bot: "BOT", others[0]: "NXT", others[1]: "PRV"}
    for sig in swap:
        for pre in ("", "R"):
            for w in ("N", "P"):
                a, b = f"{pre}{sig}_{w}", f"{pre}{sig}B_{w}"
                ren[a], ren[b] = b, a
    text = re.sub(r"\n\+", " ", netlist.read_text())
    devs = []
    for line in text.splitlines():
        t = line.split()
        if not t or t[0][:1].upper() not in "XM":
            continue
        nets = [ren.get(x, x) for x in t[1:5]]
        params = dict(x.split("=", 1) for x in t[6:] if "=" in x)
        # a MOS device is symmetric: drain and source (with their areas and perimeters) in one order
        ends = sorted([(nets[0], params.pop("ad", ""), params.pop("pd", "")),
                       (nets[2], params.pop("as", ""), params.pop("ps", ""))])
        devs.append((t[5], nets[1], nets[3], tuple(ends), tuple(sorted(params.items()))))
    return sorted(devs)


def core_groups(names, nets):
    """The CRL cells grouped by identical core, up to exchanging an input's true and complement
    wires (the tables hold the worst over every input vector and are the same for every input pin,
    so such an exchange leaves them unchanged). Each group in name order; groups by first member."""
    groups = []
    for n in sorted((n for n in names if cells.family(n) not in ("tap", "fill")), key=lambda n: (cells.family(n), n)):
        sigs = signal_names(n)
        for g in groups:
            if len(signal_names(g[0][0])) != len(sigs):
                continue
            if any(core_signature(nets[n], n, sw) == g[0][1]
                   for k in range(len(sigs) + 1) for sw in itertools.combinations(sigs, k)):
                g.append((n, None))
                break
        else:
            groups.append([(n, core_signature(nets[n], n))])
    return [[n for n, _ in g] for g in groups]


SHARED_KINDS = ("set_delay", "reset_delay", "set_slew", "reset_slew")


def deviation(mine, theirs):
    """Largest relative difference of the delays and transitions of every output, over the middle-load
    points of each ramp, between two cells' measurements ({"i,j": point}). inf when one is missing."""
    worst = 0.0
    for i in range(len(RAMPS)):
        a, b = mine[f"{i},{CONSTRAINT_LOAD}"], theirs[f"{i},{CONSTRAINT_LOAD}"]
        for kind in SHARED_KINDS:
            for o in OUTPUTS:
                x, y = a[kind][o], b[kind][o]
                if x is None or y is None:
                    return float("inf")
                worst = max(worst, abs(x - y) / abs(y))
    return worst


def _variant_points(ref, own):
    """The full grid of a cell sharing ref's timing tables (delays, transitions, setup/hold); energy of
    each half cycle the reference's table shifted, ramp by ramp, by the cell's own offset at the middle
    load; pin and phase charges the cell's own (middle load)."""
    pts = {}
    for i in range(len(RAMPS)):
        mine, theirs = own[f"{i},{CONSTRAINT_LOAD}"], ref["points"][f"{i},{CONSTRAINT_LOAD}"]
        for j in range(len(LOADS)):
            q = dict(ref["points"][f"{i},{j}"])
            for e in ("energy_set", "energy_reset"):
                q[e] = q[e] + mine[e] - theirs[e]
            q["pin_charge"], q["phase_charge"] = mine["pin_charge"], mine["phase_charge"]
            q["seconds"] = 0.0
            pts[f"{i},{j}"] = q
    return pts


def characterise_corner(corner: Corner, jobs=None, names=None, nets=None):
    """Every table of every cell at one corner (docs/liberty.md, "Cells that share tables"):

    1. every cell of a group with identical cores: its own run at the middle load of each ramp;
    2. a group's reference: the member whose delays and transitions lie closest to all the others'
       (smallest largest deviation); a member further than VARIANT_TOLERANCE from it is a reference
       of its own;
    3. each reference: every grid point, the constraint sweeps at the middle load;
    4. each other member shares its reference's timing tables, checked again against the finished
       tables (a member off by more than VARIANT_TOLERANCE is characterised on its own after all)."""
    names = names or library_cells()
    jobs = jobs or os.cpu_count() or 2
    t0 = time.time()
    nets = nets or {n: pex_netlist(n) for n in names}      # extraction once a cell, before the runs
    crl = [n for n in names if cells.family(n) not in ("tap", "fill")]
    outs = [n for n in crl if output_cell(n)]
    groups = core_groups([n for n in crl if n not in outs], nets)
    log(f"liberty {corner.tag}: {len(names)} cells, {len(groups)} distinct cores "
        f"({', '.join('/'.join(g) for g in groups)}), {len(RAMPS)} ramps x {len(LOADS)} loads, {jobs} jobs")
    own, full, secs = {}, {}, {n: 0.0 for n in names}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        leak = {}
        for n in crl:
            st = LEAKAGE_STATES.get(cells.family(n))
            leak[n] = {None: pool.submit(leakage, n, nets[n], corner)} if st is None else \
                {v: pool.submit(leakage, n, nets[n], corner, {st: v}) for v in (0, 1)}

        def mid_runs(ns):
            fs = {pool.submit(_one_point, n, nets[n], corner, i, CONSTRAINT_LOAD, False): (n, i)
                  for n in ns for i in range(len(RAMPS))}
            for f, (n, i) in fs.items():
                r = f.result()
                own.setdefault(n, {})[f"{i},{CONSTRAINT_LOAD}"] = r
                secs[n] += r["seconds"]

        def full_runs(ns):
            fs = {pool.submit(_one_point, n, nets[n], corner, i, j): (n, i, j)
                  for n in ns for i in range(len(RAMPS)) for j in range(len(LOADS))}
            for f, (n, i, j) in fs.items():
                r = f.result()
                full.setdefault(n, {})[f"{i},{j}"] = r
                secs[n] += r["seconds"]

        mid_runs([n for g in groups if len(g) > 1 for n in g])
        ref_of = {}
        for g in groups:
            if len(g) == 1:
                ref_of[g[0]] = g[0]
                continue
            ref = min(g, key=lambda r: (max(deviation(own[m], own[r]) for m in g), r))
            for m in g:
                ref_of[m] = ref if deviation(own[m], own[ref]) <= VARIANT_TOLERANCE else m
        full_runs(sorted({r for r in ref_of.values()}))
        late = [n for n, r in ref_of.items() if r != n and deviation(own[n], full[r]) > VARIANT_TOLERANCE]
        for n in late:                               # off the finished tables: tables of its own
            ref_of[n] = n
        full_runs(late)
        fs = {pool.submit(_out_point, n, nets[n], corner, i, j): (n, i, j)
              for n in outs for i in range(len(ramps_of(n))) for j in range(len(LOADS))}
        for f, (n, i, j) in fs.items():
            r = f.result()
            full.setdefault(n, {})[f"{i},{j}"] = r
            secs[n] += r["seconds"]
            ref_of[n] = n
        data = {}
        for n in names:
            if n not in crl:
                data[n] = {"name": n, "static": True, "leakage_w": 0.0,
                           "pin_caps": _extracted_pin_caps(nets[n], n), "seconds": 0.0}
                continue
            lk = {v: f.result() for v, f in leak[n].items()}
            lw = float(np.mean([w for w, _ in lk.values()]))
            lsecs = sum(t for _, t in lk.values())
            r = ref_of[n]
            d = {"name": n, "static": False, "leakage_w": lw, "pin_caps": _extracted_pin_caps(nets[n], n),
                 "reference": r, "seconds": secs[n] + lsecs, "passing": cb.passing_gates(nets[n], n)}
            if None not in lk:          # a static input or a held state: leakage in each state
                st = LEAKAGE_STATES[cells.family(n)]
                d["leakage_when"] = {st: lk[1][0], f"!{st}": lk[0][0]}
            if r == n:
                d["points"] = full[n]
            else:
                d["points"] = _variant_points({"points": full[r]}, own[n])
                d["own_points"] = own[n]
                d["variant_deviation"] = deviation(own[n], full[r])
            data[n] = d
    for n in crl:
        d = data[n]
        log(f"liberty {corner.tag}: {n} " + ("characterised" if d["reference"] == n else
            f"shares {d['reference']}'s timing: within {d['variant_deviation'] * 100:.1f} % of its tables")
            + f" ({d['seconds']:.1f} CPU s of ngspice)")
    (build_dir("lib") / f"{corner.tag}.json").write_text(json.dumps(data, indent=1, sort_keys=True))
    log(f"liberty {corner.tag}: done in {time.time() - t0:.0f} s, "
        f"{sum(d['seconds'] for d in data.values()):.0f} CPU s of ngspice")
    return data


# ------------------------------------------------------------------------------ writer
def _ns(x):
    return f"{x * 1e9:.4f}"


def _pf(x):
    return f"{x * 1e12:.5f}"


def _pj(x):
    return f"{x * 1e12:.6f}"


def _vals_2d(rows, fmt):
    body = ", \\\n".join(f'            "{", ".join(fmt(v) for v in r)}"' for r in rows)
    return f"          values ( \\\n{body} \\\n          );"


def _table(kind, template, rows, fmt, indent="        "):
    return [f"{indent}{kind} ({template}) {{", _vals_2d(rows, fmt), f"{indent}}}"]


def _grid_rows(points, key, out, ramps=RAMPS):
    rows = []
    for i in range(len(ramps)):
        row = []
        for j in range(len(LOADS)):
            v = points[f"{i},{j}"][key]
            v = v[out] if isinstance(v, dict) else v
            if v is None:
                raise SimError(f"no {key} for {out} at ramp {ramps[i]}, load {LOADS[j]}")
            row.append(v)
        rows.append(row)
    return rows


def _constraint_rows(points, key, ramps=RAMPS):
    c = [points[f"{i},{CONSTRAINT_LOAD}"]["constraints"][key] * ramps[i] for i in range(len(ramps))]
    return c


def _pin_dir(pin):
    return "output" if pin.startswith("Y") else "input"


def _cell_pins(name):
    """Pin names in the order of the cell's schematic subckt."""
    text = cells.schematic(name).read_text()
    from .sim import ports_in
    return [p for p in ports_in(text, name) if p not in ("VDD", "VSS")]


def _area(name):
    return round(cells.build(name).W / 1000 * T.ROW_HEIGHT, 4)


def _cover(onset, n):
    """Prime implicants covering a Boolean function of n variables given by its onset (set of
    tuples): a short sum of products, each cube a tuple of 0, 1 or None (don't care)."""
    cubes = [c for c in itertools.product((0, 1, None), repeat=n)
             if all(v in onset for v in itertools.product(*[(x,) if x is not None else (0, 1) for x in c]))]
    primes = [c for c in cubes if not any(d != c and all(x is None or x == y for x, y in zip(d, c)) for d in cubes)]
    cover, left = [], set(onset)
    for c in sorted(primes, key=lambda c: (sum(x is not None for x in c), [2 if x is None else x for x in c])):
        m = {v for v in left if all(x is None or x == y for x, y in zip(c, v))}
        if m:
            cover.append(c)
            left -= m
    return cover


def output_function(name, out):
    """The Boolean function an output takes at SET, over the SET input wires. A dual-rail signal S of
    value s has S_N = s, SB_N = /s (n wires) and S_P = /s, SB_P = s (p wires); the n outputs are
    written in n wires and the p outputs in p wires, each literal a wire (no inversion), as the
    cell's pass-gate networks are."""
    if cells.family(name) == "rin":          # a static input: IN itself, or its complement
        return {"Y_N": "IN", "YB_P": "IN", "YB_N": "!IN", "Y_P": "!IN"}[out]
    sigs = signal_names(name)
    vecs = cb.vectors(name)
    onset = {v for v in vecs if cb.out_levels(name, v)[out] == 1}
    if not onset:
        return "0"
    if len(onset) == len(vecs):
        return "1"
    n_side = out.endswith("_N")

    def lit(s, val):
        if n_side:
            return f"{s}_N" if val else f"{s}B_N"
        return f"{s}B_P" if val else f"{s}_P"
    terms = []
    for c in _cover(onset, len(sigs)):
        ls = [lit(s, v) for s, v in zip(sigs, c) if v is not None]
        terms.append(ls[0] if len(ls) == 1 else "(" + " & ".join(ls) + ")")
    return " | ".join(terms)


def sequential_groups(name, passing=False):
    """One ff group an output: the box as a register whose clock is its rail. An n output is captured
    at TOP's rising edge (SET) and cleared, back to rest 0, while TOP is low (RESET brought it down);
    a p output is captured at BOT's falling edge and preset to rest 1 while BOT is high. A cell whose
    outputs are returned to rest by clears gated by the other phases (passing=True: the pipeline end)
    says so: n outputs cleared while BOT and NXT are high, p outputs preset while TOP and PRV are low."""
    top, bot, (nxt, prv) = cb.rails(name)
    L = []
    for o in OUTPUTS:
        if o.endswith("_N"):
            clk = f'clocked_on : "{top}";'
            rest = f'clear : "{bot} & {nxt}";' if passing else f'clear : "!{top}";'
        else:
            clk = f'clocked_on : "!{bot}";'
            rest = f'preset : "!{top} & !{prv}";' if passing else f'preset : "{bot}";'
        L += [f"    ff (IQ_{o}, IQN_{o}) {{", f"      {clk}", f'      next_state : "{output_function(name, o)}";',
              f"      {rest}", "    }"]
    return L


def cell_group(name, d, vdd):
    L = [f"  cell ({name}) {{", f"    area : {_area(name):.4f};", f'    cell_footprint : "{name}";',
         "    dont_touch : true;", "    dont_use : true;",
         f"    cell_leakage_power : {d['leakage_w'] * 1e9:.6f};"]
    for when, w in sorted(d.get("leakage_when", {}).items()):
        L += ["    leakage_power () {", f"      value : {w * 1e9:.6f};", f'      when : "{when}";', "    }"]
    if not d["static"] and d.get("reference", name) != name:
        L.insert(1, f"    /* core identical to {d['reference']}'s: its timing tables, checked within "
                    f"{d['variant_deviation'] * 100:.1f} % of this cell's own runs; energy, capacitance, "
                    "leakage its own */")
    if d["static"]:
        if cells.family(name) == "fill":
            L.append("    is_filler_cell : true;")
        for p in _cell_pins(name):
            L += [f"    pin ({p}) {{", "      direction : input;",
                  f"      capacitance : {_pf(d['pin_caps'][p])};", "    }"]
        L.append("  }")
        return L
    if output_cell(name):
        return L + _output_cell_body(name, d, vdd)
    pts = d["points"]
    top, bot, others = cb.rails(name)
    mid = pts[f"{len(RAMPS) // 2},{CONSTRAINT_LOAD}"]
    L += sequential_groups(name, d.get("passing", False))
    for p in _cell_pins(name):
        if p in T.PHASES:
            # the rails: charge a SET draws at the middle load / VDD; the phases passing through:
            # their extracted track capacitance
            q = mid["phase_charge"].get(p)
            cap = q / vdd if q is not None else d["pin_caps"][p]
            L += [f"    pin ({p}) {{", "      direction : input;", "      clock : true;",
                  f"      capacitance : {_pf(cap)};", "    }"]
            continue
        if p == "IN":                       # the input cell's static input
            L += _static_input_pin(name, p, pts, mid["pin_charge"].get(p, 0.0) / vdd)
            continue
        if _pin_dir(p) == "input":
            cap = mid["pin_charge"].get(p, 0.0) / vdd
            n_wire = p.endswith("_N")
            reset = p.startswith("R")
            clk = top if n_wire else bot
            # SET edge: TOP rises / BOT falls; RESET edge: the other one. The wire becomes valid
            # (n: rises, p: falls) before its edge (setup) and goes idle after it (hold).
            set_edge = "rising" if n_wire else "falling"
            edge = set_edge if not reset else {"rising": "falling", "falling": "rising"}[set_edge]
            # a retractile cell's input is held through the retraction: its hold is against the
            # falling (retract) edge of its rail
            hold_edge = {"rising": "falling", "falling": "rising"}[edge] if cb.retractile(name) else edge
            valid, leave = ("rise", "fall") if n_wire else ("fall", "rise")
            kind = "reset" if reset else "set"
            L += [f"    pin ({p}) {{", "      direction : input;", f"      capacitance : {_pf(cap)};",
                  "      timing () {", f'        related_pin : "{clk}";', f"        timing_type : setup_{edge};",
                  f"        {valid}_constraint (gr_constraint_{len(RAMPS)}) {{",
                  f'          values ("{", ".join(_ns(v) for v in _constraint_rows(pts, kind + "_setup"))}");',
                  "        }", "      }",
                  "      timing () {", f'        related_pin : "{clk}";', f"        timing_type : hold_{hold_edge};",
                  f"        {leave}_constraint (gr_constraint_{len(RAMPS)}) {{",
                  f'          values ("{", ".join(_ns(v) for v in _constraint_rows(pts, kind + "_hold"))}");',
                  "        }", "      }", "    }"]
            continue
        n_wire = p.endswith("_N")
        clk = top if n_wire else bot
        suffix, loads = load_grid(name)
        tpl = f"gr_delay_{len(RAMPS)}x{len(loads)}" + (f"_{suffix}" if suffix else "")
        L += [f"    pin ({p}) {{", "      direction : output;", f'      function : "IQ_{p}";',
              f"      max_capacitance : {_pf(loads[-1])};"]
        # SET arc: n wire rises with TOP, p wire falls with BOT; RESET arc: the reverse
        for edge, phase in (("set", "set"), ("reset", "reset")):
            if n_wire:
                ttype, sense = ("rising_edge", "rise") if phase == "set" else ("falling_edge", "fall")
            else:
                ttype, sense = ("falling_edge", "fall") if phase == "set" else ("rising_edge", "rise")
            # an edge arc has no unateness (Liberty: timing_sense only for combinational arcs)
            L += ["      timing () {", f'        related_pin : "{clk}";', f"        timing_type : {ttype};"]
            L += _table(f"cell_{sense}", tpl, _grid_rows(pts, f"{phase}_delay", p), _ns)
            L += _table(f"{sense}_transition", tpl, _grid_rows(pts, f"{phase}_slew", p), _ns)
            L.append("      }")
        if n_wire:
            ptpl = f"gr_energy_{len(RAMPS)}x{len(loads)}" + (f"_{suffix}" if suffix else "")
            L += ["      internal_power () {", f'        related_pin : "{clk}";']
            L += _table("rise_power", ptpl, _grid_rows(pts, "energy_set", p), _pj)
            L += _table("fall_power", ptpl, _grid_rows(pts, "energy_reset", p), _pj)
            L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


OUT_SET = "(A_N & !A_P & !AB_N & AB_P)"          # the output cell's wires: signal A true ...
OUT_RESET = "(AB_N & !AB_P & !A_N & A_P)"        # ... and false (any other state writes nothing)


def _output_cell_body(name, d, vdd):
    """The output cell: a latch whose enable is its window (TOP: Q is written while the window is up,
    the latch's supply cut) and whose data is the signal on its wires, holding while they rest; Q's
    arcs from the wires (the write: A_N rising or A_P falling raises Q, AB_N rising or AB_P falling
    lowers it), the wires' setup against the window's falling edge, energy: the window's cycle on its
    TOP pin, the extra of a write that changes Q on Q."""
    pts = d["points"]
    top, bot, others = cb.rails(name)
    R = ramps_of(name)
    mid = pts[f"{len(R) // 2},{CONSTRAINT_LOAD}"]
    suffix, loads = load_grid(name)
    tpl = f"gr_delay_{len(R)}x{len(loads)}" + (f"_{suffix}" if suffix else "")
    ptpl = f"gr_energy_{len(R)}x{len(loads)}" + (f"_{suffix}" if suffix else "")
    L = ["    latch (IQ, IQN) {", f'      enable : "{top}";',
         f'      data_in : "{OUT_SET} | (IQ & !{OUT_RESET})";', "    }"]
    setup = ", ".join(_ns(v) for v in _constraint_rows(pts, "set_setup", R))
    for p in _cell_pins(name):
        if p in T.PHASES:
            q = mid["phase_charge"].get(p)
            cap = q / vdd if q is not None else d["pin_caps"][p]
            L += [f"    pin ({p}) {{", "      direction : input;", "      clock : true;", f"      capacitance : {_pf(cap)};"]
            if p == top:            # the window's own cycle (Q unchanged), its rise and fall halves
                L.append("      internal_power () {")
                for kind in ("rise", "fall"):
                    vals = ", ".join(_pj(pts[f"{i},{CONSTRAINT_LOAD}"]["energy_window"][kind]) for i in range(len(R)))
                    L += [f"        {kind}_power (gr_in_energy_{len(R)}) {{", f'          values ("{vals}");', "        }"]
                L.append("      }")
            L.append("    }")
            continue
        if p != "Q":
            valid = "rise" if p.endswith("_N") else "fall"
            L += [f"    pin ({p}) {{", "      direction : input;",
                  f"      capacitance : {_pf(mid['pin_charge'].get(p, 0.0) / vdd)};",
                  "      timing () {", f'        related_pin : "{top}";', "        timing_type : setup_falling;",
                  f"        {valid}_constraint (gr_constraint_{len(R)}) {{", f'          values ("{setup}");',
                  "        }", "      }", "    }"]
            continue
        L += ["    pin (Q) {", "      direction : output;", '      function : "IQ";',
              f"      max_capacitance : {_pf(loads[-1])};"]
        for wire, sense, kind in (("A_N", "positive_unate", "rise"), ("A_P", "negative_unate", "rise"),
                                  ("AB_N", "negative_unate", "fall"), ("AB_P", "positive_unate", "fall")):
            L += ["      timing () {", f'        related_pin : "{wire}";', f"        timing_sense : {sense};",
                  f"        timing_type : combinational_{kind};"]
            L += _table(f"cell_{kind}", tpl, _grid_rows(pts, "write_delay", kind, R), _ns)
            L += _table(f"{kind}_transition", tpl, _grid_rows(pts, "write_slew", kind, R), _ns)
            L.append("      }")
        for wire, kind in (("A_N", "rise"), ("AB_N", "fall")):
            L += ["      internal_power () {", f'        related_pin : "{wire}";']
            L += _table(f"{kind}_power", ptpl, _grid_rows(pts, "energy_write", kind, R), _pj)
            L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def _static_input_pin(name, p, pts, cap):
    """The input cell's static input: setup before its rails' SET edge and hold until their falling
    edge, against both rails (it drives the n gates of the true switches and, through the inverter,
    their p gates), both directions of IN alike; the energy its change draws from the DC supply
    (the inverter, and the switches' gates it charges) as the pin's internal power."""
    top, bot, _ = cb.rails(name)
    setup = ", ".join(_ns(v) for v in _constraint_rows(pts, "set_setup"))
    hold = ", ".join(_ns(v) for v in _constraint_rows(pts, "set_hold"))
    L = [f"    pin ({p}) {{", "      direction : input;", f"      capacitance : {_pf(cap)};",
         "      internal_power () {"]
    for kind in ("rise", "fall"):
        vals = ", ".join(_pj(pts[f"{i},{CONSTRAINT_LOAD}"]["in_energy"][kind]) for i in range(len(RAMPS)))
        L += [f"        {kind}_power (gr_in_energy_{len(RAMPS)}) {{", f'          values ("{vals}");', "        }"]
    L.append("      }")
    for clk, (up, down) in ((top, ("rising", "falling")), (bot, ("falling", "rising"))):
        for ttype, vals in ((f"setup_{up}", setup), (f"hold_{down}", hold)):
            L += ["      timing () {", f'        related_pin : "{clk}";', f"        timing_type : {ttype};"]
            for c in ("rise", "fall"):
                L += [f"        {c}_constraint (gr_constraint_{len(RAMPS)}) {{", f'          values ("{vals}");',
                      "        }"]
            L.append("      }")
    L.append("    }")
    return L


def max_transition(data):
    """The largest slew the tables describe: the largest phase slew of the index, or the largest
    output transition tabled (an output following a ramp of the grid's longest T), rounded up to ps."""
    worst = max(slew_of_ramp(g[-1]) for g in RAMP_GRIDS.values())
    for d in data.values():
        for p in d.get("points", {}).values():
            for k in ("set_slew", "reset_slew", "write_slew"):
                worst = max([worst] + [v for v in p.get(k, {}).values() if v is not None])
    return float(np.ceil(worst * 1e12 - 1e-6) * 1e-12)


def library_text(corner: Corner, data) -> str:
    L = [f"/* gilt-ramp charge-recovery cells, {corner.name} ({corner.key} devices) {corner.vdd:.2f} V "
         f"{corner.temp:g} C; phases swing 0 to {corner.vdd:.2f} V.",
         "   Generated by `make views` (gilt_ramp/liberty.py) from ngspice on the Magic-extracted cells;",
         "   the model is stated in docs/liberty.md. Phase ramp T (0-100 %) appears as its 20-80 % slew 0.6 T. */",
         f"library ({corner.lib_name}) {{",
         "  delay_model : table_lookup;", "  time_unit : \"1ns\";", "  voltage_unit : \"1V\";",
         "  current_unit : \"1mA\";", "  capacitive_load_unit (1, pf);", "  leakage_power_unit : \"1nW\";",
         "  pulling_resistance_unit : \"1kohm\";",
         f"  nom_process : 1;", f"  nom_temperature : {corner.temp:g};", f"  nom_voltage : {corner.vdd:.2f};",
         f"  operating_conditions ({corner.tag}) {{", "    process : 1;",
         f"    temperature : {corner.temp:g};", f"    voltage : {corner.vdd:.2f};", "  }",
         f"  default_operating_conditions : {corner.tag};",
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         f"  slew_lower_threshold_pct_rise : {SLEW_LO * 100:g};", f"  slew_lower_threshold_pct_fall : {SLEW_LO * 100:g};",
         f"  slew_upper_threshold_pct_rise : {SLEW_HI * 100:g};", f"  slew_upper_threshold_pct_fall : {SLEW_HI * 100:g};",
         "  slew_derate_from_library : 1;",
         "  default_cell_leakage_power : 0;", "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
         "  default_inout_pin_cap : 0;", "  default_fanout_load : 1;",
         f"  default_max_transition : {_ns(max_transition(data))};"]
    grids = sorted({(FAMILY_RAMPS.get(cells.family(n), ""), load_grid(n)[0]) for n, d in data.items()
                    if not d["static"]}) or [("", "")]
    assert len({len(RAMP_GRIDS[k]) for k in RAMP_GRIDS}) == len(RAMP_GRIDS), "ramp grids named by their length"
    for rkey, suffix in grids:
        ramps = RAMP_GRIDS[rkey]
        idx1, n1 = ", ".join(_ns(slew_of_ramp(r)) for r in ramps), len(ramps)
        loads = LOAD_GRIDS[suffix]
        idx2 = ", ".join(_pf(c) for c in loads)
        tail = f"{n1}x{len(loads)}" + (f"_{suffix}" if suffix else "")
        L += [f"  lu_table_template (gr_delay_{tail}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{idx1}");', f'    index_2 ("{idx2}");',
              "  }",
              f"  power_lut_template (gr_energy_{tail}) {{", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{idx1}");', f'    index_2 ("{idx2}");',
              "  }"]
    for rkey in sorted({k for k, _ in grids}):
        ramps = RAMP_GRIDS[rkey]
        idx1, n1 = ", ".join(_ns(slew_of_ramp(r)) for r in ramps), len(ramps)
        L += [f"  lu_table_template (gr_constraint_{n1}) {{", "    variable_1 : related_pin_transition;",
              f'    index_1 ("{idx1}");', "  }"]
        if any(cells.family(n) in ("rin", "rout") and FAMILY_RAMPS.get(cells.family(n), "") == rkey for n in data):
            L += [f"  power_lut_template (gr_in_energy_{n1}) {{", "    variable_1 : input_transition_time;",
                  f'    index_1 ("{idx1}");', "  }"]
    for name in sorted(data):
        L += cell_group(name, data[name], corner.vdd)
    L.append("}")
    return "\n".join(L) + "\n"


def write(corners=tuple(CORNERS), jobs=None, names=None, out_dir: Path = None):
    """Characterise and write one Liberty file a corner into out_dir (default views/lib). Every cell
    is extracted once for all corners; the files are written only when every corner is done."""
    cs = [check_corner(k) for k in corners]
    names = names or library_cells()
    nets = {n: pex_netlist(n) for n in names}
    texts = []
    for c in cs:
        data = characterise_corner(c, jobs=jobs, names=names, nets=dict(nets))
        texts.append((c, library_text(c, data)))
    out = []
    for c, text in texts:
        path = Path(out_dir) / c.path.name if out_dir else c.path
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        log(f"liberty: wrote {path}")
        out.append(path)
    return out


def compare_committed(committed: Path, regenerated: Path) -> list:
    """A committed Liberty file against the one regenerated from the current cells: [] when byte for
    byte equal, else one line (missing, cut short, where it differs)."""
    from .env import compare_view
    return compare_view(committed, Path(regenerated), f"{Path(committed).name} is stale: run `make views`")


COST_HEADING = "## Characterisation cost"


def report(corners=tuple(CORNERS), path: Path = None):
    """reports/liberty.md from the characterisation data of the last `write` (build/lib/*.json). A
    section headed COST_HEADING (measured by hand, before/after) is kept as it is."""
    path = path or REPO / "reports" / "liberty.md"
    kept = ""
    if path.exists() and COST_HEADING in path.read_text():
        kept = path.read_text()[path.read_text().index(COST_HEADING):]
    i, j = len(RAMPS) // 2, CONSTRAINT_LOAD
    L = ["# gilt-ramp Liberty characterisation", "",
         f"Generated by `make views` (gilt_ramp/liberty.py; model and method in docs/liberty.md). Each row: "
         f"the middle of the grid, phase ramp {RAMPS[i] * 1e9:g} ns and {LOADS[j] * 1e15:g} fF on each output ({LOAD_GRIDS['short'][j] * 1e15:g} fF for the pipeline end). "
         "Delay: SET arc TOP 50 % -> n output 50 % (worst of Y_N, YB_N). Setup/hold of the SET inputs, "
         "in ns and in ramps. Energy: dissipated per SET/RESET cycle (phases + clamp VDD), mean over the "
         "input vectors. Leakage: at rest. Tables: `own` for a cell characterised on every grid point, else "
         "the reference whose timing tables a phase variant shares, and the variant's largest deviation "
         f"from them (limit {VARIANT_TOLERANCE * 100:g} %). Retractile cells (gr_r*: SET network only, inputs "
         "held through the retraction): hold against the falling (retract) edge; energy per rise and retraction; "
         "the input cell gr_rin_p1: setup/hold of its static input IN. The output cell gr_rout_p1 (a latch written "
         f"in its window, ramps {', '.join(f'{r * 1e9:g}' for r in RAMP_GRIDS['out'])} ns, loads "
         f"{', '.join(f'{c * 1e15:g}' for c in LOAD_GRIDS['short'])} fF): delay = the write of a 1 (A_N 50 % -> Q 50 %) "
         f"at {RAMP_GRIDS['out'][len(RAMP_GRIDS['out']) // 2] * 1e9:g} ns and {LOAD_GRIDS['short'][j] * 1e15:g} fF, "
         "setup = its wires' against the window's falling edge, no hold, energy = a window cycle that writes a 1 "
         "over a 0. The ngspice CPU seconds of each run (they change from "
         "run to run) go to build/lib/cost.md, not here.", ""]
    cost = ["# ngspice CPU seconds of the last `liberty write` (gilt_ramp/liberty.py)", ""]
    for key in corners:
        c = check_corner(key)
        f = build_dir("lib") / f"{c.tag}.json"
        if not f.exists():
            continue
        data = json.loads(f.read_text())
        L += [f"## {c.tag} ({c.key} devices, {c.vdd:.2f} V, {c.temp:g} C)", "",
              "| cell | area um2 | tables | SET delay ps | setup ns (ramps) | hold ns (ramps) | energy fJ/cycle | "
              "leakage pW |",
              "|---|---|---|---|---|---|---|---|"]
        total = 0.0
        for name in sorted(data):
            d = data[name]
            if d["static"]:
                L.append(f"| {name} | {_area(name):.2f} | | | | | | 0 (no device) |")
                continue
            secs = d["seconds"]
            total += secs
            cost.append(f"- {c.tag} {name}: {secs:.1f} s")
            if output_cell(name):
                R = ramps_of(name)
                k = len(R) // 2
                p = d["points"][f"{k},{j}"]
                st = p["constraints"]["set_setup"]
                e = p["energy_window"]["rise"] + p["energy_window"]["fall"] + p["energy_write"]["rise"]
                L.append(f"| {name} | {_area(name):.2f} | own | {p['write_delay']['rise'] * 1e12:.0f} | "
                         f"{st * R[k] * 1e9:.2f} ({st:.2f}) | - | {e * 1e15:.2f} | {d['leakage_w'] * 1e12:.1f} |")
                continue
            own = d.get("own_points", d["points"]).get(f"{i},{j}")
            p = d["points"][f"{i},{j}"]
            cons = p["constraints"]
            delay = max(own["set_delay"]["Y_N"], own["set_delay"]["YB_N"])
            tables = "own" if d["reference"] == name else f"{d['reference']} ({d['variant_deviation'] * 100:.1f} %)"
            L.append(f"| {name} | {_area(name):.2f} | {tables} | {delay * 1e12:.0f} | "
                     f"{cons['set_setup'] * RAMPS[i] * 1e9:.2f} ({cons['set_setup']:.2f}) | "
                     f"{cons['set_hold'] * RAMPS[i] * 1e9:.2f} ({cons['set_hold']:.2f}) | "
                     f"{(own['energy_set'] + own['energy_reset']) * 1e15:.2f} | {d['leakage_w'] * 1e12:.1f} |")
        L.append("")
        cost.append(f"- {c.tag}: {total:.0f} s, {total / len(data):.1f} s per cell ({len(data)} cells)")
    path.write_text("\n".join(L) + ("\n" + kept if kept else ""))
    (build_dir("lib") / "cost.md").write_text("\n".join(cost) + "\n")
    return path


# ------------------------------------------------------------------------------ other tools reading it
def readers(lib_path: Path):
    """Read a Liberty file with yosys (`read_liberty` without -lib: every output needs its function
    or its sequential group) and with OpenSTA. Returns the warning and error lines of both."""
    lib_path = Path(lib_path).resolve()
    folder = fresh_run_dir(BUILD / "lib" / "readers" / lib_path.stem)
    out = []
    y = subprocess.run([tool("yosys"), "-p", f"read_liberty {lib_path}"], capture_output=True, text=True,
                       cwd=folder, timeout=300)
    (folder / "yosys.log").write_text(y.stdout + y.stderr)
    out += [f"yosys: {l.strip()}" for l in (y.stdout + y.stderr).splitlines() if re.search(r"warning|error", l, re.I)]
    if y.returncode != 0 and not out:
        out.append(f"yosys: exit {y.returncode}")
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {lib_path}\nputs \"read ok\"\n")
    s = subprocess.run([tool("sta"), "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                       cwd=folder, timeout=300)
    (folder / "sta.log").write_text(s.stdout + s.stderr)
    out += [f"sta: {l.strip()}" for l in (s.stdout + s.stderr).splitlines() if re.search(r"warning|error", l, re.I)]
    if s.returncode != 0 or "read ok" not in s.stdout:
        out.append(f"sta: did not read {lib_path.name} (exit {s.returncode})")
    return out


# ------------------------------------------------------------------------------ reading tables back
def _numbers(s: str, origin: str, line: int):
    try:
        return [float(x) for x in s.split(",")]
    except ValueError:
        raise SimError(f"{origin} line {line}: a table entry in \"{s.strip()}\" is not a number")


def read_tables(text: str, origin: str = "Liberty file"):
    """{(cell, pin, related_pin, timing_type, table kind): (index_1, index_2, values)} of a Liberty
    file written by this module (no general Liberty parser). A value that is not a number, a table
    not closed, rows of unequal length or not matching the template's indices: SimError (a table
    that cannot be read is no table to compare with)."""
    out = {}
    cell = pin = rel = ttype = None
    lines = text.splitlines()
    tpl = {}
    i = 0
    cur_tpl = None
    while i < len(lines):
        s = lines[i].strip()
        m = re.match(r"(lu_table_template|power_lut_template) \((\S+)\)", s)
        if m:
            cur_tpl = tpl.setdefault(m.group(2), {})
        m = re.match(r'index_(\d) \("([^"]*)"\);', s)
        if m and cur_tpl is not None and cell is None:
            cur_tpl[int(m.group(1))] = _numbers(m.group(2), origin, i + 1)
        m = re.match(r"cell \((\S+)\)", s)
        if m:
            cell, cur_tpl = m.group(1), None
        m = re.match(r"pin \((\S+)\)", s)
        if m:
            pin = m.group(1)
        m = re.match(r'related_pin : "(\S+)";', s)
        if m:
            rel = m.group(1)
        m = re.match(r"timing_type : (\S+);", s)
        if m:
            ttype = m.group(1)
        m = re.match(r"(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power|"
                     r"rise_constraint|fall_constraint) \((\S+)\) \{", s)
        if m and cell:
            kind, t = m.group(1), m.group(2)
            rows = []
            j = i + 1
            while j < len(lines) and not lines[j].strip().startswith("}"):
                rows += [(r, j + 1) for r in re.findall(r'"([^"]*)"', lines[j])]
                j += 1
            if j == len(lines):
                raise SimError(f"{origin} line {i + 1}: {kind} table of {cell}.{pin} not closed")
            if t not in tpl:
                raise SimError(f"{origin} line {i + 1}: {kind} of {cell}.{pin} uses an undefined template {t}")
            vals = [_numbers(r, origin, k) for r, k in rows]
            idx1, idx2 = tpl[t].get(1), tpl[t].get(2)
            shape = (len(idx1 or [1]), len(idx2)) if idx2 else (1, len(idx1 or [1]))   # 1-D: one row
            if not vals or len(vals) != shape[0] or any(len(v) != shape[1] for v in vals):
                raise SimError(f"{origin} line {i + 1}: {kind} table of {cell}.{pin} is "
                               f"{len(vals)} x {sorted({len(v) for v in vals})}, its template {t} {shape[0]} x {shape[1]}")
            key_t = ttype if kind not in ("rise_power", "fall_power") else "power"
            out[(cell, pin, rel, key_t, kind)] = (idx1, idx2, vals)
            i = j
        i += 1
    return out


def interpolate(idx1, idx2, vals, x1, x2):
    """Bilinear interpolation of a 2-D table (as STA does inside the table)."""
    v = np.array(vals)
    col = [np.interp(x1, idx1, v[:, j]) for j in range(v.shape[1])]
    return float(np.interp(x2, idx2, col))


RECHECK_RAMP = 5e-9          # between the table's ramps 3 and 10 ns
RECHECK_LOAD = 6e-15         # between its loads 2 and 10 fF


def recheck(name, corner: Corner, lib_path: Path = None):
    """Re-simulate the SET arc of Y_N (TOP rising -> Y_N rising) at a ramp and load between the table
    points and compare with the Liberty table, interpolated. Returns (ok, measured s, table s, text)."""
    lib_path = Path(lib_path or corner.path)
    if not lib_path.exists():
        raise SetupError(f"no Liberty file {lib_path} (run `make views`)")
    tables = read_tables(lib_path.read_text(), lib_path.name)
    top, _, _ = cb.rails(name)
    if output_cell(name):
        return _recheck_output_cell(name, corner, tables)
    key = (name, "Y_N", top, "rising_edge", "cell_rise")
    if key not in tables:
        raise SimError(f"{lib_path.name}: no {key[-1]} table for {name}.Y_N from {top}")
    idx1, idx2, vals = tables[key]
    want = interpolate(idx1, idx2, vals, slew_of_ramp(RECHECK_RAMP) * 1e9, RECHECK_LOAD * 1e12) * 1e-9
    netlist = pex_netlist(name)
    run = cb.simulate(name, netlist, corner.key, corner.temp, RECHECK_RAMP, RECHECK_LOAD, _cycles_default(name),
                      build_dir("lib", "recheck", corner.name, name), max_step=RECHECK_RAMP * MAX_STEP,
                      vdd=corner.vdd)
    nv = len(cb.vectors(name))
    got = _worst(run.set_delay(k, "Y_N") for k in range(1, 1 + nv) if "Y_N" in run.driven(k))
    err = abs(got - want) / want
    ok = err <= RECHECK_TOLERANCE
    return ok, got, want, (f"{name} {corner.tag}: Y_N SET delay at ramp {RECHECK_RAMP * 1e9:g} ns, load "
                           f"{RECHECK_LOAD * 1e15:g} fF: simulated {got * 1e12:.1f} ps, table {want * 1e12:.1f} ps "
                           f"({err * 100:.1f} %, limit {RECHECK_TOLERANCE * 100:g} %): {'ok' if ok else 'FAIL'}")


def _recheck_output_cell(name, corner: Corner, tables):
    """The output cell's write of a 1 (A_N rising -> Q rising) off the table points."""
    key = (name, "Q", "A_N", "combinational_rise", "cell_rise")
    if key not in tables:
        raise SimError(f"no {key[-1]} table for {name}.Q from A_N")
    idx1, idx2, vals = tables[key]
    want = interpolate(idx1, idx2, vals, slew_of_ramp(RECHECK_RAMP) * 1e9, RECHECK_LOAD * 1e12) * 1e-9
    run = cb.out_simulate(name, pex_netlist(name), corner.key, corner.temp, RECHECK_RAMP, RECHECK_LOAD,
                          _out_cycles(False), build_dir("lib", "recheck", corner.name, name),
                          max_step=RECHECK_RAMP * MAX_STEP, vdd=corner.vdd)
    got = cb.out_write_delay(run, 1)
    err = abs(got - want) / want
    ok = err <= RECHECK_TOLERANCE
    return ok, got, want, (f"{name} {corner.tag}: Q write (A_N -> Q rising) at ramp {RECHECK_RAMP * 1e9:g} ns, load "
                           f"{RECHECK_LOAD * 1e15:g} fF: simulated {got * 1e12:.1f} ps, table {want * 1e12:.1f} ps "
                           f"({err * 100:.1f} %, limit {RECHECK_TOLERANCE * 100:g} %): {'ok' if ok else 'FAIL'}")


# ------------------------------------------------------------------------------ command line
def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m gilt_ramp.liberty")
    sub = ap.add_subparsers(dest="cmd", required=True)
    w = sub.add_parser("write", help="characterise and write views/lib/*.lib")
    w.add_argument("--corners", nargs="+", default=list(CORNERS))
    w.add_argument("--jobs", type=int, default=None)
    w.add_argument("--out-dir", default=None, help="write there instead of views/lib")
    w.add_argument("--cells", nargs="+", default=None, help="only these cells (with --out-dir)")
    r = sub.add_parser("recheck", help="re-simulate one arc a cell off the table points")
    r.add_argument("--corners", nargs="+", default=["typ"])
    r.add_argument("--cells", nargs="+", default=None)
    r.add_argument("--lib-dir", default=None)
    r.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "write":
            for c in a.corners:
                check_corner(c)
            for n in a.cells or []:
                cells.family(n)
            if a.cells and not a.out_dir:
                raise SetupError("--cells writes a partial library: give --out-dir")
            for p in write(a.corners, jobs=a.jobs, names=a.cells, out_dir=a.out_dir):
                print(p)
            if not a.out_dir:
                print(report(a.corners))
            return 0
        names = a.cells or crl_cells()
        for n in names:
            cells.family(n)
        todo = [(n, check_corner(c)) for c in a.corners for n in names]
        with ThreadPoolExecutor(max_workers=a.jobs or os.cpu_count() or 2) as pool:
            res = list(pool.map(lambda x: recheck(x[0], x[1], Path(a.lib_dir) / x[1].path.name if a.lib_dir
                                                   else None), todo))
        for ok, _, _, text in res:
            print(text)
        return 0 if all(r[0] for r in res) else 1
    except (SimError, SetupError, cells.UnknownCell) as e:
        print(f"gilt-ramp liberty: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

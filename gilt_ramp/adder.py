"""The N-bit ripple-carry adder as a retractile cascade (issue 17): description, netlists, benches.

One description (`topology`) feeds the LVS netlist (`schematic`) and the simulation deck: it is
never read back from a layout. Numbers (levels, clock timing, bands) come from adder_spec.py.

  level 0        gr_rin_p1 on A_i, B_i, CIN            -> a_i, b_i, c_0 (four wires each)
  level 1        gr_rxor2_p1  p_i = a_i xor b_i ;  gr_rmaj3_p1 c_1 = MAJ(a_0, b_0, c_0)
  level k        gr_rmaj3_p1  c_k = MAJ(a_{k-1}, b_{k-1}, c_{k-1}) ; gr_rxor2_p1 s_{k-1} = p_{k-1} xor c_{k-1}
  outputs        gr_rout_p1 on s_i and c_N             -> S_i, COUT (latched, held after retraction)
Level k's cells hang on clock pair k: their PHI1 pin on CK<k> (rises), PHI1B on CK<k>B (falls).
The output cells' window pair (their PHI1/PHI1B, which cut their latches' supply while the writers
move) is the row's PHI2/PHI2B tracks: ports PHI2/PHI2B, driven like CK0/CK0B (the outermost pair,
adder_spec.WINDOW_PAIR), so every level that writes an output rises and falls inside the window.
The logic cells do not use their PHI2/PHI2B tracks (one net each along the row).

Vector files (tests/cases/*.vec): one add a line, `A B CIN` as decimal integers
(0 <= A, B < 2^N, CIN 0 or 1), separated by spaces or tabs; `#` starts a comment; blank lines are
ignored. Anything else, or a file without a vector, is one error naming file and line (exit 2).
"""
import argparse
import itertools
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import adder_spec as S
from . import cells, sim
from .gen1 import template as T          # the retractile cells' row (first generation)
from .env import REPO, SetupError, build_dir, log

WIRES = ("n", "p", "bn", "bp")
OUT_CELL = "gr_rout_g1_p1"
CELL_PINS = {"X_N": "n", "X_P": "p", "XB_N": "bn", "XB_P": "bp"}


class VectorError(ValueError):
    pass


@dataclass
class Gate:
    name: str
    cell: str
    level: object               # int, or None for the static output cells
    ins: dict                   # cell signal (A, B, C, IN) -> adder net
    out: str                    # adder net of the output (Y, or Q for gr_rout_p1)
    extra: dict = field(default_factory=dict)


def topology(n=S.N_BITS):
    if n < 2:
        raise ValueError("the adder needs at least 2 bits")
    g = []
    for i in range(n):
        g.append(Gate(f"IA{i}", "gr_rin_g1_p1", S.INPUT_LEVEL, {"IN": f"A{i}"}, f"a{i}"))
        g.append(Gate(f"IB{i}", "gr_rin_g1_p1", S.INPUT_LEVEL, {"IN": f"B{i}"}, f"b{i}"))
    g.append(Gate("IC", "gr_rin_g1_p1", S.INPUT_LEVEL, {"IN": "CIN"}, "c0"))
    for i in range(n):
        g.append(Gate(f"P{i}", "gr_rxor2_g1_p1", S.propagate_level(i), {"A": f"a{i}", "B": f"b{i}"}, f"p{i}"))
        g.append(Gate(f"C{i + 1}", "gr_rmaj3_g1_p1", S.carry_level(i + 1), {"A": f"a{i}", "B": f"b{i}", "C": f"c{i}"},
                      f"c{i + 1}"))
        g.append(Gate(f"S{i}", "gr_rxor2_g1_p1", S.sum_level(i), {"A": f"p{i}", "B": f"c{i}"}, f"s{i}"))
    for i in range(n):
        g.append(Gate(f"O{i}", OUT_CELL, None, {"A": f"s{i}"}, f"S{i}"))
    g.append(Gate("OC", OUT_CELL, None, {"A": f"c{n}"}, "COUT"))
    for x in g:       # every input of a gate comes from a lower level (the cascade's rule)
        if x.level is None:
            continue
        for net in x.ins.values():
            src = next((y for y in g if y.out == net), None)
            if src is not None and src.level >= x.level:
                raise ValueError(f"{x.name}: input {net} from level {src.level}, not below {x.level}")
    return g


def static_inputs(n):
    return [f"A{i}" for i in range(n)] + [f"B{i}" for i in range(n)] + ["CIN"]


def static_outputs(n):
    return [f"S{i}" for i in range(n)] + ["COUT"]


def clocks(n):
    return [f"CK{k}" for k in range(S.levels(n) + 1)] + [f"CK{k}B" for k in range(S.levels(n) + 1)]


def sources(n):
    """Every clock-like source of the bench: the N+1 pairs and the output cells' window pair."""
    return clocks(n) + ["PHI2", "PHI2B"]


def dual_nets(n):
    """Every dual-rail net of the adder (outputs of the level-0..N cells)."""
    return [x.out for x in topology(n) if x.level is not None]


def pin_map(x: Gate, swap=None):
    """{cell pin: adder net} for one gate. swap: ('level', k1, k2) exchanges clock pairs k1 and k2
    (damaged copy), ('rails', net) exchanges a signal's true and complement wires where it is an
    input (damaged copy)."""
    m = {}
    for sig, net in x.ins.items():
        if sig == "IN":
            m["IN"] = net
            continue
        w = dict(CELL_PINS)
        if swap and swap[0] == "rails" and swap[1] == net:
            w = {"X_N": "bn", "X_P": "bp", "XB_N": "n", "XB_P": "p"}
        for pin, suf in w.items():
            cp = pin.replace("X", sig, 1)
            m[cp] = f"{net}_{suf}"
    if x.cell == OUT_CELL:
        m["Q"] = x.out
        m.update(x.extra)
        m.update({"PHI1": "PHI2", "PHI2": "PHI2", "PHI1B": "PHI2B", "PHI2B": "PHI2B"})
    else:
        for pin, suf in CELL_PINS.items():
            m[pin.replace("X", "Y", 1)] = f"{x.out}_{suf}"
        k = x.level
        if swap and swap[0] == "level" and k in swap[1:]:
            k = swap[2] if k == swap[1] else swap[1]
        m.update({"PHI1": f"CK{k}", "PHI1B": f"CK{k}B", "PHI2": "PHI2", "PHI2B": "PHI2B"})
    m.update({"VDD": "VDD", "VSS": "VSS"})
    return m


def ports(n):
    return static_inputs(n) + static_outputs(n) + clocks(n) + ["PHI2", "PHI2B", "VDD", "VSS"]


# ----------------------------------------------------------------------------- netlists
def cell_pins_cdl(cell):
    pins = sim.ports_in(cells.schematic(cell).read_text(), cell)
    if pins is None:
        raise ValueError(f"no subckt {cell} in {cells.schematic(cell)}")
    return pins


def schematic(n=S.N_BITS, path=None, swap=None):
    """The adder's netlist for LVS, written from the topology (never from the layout): the cells'
    hand-written schematics and one X instance a gate."""
    name = f"gr_adder{n}"
    path = path or build_dir("adder") / f"{name}.cdl"
    top = topology(n)
    lines = [f"* {name}: {n}-bit retractile-cascade ripple-carry adder (gilt_ramp/adder.py topology)"]
    for sch in sorted({cells.schematic(x.cell) for x in top}):   # the hand-written schematics, inlined
        lines.append(f"* from {sch.relative_to(REPO)}")   # once a file (the kit's CDL reader splits paths at '-')
        lines += [l for l in sch.read_text().splitlines() if not l.startswith(".INCLUDE")]
    lines.append(f".SUBCKT {name} {' '.join(ports(n))}")
    for x in top:
        m = pin_map(x, swap)
        lines.append(f"X{x.name} {' '.join(m[p] for p in cell_pins_cdl(x.cell))} {x.cell}")
    lines.append(".ENDS")
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------- vectors
def parse_vectors(text, n=S.N_BITS, origin="<string>"):
    vecs = []
    for ln, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        f = body.split()
        if len(f) != 3 or not all(x.isdigit() for x in f):
            raise VectorError(f"{origin}:{ln}: expected three decimal integers 'A B CIN', got '{body}'")
        a, b, c = map(int, f)
        if a >= 2 ** n or b >= 2 ** n or c > 1:
            raise VectorError(f"{origin}:{ln}: '{body}' out of range (A, B < {2 ** n}, CIN 0 or 1)")
        vecs.append((a, b, c))
    if not vecs:
        raise VectorError(f"{origin}: no vector in the file")
    return vecs


def read_vectors(path, n=S.N_BITS):
    p = Path(path)
    if not p.is_file():
        raise VectorError(f"{p}: no such vector file")
    try:
        text = p.read_text()
    except UnicodeDecodeError:
        raise VectorError(f"{p}: not a text file")
    return parse_vectors(text, n, str(p))


def all_vectors(n=S.N_BITS):
    return [(a, b, c) for a in range(2 ** n) for b in range(2 ** n) for c in (0, 1)]


def propagate_length(a, b, c, n=S.N_BITS):
    """Longest run of bit positions a carry ripples through: a carry generated at bit i (or CIN)
    and propagated through the following positions with a_j xor b_j = 1 (0: no carry moves)."""
    best, run, carry = 0, 0, c
    for i in range(n):
        ai, bi = (a >> i) & 1, (b >> i) & 1
        if (ai ^ bi) and carry:
            run += 1                    # the incoming carry ripples through bit i
        else:
            run = 0                     # generated here (a new carry), killed, or none
        carry = (ai & bi) | ((ai ^ bi) & carry)
        best = max(best, run)
    return best


def expected(a, b, c, n=S.N_BITS):
    """Value of every dual-rail net and static output for one add."""
    v = {}
    carry = c
    v["c0"] = c
    for i in range(n):
        ai, bi = (a >> i) & 1, (b >> i) & 1
        v[f"a{i}"], v[f"b{i}"], v[f"p{i}"] = ai, bi, ai ^ bi
        v[f"s{i}"] = ai ^ bi ^ carry
        carry = (ai & bi) | (ai & carry) | (bi & carry)
        v[f"c{i + 1}"] = carry
    for i in range(n):
        v[f"S{i}"] = v[f"s{i}"]
    v["COUT"] = carry
    return v


# ----------------------------------------------------------------------------- simulation
def at_rest(wire, v):
    """An idle wire is at rest when within REST_BAND of its rest level on the side of the gates'
    threshold (n wires <= 5 % of VDD, p wires >= 95 %): the project's rule for idle outputs
    (gilt_ramp/sim.py judge). Coupling that pushes a floating wire beyond rest (n below 0 V, p above
    VDD) turns its gates further off; it is reported (AdderRun.excursion), not failed."""
    band = S.REST_BAND * T.VDD
    return v <= band if wire in ("n", "bn") else v >= T.VDD - band


def excursion(rows):
    """Largest push of an idle or resting wire beyond its rest level, V."""
    ex = [(-v if net.endswith(("_n", "_bn")) else v - T.VDD) for _, kind, net, _, v, _ in rows
          if kind in ("idle", "rest")]
    return max([0.0] + ex)


@dataclass
class AdderRun:
    n: int
    corner: str
    temp: float
    ramp_ns: float
    vectors: list
    rows: list                  # (vector index, check, net, want, volts, ok)
    energy_j: list              # per add: (from the clocks, from the DC supply)
    seconds: float
    wave: object = None
    png: Path = None

    @property
    def failures(self):
        return [r for r in self.rows if not r[-1]]

    def wrong_adds(self):
        return sorted({r[0] for r in self.failures})

    @property
    def ok(self):
        return not self.failures

    def summary(self):
        e = [c + d for c, d in self.energy_j]
        return (f"gr_adder{self.n} {self.corner} {self.temp:g} C ramp {self.ramp_ns:g} ns: "
                f"{len(self.vectors) - len(self.wrong_adds())}/{len(self.vectors)} adds right, "
                f"{len(self.failures)} failed checks; energy per add {sum(e) / len(e) * 1e15:.2f} fJ "
                f"(clocks {sum(c for c, _ in self.energy_j) / len(e) * 1e15:.2f}, DC {sum(d for _, d in self.energy_j) / len(e) * 1e15:.2f}); "
                f"largest excursion beyond rest {excursion(self.rows) * 1000:.0f} mV; "
                f"{self.seconds:.0f} s")


def _pwl(points):
    return "PWL(" + " ".join(f"{t * 1e-9:.6e} {v:.4g}" for t, v in points) + ")"


def deck_lines(vectors, n, corner, temp, ramp_ns, netlists, swap=None, save=None):
    sched, sample, period = S.schedule(n, ramp_ns)
    vdd = T.VDD
    lines = [f"* gilt-ramp adder bench: {n} bits, {corner}, {temp} C, ramp {ramp_ns} ns",
             f".lib {sim.pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {sim.CORNERS[corner]}"]
    lines += [f".include {p}" for p in netlists.values()]
    lines += [f".temp {temp}", f".option {S.SPICE_OPTIONS}", f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
              ]
    edge = S.INPUT_EDGE_NS
    for pin in static_inputs(n):
        pts, prev = [(0.0, None)], None
        pts = []
        for j, (a, b, c) in enumerate(vectors):
            val = {f"A{i}": (a >> i) & 1 for i in range(n)} | {f"B{i}": (b >> i) & 1 for i in range(n)} | {"CIN": c}
            v = val[pin] * vdd
            t0 = j * period
            if prev is None:
                pts.append((0.0, v))
            elif v != prev:
                pts += [(t0, prev), (t0 + edge, v)]
            prev = v
        pts.append((len(vectors) * period, prev))
        lines.append(f"V{pin} {pin} 0 {_pwl(pts)}")
    for k, (rise, fall) in sched.items():
        up, dn = [(0.0, 0.0)], [(0.0, vdd)]
        for j in range(len(vectors)):
            t0 = j * period
            up += [(t0 + rise, 0.0), (t0 + rise + ramp_ns, vdd), (t0 + fall, vdd), (t0 + fall + ramp_ns, 0.0)]
            dn += [(t0 + rise, vdd), (t0 + rise + ramp_ns, 0.0), (t0 + fall, 0.0), (t0 + fall + ramp_ns, vdd)]
        lines.append(f"VCK{k} CK{k} 0 {_pwl(up)}")
        lines.append(f"VCK{k}B CK{k}B 0 {_pwl(dn)}")
        if k == S.WINDOW_PAIR:          # the output cells' window: PHI2/PHI2B move like this pair
            lines.append(f"VPHI2 PHI2 0 {_pwl(up)}")
            lines.append(f"VPHI2B PHI2B 0 {_pwl(dn)}")
    pre = ""
    if "adder" in netlists:              # the Magic-extracted adder layout, one instance
        name = f"gr_adder{n}"
        pins = sim.subckt_pins(netlists["adder"], name)
        missing = [p for p in ports(n) if p not in pins]
        if missing:
            raise sim.SimError(f"extracted {name} lacks ports {missing}")
        conn = {p: p for p in pins}
        if swap and swap[0] == "level":          # damaged bench: clock pairs k1 and k2 exchanged at the ports
            k1, k2 = swap[1:]
            for a, b in ((f"CK{k1}", f"CK{k2}"), (f"CK{k1}B", f"CK{k2}B")):
                conn[a], conn[b] = b, a
        lines.append(f"Xadd {' '.join(conn[p] for p in pins)} {name}")
        pre = "xadd."
    else:                                # the Magic-extracted cells, wired ideally
        for x in topology(n):
            m = pin_map(x, swap)
            pins = sim.subckt_pins(netlists[x.cell], x.cell)
            lines.append(f"X{x.name} {' '.join(m.get(p, f'{x.name}_nc_{p}') for p in pins)} {x.cell}")
    # start-up: every dual-rail wire at rest, every latch at 0
    ic = []
    for net in dual_nets(n):
        ic += [f"v({pre}{net}_n)=0", f"v({pre}{net}_bn)=0", f"v({pre}{net}_p)={vdd}", f"v({pre}{net}_bp)={vdd}"]
    ic += [f"v({o})=0" for o in static_outputs(n)]
    lines.append(".ic " + " ".join(ic))
    t_stop = len(vectors) * period
    return lines, t_stop, sched, sample, period, pre


def extract(n=S.N_BITS, swap=None):
    """Magic C extraction of the adder's layout (gilt_ramp/adder_layout.py), pre_layout=0."""
    from . import adder_layout
    if swap and swap[0] == "level":              # the layout is intact; the bench exchanges the clocks
        swap = None
    gds, name, _ = adder_layout.build(n, swap)
    return sim.pex_netlist(name, gds, build_dir("pex", name + (f"_{swap[0]}" if swap else "")))


def cell_netlists(n):
    return {c: sim.pex_netlist(c) for c in sorted({x.cell for x in topology(n)})}


def _finished(folder, text, netlists):
    """ngspice seconds of a finished run of this very deck in folder (a resumed sweep), or None: the
    deck is the same text, its netlists are older than it, ngspice closed its log and wrote the wave."""
    deck, log_, wave = folder / "adder.cir", folder / "ngspice.log", folder / "wave.txt"
    if not (deck.exists() and log_.exists() and wave.exists()) or deck.read_text() != text:
        return None
    if any(Path(p).stat().st_mtime > deck.stat().st_mtime for p in netlists):
        return None
    if "done" not in log_.read_text()[-200:] or "aborted" in log_.read_text():
        return None
    sec = folder / "seconds.txt"
    return float(sec.read_text()) if sec.exists() else log_.stat().st_mtime - deck.stat().st_mtime


def simulate(vectors, n=S.N_BITS, corner="tt", temp=27, ramp_ns=S.RAMP_NS, swap=None, tag="", plot=False,
             keep_wave=False, netlist=None, steps_per_ramp=None, reuse=False):
    """ngspice on the adder over `vectors`. netlist: the Magic-extracted adder layout (default:
    extracted now from the generated layout); netlist="cells": the extracted cells wired ideally
    from the description (swap then damages the description)."""
    import numpy as np
    temp = sim.check_corner_temp(corner, temp)
    if netlist == "cells":
        netlists = cell_netlists(n)
    else:
        netlists = {"adder": netlist or extract(n, swap)}
    folder = build_dir("sim", f"adder{n}_{corner}_{temp:g}_{ramp_ns:g}ns{tag}")
    lines, t_stop, sched, sample, period, pre = deck_lines(vectors, n, corner, temp, ramp_ns, netlists, swap)
    nets = dual_nets(n)
    out = folder / "wave.txt"
    save = ([f"v({pre}{net}_{w})" for net in nets for w in WIRES] + [f"v({o})" for o in static_outputs(n)]
            + [f"v({c.lower()})" for c in sources(n)] + [f"i(v{c.lower()})" for c in sources(n)] + ["i(vvdd)"])
    lines += [f".tran {ramp_ns / (steps_per_ramp or S.STEPS_PER_RAMP) * 1e-9:.4e} {t_stop * 1e-9:.6e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {out} {' '.join(save)}",
              "quit", ".endc", ".end"]
    deck = folder / "adder.cir"
    text = "\n".join(lines) + "\n"
    secs = _finished(folder, text, netlists.values()) if reuse else None
    if secs is None and reuse == "only":
        return None                          # not run yet (sweep --finished-only)
    if secs is None:
        for old in folder.iterdir():         # this run reads only its own output
            if old.is_file():
                old.unlink()
        deck.write_text(text)
        secs = sim.run_ngspice(deck)
        (folder / "seconds.txt").write_text(f"{secs:.3f}\n")
    w = sim.read_wave(out)
    t = w["time"] * 1e9
    vdd, valid, rest = T.VDD, S.VALID_BAND * T.VDD, S.REST_BAND * T.VDD
    rows = []
    at = lambda sig, tt: float(w[sig][min(int(np.searchsorted(t, tt)), len(t) - 1)])
    for j, (a, b, c) in enumerate(vectors):
        e = expected(a, b, c, n)
        ts = j * period + sample - 0.01 * ramp_ns          # end of the valid window
        tr = (j + 1) * period - 0.01 * ramp_ns              # after pair 0 has fallen
        for net in nets:
            base = net.rstrip("0123456789")
            val = e[net]
            for wn in WIRES:
                driven = (val == 1) == (wn in ("n", "p"))
                rest_v = 0.0 if wn in ("n", "bn") else vdd
                want = (vdd - rest_v) if driven else rest_v
                v = at(f"v({pre}{net}_{wn})", ts)
                rows.append((j, "valid" if driven else "idle", f"{net}_{wn}", want, v,
                             abs(v - want) <= valid if driven else at_rest(wn, v)))
                v = at(f"v({pre}{net}_{wn})", tr)
                rows.append((j, "rest", f"{net}_{wn}", rest_v, v, at_rest(wn, v)))
        for o in static_outputs(n):
            v = at(f"v({o.lower()})", tr)
            rows.append((j, "static", o, e[o] * vdd, v, abs(v - e[o] * vdd) <= valid))
    # energy per add: clocks (v * i into each source, delivered = -v*i) and the DC supply
    pc = np.zeros_like(t)
    for c in sources(n):
        pc = pc - w[f"v({c.lower()})"] * w[f"i(v{c.lower()})"]
    pd = -vdd * w["i(vvdd)"]
    trap = np.trapezoid if hasattr(np, "trapezoid") else np.trapz
    energy = []
    for j in range(len(vectors)):
        m = (t >= j * period) & (t <= (j + 1) * period)
        energy.append((float(trap(pc[m], t[m] * 1e-9)), float(trap(pd[m], t[m] * 1e-9))))
    run = AdderRun(n, corner, temp, ramp_ns, list(vectors), rows, energy, secs, w if keep_wave else None)
    if plot:
        run.png = plot_run(run, w, period, sample, build_dir("pictures") / f"adder{n}_{corner}_{temp:g}.png", pre)
    return run


def plot_run(run, w, period, sample, path, pre="", adds=4):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = w["time"] * 1e9
    m = t <= adds * period
    n = run.n
    fig, ax = plt.subplots(3, 1, figsize=(11, 8), sharex=True)
    for k in range(S.levels(n) + 1):
        ax[0].plot(t[m], w[f"v(ck{k})"][m], label=f"CK{k}")
    ax[0].set_ylabel("clock pairs (top rails) V")
    ax[0].legend(ncol=6, fontsize=7)
    for net in [f"c{i}" for i in range(1, n + 1)]:
        ax[1].plot(t[m], w[f"v({pre}{net}_n)"][m], label=f"{net}_n")
        ax[1].plot(t[m], w[f"v({pre}{net}_bn)"][m], "--", label=f"{net}_bn")
    ax[1].set_ylabel("carry wires V")
    ax[1].legend(ncol=4, fontsize=7)
    for o in static_outputs(n):
        ax[2].plot(t[m], w[f"v({o.lower()})"][m], label=o)
    ax[2].set_ylabel("static outputs V")
    ax[2].set_xlabel("time ns")
    ax[2].legend(ncol=5, fontsize=7)
    vs = ", ".join(f"{a}+{b}+{c}" for a, b, c in run.vectors[:adds])
    fig.suptitle(f"gr_adder{n} {run.corner} {run.temp:g} C, ramp {run.ramp_ns:g} ns: adds {vs}")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


def simulate_parallel(vectors, jobs, **kw):
    """Split the vectors into benches of CHUNK_ADDS adds, `jobs` run side by side (each starts from
    rest); progress a bench."""
    from concurrent.futures import ThreadPoolExecutor
    jobs = max(1, min(jobs, len(vectors)))
    if kw.get("netlist") is None:
        kw["netlist"] = extract(kw.get("n", S.N_BITS), kw.get("swap"))     # once, before the parallel runs
    size = S.CHUNK_ADDS
    chunks = [vectors[i:i + size] for i in range(0, len(vectors), size)]
    tag = kw.pop("tag", "")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        def one(ic):
            r = simulate(ic[1], tag=f"{tag}_part{ic[0]}", **kw)
            log(f"adder: bench {ic[0] + 1}/{len(chunks)}: {r.summary()}")
            return r
        runs = list(pool.map(one, enumerate(chunks)))
    return _merge(runs, seconds=max)        # side by side: the slowest bench's time


def _merge(runs, seconds=sum):
    """One AdderRun of benches run one after another (rows renumbered in order); `seconds` folds
    the benches' ngspice times (sum: one after another; max: side by side)."""
    r0 = runs[0]
    rows, energy, vecs = [], [], []
    for r in runs:
        off = len(vecs)
        rows += [(j + off, *rest) for j, *rest in r.rows]
        energy += r.energy_j
        vecs += r.vectors
    return AdderRun(r0.n, r0.corner, r0.temp, r0.ramp_ns, vecs, rows, energy, seconds(r.seconds for r in runs))


def sweep(n, corner, temps, jobs, mode="layout", finished_only=False, parts=None):
    """Every input combination at each temperature of `temps` (one corner): one extraction for all,
    benches of CHUNK_ADDS adds (one ngspice process each, starting from rest), every (temperature,
    bench) in one pool of `jobs` processes; a progress line a bench; a bench whose run of the same deck
    finished before (an interrupted sweep started again) is read, not run again; the summaries go to
    build/adder/sweep<n>_<corner>_<T>.json. mode "layout": the Magic-extracted adder layout;
    "cells": the extracted cells wired ideally. finished_only: read the benches that have finished
    (another sweep still running or stopped), run none; a temperature with benches missing is written
    as partial (its adds, "partial_of" 2^(2n+1)). Returns {temperature: AdderRun}."""
    import json
    from concurrent.futures import ThreadPoolExecutor
    vecs = all_vectors(n)
    temps = [sim.check_corner_temp(corner, t) for t in temps]
    if mode == "cells":
        netlist = "cells"
    elif finished_only:                  # the netlist the running sweep reads; never extracted again here
        netlist = build_dir("pex", f"gr_adder{n}") / f"gr_adder{n}_sim.spice"
    else:
        netlist = extract(n)             # once, before the parallel runs
    size = S.CHUNK_ADDS
    chunks = [vecs[i:i + size] for i in range(0, len(vecs), size)]
    todo = [(t, k) for t in temps for k in (parts if parts is not None else range(len(chunks)))]
    log(f"adder sweep: {len(vecs)} adds x {len(temps)} temperatures ({', '.join(f'{t:g}' for t in temps)} C), "
        f"{n} bits, {corner}, {mode}: {len(todo)} benches of {size} adds, {jobs} jobs")
    t_start = time.time()
    done = []

    def one(job):
        t, k = job
        r = simulate(chunks[k], n, corner, t, netlist=netlist, tag=f"_sweep_{mode}_part{k}",
                     reuse="only" if finished_only else True)
        if r is None:
            return job, None
        done.append(job)
        log(f"adder sweep: bench {len(done)}/{len(todo)} ({t:g} C, adds {k * size}..{k * size + len(chunks[k]) - 1}): "
            f"{r.summary()}")
        return job, r

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        res = dict(pool.map(one, todo))
    wall = time.time() - t_start
    out = {}
    for t in temps:
        got = [k for k in range(len(chunks)) if res.get((t, k)) is not None]
        if not got:
            continue
        r = _merge([res[(t, k)] for k in got])
        log(r.summary().replace(f"{r.seconds:.0f} s", f"{r.seconds:.0f} s of ngspice"))
        e = [c + d for c, d in r.energy_j]
        data = {"bits": n, "corner": corner, "temp": float(t), "ramp_ns": r.ramp_ns, "adds": len(r.vectors), "mode": mode,
                "right": len(r.vectors) - len(r.wrong_adds()), "failed_checks": len(r.failures),
                "failures": [list(map(str, f)) for f in r.failures[:50]],
                "wrong_adds": [list(r.vectors[j]) for j in r.wrong_adds()[:50]],
                "excursion_v": excursion(r.rows), "energy_fj": sum(e) / len(e) * 1e15,
                "energy_clocks_fj": sum(c for c, _ in r.energy_j) / len(e) * 1e15,
                "energy_dc_fj": sum(d for _, d in r.energy_j) / len(e) * 1e15,
                "seconds": r.seconds, "cpu_s": r.seconds, "wall_s": wall, "jobs": jobs, "chunk_adds": size,
                "sweep_temps": len(temps)}
        if len(got) < len(chunks):
            data.update({"partial_of": len(vecs), "benches": [k for k in got]})
        p = build_dir("adder") / f"sweep{n}_{corner}_{float(t):g}{'' if mode == 'layout' else '_' + mode}.json"
        p.write_text(json.dumps(data, indent=1))
        out[t] = r
    return out


# ----------------------------------------------------------------------------- energy
def energy_vectors(n):
    """ENERGY_ADDS pseudo-random adds (a linear congruential generator, ENERGY_SEED)."""
    x, out = S.ENERGY_SEED, []
    for _ in range(S.ENERGY_ADDS):
        vals = []
        for m in (2 ** n, 2 ** n, 2):
            x = (1103515245 * x + 12345) % 2 ** 31
            vals.append((x >> 8) % m)
        out.append(tuple(vals))
    return out


def r_pass_gate(corner="tt", temp=27):
    """On-resistance of one pass gate (template widths), VDS = R_TG_VDS at VDD / 2 (ngspice op)."""
    import re as _re
    folder = build_dir("sim", f"adder_rtg_{corner}_{temp:g}")
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    vm, dv = T.VDD / 2, S.R_TG_VDS
    deck = folder / "rtg.cir"
    deck.write_text("\n".join([
        "* one pass gate's on-resistance", f".lib {sim.pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {sim.CORNERS[corner]}",
        f".temp {temp}", f"VG g 0 {T.VDD}", "VGB gb 0 0", f"VA a 0 {vm + dv}", f"VB b 0 {vm}", f"VDD vdd 0 {T.VDD}",
        f"XN a g b 0 sg13_lv_nmos w={T.NMOS_FINGER_W}u l={T.L}u",
        f"XP a gb b vdd sg13_lv_pmos w={T.PMOS_FINGER_W}u l={T.L}u",
        ".op", ".control", "run", "print i(VA)", "quit", ".endc", ".end"]) + "\n")
    sim.run_ngspice(deck)
    text = (folder / "ngspice.log").read_text()
    m = _re.search(r"i\(va\)\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        raise sim.SimError(f"no pass-gate current in {folder}/ngspice.log")
    return dv / abs(float(m.group(1)))


DEPTH = {"gr_rin_g1_p1": 1, "gr_rbuf_p1": 1, "gr_rxor2_g1_p1": 2, "gr_rmaj3_g1_p1": 2}


def estimate(run_wave, n, ramp_ns, r_tg):
    """(RC/T)CV^2 estimate per add: each level k's rails charge C_k (measured as the charge a rail
    delivers during its rise, one add) over m_k driven wires (one n and one p wire a gate) through
    R = r_tg x the gate's series depth; a wire costs (RC/T)CV^2 on the way up and again on the way
    down: E = sum_k 2 (R C_k / m_k / T) (C_k / m_k) V^2 m_k."""
    import numpy as np
    w = run_wave
    t = w["time"]
    sched, sample, period = S.schedule(n, ramp_ns)
    top = topology(n)
    e = 0.0
    trap = np.trapezoid if hasattr(np, "trapezoid") else np.trapz
    for k, (rise, fall) in sched.items():
        gates = [g for g in top if g.level == k]
        depth = max(DEPTH[g.cell] for g in gates)
        for rail in (f"ck{k}", f"ck{k}b"):
            t0, t1 = (period + rise) * 1e-9, (period + rise + ramp_ns) * 1e-9   # second add
            m = (t >= t0) & (t <= t1)
            q = abs(float(trap(w[f"i(v{rail})"][m], t[m])))
            c = q / T.VDD
            wires = len(gates)                    # one driven wire a gate on each rail
            e += 2 * (r_tg * depth * (c / wires) / (ramp_ns * 1e-9)) * (c / wires) * T.VDD ** 2 * wires
    return e


def energy_sweep(widths=(S.N_BITS, S.N_BITS_WIDE), ramps=S.ENERGY_RAMPS_NS, jobs=2, corner="tt", temp=27):
    """Energy per add of the extracted adder layout at each ramp and width, the estimate, and the
    static reference adder (reference.py, extracted) at the same add rate. build/adder/energy.json,
    written as each point finishes; points of other widths/ramps already there are kept."""
    import json
    from concurrent.futures import ThreadPoolExecutor
    from . import reference
    r_tg = r_pass_gate(corner, temp)
    nets = {n: extract(n) for n in widths}
    todo = [(n, T_) for n in widths for T_ in ramps]
    log(f"adder energy: {len(todo)} points ({', '.join(map(str, widths))} bits x {len(ramps)} ramps), {jobs} jobs; "
        f"pass gate {r_tg:.0f} ohm")

    def one(job):
        n, T_ = job
        vecs = energy_vectors(n)
        r = simulate(vecs, n, corner, temp, T_, netlist=nets[n], tag="_energy", keep_wave=True)
        _, _, period = S.schedule(n, T_)
        e = [c + d for c, d in r.energy_j[1:]]
        est = estimate(r.wave, n, T_, r_tg)
        ref = reference.sim_adder(f"adder{n}", vecs, corner, temp, period * 1e-9)
        row = {"bits": n, "ramp_ns": T_, "period_ns": period, "ok": r.ok, "adds": len(e),
               "e_add_fj": sum(e) / len(e) * 1e15,
               "e_clocks_fj": sum(c for c, _ in r.energy_j[1:]) / len(e) * 1e15,
               "e_dc_fj": sum(d for _, d in r.energy_j[1:]) / len(e) * 1e15,
               "estimate_fj": est * 1e15, "static_fj": (ref["e_add_j"] or float("nan")) * 1e15,
               "static_ok": ref["ok"], "seconds": r.seconds}
        log(f"adder energy {n} bits T {T_:g} ns: {row['e_add_fj']:.1f} fJ/add (clocks {row['e_clocks_fj']:.1f}, "
            f"DC {row['e_dc_fj']:.1f}), estimate {row['estimate_fj']:.1f}, static {row['static_fj']:.1f} fJ")
        return row

    p = build_dir("adder") / "energy.json"
    old = json.loads(p.read_text()) if p.exists() else {}
    kept = [r for r in old.get("rows", []) if (r["bits"], r["ramp_ns"]) not in set(todo)]
    lock = __import__("threading").Lock()
    rows = []

    def save(row):                    # every point as it finishes; points of other runs are kept
        with lock:
            rows.append(row)
            data = {"corner": corner, "temp": temp, "r_tg_ohm": r_tg, "rows": kept + rows}
            p.write_text(json.dumps(data, indent=1))
        return row

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda job: save(one(job)), todo))
    return {"corner": corner, "temp": temp, "r_tg_ohm": r_tg, "rows": kept + rows}


def energy_split(n=S.N_BITS, ramp_ns=S.RAMP_NS, corner="tt", temp=27):
    """Where the energy of an add goes, on the extracted cells wired ideally (the layout has one VDD
    net): each cell class on a DC supply of its own, each clock pair and the output window apart.
    Same adds as the energy sweep (the first left out). Returns {"dc": {cell: fJ}, "clocks": {pair: fJ}}."""
    import numpy as np
    temp = sim.check_corner_temp(corner, temp)
    vecs = energy_vectors(n)
    lines, t_stop, sched, sample, period, pre = deck_lines(vecs, n, corner, temp, ramp_ns, cell_netlists(n))
    classes = sorted({x.cell for x in topology(n)})
    out = []
    for l in lines:
        if l.startswith("X"):                   # a cell instance: its VDD pin on its class's supply
            toks = l.split()
            l = " ".join(f"VDD_{toks[-1]}" if t == "VDD" else t for t in toks)
        out.append(l)
    out += [f"VVDD_{c} VDD_{c} 0 {T.VDD}" for c in classes]
    folder = build_dir("sim", f"adder{n}_split_{corner}_{temp:g}_{ramp_ns:g}ns")
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    wave = folder / "wave.txt"
    save = ([f"i(vvdd_{c})" for c in classes] + [f"v({c.lower()})" for c in sources(n)]
            + [f"i(v{c.lower()})" for c in sources(n)])
    out += [f".tran {ramp_ns / S.STEPS_PER_RAMP * 1e-9:.4e} {t_stop * 1e-9:.6e}", ".control", "set wr_singlescale",
            "set wr_vecnames", "run", f"wrdata {wave} {' '.join(save)}", "quit", ".endc", ".end"]
    deck = folder / "split.cir"
    deck.write_text("\n".join(out) + "\n")
    sim.run_ngspice(deck)
    w = sim.read_wave(wave)
    t = w["time"]
    m = t >= period * 1e-9
    trap = np.trapezoid if hasattr(np, "trapezoid") else np.trapz
    adds = len(vecs) - 1
    dc = {c: float(trap(-T.VDD * w[f"i(vvdd_{c})"][m], t[m])) / adds * 1e15 for c in classes}
    clk = {}
    pairs = [(f"CK{k}/CK{k}B", (f"ck{k}", f"ck{k}b")) for k in sched] + [("window PHI2/PHI2B", ("phi2", "phi2b"))]
    for name, rails in pairs:
        clk[name] = sum(float(trap(-(w[f"v({r})"] * w[f"i(v{r})"])[m], t[m])) for r in rails) / adds * 1e15
    log(f"adder energy split {n} bits T {ramp_ns:g} ns: DC " + ", ".join(f"{c} {e:.1f}" for c, e in dc.items())
        + " fJ; clocks " + ", ".join(f"{c} {e:.1f}" for c, e in clk.items()) + " fJ")
    return {"bits": n, "ramp_ns": ramp_ns, "corner": corner, "temp": temp, "dc": dc, "clocks": clk}


def wire_caps(n):
    """Extracted capacitance (every capacitor on the net: to ground, rails and neighbours) of each
    dual-rail signal's four wires in the adder layout, mean by kind (a, b, p, c, s), in fF; and the
    total per bit. Read from the Magic extraction (build/pex/gr_adder<n>), extracted if missing."""
    import re as _re
    from collections import Counter, defaultdict
    p = build_dir("pex", f"gr_adder{n}") / f"gr_adder{n}_sim.spice"
    if not p.exists():
        p = extract(n)
    mul = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    caps = Counter()
    for line in p.read_text().splitlines():
        if line.startswith("C"):
            f = line.split()
            v = f[3]
            val = float(v[:-1]) * mul[v[-1]] if v[-1] in mul else float(v)
            caps[f[1]] += val
            caps[f[2]] += val
    kinds = defaultdict(list)
    for net in dual_nets(n):
        kinds[_re.sub(r"\d+$", "", net)].append(sum(caps.get(f"{net}_{w}", 0.0) for w in WIRES) * 1e15)
    total = sum(sum(v) for v in kinds.values())
    return {"bits": n, "mean_fF": {k: sum(v) / len(v) for k, v in sorted(kinds.items())},
            "total_fF": total, "per_bit_fF": total / n}


def energy_splits(ramps=S.ENERGY_RAMPS_NS, jobs=2):
    import json
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(lambda T_: energy_split(S.N_BITS, T_), ramps))
    (build_dir("adder") / "split.json").write_text(json.dumps(rows, indent=1))
    (build_dir("adder") / "wires.json").write_text(json.dumps([wire_caps(S.N_BITS), wire_caps(S.N_BITS_WIDE)], indent=1))
    return rows


# ----------------------------------------------------------------------------- command line
def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m gilt_ramp.adder")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("sim", help="ngspice on the adder over a vector file")
    p.add_argument("--vectors", required=True)
    p.add_argument("--bits", type=int, default=S.N_BITS)
    p.add_argument("--corner", default="tt")
    p.add_argument("--temp", default="27")
    p.add_argument("--ramp", type=float, default=S.RAMP_NS)
    p.add_argument("--jobs", type=int, default=1)
    p.add_argument("--plot", action="store_true")
    p = sub.add_parser("sweep", help="all 2^(2N+1) input combinations at each temperature (build/adder/*.json)")
    p.add_argument("--bits", type=int, default=S.N_BITS)
    p.add_argument("--corner", default="tt")
    p.add_argument("--temps", nargs="+", default=["-40", "27", "125"])
    p.add_argument("--jobs", type=int, default=2)
    p.add_argument("--mode", choices=["layout", "cells"], default="layout",
                   help="the extracted adder layout (default) or the extracted cells wired ideally")
    p.add_argument("--parts", nargs="+", type=int, default=None,
                   help="only these benches (0-based, of CHUNK_ADDS adds each), e.g. a second process working "
                        "from the end of a running sweep")
    p.add_argument("--finished-only", action="store_true",
                   help="summarise the benches that have finished (a sweep still running or stopped); run none")
    p = sub.add_parser("energy", help="energy per add vs ramp time, 4 and 8 bits, estimate, static adder")
    p.add_argument("--ramps", nargs="+", type=float, default=list(S.ENERGY_RAMPS_NS))
    p.add_argument("--widths", nargs="+", type=int, default=[S.N_BITS, S.N_BITS_WIDE])
    p.add_argument("--jobs", type=int, default=2)
    p = sub.add_parser("split", help="where the energy goes: DC per cell class, each clock pair (extracted cells, ideal wiring)")
    p.add_argument("--ramps", nargs="+", type=float, default=list(S.ENERGY_RAMPS_NS))
    p.add_argument("--jobs", type=int, default=2)
    p = sub.add_parser("layout", help="build the adder's layout, kit DRC, both LVS, picture (build/adder/layout.json)")
    p.add_argument("--bits", type=int, default=S.N_BITS)
    p = sub.add_parser("schematic", help="write the adder's LVS netlist from its description")
    p.add_argument("--bits", type=int, default=S.N_BITS)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "schematic":
            print(schematic(a.bits))
            return 0
        if a.cmd == "layout":
            import json
            from . import adder_layout
            gds, res, info = adder_layout.check_layout(a.bits)
            info.update({k: ("clean" if k == "drc" else "match") if v.ok else f"FAIL: {v.detail}" for k, v in res.items()})
            info["bits"] = a.bits
            (build_dir("adder") / "layout.json").write_text(json.dumps(info, indent=1))
            log(f"adder layout: {info}")
            print(adder_layout.picture(a.bits))
            return 0 if all(v.ok for v in res.values()) else 1
        if a.cmd == "split":
            energy_splits(a.ramps, a.jobs)
            return 0
        if a.cmd == "energy":
            d = energy_sweep(widths=a.widths, ramps=a.ramps, jobs=a.jobs)
            return 0 if all(r["ok"] and r["static_ok"] for r in d["rows"]) else 1
        if a.cmd == "sweep":
            for t in a.temps:
                sim.check_corner_temp(a.corner, t)
            runs = sweep(a.bits, a.corner, a.temps, a.jobs, a.mode, a.finished_only, a.parts)
            return 0 if all(r.ok for r in runs.values()) else 1
        if a.bits < 2:
            raise VectorError(f"--bits {a.bits}: the adder needs at least 2 bits")
        vecs = read_vectors(a.vectors, a.bits)
        sim.check_corner_temp(a.corner, a.temp)
        log(f"adder: {len(vecs)} adds, {a.bits} bits, {a.corner} {a.temp} C, ramp {a.ramp} ns, {a.jobs} jobs")
        if a.jobs > 1:
            r = simulate_parallel(vecs, a.jobs, n=a.bits, corner=a.corner, temp=a.temp, ramp_ns=a.ramp)
        else:
            r = simulate(vecs, a.bits, a.corner, a.temp, a.ramp, plot=a.plot)
        print(r.summary())
        for row in r.failures[:20]:
            print("  FAIL add", row[0], vecs[row[0]], row[1:])
        return 0 if r.ok else 1
    except (VectorError, sim.SimError, SetupError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

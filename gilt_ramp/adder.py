"""The N-bit ripple-carry adder as a retractile cascade (issue 17): description, netlists, benches.

One description (`topology`) feeds the LVS netlist (`schematic`) and the simulation deck: it is
never read back from a layout. Numbers (levels, clock timing, bands) come from adder_spec.py.

  level 0        gr_rin_p1 on A_i, B_i, CIN            -> a_i, b_i, c_0 (four wires each)
  level 1        gr_rxor2_p1  p_i = a_i xor b_i ;  gr_rmaj3_p1 c_1 = MAJ(a_0, b_0, c_0)
  level k        gr_rmaj3_p1  c_k = MAJ(a_{k-1}, b_{k-1}, c_{k-1}) ; gr_rxor2_p1 s_{k-1} = p_{k-1} xor c_{k-1}
  outputs        gr_rout_p1 on s_i and c_N             -> S_i, COUT (latched, held after retraction)
Level k's cells hang on clock pair k: their PHI1 pin on CK<k> (rises), PHI1B on CK<k>B (falls).
The output cells' window pair (their PHI1/PHI1B, which cut their latches' supply while the writers
move) is clock pair adder_spec.WINDOW_PAIR itself (CK0/CK0B, the outermost), so every level that
writes an output rises and falls inside the window. No cell uses its PHI2/PHI2B tracks: they are
held at rest (PHI2 at VSS, PHI2B at VDD; QUIET), a quiet track between each cell's two clock tracks.

Vector files (tests/cases/*.vec): one add a line, `A B CIN` as decimal integers
(0 <= A, B < 2^N, CIN 0 or 1), separated by spaces or tabs; `#` starts a comment; blank lines are
ignored. Anything else, or a file without a vector, is one error naming file and line (exit 2).
"""
import argparse
import re
import itertools
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import adder_spec as S
from . import cells, sim
from . import template as T
from .env import REPO, SetupError, build_dir, log

WIRES = ("n", "p", "bn", "bp")
OUT_CELL = "gr_rout_p1"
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
        g.append(Gate(f"IA{i}", "gr_rin_p1", S.INPUT_LEVEL, {"IN": f"A{i}"}, f"a{i}"))
        g.append(Gate(f"IB{i}", "gr_rin_p1", S.INPUT_LEVEL, {"IN": f"B{i}"}, f"b{i}"))
    g.append(Gate("IC", "gr_rin_p1", S.INPUT_LEVEL, {"IN": "CIN"}, "c0"))
    for i in range(n):
        g.append(Gate(f"P{i}", "gr_rxor2_p1", S.propagate_level(i), {"A": f"a{i}", "B": f"b{i}"}, f"p{i}"))
        g.append(Gate(f"C{i + 1}", "gr_rmaj3_p1", S.carry_level(i + 1), {"A": f"a{i}", "B": f"b{i}", "C": f"c{i}"},
                      f"c{i + 1}"))
        g.append(Gate(f"S{i}", "gr_rxor2_p1", S.sum_level(i), {"A": f"p{i}", "B": f"c{i}"}, f"s{i}"))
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
    """Every clock source of the bench: the N+1 pairs (the output cells' window is pair WINDOW_PAIR)."""
    return clocks(n)


def dual_nets(n):
    """Every dual-rail net of the adder (outputs of the level-0..N cells)."""
    return [x.out for x in topology(n) if x.level is not None]


QUIET = {"PHI2": "VSS", "PHI2B": "VDD"}      # every cell's unused track pair, held at rest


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
        k = S.WINDOW_PAIR
        if swap and swap[0] == "level" and k in swap[1:]:
            k = swap[2] if k == swap[1] else swap[1]
        m.update({"PHI1": f"CK{k}", "PHI1B": f"CK{k}B"} | QUIET)
    else:
        for pin, suf in CELL_PINS.items():
            m[pin.replace("X", "Y", 1)] = f"{x.out}_{suf}"
        k = x.level
        if swap and swap[0] == "level" and k in swap[1:]:
            k = swap[2] if k == swap[1] else swap[1]
        m.update({"PHI1": f"CK{k}", "PHI1B": f"CK{k}B"} | QUIET)
    m.update({"VDD": "VDD", "VSS": "VSS"})
    return m


def ports(n):
    return static_inputs(n) + static_outputs(n) + clocks(n) + ["VDD", "VSS"]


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
    for f in sorted({cells.schematic(x.cell) for x in top}):     # the hand-written schematics, inlined
        lines.append(f"* from {f.relative_to(REPO)}")             # once a file (the kit's CDL reader
        lines += [l for l in f.read_text().splitlines() if not l.startswith(".INCLUDE")]   # splits paths at '-')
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
    energy_j: list              # per add: (from the clock pairs, from the DC supply, counted inputs)
    seconds: float
    wave: object = None
    png: Path = None
    boundary: str = "a"

    @property
    def failures(self):
        return [r for r in self.rows if not r[-1]]

    def wrong_adds(self):
        return sorted({r[0] for r in self.failures})

    @property
    def ok(self):
        return not self.failures

    def parts_fj(self, skip=0):
        """Mean energy per add in fJ over the adds after the first `skip`: (total, clocks, DC, inputs)."""
        e = self.energy_j[skip:]
        m = [sum(x[k] for x in e) / len(e) * 1e15 for k in range(3)]
        return (sum(m), *m)

    def summary(self):
        tot, c, d, i = self.parts_fj()
        return (f"gr_adder{self.n} {self.corner} {self.temp:g} C ramp {self.ramp_ns:g} ns"
                f"{' (cascade alone)' if self.boundary == 'b' else ''}: "
                f"{len(self.vectors) - len(self.wrong_adds())}/{len(self.vectors)} adds right, "
                f"{len(self.failures)} failed checks; energy per add {tot:.2f} fJ "
                f"(clocks {c:.2f}, DC {d:.2f}, inputs {i:.2f}); "
                f"largest excursion beyond rest {excursion(self.rows) * 1000:.0f} mV; "
                f"{self.seconds:.0f} s")


def _pwl(points):
    return "PWL(" + " ".join(f"{t * 1e-9:.6e} {v:.4g}" for t, v in points) + ")"


def level0_nets(n):
    """The cascade's inputs at boundary (b): the level-0 signals (the input cells' outputs)."""
    return [x.out for x in topology(n) if x.level == S.INPUT_LEVEL]


def cascade_outputs(n):
    """The dual-rail signals the output cells read (the sums and the carry out)."""
    return [x.ins["A"] for x in topology(n) if x.cell == OUT_CELL]


@dataclass
class Bench:
    lines: list
    t_stop: float
    sched: dict
    sample: float
    period: float
    node: object                # dual-rail wire or static output name -> ngspice vector name
    inputs: list                # power terms (ngspice expressions) of the input sources whose energy is counted


def _wire_pwl(bits, sched, period, vdd, ramp_ns, wire):
    """A level-0 wire as a preceding CRL stage would drive it: on clock pair 0's ramps when the
    wire is driven in that add (n / bn: true / false rises with CK0; p / bp falls with CK0B), at
    rest otherwise."""
    rise, fall = sched[S.INPUT_LEVEL]
    rest, act = (0.0, vdd) if wire in ("n", "bn") else (vdd, 0.0)
    pts = [(0.0, rest)]
    for j, b in enumerate(bits):
        if (b == 1) != (wire in ("n", "p")):
            continue
        t0 = j * period
        pts += [(t0 + rise, rest), (t0 + rise + ramp_ns, act), (t0 + fall, act), (t0 + fall + ramp_ns, rest)]
    return pts


def deck_lines(vectors, n, corner, temp, ramp_ns, netlists, swap=None, boundary="a"):
    """The bench (without analysis). boundary "a": the whole adder (input and output cells), its
    static inputs from ideal sources whose charge is counted as a static driver would draw it from
    VDD (VDD x the charge it drives into the pin), each static output loaded with OUTPUT_LOAD_FF. boundary "b": the cascade alone (the
    extracted layout without its input and output cells, cascade_netlist): the level-0 wires driven
    as a preceding CRL stage would drive them (their sources' energy counted), each wire of the
    sums and the carry out loaded with OUTPUT_LOAD_FF."""
    sched, sample, period = S.schedule(n, ramp_ns)
    vdd = T.VDD
    lines = [f"* gilt-ramp adder bench: {n} bits, {corner}, {temp} C, ramp {ramp_ns} ns, boundary {boundary}",
             f".lib {sim.pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {sim.CORNERS[corner]}"]
    lines += [f".include {p}" for p in netlists.values()]
    lines += [f".temp {temp}", f".option {S.SPICE_OPTIONS}", f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    edge = S.INPUT_EDGE_NS
    cl = f"{S.OUTPUT_LOAD_FF}f"
    inputs = []
    vals = [{f"A{i}": (a >> i) & 1 for i in range(n)} | {f"B{i}": (b >> i) & 1 for i in range(n)} | {"CIN": c}
            for a, b, c in vectors]
    for pin in static_inputs(n):
        if boundary == "b":              # no input cells: the static input wires held at 0
            lines.append(f"V{pin} {pin} 0 0")
            continue
        pts, prev = [], None
        for j, val in enumerate(vals):
            v = val[pin] * vdd
            t0 = j * period
            if prev is None:
                pts.append((0.0, v))
            elif v != prev:
                pts += [(t0, prev), (t0 + edge, v)]
            prev = v
        pts.append((len(vectors) * period, prev))
        lines.append(f"V{pin} {pin} 0 {_pwl(pts)}")
        inputs.append(f"{vdd}*max(-i(v{pin}),0)")      # a static driver's charge from VDD: while it drives current in
    for k, (rise, fall) in sched.items():
        up, dn = [(0.0, 0.0)], [(0.0, vdd)]
        for j in range(len(vectors)):
            t0 = j * period
            up += [(t0 + rise, 0.0), (t0 + rise + ramp_ns, vdd), (t0 + fall, vdd), (t0 + fall + ramp_ns, 0.0)]
            dn += [(t0 + rise, vdd), (t0 + rise + ramp_ns, 0.0), (t0 + fall, 0.0), (t0 + fall + ramp_ns, vdd)]
        lines.append(f"VCK{k} CK{k} 0 {_pwl(up)}")
        lines.append(f"VCK{k}B CK{k}B 0 {_pwl(dn)}")
    exposed = set()
    pre = ""
    if "adder" in netlists:              # the Magic-extracted adder layout, one instance
        name = f"gr_adder{n}"
        pins = sim.subckt_pins(netlists["adder"], name)
        missing = [p for p in ports(n) if p not in pins]
        if missing:
            raise sim.SimError(f"extracted {name} lacks ports {missing}")
        conn = {p: p for p in pins}
        exposed = {p for p in pins if p not in ports(n)}      # the cascade netlist's wires made ports
        if swap and swap[0] == "level":          # damaged bench: clock pairs k1 and k2 exchanged at the ports
            k1, k2 = swap[1:]
            for a, b in ((f"CK{k1}", f"CK{k2}"), (f"CK{k1}B", f"CK{k2}B")):
                conn[a], conn[b] = b, a
        lines.append(f"Xadd {' '.join(conn[p] for p in pins)} {name}")
        pre = "xadd."
    else:                                # the Magic-extracted cells, wired ideally
        if boundary != "a":
            raise sim.SimError("boundary b needs the extracted layout (cascade_netlist)")
        for x in topology(n):
            m = pin_map(x, swap)
            pins = sim.subckt_pins(netlists[x.cell], x.cell)
            lines.append(f"X{x.name} {' '.join(m.get(p, f'{x.name}_nc_{p}') for p in pins)} {x.cell}")

    def node(w):
        return w if (w in exposed or w in static_outputs(n)) else f"{pre}{w}"
    if boundary == "b":
        expected_ = [expected(a, b, c, n) for a, b, c in vectors]
        for net in level0_nets(n):
            for w in WIRES:
                pts = _wire_pwl([e[net] for e in expected_], sched, period, vdd, ramp_ns, w)
                lines.append(f"VW{net}_{w} {net}_{w} 0 {_pwl(pts)}")
                inputs.append(f"-v({net}_{w})*i(vw{net}_{w})")
        for o in static_outputs(n):
            lines.append(f"V{o} {o} 0 0")
        for net in cascade_outputs(n):
            lines += [f"CL{net}_{w} {node(f'{net}_{w}')} 0 {cl}" for w in WIRES]
    else:
        lines += [f"CL{o} {o} 0 {cl}" for o in static_outputs(n)]
    # start-up: every dual-rail wire at rest, every latch at 0
    ic = []
    driven = {f"{net}_{w}" for net in level0_nets(n) for w in WIRES} if boundary == "b" else set()
    for net in dual_nets(n):
        ic += [f"v({node(f'{net}_{w}')})={0 if w in ('n', 'bn') else vdd}" for w in WIRES if f"{net}_{w}" not in driven]
    if boundary == "a":
        ic += [f"v({o})=0" for o in static_outputs(n)]
    lines.append(".ic " + " ".join(ic))
    t_stop = len(vectors) * period
    return Bench(lines, t_stop, sched, sample, period, node, inputs)


def extract(n=S.N_BITS, swap=None):
    """Magic C extraction of the adder's layout (gilt_ramp/adder_layout.py), pre_layout=0."""
    from . import adder_layout
    if swap and swap[0] == "level":              # the layout is intact; the bench exchanges the clocks
        swap = None
    gds, name, _ = adder_layout.build(n, swap)
    return sim.pex_netlist(name, gds, build_dir("pex", name + (f"_{swap[0]}" if swap else "")))


def _logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _rewrite_top(netlist, name, out_path, keep_instance=lambda toks: toks, keep_cap=lambda toks: True, new_ports=()):
    """A copy of an extracted netlist with its top subckt `name` rewritten: each X line through
    keep_instance (returns the tokens, changed, or None to drop the instance), each C line kept when
    keep_cap(tokens), new_ports appended to the subckt's ports. Written whole (atomic)."""
    import os
    import threading
    lines, out, inside = _logical_lines(Path(netlist).read_text()), [], False
    for line in lines:
        toks = line.split()
        if toks[:2] and toks[0].lower() == ".subckt" and toks[1] == name:
            inside = True
            line = " ".join(toks + [p for p in new_ports if p not in toks[2:]])
        elif inside and toks and toks[0].lower() == ".ends":
            inside = False
        elif inside and toks and toks[0].startswith("X"):
            toks = keep_instance(toks)
            if toks is None:
                continue
            line = " ".join(toks)
        elif inside and toks and toks[0].startswith("C") and not keep_cap(toks):
            continue
        out.append(line)
    text = "\n".join(out) + "\n"
    if out_path.exists() and out_path.read_text() == text:
        return out_path
    tmp = out_path.with_name(f".{out_path.name}.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    os.replace(tmp, out_path)
    return out_path


def cascade_netlist(n=S.N_BITS, netlist=None):
    """The extracted adder layout without its input and output cells (energy boundary b): their
    instances and the capacitors to their inner nodes left out of the top subckt, the level-0 wires
    and the wires the output cells read made ports (the bench drives the former as a preceding CRL
    stage would and loads the latter with OUTPUT_LOAD_FF). The wiring stays as drawn."""
    name = f"gr_adder{n}"
    src = Path(netlist or extract(n))
    cut = {x.cell for x in topology(n) if x.level == S.INPUT_LEVEL or x.cell == OUT_CELL}
    gone = set()

    def inst(toks):
        if toks[-1] in cut:
            gone.add(toks[0][1:] + "/")
            return None
        return toks
    text = _logical_lines(src.read_text())
    for line in text:                    # the instances first: their inner nodes' prefixes
        t = line.split()
        if t and t[0].startswith("X") and t[-1] in cut:
            gone.add(t[0][1:] + "/")
    wires = [f"{net}_{w}" for net in level0_nets(n) + cascade_outputs(n) for w in WIRES]
    body = src.read_text()
    missing = [w for w in wires if not re.search(rf"(^|\s){re.escape(w)}(\s|$)", body, flags=re.M)]
    if missing:
        raise sim.SimError(f"{src}: no net {', '.join(missing[:4])} (the trunks' labels)")
    return _rewrite_top(src, name, src.with_name(f"{name}_cascade.spice"), inst,
                        lambda toks: not any(t.startswith(g) for t in toks[1:3] for g in gone), wires)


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


def _accumulators(sources_, inputs, vdd):
    """Energy integrated inside ngspice (its own integration of each step, not the saved points):
    a B-source drives the power of a group of sources into a 1 fF capacitor, so the capacitor's
    voltage is the energy delivered so far in fJ (a 1 Tohm resistor gives it a DC path: 1 ms,
    far beyond a bench). Groups: the clock pairs, the DC supply, the counted inputs."""
    lines = []
    clk = " + ".join(f"-v({c})*i(v{c})" for c in sources_)
    for acc, terms in (("eclk", clk), ("ein", " + ".join(inputs) or "0")):
        lines += [f"B{acc} 0 {acc} I = {terms}", f"C{acc} {acc} 0 1f", f"R{acc} {acc} 0 1e12"]
    lines += [f"Bedc 0 edc I = {vdd} * -i(vvdd)", "Cedc edc 0 1f", "Redc edc 0 1e12"]
    return lines, ["v(eclk)", "v(edc)", "v(ein)"]


def simulate(vectors, n=S.N_BITS, corner="tt", temp=27, ramp_ns=S.RAMP_NS, swap=None, tag="", plot=False,
             keep_wave=False, netlist=None, steps_per_ramp=None, reuse=False, boundary="a"):
    """ngspice on the adder over `vectors`. netlist: the Magic-extracted adder layout (default:
    extracted now from the generated layout; boundary "b": the cascade_netlist of it);
    netlist="cells": the extracted cells wired ideally from the description (swap then damages the
    description). Energy per add: (clock pairs, DC supply, counted inputs), see deck_lines."""
    import numpy as np
    temp = sim.check_corner_temp(corner, temp)
    if netlist == "cells":
        netlists = cell_netlists(n)
    elif boundary == "b":
        netlists = {"adder": netlist or cascade_netlist(n)}
    else:
        netlists = {"adder": netlist or extract(n, swap)}
    folder = build_dir("sim", f"adder{n}_{corner}_{temp:g}_{ramp_ns:g}ns{tag}")
    bench = deck_lines(vectors, n, corner, temp, ramp_ns, netlists, swap, boundary)
    lines, t_stop, sched, sample, period, node = (bench.lines, bench.t_stop, bench.sched, bench.sample,
                                                  bench.period, bench.node)
    nets = dual_nets(n)
    out = folder / "wave.txt"
    acc_lines, acc_save = _accumulators([c.lower() for c in sources(n)], bench.inputs, T.VDD)
    lines += acc_lines
    outs = static_outputs(n) if boundary == "a" else []
    save = ([f"v({node(f'{net}_{w}')})" for net in nets for w in WIRES] + [f"v({o})" for o in outs]
            + [f"v({c.lower()})" for c in sources(n)] + [f"i(v{c.lower()})" for c in sources(n)] + acc_save)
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
    vdd, valid = T.VDD, S.VALID_BAND * T.VDD
    rows = []
    at = lambda sig, tt: float(w[sig][min(int(np.searchsorted(t, tt)), len(t) - 1)])
    for j, (a, b, c) in enumerate(vectors):
        e = expected(a, b, c, n)
        ts = j * period + sample - 0.01 * ramp_ns          # end of the valid window
        tr = (j + 1) * period - 0.01 * ramp_ns              # after pair 0 has fallen
        for net in nets:
            val = e[net]
            for wn in WIRES:
                driven = (val == 1) == (wn in ("n", "p"))
                rest_v = 0.0 if wn in ("n", "bn") else vdd
                want = (vdd - rest_v) if driven else rest_v
                v = at(f"v({node(f'{net}_{wn}')})", ts)
                rows.append((j, "valid" if driven else "idle", f"{net}_{wn}", want, v,
                             abs(v - want) <= valid if driven else at_rest(wn, v)))
                v = at(f"v({node(f'{net}_{wn}')})", tr)
                rows.append((j, "rest", f"{net}_{wn}", rest_v, v, at_rest(wn, v)))
        for o in outs:
            v = at(f"v({o.lower()})", tr)
            rows.append((j, "static", o, e[o] * vdd, v, abs(v - e[o] * vdd) <= valid))
    # energy per add from the accumulators (fJ -> J): at the start and the end of each add
    energy = []
    for j in range(len(vectors)):
        t0, t1 = j * period, (j + 1) * period
        d = [(np.interp(t1, t, w[k]) - np.interp(t0, t, w[k])) * 1e-15 for k in acc_save]
        energy.append(tuple(float(x) for x in d))
    run = AdderRun(n, corner, temp, ramp_ns, list(vectors), rows, energy, secs, w if keep_wave else None,
                   boundary=boundary)
    if plot:
        run.png = plot_run(run, w, period, sample, build_dir("pictures") / f"adder{n}_{corner}_{temp:g}.png", node)
    return run


def plot_run(run, w, period, sample, path, node=lambda x: x, adds=4):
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
        ax[1].plot(t[m], w[f"v({node(net + '_n')})"][m], label=f"{net}_n")
        ax[1].plot(t[m], w[f"v({node(net + '_bn')})"][m], "--", label=f"{net}_bn")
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
        tot, ec, ed, ei = r.parts_fj()
        data = {"bits": n, "corner": corner, "temp": float(t), "ramp_ns": r.ramp_ns, "adds": len(r.vectors), "mode": mode,
                "right": len(r.vectors) - len(r.wrong_adds()), "failed_checks": len(r.failures),
                "failures": [list(map(str, f)) for f in r.failures[:50]],
                "wrong_adds": [list(r.vectors[j]) for j in r.wrong_adds()[:50]],
                "excursion_v": excursion(r.rows), "energy_fj": tot, "energy_clocks_fj": ec, "energy_dc_fj": ed,
                "energy_inputs_fj": ei,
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


DEPTH = {"gr_rin_p1": 1, "gr_rbuf_p1": 1, "gr_rxor2_p1": 2, "gr_rmaj3_p1": 2}


def _cap_value(v):
    mul = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    return float(v[:-1]) * mul[v[-1]] if v[-1] in mul else float(v)


def rail_caps(n, netlist):
    """Extracted capacitance (F) of each clock net of the adder layout: its buses, feeds and tracks
    (the caps on the net in the top subckt) and, inside every cell on it, the cell's rail wiring
    (the caps on the cell's PHI1 or PHI1B in the cell's subckt). Charged by the ideal source
    directly, through no pass gate."""
    lines = _logical_lines(Path(netlist).read_text())
    sub, inside, caps_in = None, None, {}
    top_caps = {}
    for line in lines:
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            inside = t[1]
            caps_in[inside] = {}
            continue
        if t[0].lower() == ".ends":
            inside = None
            continue
        if t[0].startswith("C") and inside:
            for node in t[1:3]:
                caps_in[inside][node] = caps_in[inside].get(node, 0.0) + _cap_value(t[3])
    top = caps_in.get(f"gr_adder{n}", {})
    out = {}
    for c in clocks(n):
        out[c] = top.get(c, 0.0)
    for x in topology(n):
        m = pin_map(x)
        for pin in ("PHI1", "PHI1B"):
            out[m[pin]] = out.get(m[pin], 0.0) + caps_in.get(x.cell, {}).get(pin, 0.0)
    return out


def estimate(run_wave, n, ramp_ns, r_tg, rails):
    """(RC/T)CV^2 estimate per add: each level k's rails charge its driven wires (the charge a rail
    delivers during its rise, one add, less its own extracted capacitance `rails` x VDD, which the
    ideal source charges through no pass gate) over m_k driven wires (one n and one p wire a gate)
    through R = r_tg x the gate's series depth; a wire costs (RC/T)CV^2 on the way up and again on
    the way down: E = sum_k 2 (R C_k / m_k / T) (C_k / m_k) V^2 m_k."""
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
        for rail in (f"CK{k}", f"CK{k}B"):
            t0, t1 = (period + rise) * 1e-9, (period + rise + ramp_ns) * 1e-9   # second add
            m = (t >= t0) & (t <= t1)
            q = abs(float(trap(w[f"i(v{rail.lower()})"][m], t[m])))
            c = max(0.0, q / T.VDD - rails.get(rail, 0.0))
            wires = len(gates)                    # one driven wire a gate on each rail
            e += 2 * (r_tg * depth * (c / wires) / (ramp_ns * 1e-9)) * (c / wires) * T.VDD ** 2 * wires
    return e


def output_load_fj(n, vecs=None):
    """The CV^2 the output loads draw from VDD an add (both adders pay it alike): OUTPUT_LOAD_FF x
    VDD^2 for each output's 0 -> 1 change over the energy adds (the first left out)."""
    vecs = vecs or energy_vectors(n)
    e = [expected(*v, n) for v in vecs]
    rises = sum(1 for j in range(1, len(vecs)) for o in static_outputs(n) if e[j][o] == 1 and e[j - 1][o] == 0)
    return rises / (len(vecs) - 1) * S.OUTPUT_LOAD_FF * T.VDD ** 2


def energy_point(n, ramp_ns, nets, casc, r_tg, corner="tt", temp=27):
    """One point of the energy sweep: the whole adder (boundary a) and the cascade alone (b) on the
    extracted layout, the (RC/T)CV^2 estimate, the static adder at the same add rate and boundary
    (its input sources' energy counted, each output loaded with OUTPUT_LOAD_FF). fJ per add, the
    first add (from the operating point) left out."""
    from . import reference
    vecs = energy_vectors(n)
    _, _, period = S.schedule(n, ramp_ns)
    ra = simulate(vecs, n, corner, temp, ramp_ns, netlist=nets, tag="_energy_a", keep_wave=True, reuse=True)
    rb = simulate(vecs, n, corner, temp, ramp_ns, netlist=casc, tag="_energy_b", boundary="b", reuse=True)
    est = estimate(ra.wave, n, ramp_ns, r_tg, rail_caps(n, nets))
    ref = reference.sim_adder(f"adder{n}", vecs, corner, temp, period * 1e-9, load_f=S.OUTPUT_LOAD_FF * 1e-15)
    a, b = ra.parts_fj(skip=1), rb.parts_fj(skip=1)
    sv = (ref["e_add_j"] or float("nan")) * 1e15
    si = (ref["e_inputs_j"] or float("nan")) * 1e15
    row = {"bits": n, "ramp_ns": ramp_ns, "period_ns": period, "adds": len(vecs) - 1,
           "ok": ra.ok, "ok_b": rb.ok, "static_ok": ref["ok"],
           "e_add_fj": a[0], "e_clocks_fj": a[1], "e_dc_fj": a[2], "e_inputs_fj": a[3],
           "b_add_fj": b[0], "b_clocks_fj": b[1], "b_dc_fj": b[2], "b_inputs_fj": b[3],
           "estimate_fj": est * 1e15, "static_vdd_fj": sv, "static_inputs_fj": si, "static_fj": sv + si,
           "excursion_mv": excursion(ra.rows) * 1000, "seconds": ra.seconds + rb.seconds,
           "load_fj": output_load_fj(n, vecs),
           "failures": [f"({k}) add {f[0]} {f[1]} {f[2]}: {f[4] * 1000:.1f} mV (want {f[3] * 1000:.0f})"
                        for k, r_ in (("a", ra), ("b", rb)) for f in r_.failures[:3]]}
    log(f"adder energy {n} bits T {ramp_ns:g} ns: (a) whole adder {a[0]:.1f} fJ/add (clocks {a[1]:.1f}, DC {a[2]:.1f}, "
        f"inputs {a[3]:.1f}); (b) cascade {b[0]:.1f} (clocks {b[1]:.1f}, DC {b[2]:.1f}, inputs {b[3]:.1f}); "
        f"estimate {est * 1e15:.1f}; static {sv + si:.1f} (VDD {sv:.1f}, inputs {si:.1f})"
        + ("" if ra.ok and rb.ok and ref["ok"] else " WRONG ADDS"))
    return row


def energy_sweep(widths=(S.N_BITS, S.N_BITS_WIDE), ramps=S.ENERGY_RAMPS_NS, jobs=2, corner="tt", temp=27):
    """Energy per add at each ramp and width (energy_point), build/adder/energy.json, written as
    each point finishes; points of other widths/ramps already there are kept."""
    import json
    from concurrent.futures import ThreadPoolExecutor
    r_tg = r_pass_gate(corner, temp)
    nets = {n: extract(n) for n in widths}
    casc = {n: cascade_netlist(n, nets[n]) for n in widths}
    todo = sorted(((n, T_) for n in widths for T_ in ramps), key=lambda j: -j[0])     # the long ones first
    log(f"adder energy: {len(todo)} points ({', '.join(map(str, widths))} bits x {len(ramps)} ramps), {jobs} jobs; "
        f"pass gate {r_tg:.0f} ohm")
    p = build_dir("adder") / "energy.json"
    old = json.loads(p.read_text()) if p.exists() else {}
    kept = [r for r in old.get("rows", []) if (r["bits"], r["ramp_ns"]) not in set(todo) and "b_add_fj" in r]
    lock = __import__("threading").Lock()
    rows = []

    def save(row):                    # every point as it finishes; points of other runs are kept
        with lock:
            rows.append(row)
            data = {"corner": corner, "temp": temp, "r_tg_ohm": r_tg, "load_ff": S.OUTPUT_LOAD_FF, "rows": kept + rows}
            p.write_text(json.dumps(data, indent=1))
        return row

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda job: save(energy_point(job[0], job[1], nets[job[0]], casc[job[0]], r_tg, corner, temp)),
                      todo))
    return {"corner": corner, "temp": temp, "r_tg_ohm": r_tg, "load_ff": S.OUTPUT_LOAD_FF, "rows": kept + rows}


def split_netlist(n=S.N_BITS, netlist=None):
    """The extracted adder layout with each cell class's VDD pin on a supply of its own (ports
    VDD_<cell>): the instances' VDD pins renamed; the wiring, the spacers' rails and ties stay on VDD."""
    name = f"gr_adder{n}"
    src = Path(netlist or extract(n))
    text = src.read_text()
    classes = sorted({x.cell for x in topology(n)})
    vdd_at = {}
    for c in classes:
        pins = sim.ports_in(text, c)
        if pins is None or "VDD" not in pins:
            raise sim.SimError(f"{src}: no subckt {c} with a VDD pin")
        vdd_at[c] = pins.index("VDD")

    def inst(toks):
        c = toks[-1]
        if c in vdd_at:
            toks = list(toks)
            toks[1 + vdd_at[c]] = f"VDD_{c}"
        return toks
    return _rewrite_top(src, name, src.with_name(f"{name}_split.spice"), inst, new_ports=[f"VDD_{c}" for c in classes])


def energy_split(n=S.N_BITS, ramp_ns=S.RAMP_NS, corner="tt", temp=27):
    """Where the energy of an add goes, on the extracted layout (boundary a): each cell class's VDD
    on a supply of its own (split_netlist), each clock pair and the counted inputs
    apart, integrated inside ngspice. Same adds as the energy sweep (the first left out).
    Returns {"dc": {cell or "wiring": fJ}, "clocks": {pair: fJ}, "inputs": fJ}."""
    import numpy as np
    temp = sim.check_corner_temp(corner, temp)
    vecs = energy_vectors(n)
    net = split_netlist(n)
    bench = deck_lines(vecs, n, corner, temp, ramp_ns, {"adder": net})
    classes = sorted({x.cell for x in topology(n)})
    vdd = T.VDD
    lines = list(bench.lines) + [f"VVDD_{c} VDD_{c} 0 {vdd}" for c in classes]
    accs = {f"dc {c}": f"{vdd}*-i(vvdd_{c})" for c in classes}
    accs["dc wiring"] = f"{vdd}*-i(vvdd)"
    for k in bench.sched:
        accs[f"CK{k}/CK{k}B"] = f"-v(ck{k})*i(vck{k}) - v(ck{k}b)*i(vck{k}b)"
    accs["inputs"] = " + ".join(bench.inputs) or "0"
    names = {key: f"e{j}" for j, key in enumerate(accs)}
    for key, expr in accs.items():
        a = names[key]
        lines += [f"B{a} 0 {a} I = {expr}", f"C{a} {a} 0 1f", f"R{a} {a} 0 1e12"]
    folder = build_dir("sim", f"adder{n}_split_{corner}_{temp:g}_{ramp_ns:g}ns")
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    wave = folder / "wave.txt"
    save = [f"v({a})" for a in names.values()]
    lines += [f".tran {ramp_ns / S.STEPS_PER_RAMP * 1e-9:.4e} {bench.t_stop * 1e-9:.6e}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {wave} {' '.join(save)}", "quit", ".endc", ".end"]
    deck = folder / "split.cir"
    deck.write_text("\n".join(lines) + "\n")
    sim.run_ngspice(deck)
    w = sim.read_wave(wave)
    t = w["time"] * 1e9
    adds = len(vecs) - 1
    val = {key: float(np.interp(bench.t_stop, t, w[f"v({a})"]) - np.interp(bench.period, t, w[f"v({a})"])) / adds
           for key, a in names.items()}
    dc = {key[3:]: v for key, v in val.items() if key.startswith("dc ")}
    clk = {key: v for key, v in val.items() if "/" in key}
    log(f"adder energy split {n} bits T {ramp_ns:g} ns: DC " + ", ".join(f"{c} {e:.1f}" for c, e in dc.items())
        + " fJ; clocks " + ", ".join(f"{c} {e:.1f}" for c, e in clk.items()) + f" fJ; inputs {val['inputs']:.1f} fJ")
    return {"bits": n, "ramp_ns": ramp_ns, "corner": corner, "temp": temp, "dc": dc, "clocks": clk,
            "inputs": val["inputs"], "total": sum(val.values())}


def wire_caps(n):
    """Extracted capacitance (every capacitor on the net: to ground, rails and neighbours) of each
    dual-rail signal's four wires in the adder layout, mean by kind (a, b, p, c, s), in fF; and the
    total per bit. Read from the Magic extraction of the layout (extract)."""
    import re as _re
    from collections import Counter, defaultdict
    p = extract(n)                       # from the layout as generated now (unchanged: the file is kept)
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
    wires = []
    for n in (S.N_BITS, S.N_BITS_WIDE):
        w = wire_caps(n)
        w["clock_per_bit_fF"] = sum(rail_caps(n, extract(n)).values()) / n * 1e15
        wires.append(w)
    (build_dir("adder") / "wires.json").write_text(json.dumps(wires, indent=1))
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
    p = sub.add_parser("layout", help="build the adder's layout, kit DRC, antenna, both LVS, picture (build/adder/layout<bits>.json)")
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
            info.update({k: ("clean" if k in ("drc", "antenna") else "match") if v.ok else f"FAIL: {v.detail}"
                         for k, v in res.items()})
            info["bits"] = a.bits
            (build_dir("adder") / f"layout{a.bits}.json").write_text(json.dumps(info, indent=1))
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

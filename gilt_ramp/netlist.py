"""CRL netlists: a signal-level description expanded into four-wire Verilog, and the reverse
(a four-wire Verilog netlist read, checked and put in pipeline order).

A dual-rail signal `s` is four wires `s_n`, `s_p` (true: n and p gate wires) and `s_bn`, `s_bp`
(complement). A box at pipeline stage t sits on phase variant p((t-1)%4+1) (top rail R[(t-1)%4] of
R = PHI1, PHI2, PHI1B, PHI2B, gilt_ramp/template.py PHASE_PAIRS); the block's inputs are stage 0
(a virtual stage on PHI2B). Younis-Knight's rule (section 3): a box's SET inputs come from stage
t-1; its RESET inputs carry the same values one stage later, from stage t+1 -- the "shadow" of
each input. The shadow of a signal u is made by an inverse box: a forward buffer or inverter F
reads u at stage t, its inverse I = F^-1 (a box of the same kind at stage t+1) gives u back. I
itself is reset by the shadow of F's output, or, when nothing else reads F's output, by the end of
the pipeline (`End`: today the self-resetting inverse box of the paper's fig. 4).

    p = Pipeline("demo")
    a, b = p.input("a"), p.input("b")
    n = p.nand2(a, b, "n")             # stage 1, gr_crlnand2_p1
    m = p.inv(n, "m")                  # stage 2, gr_crlinv_p2
    p.output(m)
    p.expand().verilog(path)           # forward boxes, inverse boxes, the end

`read_verilog(path)` reads a four-wire netlist (any of the above, or hand-written) and checks it:
unknown or non-CRL cells, a signal missing one of its four wires, a pin group not on one signal,
a phase variant out of pipeline order, a RESET input not one stage later. Each is one line
(NetlistError) before anything runs.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import template as T

WIRES = ("n", "p", "bn", "bp")
# kind -> (cell name before _pK, SET pin groups); each SET group X has its RESET twin RX unless the
# kind is listed in NO_RESET (a chain-end cell without RESET pins registers itself in both).
KINDS = {"buf": ("gr_crlbuf", ("A",)), "inv": ("gr_crlinv", ("A",)), "nand2": ("gr_crlnand2", ("A", "B")),
         "buf2": ("gr_crlbuf2", ("A",)), "inv2": ("gr_crlinv2", ("A",)),       # drive x2, same functions
         "maj3": ("gr_crlmaj3", ("A", "B", "C")),                             # majority (carry)
         "sink": ("gr_crlsink", ("A",)),                                     # the end of a pipeline
         # retractile gates (issue 17): SET networks only, the output retracts through them when
         # their rails fall, so their inputs must be held for the whole cycle of their rails
         "rbuf": ("gr_rbuf", ("A",)), "rxor2": ("gr_rxor2", ("A", "B")), "rmaj3": ("gr_rmaj3", ("A", "B", "C")),
         # interface cells: a static input onto a pair's rails (four wires, valid while the pair is
         # up), and a latch written by a four-wire signal while its window pair is up (static output)
         "rin": ("gr_rin", ()), "rout": ("gr_rout", ("A",)),
         # the driver's transmission gate (no phase variant; its phase tracks pass through)
         "switch": ("gr_drvsw1", ())}
NO_RESET = {"sink", "rbuf", "rxor2", "rmaj3", "rin", "rout", "switch"}
RETRACTILE = ("rbuf", "rxor2", "rmaj3")
NO_OUTPUT = ("rout", "switch")             # no four-wire output group Y
PHASELESS = ("switch",)                    # the cell name is the base itself (no _pK)
STATIC_PINS = {"rin": {"IN": "input"}, "rout": {"Q": "output"},
               "switch": {"A": "inout", "B": "inout", "EN_N": "input", "EN_P": "input"}}
_maj = lambda a, b, c: (a & b) | (a & c) | (b & c)
FUNCTIONS = {"buf": lambda a: a, "inv": lambda a: 1 - a, "nand2": lambda a, b: 1 - (a & b),
             "buf2": lambda a: a, "inv2": lambda a: 1 - a, "maj3": _maj, "sink": lambda a: a,
             "rbuf": lambda a: a, "rxor2": lambda a, b: a ^ b, "rmaj3": _maj,
             "rin": lambda a: a, "rout": lambda a: a}
INVERTIBLE = ("buf", "inv", "buf2", "inv2")
INVERTING = ("inv", "inv2")
DRIVES = {("buf", 1): "buf", ("buf", 2): "buf2", ("inv", 1): "inv", ("inv", 2): "inv2"}
FLOW_CELLS = ("gr_tap", "gr_fill1", "gr_fill2")      # placed by the block flow, never in a netlist


class NetlistError(ValueError):
    pass


def variant(stage: int) -> int:
    return (stage - 1) % 4 + 1


def cell_name(kind: str, stage: int) -> str:
    """The cell of a box: its kind on the pair of its stage. A static-output cell (rout) latches a
    signal of stage t while its window pair, the pair of stage t-1, is up (timing_rule())."""
    if kind in PHASELESS:
        return KINDS[kind][0]
    return f"{KINDS[kind][0]}_p{variant(stage - 1 if kind == 'rout' else stage)}"


def kind_of(cell: str):
    """(kind, variant) of a cell of the netlist's kinds (variant None for a phase-less cell), or None."""
    for k in PHASELESS:
        if cell == KINDS[k][0]:
            return k, None
    m = re.fullmatch(r"(\w+)_p([1-4])", cell)
    if not m or m.group(1) not in {c for k, (c, _) in KINDS.items() if k not in PHASELESS}:
        return None
    kind = next(k for k, (c, _) in KINDS.items() if c == m.group(1))
    return kind, int(m.group(2))


def timing_rule():
    """Why the retractile and interface cells sit where they do in a block of the four phases
    (gilt_ramp/gatesim.py: ramp T, hold T/4, period P = 5 T; the pair of stage t is up over
    [(t-1) P/4, (t-1) P/4 + P/2], ramps included). Every pair is up for the same time, a quarter
    period after the one before: no pair rises after another and falls before it, so no pair
    nests inside another as a retractile cascade's levels must (adder_spec.py). Hence:
    * a retractile gate's inputs must be held over the whole cycle of its rails: held block inputs
      (a static level on four wires, changed only while its pair is at rest), never a pipeline
      signal (it falls while the gate's rails are up) nor another retractile gate's output (it
      moves with the same rails: it would strand charge as they fall);
    * gr_rin's input is a static block input held likewise; its output, like a retractile gate's,
      is valid while its pair is up and retracts with it, i.e. it is a signal of the stage of that
      pair (p1: stage 1), which a pipelined box one stage later may read (its RESET from its
      inverse box as for any signal);
    * gr_rout's window pair cuts its latch's supply while it is up; its writers must rise after the
      window has risen and be up before it falls: the signal of the stage after the window's
      (window p1: the writer rises at P/4, up at P/4 + T < P/2). It falls after the window closed,
      when the latch holds the value it writes."""
    return timing_rule.__doc__


@dataclass
class Conn:
    """A signal on a pin group; `inverted` swaps true and complement (free inversion)."""
    sig: str
    inverted: bool = False


def group_map(pin: str, conn: Conn) -> dict:
    """{cell pin: net} of the four pins of group `pin` (A -> A_N, A_P, AB_N, AB_P)."""
    t, c = (("bn", "bp"), ("n", "p")) if conn.inverted else (("n", "p"), ("bn", "bp"))
    return {f"{pin}_N": f"{conn.sig}_{t[0]}", f"{pin}_P": f"{conn.sig}_{t[1]}",
            f"{pin}B_N": f"{conn.sig}_{c[0]}", f"{pin}B_P": f"{conn.sig}_{c[1]}"}


@dataclass
class Box:
    inst: str
    kind: str
    stage: int
    set_in: list            # [Conn] in pin order (A, B)
    out: str
    reset_in: list = None   # [Conn]
    role: str = "forward"   # forward | inverse | end (cells added by an End)
    cell_override: str = None
    static: dict = None     # {static pin: net} (rin IN, rout Q, switch A/B/EN_N/EN_P)

    @property
    def cell(self):
        return self.cell_override or cell_name(self.kind, self.stage)

    def pin_map(self) -> dict:
        pins = KINDS[self.kind][1]
        m = {}
        for p, c in zip(pins, self.set_in):
            m.update(group_map(p, c))
        for p, c in zip(pins if self.kind not in NO_RESET else (), self.reset_in or []):
            m.update(group_map("R" + p, c))
        if self.kind not in NO_OUTPUT:
            m.update(group_map("Y", Conn(self.out)))
        m.update(self.static or {})
        return m


# ----------------------------------------------------------------------------- chain end
class SelfResetEnd:
    """The paper's fig. 4: the last inverse box resets itself from its own output. Its output has
    the value of its SET input's input u; its RESET inputs need the value of its SET input F(u):
    the own output as it is for a buffer, true and complement swapped for an inverter."""
    name = "self-resetting inverse box (Younis-Knight fig. 4)"

    def close(self, inv_box: Box, add_box) -> list:
        return [Conn(inv_box.out, inverted=(inv_box.kind in INVERTING))]


class SinkEnd:
    """The sink box (gr_crlsink, issue 13): a SET network with clears and no RESET inputs, one
    stage after the last inverse box, reading its output; the inverse box resets from the sink's
    output (the same value as its own output: complemented for an inverter)."""
    name = "sink box gr_crlsink (issue 13)"

    def __init__(self, inst=None, out=None):
        self.inst = inst or (lambda b: f"{b.inst}_sink")
        self.out = out or (lambda b: f"{b.out}_z")

    def close(self, inv_box: Box, add_box) -> list:
        z = self.out(inv_box)
        add_box(Box(self.inst(inv_box), "sink", inv_box.stage + 1, [Conn(inv_box.out)], z, [], role="end"))
        return [Conn(z, inverted=(inv_box.kind in INVERTING))]


DEFAULT_END = SinkEnd()           # the one place to switch the end of every pipeline (SelfResetEnd(): fig. 4)


@dataclass
class Sig:
    name: str
    stage: int              # None: a held input or a static net
    kind: str = "pipeline"  # pipeline (four wires, staged) | held (four wires, held) | static (one wire)


@dataclass
class Gate:
    kind: str
    ins: list
    out: str
    inst: str
    stage: int
    static: dict = None


class Pipeline:
    """A signal-level CRL design. Gates take Sig objects (or names) and return their output Sig;
    a gate's stage is one more than its inputs' (which must agree)."""

    def __init__(self, name: str, end=None, shadow_name=None, inverse_name=None):
        self.name = name
        self.end = end or DEFAULT_END
        self.shadow_name = shadow_name or (lambda out: f"{out}_r")
        self.inverse_name = inverse_name or (lambda inst: f"{inst}_r")
        self.sigs, self.inputs, self.outputs, self.gates = {}, [], [], []
        self.held, self.static_inputs, self.static_outputs = [], [], []

    def _sig(self, s):
        name = s.name if isinstance(s, Sig) else s
        if name not in self.sigs:
            raise NetlistError(f"{self.name}: unknown signal '{name}'")
        return self.sigs[name]

    def _new(self, name, stage, kind="pipeline"):
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name) or name in T.PHASES or name in ("VDD", "VSS"):
            raise NetlistError(f"{self.name}: bad signal name '{name}'")
        if name in self.sigs:
            raise NetlistError(f"{self.name}: signal '{name}' defined twice")
        s = self.sigs[name] = Sig(name, stage, kind)
        return s

    def input(self, name) -> Sig:
        s = self._new(name, 0)
        self.inputs.append(name)
        return s

    def held_input(self, name) -> Sig:
        """A four-wire input held as a static level over whole cycles (for retractile gates)."""
        s = self._new(name, None, "held")
        self.held.append(name)
        return s

    def static_input(self, name) -> Sig:
        """A one-wire static input (gr_rin's IN, a switch's enables)."""
        s = self._new(name, None, "static")
        self.static_inputs.append(name)
        return s

    def _kind_sig(self, s, kind, what):
        s = self._sig(s)
        if s.kind != kind:
            raise NetlistError(f"{self.name}: {what} reads {s.name}, a {s.kind} signal; it needs a {kind} one "
                               f"(gilt_ramp.netlist.timing_rule)")
        return s

    def gate(self, kind, ins, out, inst=None, stage=None) -> Sig:
        ins = [self._sig(i) for i in ins]
        bad = [i for i in ins if i.kind != "pipeline"]
        if bad:
            raise NetlistError(f"{self.name}: {kind} {out} reads {bad[0].name}, a {bad[0].kind} signal: a pipelined "
                               "box reads signals of the stage before it (gilt_ramp.netlist.timing_rule)")
        st = {i.stage for i in ins}
        if len(st) != 1:
            raise NetlistError(f"{self.name}: {kind} {out}: inputs at different stages "
                               + ", ".join(f"{i.name} ({i.stage})" for i in ins) + "; balance them with buffers")
        t = st.pop() + 1
        if stage is not None and stage != t:
            raise NetlistError(f"{self.name}: {kind} {out}: stage {stage} given, its inputs make it stage {t}")
        s = self._new(out, t)
        self.gates.append(Gate(kind, [i.name for i in ins], out, inst or f"u_{out}", t))
        return s

    def _drive(self, kind, drive):
        if (kind, drive) not in DRIVES:
            raise NetlistError(f"{self.name}: no {kind} of drive x{drive} (drives: "
                               + ", ".join(f"x{d}" for k, d in DRIVES if k == kind) + ")")
        return DRIVES[kind, drive]

    def buf(self, a, out, inst=None, stage=None, drive=1):
        return self.gate(self._drive("buf", drive), [a], out, inst, stage)

    def inv(self, a, out, inst=None, stage=None, drive=1):
        return self.gate(self._drive("inv", drive), [a], out, inst, stage)

    def nand2(self, a, b, out, inst=None, stage=None):
        return self.gate("nand2", [a, b], out, inst, stage)

    def maj3(self, a, b, c, out, inst=None, stage=None):
        return self.gate("maj3", [a, b, c], out, inst, stage)

    def _level(self, kind, ins, out, inst, stage, static=None):
        s = self._new(out, stage)
        self.gates.append(Gate(kind, [i.name for i in ins], out, inst or f"u_{out}", stage, static))
        return s

    def retractile(self, kind, ins, out, inst=None, stage=1):
        """A retractile gate (rbuf, rxor2, rmaj3) on the pair of `stage` (the library has p1):
        inputs held block inputs; its output a signal of that stage."""
        if kind not in RETRACTILE:
            raise NetlistError(f"{self.name}: {kind} is no retractile gate ({', '.join(RETRACTILE)})")
        ins = [self._kind_sig(i, "held", f"retractile {kind} {out}") for i in ins]
        return self._level(kind, ins, out, inst, stage)

    def rbuf(self, a, out, inst=None, stage=1):
        return self.retractile("rbuf", [a], out, inst, stage)

    def rxor2(self, a, b, out, inst=None, stage=1):
        return self.retractile("rxor2", [a, b], out, inst, stage)

    def rmaj3(self, a, b, c, out, inst=None, stage=1):
        return self.retractile("rmaj3", [a, b, c], out, inst, stage)

    def rin(self, a, out, inst=None, stage=1):
        """gr_rin: the static input `a` onto the pair of `stage`, a four-wire signal of that stage."""
        a = self._kind_sig(a, "static", f"rin {out}")
        if a.name not in self.static_inputs:
            raise NetlistError(f"{self.name}: rin {out} reads {a.name}, which is no static block input")
        return self._level("rin", [], out, inst, stage, {"IN": a.name})

    def rout(self, a, q, inst=None):
        """gr_rout: the four-wire signal `a` (stage t) latched onto the static net `q`, its window
        the pair of stage t-1."""
        a = self._sig(a)
        if a.kind != "pipeline":
            raise NetlistError(f"{self.name}: rout {q} reads {a.name}, a {a.kind} signal; it latches a staged one")
        s = self._new(q, None, "static")
        self.gates.append(Gate("rout", [a.name], q, inst or f"u_{q}", a.stage, {"Q": q}))
        return s

    def switch(self, a, b, en_n, en_p, inst=None):
        """gr_drvsw1 between the static nets `a` (existing) and `b` (new), on while en_n is high
        and en_p low (static inputs)."""
        a = self._kind_sig(a, "static", f"switch {b}")
        ens = [self._kind_sig(e, "static", f"switch {b}") for e in (en_n, en_p)]
        for e in ens:
            if e.name not in self.static_inputs:
                raise NetlistError(f"{self.name}: switch {b}: enable {e.name} is no static block input")
        s = self._new(b, None, "static")
        self.gates.append(Gate("switch", [], b, inst or f"u_{b}", None,
                               {"A": a.name, "B": b, "EN_N": ens[0].name, "EN_P": ens[1].name}))
        return s

    def output(self, s):
        s = self._sig(s)
        if s.kind == "static":
            self.static_outputs.append(s.name)
        elif s.kind == "held":
            raise NetlistError(f"{self.name}: {s.name} is a held input, not an output")
        else:
            self.outputs.append(s.name)

    # ------------------------------------------------------------------ expansion
    def expand(self):
        gates = list(self.gates)
        consumed = {}                               # signal -> the boxes that need its shadow (RESET)
        for g in gates:
            if g.kind in NO_RESET:
                continue
            for i in g.ins:
                consumed.setdefault(i, []).append(g)
        provider = {}
        for u, gs in consumed.items():
            inv = [g for g in gs if g.kind in INVERTIBLE]
            if inv:
                provider[u] = inv[0]
            else:                                   # read by NAND2s only: a buffer to make its shadow
                g = Gate("buf", [u], f"{u}_f", f"u_{u}_f", self.sigs[u].stage + 1)
                if g.out in self.sigs:
                    raise NetlistError(f"{self.name}: signal '{g.out}' is taken (needed for the shadow of {u})")
                gates.append(g)
                provider[u] = g
        shadow = {u: self.shadow_name(g.out) for u, g in provider.items()}
        taken = set(self.sigs) | {g.out for g in gates}
        for u, s in shadow.items():
            if s in taken:
                raise NetlistError(f"{self.name}: shadow signal '{s}' of {u} collides with a signal")
        boxes = []
        extra = []
        for g in gates:
            f = Box(g.inst, g.kind, g.stage, [Conn(i) for i in g.ins], g.out,
                    [] if g.kind in NO_RESET else [Conn(shadow[i]) for i in g.ins], static=g.static)
            if g.kind == "switch":
                f.out = None
            boxes.append(f)
            if g.ins and provider.get(g.ins[0]) is g:
                u = g.ins[0]
                i_box = Box(self.inverse_name(g.inst), g.kind, g.stage + 1, [Conn(g.out)], shadow[u],
                            role="inverse")
                if g.out in shadow:
                    i_box.reset_in = [Conn(shadow[g.out])]
                else:
                    i_box.reset_in = self.end.close(i_box, lambda b: extra.append(b))
                boxes.append(i_box)
        boxes += extra
        for b in boxes:
            b.cell_override = b.cell_override if b.role == "end" else None
        return Netlist(self.name, [f"{s}" for s in self.inputs], list(self.outputs), boxes,
                       held=list(self.held), static_inputs=list(self.static_inputs),
                       static_outputs=list(self.static_outputs))


# ----------------------------------------------------------------------------- four-wire netlist
@dataclass
class Netlist:
    name: str
    inputs: list            # signal names (stage 0)
    outputs: list           # signal names (four wires)
    boxes: list             # [Box] (stage, kind set)
    stages: dict = field(default_factory=dict)   # signal -> stage; a static net -> the stage it was written from
    held: list = field(default_factory=list)             # held four-wire inputs (retractile gates)
    static_inputs: list = field(default_factory=list)    # one-wire inputs
    static_outputs: list = field(default_factory=list)   # one-wire outputs

    def __post_init__(self):
        if not self.stages:
            self.stages = {s: 0 for s in self.inputs}
            for b in self.boxes:
                if b.out is not None and b.stage is not None:
                    self.stages[b.out] = b.stage
            for b in self.boxes:
                if b.kind == "switch" and b.static["A"] in self.stages:
                    self.stages[b.static["B"]] = self.stages[b.static["A"]]

    def ports(self):
        ins = [f"{s}_{w}" for s in self.inputs + self.held for w in WIRES] + list(self.static_inputs)
        return ins, [f"{s}_{w}" for s in self.outputs for w in WIRES] + list(self.static_outputs)

    def readers(self, sig) -> list:
        """The boxes that read `sig` (a SET input, or a static input pin)."""
        return [b for b in self.boxes if any(c.sig == sig for c in b.set_in)
                or any(n == sig and STATIC_PINS[b.kind][p] != "output" for p, n in (b.static or {}).items()
                       if not (b.kind == "switch" and p == "B"))]

    def cells(self):
        return sorted({b.cell for b in self.boxes})

    def verilog(self, path=None, header=None) -> str:
        ins, outs = self.ports()
        io = set(ins) | set(outs)
        nets = sorted({w for b in self.boxes for w in b.pin_map().values()} - io,
                      key=lambda w: [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", w)])
        L = [f"// {self.name}: CRL netlist, four wires a signal (<s>_n, <s>_p, <s>_bn, <s>_bp)",
             f"// {header}" if header else "// written by gilt_ramp/netlist.py (signal-level description expanded)",
             "`default_nettype none", f"module {self.name} (", "  input  wire " + ", ".join(T.PHASES) + ","]
        decl = [("input ", ", ".join(f"{s}_{w}" for w in WIRES)) for s in self.inputs]
        decl += [("input ", ", ".join(f"{s}_{w}" for w in WIRES) + "  // held") for s in self.held]
        decl += [("input ", f"{s}  // static") for s in self.static_inputs]
        decl += [("output", ", ".join(f"{s}_{w}" for w in WIRES)) for s in self.outputs]
        decl += [("output", f"{s}  // static") for s in self.static_outputs]
        for k, (d, names) in enumerate(decl):
            names, _, note = names.partition("  //")
            L.append(f"  {d} wire {names}" + ("," if k < len(decl) - 1 else "") + (f"  //{note}" if note else ""))
        L.append(");")
        static = {n for b in self.boxes for n in (b.static or {}).values()}
        groups = {}
        for w in nets:
            groups.setdefault(w if w in static else w.rsplit("_", 1)[0], []).append(w)
        for base in sorted(groups, key=lambda w: [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", w)]):
            if base in static:
                L.append(f"  wire {base};  // static")
                continue
            L.append(f"  wire {', '.join(sorted(groups[base], key=lambda w: WIRES.index(w.rsplit('_', 1)[1])))};")
        for b in self.boxes:
            m = b.pin_map()
            L.append("  // " + _describe(b))
            L.append(f"  {b.cell} {b.inst} (")
            pins = [f".{p}({m[p]})" for p in _pin_order(b.kind) if p in m]
            for k in range(0, len(pins), 4):
                L.append("    " + ", ".join(pins[k:k + 4]) + ",")
            L.append("    " + ", ".join(f".{p}({p})" for p in T.PHASES) + ");")
        L += ["endmodule", "`default_nettype wire", ""]
        text = "\n".join(L)
        if path:
            Path(path).write_text(text)
        return text

    def cdl(self, path, schematics) -> Path:
        """The netlist for LVS: one X a box over the cells' hand-written schematics (`schematics`:
        {cell: path}); never derived from a layout."""
        order = {}
        L = [f"* {self.name}: written by gilt_ramp/netlist.py from the block's Verilog"]
        for f in sorted(set(schematics.values())):
            L += [f"* ---- {Path(f).name} (hand-written)", Path(f).read_text().rstrip()]
            order.update(cdl_pins(Path(f)))
        ins, outs = self.ports()
        L.append(f".SUBCKT {self.name} {' '.join(ins + outs + list(T.PHASES) + ['VDD', 'VSS'])}")
        for b in self.boxes:
            m = b.pin_map()
            m.update({p: p for p in T.PHASES + ("VDD", "VSS")})
            L.append(f"X{b.inst} {' '.join(m[p] for p in order[b.cell])} {b.cell}")
        L.append(".ENDS")
        Path(path).write_text("\n".join(L) + "\n")
        return Path(path)

    def summary(self) -> dict:
        out = {}
        for b in self.boxes:
            out[b.cell] = out.get(b.cell, 0) + 1
        return dict(sorted(out.items()))


def _describe(b) -> str:
    args = ", ".join(("~" if c.inverted else "") + c.sig for c in b.set_in)
    st = b.static or {}
    if b.kind == "switch":
        return f"switch: {st['A']} <-> {st['B']} while {st['EN_N']} = 1 and {st['EN_P']} = 0 (static)"
    if b.kind == "rout":
        return f"static output {b.out} latches {args} (stage {b.stage}) while its window pair is up"
    if b.kind == "rin":
        return f"stage {b.stage} {b.role}: {b.out} = static input {st['IN']} on the rails of its pair"
    if b.kind in RETRACTILE:
        return (f"stage {b.stage} retractile: {b.out} = {b.kind}({args}), held inputs, retracts with its rails")
    return (f"stage {b.stage} {b.role}: {b.out} = {b.kind}({args}), reset by "
            + (", ".join(("~" if c.inverted else "") + c.sig for c in b.reset_in) or "its clears"))


def _pin_order(kind):
    pins = KINDS[kind][1]
    g = lambda p: [f"{p}_N", f"{p}_P", f"{p}B_N", f"{p}B_P"]
    resets = () if kind in NO_RESET else pins
    return (sum((g(p) for p in pins), []) + sum((g("R" + p) for p in resets), [])
            + ([] if kind in NO_OUTPUT else g("Y")) + list(STATIC_PINS.get(kind, {})))


def cdl_pins(path: Path) -> dict:
    text = re.sub(r"\n\+", " ", path.read_text())
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^\.SUBCKT\s+(\S+)\s+([^\n]*)", text, re.M | re.I)}


# ----------------------------------------------------------------------------- reading Verilog
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "reg", "supply0", "supply1"}


def _strip(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    defines = dict(re.findall(r"^\s*`define\s+(\w+)[ \t]+([^\n]*)", text, re.M))
    text = re.sub(r"^\s*`(define|default_nettype|timescale|include|ifndef|ifdef|endif|else)\b[^\n]*", "", text, flags=re.M)
    for _ in range(3):
        text = re.sub(r"`(\w+)", lambda m: defines.get(m.group(1), m.group(0)), text)
    return text


def read_verilog(path, top: str = None, known_cells=None) -> Netlist:
    """Read and check a four-wire CRL netlist. Returns a Netlist with each box's stage and its
    connections; raises NetlistError (one line) on the first problem."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no such Verilog file: {path}")
    text = _strip(path.read_text(errors="replace"))
    mods = list(re.finditer(r"\bmodule\s+(\w+)\s*(?:#\s*\(.*?\))?\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S))
    if not mods:
        raise NetlistError(f"{path.name}: no module found")
    if top:
        mods = [m for m in mods if m.group(1) == top]
        if not mods:
            raise NetlistError(f"{path.name}: no module {top}")
    elif len(mods) > 1:
        raise NetlistError(f"{path.name}: {len(mods)} modules; a block netlist has one (or give the top)")
    m = mods[0]
    name, header, body = m.group(1), m.group(2), m.group(3)
    where = f"{path.name}: module {name}"
    if "[" in header + body:
        raise NetlistError(f"{where}: vectors ([..]) are not supported; one wire a name")
    dirs = {}
    for decl in re.finditer(r"\b(input|output|inout)\b((?:\s+(?:wire|reg))?)\s+([\w\s,]+?)(?=\binput\b|\boutput\b|\binout\b|;|\)|$)",
                            header + " ;" + body):
        for n in re.split(r"[\s,]+", decl.group(3).strip()):
            if n and n not in ("wire", "reg"):
                dirs[n] = decl.group(1)
    for ph in T.PHASES:
        if dirs.get(ph) != "input":
            raise NetlistError(f"{where}: phase {ph} is not an input port")
    insts = []
    for im in re.finditer(r"\b(\w+)\s+(\w+)\s*\(\s*(\..*?)\)\s*;", body, re.S):
        cell, inst, conns = im.groups()
        if cell in KEYWORDS:
            continue
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*(\w*)\s*\)", conns))
        insts.append((cell, inst, pins))
    if re.search(r"\bassign\b", body):
        raise NetlistError(f"{where}: assign statements are not CRL cells; every wire is driven by a box")
    if not insts:
        raise NetlistError(f"{where}: no cell instances")
    # cells
    lib = library_cells()
    for cell, inst, pins in insts:
        if kind_of(cell):
            if lib is not None and cell not in lib:
                raise NetlistError(f"{where}: {inst}: unknown cell {cell} (the library has no such variant)")
            continue
        if cell in FLOW_CELLS:
            raise NetlistError(f"{where}: {inst} is a {cell}; taps and fill are placed by the flow, not instantiated")
        if cell.startswith("sg13g2_") or (known_cells and cell in known_cells):
            raise NetlistError(f"{where}: {inst} is {cell}, not a CRL cell (a cell of the gilt-ramp library)")
        raise NetlistError(f"{where}: {inst}: unknown cell {cell}")
    # static nets: those on the cells' static pins (rin IN, rout Q, a switch's A/B/EN_N/EN_P)
    static_drv, static_use = {}, {}
    for cell, inst, pins in insts:
        kind, _ = kind_of(cell)
        for pin, d in STATIC_PINS.get(kind, {}).items():
            net = pins.get(pin, "")
            if not net:
                raise NetlistError(f"{where}: {inst} ({cell}) pin {pin} is not connected")
            (static_drv if d == "output" else static_use).setdefault(net, []).append((inst, pin))
    static = set(static_drv) | set(static_use)
    # ports: static ones (one wire), the rest four-wire signals
    sig_of, static_in, static_out = {}, [], []
    for n, d in dirs.items():
        if n in T.PHASES or n in ("VDD", "VSS"):
            continue
        if n in static:
            (static_in if d == "input" else static_out).append(n)
            continue
        mm = re.fullmatch(r"(\w+)_(n|p|bn|bp)", n)
        if not mm:
            raise NetlistError(f"{where}: port {n} is not a wire of a four-wire signal (<s>_n, _p, _bn, _bp)"
                               " nor on a static pin (rin IN, rout Q, switch A/B/EN_N/EN_P)")
        sig_of.setdefault(mm.group(1), {})[mm.group(2)] = d
    ins, outs = [], []
    for s, ws in sig_of.items():
        miss = [w for w in WIRES if w not in ws]
        if miss:
            raise NetlistError(f"{where}: four-wire signal {s} is missing wire {s}_{miss[0]}")
        if len(set(ws.values())) != 1:
            raise NetlistError(f"{where}: the wires of {s} are not all of one direction")
        (ins if ws["n"] == "input" else outs).append(s)
    # boxes
    boxes = []
    for cell, inst, pins in insts:
        kind, var = kind_of(cell)
        need = set(_pin_order(kind)) | set(T.PHASES)
        extra = set(pins) - need - {"VDD", "VSS"}
        if extra:
            raise NetlistError(f"{where}: {inst} ({cell}) has no pin {sorted(extra)[0]}")
        for ph in T.PHASES:
            if pins.get(ph) != ph:
                raise NetlistError(f"{where}: {inst} pin {ph} must be on the phase {ph}, is on '{pins.get(ph, '')}'")

        def group(p):
            got = [pins.get(x, "") for x in (f"{p}_N", f"{p}_P", f"{p}B_N", f"{p}B_P")]
            for x, net in zip((f"{p}_N", f"{p}_P", f"{p}B_N", f"{p}B_P"), got):
                if not net:
                    raise NetlistError(f"{where}: {inst} ({cell}) pin {x} is not connected (a four-wire signal missing a wire)")
                if net in static:
                    raise NetlistError(f"{where}: {inst} ({cell}) pin {x} is on {net}, a static net (on a static pin elsewhere)")
            parts = [re.fullmatch(r"(\w+)_(n|p|bn|bp)", g) for g in got]
            if not all(parts) or len({q.group(1) for q in parts}) != 1:
                raise NetlistError(f"{where}: {inst} pins {p}_N/{p}_P/{p}B_N/{p}B_P are not the four wires of one "
                                   f"signal: {', '.join(got)}")
            w = tuple(q.group(2) for q in parts)
            if w == ("n", "p", "bn", "bp"):
                return Conn(parts[0].group(1))
            if w == ("bn", "bp", "n", "p"):
                return Conn(parts[0].group(1), inverted=True)
            raise NetlistError(f"{where}: {inst} pins {p}_N/{p}_P/{p}B_N/{p}B_P take {', '.join(got)}: "
                               "n on _N, p on _P, true and complement paired")
        ps = KINDS[kind][1]
        st = {pin: pins[pin] for pin in STATIC_PINS.get(kind, {})}
        if kind in NO_OUTPUT:
            out = st.get("Q")                       # rout: its static output; a switch: none
        else:
            y = group("Y")
            if y.inverted:
                raise NetlistError(f"{where}: {inst}: output Y must drive <s>_n/_p, YB <s>_bn/_bp")
            out = y.sig
        b = Box(inst, kind, 0, [group(p) for p in ps], out,
                [group("R" + p) for p in (() if kind in NO_RESET else ps)], static=st or None)
        b.cell_override = cell
        b.variant = var
        boxes.append(b)
    # static nets: one driver each (a rout's Q, or a static input port; a switch joins two nets)
    for net, ds in static_drv.items():
        if len(ds) > 1 or net in static_in:
            who = [i for i, _ in ds] + (["input port"] if net in static_in else [])
            raise NetlistError(f"{where}: static net {net} driven by {' and '.join(who)}")
    sw = [b for b in boxes if b.kind == "switch"]
    for net, us in static_use.items():
        for inst, pin in us:
            if pin in ("A", "B"):
                continue                           # a switch terminal: driven through the switch
            if net not in static_in:
                raise NetlistError(f"{where}: {inst} pin {pin} is on {net}, which is no static input port "
                                   "(a static input is held by the block's environment: gilt_ramp.netlist.timing_rule)")
    for b in sw:
        a, bb = b.static["A"], b.static["B"]
        if not any(n in static_drv or n in static_in for n in (a, bb)):
            raise NetlistError(f"{where}: switch {b.inst}: neither {a} nor {bb} is driven (a rout's Q or a static input)")
    for net in static_out:
        if net not in static_drv and not any(net in (b.static["A"], b.static["B"]) for b in sw):
            raise NetlistError(f"{where}: static output {net} is driven by no rout and no switch")
    # one driver a signal, inputs not driven
    drv = {}
    for b in boxes:
        if b.out is None or b.kind == "rout":
            continue
        if b.out in drv:
            raise NetlistError(f"{where}: signal {b.out} driven by {drv[b.out].inst} and {b.inst}")
        if b.out in ins:
            raise NetlistError(f"{where}: input {b.out} driven by {b.inst}")
        drv[b.out] = b
    for s in outs:
        if s not in drv:
            raise NetlistError(f"{where}: output {s} is driven by no box")
    # held inputs: four-wire inputs read by retractile gates (and by nothing else)
    held = sorted({c.sig for b in boxes if b.kind in RETRACTILE for c in b.set_in} & set(ins))
    for b in boxes:
        if b.kind in RETRACTILE:
            for c in b.set_in:
                if c.sig not in ins:
                    src = drv.get(c.sig)
                    raise NetlistError(
                        f"{where}: retractile {b.inst} ({b.cell}) reads {c.sig}"
                        + (f", the output of {src.inst} ({src.cell})" if src else "")
                        + ": a retractile gate's inputs must be held over its rails' whole cycle, held block "
                          "inputs only (no two of the four phase pairs nest: gilt_ramp.netlist.timing_rule)")
        elif b.kind not in ("rin", "switch"):
            for c in b.set_in + b.reset_in:
                if c.sig in held:
                    raise NetlistError(f"{where}: {b.inst} ({b.cell}) reads {c.sig}, a held input of a retractile "
                                       "gate: a pipelined box reads the stage before it (gilt_ramp.netlist.timing_rule)")
    ins = [s for s in ins if s not in held]
    # stages from the SET inputs; a retractile gate's and gr_rin's output: the stage of its pair
    stage = {s: 0 for s in ins}
    for b in boxes:
        if b.kind in RETRACTILE or b.kind == "rin":
            b.stage = b.variant
            stage[b.out] = b.stage
    todo = [b for b in boxes if b.kind in KINDS and b.kind not in RETRACTILE + ("rin", "switch")]
    while todo:
        rest = []
        for b in todo:
            ss = [stage.get(c.sig) for c in b.set_in]
            if None in ss:
                rest.append(b)
                continue
            if len(set(ss)) != 1:
                raise NetlistError(f"{where}: {b.inst} ({b.cell}) SET inputs at different pipeline stages: "
                                   + ", ".join(f"{c.sig} ({s})" for c, s in zip(b.set_in, ss)))
            if b.kind == "rout":
                b.stage = ss[0]                      # the stage it latches; its window the pair before
            else:
                b.stage = ss[0] + 1
                stage[b.out] = b.stage
        if len(rest) == len(todo):
            b = rest[0]
            s = next(c.sig for c in b.set_in if c.sig not in stage)
            raise NetlistError(f"{where}: {b.inst} SET input {s} is " + ("driven by no box and no input" if s not in drv
                               else "in a loop (no pipeline stage)"))
        todo = rest
    for b in boxes:
        if b.kind == "switch":
            b.stage = None
            continue
        if b.kind == "rout":
            if b.variant != variant(b.stage - 1):
                raise NetlistError(f"{where}: {b.inst} is {b.cell} (window pair p{b.variant}) latching "
                                   f"{b.set_in[0].sig} of stage {b.stage} (pair p{variant(b.stage)}): its writers "
                                   f"must move inside the window, a signal of the stage after the window's "
                                   f"(gilt_ramp.netlist.timing_rule)")
            continue
        if b.variant != variant(b.stage):
            top, bot = T.PHASE_PAIRS[variant(b.stage)]
            raise NetlistError(f"{where}: {b.inst} is {b.cell} at pipeline stage {b.stage} (SET from "
                               f"{', '.join(c.sig for c in b.set_in)}); stage {b.stage} needs variant "
                               f"_p{variant(b.stage)} ({top}/{bot}): the phase order is broken")
        for c in b.reset_in:
            if c.sig == b.out:                       # the end of a pipeline: own output
                if b.kind not in INVERTIBLE or c.inverted != (b.kind in INVERTING):
                    need = {"buf": f"a buffer resets itself from its own output as it is ({c.sig})",
                            "buf2": f"a buffer resets itself from its own output as it is ({c.sig})",
                            "inv2": f"an inverter resets itself from its own output complemented",
                            "inv": f"an inverter resets itself from its own output complemented "
                                   f"(RA_N <- {c.sig}_bn, RA_P <- {c.sig}_bp, RAB_N <- {c.sig}_n, RAB_P <- {c.sig}_p)"
                            }.get(b.kind, f"a {b.kind} cannot reset itself")
                    raise NetlistError(f"{where}: {b.inst} ({b.cell}) resets itself with "
                                       f"{'~' if c.inverted else ''}{c.sig}: {need}")
                continue
            if c.sig not in stage:
                raise NetlistError(f"{where}: {b.inst} RESET input {c.sig} is driven by no box")
            if stage[c.sig] != b.stage + 1:
                raise NetlistError(f"{where}: {b.inst} (stage {b.stage}) RESET input {c.sig} is at stage "
                                   f"{stage[c.sig]}; RESET inputs come from stage {b.stage + 1}")
    for b in boxes:
        b.role = "box"
    for b in boxes:
        if b.kind == "rout":
            stage[b.out] = b.stage
    for b in boxes:
        if b.kind == "switch" and b.static["A"] in stage:
            stage[b.static["B"]] = stage[b.static["A"]]
    nl = Netlist(name, ins, outs, boxes, dict(stage), held=held, static_inputs=static_in, static_outputs=static_out)
    return nl


def library_cells():
    """The library's cell names (gilt_ramp.cells.CELLS), or None when it cannot be imported."""
    try:
        from . import cells
    except ImportError:
        return None
    return set(cells.CELLS)


# ----------------------------------------------------------------------------- descriptions
def load_description(path) -> Pipeline:
    """A signal-level description: a Python file with pipeline() returning a Pipeline."""
    import importlib.util
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no such description: {path}")
    spec = importlib.util.spec_from_file_location(f"_gr_desc_{path.stem}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    if not hasattr(mod, "pipeline"):
        raise NetlistError(f"{path}: no pipeline() function")
    return mod.pipeline()


def verilog_of(desc_path) -> str:
    """The four-wire Verilog of a description, as committed beside it (<stem>.v)."""
    p = Path(desc_path)
    return load_description(p).expand().verilog(header=f"written from {p.name} by gilt_ramp/netlist.py; do not edit")


def main(argv=None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(prog="python -m gilt_ramp.netlist",
                                 description="write (or --check) the four-wire Verilog of signal-level descriptions")
    ap.add_argument("cmd", choices=["write", "check"])
    ap.add_argument("descriptions", nargs="+", help="Python files with pipeline(); the Verilog goes beside each")
    args = ap.parse_args(argv)
    bad = 0
    try:
        for d in args.descriptions:
            v = Path(d).with_suffix(".v")
            text = verilog_of(d)
            if args.cmd == "write":
                v.write_text(text)
                print(v)
            elif not v.exists() or v.read_text() != text:
                print(f"{v} differs from {d}: run python -m gilt_ramp.netlist write {d}", file=sys.stderr)
                bad += 1
            read_verilog(v)
    except NetlistError as e:
        print(f"netlist: {e}", file=sys.stderr)
        return 2
    return 1 if bad else 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))

"""The compact cell engine: CRL cells drawn on the row template of gilt_ramp/template.py.

A cell is a left-to-right list of elements:

* `Block`: a run of gate columns. Each column is four of Magic's devices (n outer, n inner,
  p inner, p outer) on one poly column per half, so one gate signal X drives the BOT-network NMOS
  (X_N, outer strip) and the TOP-network NMOS (X_N, inner strip), and likewise X_P both PMOS.
  Neighbouring columns share diffusion: a block is the diffusion sequence of its TOP network
  (`inner`, e.g. TOP Y_N TOP YB_N TOP) and of its BOT network (`outer`, e.g. BOT Y_P BOT YB_P BOT),
  one net a position. Rails are TOP (inner) and BOT (outer) and must sit on the same positions.
* `Clamps`: the four cross-coupled keepers as two two-device strips sharing their source:
  `drain1 | gate1 | VSS | gate2 | drain2` (NMOS, at the n outer level) and the same with VDD
  (PMOS, at the p outer level); drains and gates reach the Metal2 bars by Metal1 stubs.
* `Clear`: a pipeline end's clear (two keeper devices in series, gated by two phases).
* Static devices (the retractile interface cells), keeper size, at the outer levels:
  `Writer` (an NMOS and/or a PMOS whose gate is a pin in the gate row, as a Block's; source to
  the rail beside the gate pad, drain up/down to a bar), `Inverter` (one poly column from the n
  gate row to the p gate row, drains joined across the middle; Metal2 runs in the gate rows join
  its input and output to Block gate pins) and `Latch` (cross-coupled pairs as Clamps on virtual
  rails, each cut from its rail by a device gated by a phase, as Clear's gates).

Wiring (all from template numbers):
  inner strips  Metal1 strap a position from the n inner strip to the p inner strip; the TOP
                positions also reach the Metal1 TOP bar under the n inner strip; one Via1..Via3
                stack at the block end marked `stack` and a Metal4 column to the TOP phase track.
  outer strips  Via1..Via2 on every outer contact; a rail position (BOT) adds Via3 onto a Metal4
                bus over the strip; an output or inner node position gets a Metal3 strap from the
                n outer to the p outer contact. One Metal4 column joins both buses and the BOT track.
  bars          every other net (outputs, series nodes) runs on a Metal2 bar in the middle band,
                tracks from template.BAR_TRACKS_Y given by a left-edge pass that respects the
                Via1 reach of the inner straps, the TOP stacks, and the clamp stubs' order.
  pins          gate pins are Metal2 pads in the gate rows (one a gate signal), output pins the
                Metal2 bars; each is also labelled on Metal1 (the kit's LVS reads Metal1 text).
  gate joins    a gate signal may sit on several columns (XOR2, MAJ3: an input gates switches
                between different nodes); its columns are joined inside the cell, in the gate rows
                only, and it keeps one pin (one Metal3 access):
                * neighbouring columns share one Metal1 and one Metal2 pad (drive x2);
                * columns with no other column between them (across a diffusion break, the clamps)
                  share one Metal2 pad run in the gate row;
                * otherwise on a Metal3 join track in the gate row (JOIN_Y: two tracks a row, the
                  same numbers mirrored for the p row). The EDGE track (0.105 um from the row edge)
                  is its own access: a router reaches it along any vertical Metal3 track from the
                  row's channel. The INNER track (next to the outer strip) reaches the row edge by one
                  Metal3 column at one of its columns that no edge-track join covers (an edge-track
                  join: a Metal3 tab up to the routing grid's first Metal3 track, y = 0.42 um, at one
                  of its columns that no inner-track join covers). Every column
                  under a join's span must itself be joined on a track (an unjoined pin's access
                  column would cross the join); two joins on one track may not overlap. The joined
                  columns' Metal2 pads reach the track and carry a Via2 on it. `_gate_joins` assigns
                  the tracks (the first assignment that satisfies these rules, in name order) and
                  raises LayoutError when none does. Cost: nothing for a cell without such joins
                  (no template number changed, existing cells drawn as before); a joining cell
                  keeps its gate pins on the Metal3 tracks instead of 0.30 x 0.48 um pads.
                A net seen at one position only (a series node between two columns) needs no bar.
All coordinates are integers in database units (1 nm).
"""
from dataclasses import dataclass, field

import klayout.db as db

from . import template as T
from .devices import load


def u(x_um: float) -> int:
    """um -> dbu, on the 5 nm grid."""
    return int(round(x_um * 200)) * 5


class LayoutError(RuntimeError):
    """A cell description that the template cannot hold (no free bar track, bad block)."""


HV = u(T.RULES["V1.a"]) // 2          # 95: half a via
LAND = HV + u(T.RULES["V1.c1"])       # 145: half-length of a via landing with its end caps
PITCH = u(T.POSITION_PITCH)
PAD_HW = u(0.15)                      # Metal2/Metal3 via pads: 0.30 x 0.48 um (Mn.d area)
PAD_H = u(0.48)
GPAD_HW = u(0.16)                     # gate contact Metal1 pad, 0.32 x 0.29 um (M1.d area)
GPAD_H = u(0.29)
STRAP_HW = u(0.13)                    # Metal1 straps: the contact strips' width
M3_HW = u(0.10)                       # Metal3 straps / Metal4 columns and buses, 0.20 wide
BAR_HW = u(0.10)                      # Metal2 bars, 0.20 wide
M1S, M2S = u(T.RULES["M1.b"]), u(T.RULES["M2.b"])
ACTS = u(T.RULES["Act.b"])
DSTUB = (u(0.31), u(0.52))            # clamp drain stub x span, from the device centre outwards
MIN_METAL_LEN = u(0.72)               # Mn.d at 0.20 um width
KEEP_ACT_HW = u(0.435)                # a keeper-size device's active (dogbone), half width
RAIL_STUB = (u(0.36), u(0.66))        # static device: source's Metal1 to its rail, x span from the gate
                                      # (0.20 from the gate-row pad's Metal1, M1.b 0.18)
ROW_VIA_DX = u(0.51)                  # inverter: output's gate-row via beside the input's (Metal2 pads M2.b apart)
M1E = u(0.22)                         # kit M1.e: Metal1 space beside a line wider than 0.3 um (the rails)
LATCH_CUT_DX = u(1.115)               # latch: cut device's gate from the pair's nearer gate (drain stub, M1.b)
# Metal3 gate-join tracks of the n gate row (template.GATE_JOIN_Y; the p row: ROW_HEIGHT - y)
JOIN_Y = {"edge": u(T.GATE_JOIN_Y[0]), "inner": u(T.GATE_JOIN_Y[1])}
JOIN_HW = u(0.10)
JOIN_END = HV + u(T.RULES["M3.c1"])   # a join line reaches past its last Via2 by the via's end cap
JOIN_TAB = u(0.44)                    # an edge-track join's tab reaches over y = 0.42, the first horizontal
                                      # Metal3 track of the ORFS platform (pitch 0.42, offset 0) in the row


@dataclass
class Block:
    gates: list           # gate signal a column ("A" -> A_N on the n column, A_P on the p column)
    inner: list           # TOP-network net a position (len(gates) + 1)
    outer: list           # BOT-network net a position
    stack: str = "left"   # the end whose TOP position carries the TOP via stack ("left", "right", or a
                          # TOP position's index inside the block; None: a block on no rail)


@dataclass
class Clamps:
    """Cross-coupled keepers: (gate, drain) of the two NMOS and of the two PMOS."""
    n: tuple = (("YB_N", "Y_N"), ("Y_N", "YB_N"))
    p: tuple = (("YB_P", "Y_P"), ("Y_P", "YB_P"))


@dataclass
class Clear:
    """A clear of one wire: two keeper-size devices in series from `wire` to the rail (NMOS to VSS
    for side "n", PMOS to VDD for "p"), gated by two phases. `phases` are offsets in
    template.PHASES order from the cell's top rail (0 = top rail itself, 2 = its bottom rail), so
    the clear conducts only while both are on: between the cell's RESET and its next SET.
    `drain` is the end ("left"/"right") where the wire's stub rises (towards the cell's blocks)."""
    side: str
    wire: str
    phases: tuple
    drain: str = "right"


@dataclass
class Writer:
    """Static keeper-size devices (template.CLAMP_W) whose gates are pins in the gate rows, like a
    Block's: the NMOS at the n outer level (gate contact in the n gate row), the PMOS at the p outer
    level (gate contact in the p gate row), both on one x. A device's source is on its `rail` side
    ("left" or "right") and reaches VSS / VDD on Metal1 beside the gate pad; its drain, on the other
    side, rises (NMOS) or falls (PMOS) to its Metal2 bar. n, p: (gate net, drain net), or None."""
    n: tuple = None
    p: tuple = None
    rail: str = "left"


@dataclass
class Inverter:
    """A static CMOS inverter, keeper size, on one poly column: NMOS at the n outer level (source
    left to VSS), PMOS at the p outer level (source right to VDD), their poly joined across the
    middle band, so the input has a gate contact in both gate rows; the output is a Metal1 strap from
    the NMOS drain (right) to the PMOS drain (left), with a via beside the input's in both rows.
    ties: {Block gate net (as the engine names it, e.g. "IN_N"): inp or out}: that gate pin joined by
    a Metal2 run in its gate row (n row for a net on an n column, p row for a p column). In the n
    row the input runs left and the output right; in the p row the output left and the input right.
    The input is a pin (its p-row run, access up) when pin_nets holds it."""
    inp: str
    out: str
    ties: dict = field(default_factory=dict)


@dataclass
class Latch:
    """Two cross-coupled keeper pairs, drawn as Clamps (`drain1 | gate1 | v | gate2 | drain2`, gate
    contacts towards the middle, drains and gates on stubs to bars), whose shared sources are virtual
    rails: each joined on Metal1 (below the n pair, above the p pair) to one device that cuts it from
    its rail. The cut devices are Clear's (template.CLEAR_W: a keeper-size gate alone on a phase track
    exceeds the kit's antenna ratio Ant.b in a cell between taps), sit where Clear's do (in the
    gate-row bands) and their gates reach phase tracks as Clear's: `cut` = (n cut, p cut) phase offsets from the cell's
    top rail (template.PHASES order). The n cut is right of the n pair, the p cut left of the p pair,
    so that their Metal3 phase columns are apart."""
    n: tuple = (("QB", "Q"), ("Q", "QB"))
    p: tuple = (("QB", "Q"), ("Q", "QB"))
    cut: tuple = (2, 0)


@dataclass
class Term:
    net: str
    x: int
    kind: str             # "inner" (Via1 on a strap), "outer" (Via2 on a Metal3 strap), "nstub"/"pstub"
    span: tuple = None    # stubs: (x1, x2) of the Metal1 stub
    y0: int = None        # stubs: where the stub starts (pad / strip edge)
    gate: bool = False    # stubs: a clamp's gate (its stub falls from the gate pad to the bar)


@dataclass
class Pin:
    net: str
    box: db.Box
    layer: str = "Metal1"


class CompactCell:
    def __init__(self, name: str, width_sites: int = None):
        self.name = name
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.cell = self.ly.create_cell(name)
        self.width_sites = width_sites
        self.H = u(T.ROW_HEIGHT)
        self.pins = []
        self.terms = []
        self.obstacles = []       # Metal2 boxes the bars must clear
        self.gate_pads = {}       # (side, net) -> [x]
        self.bot_cols = []        # (x, via3) of the BOT Metal4 columns (via3: on a BOT position's stacks)
        self.bot_jogs = []        # (x1, x2) of a stack position's Metal4 jogs to its neighbour's column
        self.stacks = []          # (x) of TOP stacks
        self.phase_gates = []     # (x, y of the Via2, phase offset from the top rail) of clear gates
        self.n_devices = 0
        self.cursor = {"act": u(T.RULES["Act.b"]) // 2, "m1": u(T.RULES["M1.b"]) // 2,
                       "m2": u(T.RULES["M2.b"]) // 2}
        self.extent = {"act": 0, "m1": 0, "m2": 0}
        self.routes = []          # (net, [x], track y) of every bar
        self.deferred = []        # drawing that needs every element placed (Inverter ties), run by finish
        self.joins = []           # (side, net, track, [x]) of the gate joins on a Metal3 track
        self.join_access = []     # (net, x, y) of those joins' accesses

    # ---------------------------------------------------------------- primitives
    def layer(self, lname):
        return self.ly.layer(*T.LAYERS[lname])

    def box(self, lname, x1, y1, x2, y2):
        b = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(lname)).insert(b)
        return b

    def via(self, lname, x, y):
        self.box(lname, x - HV, y - HV, x + HV, y + HV)

    def label(self, lname, net, b: db.Box):
        self.box(lname + ".pin", b.left, b.bottom, b.right, b.top)
        c = b.center()
        self.cell.shapes(self.layer(lname + ".text")).insert(db.Text(net, db.Trans(c.x, c.y)))
        self.pins.append(Pin(net, b, lname))

    def place(self, devname, xc, y_bottom=None, y_top=None):
        """Copy a Magic device into the cell, gate centred on xc, active bottom (or top) at y.
        Its NWell and pSD are left out: the row's bands replace them."""
        dev = load(devname)
        a = dev.active
        dy = (y_bottom - a.bottom) if y_bottom is not None else (y_top - a.top)
        t = db.Trans(xc - a.center().x, dy)
        for (lay, dt), reg in dev.shapes.items():
            if (lay, dt) in (T.LAYERS["NWell"], T.LAYERS["pSD"]):
                continue
            self.cell.shapes(self.ly.layer(lay, dt)).insert(reg.transformed(t))
        self.n_devices += 1
        strips = sorted((s.transformed(t) for s in dev.strips), key=lambda b: b.left)
        pad = dev.gate_pad.transformed(t) if dev.gate_pad is not None else None
        return strips, pad, a.transformed(t)

    def _grow(self, act=None, m1=None, m2=None):
        for k, v in (("act", act), ("m1", m1), ("m2", m2)):
            if v is not None:
                self.extent[k] = max(self.extent[k], v)

    # ---------------------------------------------------------------- elements
    def add(self, el):
        if isinstance(el, Block):
            self._block(el)
        elif isinstance(el, Clamps):
            self._clamps(el)
        elif isinstance(el, Clear):
            self._clear(el)
        elif isinstance(el, Writer):
            self._writer(el)
        elif isinstance(el, Inverter):
            self._inverter(el)
        elif isinstance(el, Latch):
            self._latch(el)
        else:
            raise LayoutError(f"{self.name}: unknown element {el!r}")

    def _block(self, b: Block):
        k = len(b.gates)
        if len(b.inner) != k + 1 or len(b.outer) != k + 1:
            raise LayoutError(f"{self.name}: a block of {k} gates needs {k + 1} diffusion nets a strip")
        for i, (ni, no) in enumerate(zip(b.inner, b.outer)):
            if (ni == "TOP") != (no == "BOT"):
                raise LayoutError(f"{self.name}: position {i}: TOP and BOT rails must share positions")
        c = self.cursor
        x0 = max(c["act"] + u(0.15), c["m1"] + STRAP_HW, c["m2"] + PAD_HW)
        x0 = -(-x0 // 5) * 5
        xs = [x0 + i * PITCH for i in range(k + 1)]
        nI, pI, nO, pO = (tuple(u(v) for v in r) for r in (T.N_INNER, T.P_INNER, T.N_OUTER, T.P_OUTER))
        for i, g in enumerate(b.gates):
            gx = xs[i] + PITCH // 2
            _, npad, _ = self.place("n_out", gx, y_bottom=nO[0])
            self.place("n_in", gx, y_bottom=nI[0])
            self.place("p_in", gx, y_top=pI[1])
            _, ppad, _ = self.place("p_out", gx, y_top=pO[1])
            pw = u(T.L) // 2
            self.box("GatPoly", gx - pw, nO[1], gx + pw, nI[0])
            self.box("GatPoly", gx - pw, pI[1], gx + pw, pO[0])
            self._gate_pin("n", f"{g}_N", gx, npad)
            self._gate_pin("p", f"{g}_P", gx, ppad)
        inset = u(0.07)
        tops = [x for x, n in zip(xs, b.inner) if n == "TOP"]
        if not tops and b.stack is not None:
            raise LayoutError(f"{self.name}: a block needs a TOP position (or stack=None: no rail at all)")
        bar = tuple(u(v) for v in T.TOP_BAR)
        for x, ni, no in zip(xs, b.inner, b.outer):
            # inner strap: n inner contact to p inner contact (TOP positions on down to the bar)
            self.box("Metal1", x - STRAP_HW, bar[0] if ni == "TOP" else nI[0] + inset, x + STRAP_HW, pI[1] - inset)
            if ni != "TOP":
                self.terms.append(Term(ni, x, "inner"))
            # outer contacts: Via1 + Via2 with 0.30 x 0.48 pads, pads reaching away from the gate rows
            yn, yp = (u(v) for v in T.OUTER_VIA_Y)
            for y, away in ((yn, +1), (yp, -1)):
                self.via("Via1", x, y)
                self.via("Via2", x, y)
                p = self.box("Metal2", x - PAD_HW, y - away * LAND, x + PAD_HW, y - away * LAND + away * PAD_H)
                self.obstacles.append(p)
                if no == "BOT":
                    self.box("Metal3", x - PAD_HW, p.bottom, x + PAD_HW, p.top)
                    self.via("Via3", x, y)
            if no != "BOT":
                self.box("Metal3", x - M3_HW, yn - LAND, x + M3_HW, yp + LAND)
                self.terms.append(Term(no, x, "outer"))
        if b.stack is None:        # a block on no rail (the driver's switches): no TOP bar, no stack
            if "BOT" in b.outer:
                raise LayoutError(f"{self.name}: a block on no rail cannot hold a BOT position")
            self._advance_block(xs)
            return
        # BOT rail: a vertical Metal4 column on every BOT position (both outer stacks, one Via4 on the
        # BOT track); the stack position's column is taken by the TOP stack, so its two outer stacks
        # jog on Metal4 to a column on the next position inwards (an output or inner node's Metal3
        # strap, crossed without a via). No Metal4 runs along the row: vertical tracks cross the cell.
        s = 0 if b.stack == "left" else k if b.stack == "right" else b.stack
        if not isinstance(s, int) or not 0 <= s <= k:
            raise LayoutError(f"{self.name}: a block's stack is 'left', 'right' or a position index, not {b.stack!r}")
        n = 1 if s == 0 else k - 1 if s == k else s + 1 if b.outer[s + 1] != "BOT" else s - 1
        if b.outer[n] == "BOT":
            raise LayoutError(f"{self.name}: the position next to a block's stack must not be a rail")
        for i, (x, no) in enumerate(zip(xs, b.outer)):
            if no == "BOT" and i != s:
                self.bot_cols.append((x, True))
        self.bot_cols.append((xs[n], False))
        self.bot_jogs.append((xs[s], xs[n]))
        self.box("Metal1", tops[0] - STRAP_HW, bar[0], tops[-1] + STRAP_HW, bar[1])
        end = xs[s]
        if b.inner[s] != "TOP":
            raise LayoutError(f"{self.name}: the TOP stack of a block must be on a TOP position")
        ys = u(T.TOP_STACK_Y)
        self.via("Via1", end, ys)
        self.via("Via2", end, ys)
        self.via("Via3", end, ys)
        for lname in ("Metal2", "Metal3"):
            p = self.box(lname, end - PAD_HW, ys - LAND, end + PAD_HW, ys - LAND + PAD_H)
            if lname == "Metal2":
                self.obstacles.append(p)
        self.stacks.append(end)
        self._advance_block(xs)

    def _advance_block(self, xs):
        c = self.cursor
        c["act"] = xs[-1] + u(0.15) + ACTS
        c["m1"] = xs[-1] + STRAP_HW + M1S
        c["m2"] = xs[-1] + PAD_HW + M2S
        self._grow(act=xs[-1] + u(0.15), m1=xs[-1] + STRAP_HW, m2=xs[-1] + PAD_HW)

    def _gate_pin(self, side, net, gx, pad):
        """Enlarge the gate contact's Metal1 pad (area), Via1, a Metal2 pin pad in the gate row."""
        vy = u(T.GATE_VIA_Y[0 if side == "n" else 1])
        if side == "n":
            m1 = self.box("Metal1", gx - GPAD_HW, pad.top - GPAD_H, gx + GPAD_HW, pad.top)
            m2 = db.Box(gx - PAD_HW, vy + LAND - PAD_H, gx + PAD_HW, vy + LAND)
        else:
            m1 = self.box("Metal1", gx - GPAD_HW, pad.bottom, gx + GPAD_HW, pad.bottom + GPAD_H)
            m2 = db.Box(gx - PAD_HW, vy - LAND, gx + PAD_HW, vy - LAND + PAD_H)
        self.via("Via1", gx, vy)
        prev = self.gate_pads.setdefault((side, net), [])
        if prev and gx - prev[-1][0] == PITCH:
            px, pm1, pm2 = prev[-1]
            self.box("Metal1", pm1.left, m1.bottom, m1.right, m1.top)       # one pad for both columns
            m2 = db.Box(pm2.left, m2.bottom, m2.right, m2.top)
        self.box("Metal2", m2.left, m2.bottom, m2.right, m2.top)
        prev.append((gx, m1, m2))

    def _gate_joins(self, pin_nets):
        """Join every gate signal's columns in its gate row (module text, "gate joins"). Returns the
        (side, net) joined on a Metal3 track; their pins are drawn here."""
        H = self.H
        on_track = set()
        m2 = db.Region(self.cell.shapes(self.layer("Metal2")))
        m3 = db.Region(self.cell.shapes(self.layer("Metal3")))
        for side in ("n", "p"):
            sigs = {net: pads for (sd, net), pads in self.gate_pads.items() if sd == side}
            runs = {}
            for net, pads in sigs.items():
                rs = [[pads[0]]]
                for q in pads[1:]:
                    if q[0] - rs[-1][-1][0] == PITCH:
                        rs[-1].append(q)
                    else:
                        rs.append([q])
                runs[net] = rs
            span = {net: (pads[0][0], pads[-1][0]) for net, pads in sigs.items()}
            cols = sorted((gx, net) for net, pads in sigs.items() for gx, _, _ in pads)
            inside = {net: {o for gx, o in cols if o != net and span[net][0] < gx < span[net][1]} for net in sigs}
            jnets = set()
            for net in sorted(sigs):
                if len(runs[net]) == 1:
                    continue
                if inside[net]:
                    jnets |= {net} | inside[net]
                    continue
                for a, b in zip(runs[net], runs[net][1:]):      # nothing between: one Metal2 pad run
                    pa, pb = a[-1][2], b[0][2]
                    gap = db.Box(pa.right, pa.bottom, pb.left, pa.top)
                    others = m2 - db.Region(pa) - db.Region(pb)
                    if not (others & db.Region(gap.enlarged(M2S - 1, M2S - 1))).is_empty():
                        raise LayoutError(f"{self.name}: the Metal2 join of gate {net} crosses another Metal2 shape")
                    self.box("Metal2", gap.left, gap.bottom, gap.right, gap.top)
            single = sorted(o for o in jnets if len(runs[o]) == 1)
            if single:
                raise LayoutError(f"{self.name}: gate {single[0]} sits under the join of another gate "
                                  "(its pin would have no access): give it a second column or reorder")
            order = sorted(jnets)
            choice = self._join_tracks(order, span, sigs)
            if choice is None:
                raise LayoutError(f"{self.name}: no assignment of the two join tracks for gates {', '.join(order)}")
            for net in order:
                track, acc = choice[net]
                y = JOIN_Y[track] if side == "n" else H - JOIN_Y[track]
                xs = [gx for gx, _, _ in sigs[net]]
                line = db.Box(xs[0] - JOIN_END, y - JOIN_HW, xs[-1] + JOIN_END, y + JOIN_HW)
                if not (m3 & db.Region(line.enlarged(M2S - 1, M2S - 1))).is_empty():
                    raise LayoutError(f"{self.name}: the join of gate {net} crosses another Metal3 shape")
                for gx, _, pad in sigs[net]:
                    ext = db.Box(gx - PAD_HW, min(pad.bottom, y - HV - 5), gx + PAD_HW, max(pad.top, y + HV + 5))
                    others = m2 - db.Region(pad)
                    if not (others & db.Region(ext.enlarged(M2S - 1, M2S - 1))).is_empty():
                        raise LayoutError(f"{self.name}: the pad of gate {net} cannot reach its join track")
                    self.box("Metal2", ext.left, ext.bottom, ext.right, ext.top)
                    self.via("Via2", gx, y)
                self.box("Metal3", line.left, line.bottom, line.right, line.top)
                pin = line
                if track == "inner":        # a Metal3 column from the line to the row edge
                    e = u(0.12)
                    pin = self.box("Metal3", acc - M3_HW, e if side == "n" else y - JOIN_HW,
                                   acc + M3_HW, y + JOIN_HW if side == "n" else H - e)
                else:                       # a tab across the routing grid's first Metal3 track inside the row
                    g = JOIN_TAB if side == "n" else H - JOIN_TAB
                    self.box("Metal3", acc - M3_HW, min(g, y - JOIN_HW), acc + M3_HW, max(g, y + JOIN_HW))
                if net in pin_nets:
                    self.label("Metal3", net, pin)
                    self.label("Metal1", net, sigs[net][0][1])
                self.join_access.append((net, acc, y))
                self.joins.append((side, net, track, xs))
                on_track.add((side, net))
        return on_track

    @staticmethod
    def _join_tracks(order, span, sigs):
        """{net: (track, access x)}: joins on one track never overlap; each join has one column clear
        (M3.b) of every line of the other track, for its access (inner track: a column to the row edge;
        edge track: a tab onto the routing grid). First fit in name order."""
        import itertools
        reach = JOIN_END + M3_HW + u(T.RULES["M3.b"])
        for tracks in itertools.product(("edge", "inner"), repeat=len(order)):
            t = dict(zip(order, tracks))
            if any(t[a] == t[b] and not (span[a][1] < span[b][0] or span[b][1] < span[a][0])
                   for a, b in itertools.combinations(order, 2)):
                continue
            out = {}
            for net in order:
                xs = [gx for gx, _, _ in sigs[net]]
                # an inner-track join reaches the row edge, an edge-track join the routing grid's
                # first Metal3 track (JOIN_TAB), by one Metal3 column clear of the other track's lines
                other = "inner" if t[net] == "edge" else "edge"
                ok = [x for x in xs if all(x + reach <= span[e][0] or x - reach >= span[e][1]
                                           for e in order if t[e] == other)]
                if not ok:
                    break
                out[net] = (t[net], ok[len(ok) // 2])
            else:
                return out
        return None

    def _clamps(self, c: Clamps):
        """drain1 | gate1 | VDD/VSS | gate2 | drain2, NMOS at the n outer level, PMOS at the p outer level."""
        cur = self.cursor
        half = u(0.285)
        xc1 = max(cur["act"] + u(0.435), cur["m1"] + DSTUB[1])
        if not self.n_devices:      # the cell's first element: its left drain's bar landing M2.b/2 from the edge
            xc1 = max(xc1, cur["m2"] + LAND + (DSTUB[0] + DSTUB[1]) // 2)
        xc1 = -(-xc1 // 5) * 5
        xc2 = xc1 + 2 * half
        nO, pO = (tuple(u(v) for v in r) for r in (T.N_OUTER, T.P_OUTER))
        for side, pairs, dev in (("n", c.n, "nclamp"), ("p", c.p, "pclamp")):
            kw = {"y_bottom": nO[0]} if side == "n" else {"y_top": pO[1]}
            s1, pad1, _ = self.place(dev, xc1, **kw)
            s2, pad2, _ = self.place(dev, xc2, **kw)
            src = s1[1]                       # shared source strip between the two devices
            rail = 0 if side == "n" else self.H
            self.box("Metal1", src.left, src.bottom if side == "n" else src.top, src.right, rail)
            kind = f"{side}stub"
            for (gate, drain), xc, pad, drn, sgn in ((pairs[0], xc1, pad1, s1[0], -1), (pairs[1], xc2, pad2, s2[1], +1)):
                y0 = pad.top if side == "n" else pad.bottom
                self.terms.append(Term(gate, xc, kind, (pad.left, pad.right), y0, gate=True))
                x1, x2 = sorted((xc + sgn * DSTUB[0], xc + sgn * DSTUB[1]))
                self.box("Metal1", min(x1, drn.left), drn.bottom, max(x2, drn.right), drn.top)   # strip to stub
                self.terms.append(Term(drain, (x1 + x2) // 2, kind, (x1, x2), drn.bottom if side == "n" else drn.top))
        right = xc2 + DSTUB[1]
        cur["act"] = xc2 + u(0.435) + ACTS
        cur["m1"] = right + M1S
        cur["m2"] = 0
        self._grow(act=xc2 + u(0.435), m1=right)

    def _clear(self, c: Clear):
        """wire | phase a | m | phase b | rail, keeper devices at 0.57 um, their active in the gate-row
        band (under the bars' band), gate contacts towards the middle; each gate reaches its phase
        track by Via1/Via2 pads and a Metal3 column (the bars cross it on Metal2), then Via3/Via4."""
        cur = self.cursor
        n = c.side == "n"
        dev = "nclear" if n else "pclear"
        d = load(dev)
        half = d.strips[1].center().x - d.active.center().x      # gate to contact strip: the devices share one
        act_hw = d.active.width() // 2
        x0 = max(cur["act"] + act_hw, cur["m1"] + (DSTUB[1] if c.drain == "left" else half + STRAP_HW))
        x0 = -(-x0 // 5) * 5
        xs = (x0, x0 + 2 * half)          # the two device centres
        act_edge = u(0.60 if n else 0.70)  # gates 0.30 um from the tie's pSD (pSD.j) / inside the band's (pSD.i)
        kw = {"y_bottom": act_edge} if n else {"y_top": self.H - act_edge}
        (sa, pad_a, _), (sb, pad_b, _) = (self.place(dev, x, **kw) for x in xs)
        strips = [sa[0], sa[1], sb[1]]    # left, middle (series node), right
        wire_s, rail_s = (strips[2], strips[0]) if c.drain == "right" else (strips[0], strips[2])
        rail = 0 if n else self.H
        self.box("Metal1", rail_s.left, rail_s.bottom if n else rail_s.top, rail_s.right, rail)
        m = strips[1]                     # the series node: Metal1 grown away from the gate pads (M1.d)
        self.box("Metal1", m.left, u(0.40) if n else m.bottom - u(0.03), m.right, m.top + u(0.03) if n else self.H - u(0.40))
        sgn = +1 if c.drain == "right" else -1
        xc = xs[1] if c.drain == "right" else xs[0]
        x1, x2 = sorted((xc + sgn * DSTUB[0], xc + sgn * DSTUB[1]))
        self.box("Metal1", min(x1, wire_s.left), wire_s.bottom, max(x2, wire_s.right), wire_s.top)
        self.terms.append(Term(c.wire, (x1 + x2) // 2, f"{c.side}stub", (x1, x2), wire_s.bottom if n else wire_s.top))
        for x, pad, off in zip(xs, (pad_a, pad_b), c.phases):
            vy = pad.bottom + LAND if n else pad.top - LAND
            # the pad keeps the contact's 0.26 width (drain stub 0.18 away) and grows along y (M1.d)
            self.box("Metal1", x - STRAP_HW, vy - LAND, x + STRAP_HW, vy - LAND + u(0.35)) if n else \
                self.box("Metal1", x - STRAP_HW, vy + LAND - u(0.35), x + STRAP_HW, vy + LAND)
            self.via("Via1", x, vy)
            self.via("Via2", x, vy)
            # Metal2 pad reaching towards the row edge, clear of the lowest/highest bar track
            p = self.box("Metal2", x - PAD_HW, vy + LAND - PAD_H, x + PAD_HW, vy + LAND) if n else \
                self.box("Metal2", x - PAD_HW, vy - LAND, x + PAD_HW, vy - LAND + PAD_H)
            self.obstacles.append(p)
            self.phase_gates.append((x, vy, off))
        cur["act"] = xs[1] + act_hw + ACTS
        cur["m1"] = max(xs[1] + half + STRAP_HW, x2 if c.drain == "right" else 0) + M1S
        cur["m2"] = xs[1] + PAD_HW + M2S
        self._grow(act=xs[1] + act_hw, m1=max(xs[1] + half + STRAP_HW, x2 if c.drain == "right" else 0),
                   m2=xs[1] + PAD_HW)

    # ---------------------------------------------------------------- static devices
    def _static_dev(self, side, gx, rail_side):
        """A keeper-size device with its gate contact in its gate row (nrow at the n outer level, prow at
        the p outer level), its source strip on `rail_side` joined to its rail by Metal1 outside the gate
        pad (RAIL_STUB). Returns (drain strip, gate pad)."""
        n = side == "n"
        kw = {"y_bottom": u(T.N_OUTER[0])} if n else {"y_top": u(T.P_OUTER[1])}
        strips, pad, _ = self.place("nrow" if n else "prow", gx, **kw)
        src, drn = (strips[0], strips[1]) if rail_side == "left" else (strips[1], strips[0])
        sgn = -1 if rail_side == "left" else 1
        x1, x2 = sorted((gx + sgn * RAIL_STUB[0], gx + sgn * RAIL_STUB[1]))
        self.box("Metal1", x1, 0 if n else src.bottom, x2, src.top if n else self.H)
        return drn, pad

    def _row_via(self, side, x, m1_pad=None):
        """Via1 in a gate row at x with a Metal2 pad (0.30 x 0.48, as a gate pin's); m1_pad: a gate
        contact's Metal1 pad, enlarged as _gate_pin does. Returns the Metal2 box."""
        vy = u(T.GATE_VIA_Y[0 if side == "n" else 1])
        if m1_pad is not None:
            if side == "n":
                self.box("Metal1", x - GPAD_HW, m1_pad.top - GPAD_H, x + GPAD_HW, m1_pad.top)
            else:
                self.box("Metal1", x - GPAD_HW, m1_pad.bottom, x + GPAD_HW, m1_pad.bottom + GPAD_H)
        self.via("Via1", x, vy)
        if side == "n":
            return self.box("Metal2", x - PAD_HW, vy + LAND - PAD_H, x + PAD_HW, vy + LAND)
        return self.box("Metal2", x - PAD_HW, vy - LAND, x + PAD_HW, vy - LAND + PAD_H)

    def _writer(self, w: Writer):
        c = self.cursor
        left = w.rail == "left"
        strip_hw = u(0.415)                      # a keeper device's contact strip, outer edge from its gate
        gx = max(c["act"] + KEEP_ACT_HW, c["m1"] + (RAIL_STUB[1] if left else strip_hw), c["m2"] + PAD_HW)
        gx = -(-gx // 5) * 5
        for side, pair in (("n", w.n), ("p", w.p)):
            if pair is None:
                continue
            gate, drain = pair
            drn, pad = self._static_dev(side, gx, w.rail)
            self._gate_pin(side, gate, gx, pad)
            self.terms.append(Term(drain, drn.center().x, f"{side}stub", (drn.left, drn.right),
                                   drn.bottom if side == "n" else drn.top))
        right = gx + (strip_hw if left else RAIL_STUB[1])
        c["act"] = gx + KEEP_ACT_HW + ACTS
        c["m1"] = right + M1S
        c["m2"] = gx + PAD_HW + M2S
        self._grow(act=gx + KEEP_ACT_HW, m1=right, m2=gx + PAD_HW)

    def _inverter(self, v: Inverter):
        c = self.cursor
        gx = max(c["act"] + KEEP_ACT_HW, c["m1"] + RAIL_STUB[1], c["m2"] + ROW_VIA_DX + PAD_HW)
        gx = -(-gx // 5) * 5
        ndrn, npad = self._static_dev("n", gx, "left")
        pdrn, ppad = self._static_dev("p", gx, "right")
        # one poly column: the NMOS's poly joined to the PMOS's across the middle band
        polys = [b for b in self.cell.shapes(self.layer("GatPoly")).each() if b.bbox().center().x == gx]
        lo = max(b.bbox().top for b in polys if b.bbox().bottom < u(T.NWELL_BOTTOM))
        hi = min(b.bbox().bottom for b in polys if b.bbox().top > u(T.NWELL_BOTTOM))
        pw = u(T.L) // 2
        self.box("GatPoly", gx - pw, lo, gx + pw, hi)
        # output: NMOS drain (right) up to the middle, across the poly column, up to the PMOS drain (left)
        yj = u((T.N_INNER[1] + T.P_INNER[0]) / 2)
        self.box("Metal1", ndrn.left, ndrn.bottom, ndrn.right, yj + STRAP_HW)
        self.box("Metal1", pdrn.left, yj - STRAP_HW, ndrn.right, yj + STRAP_HW)
        self.box("Metal1", pdrn.left, yj - STRAP_HW, pdrn.right, pdrn.top)
        # row vias: the input on its gate contacts, the output ROW_VIA_DX beside it (right in the n row,
        # left in the p row), on Metal1 reaching down / up from its drain strip
        vias = {("n", v.inp): (gx, self._row_via("n", gx, npad)), ("p", v.inp): (gx, self._row_via("p", gx, ppad))}
        xo = gx + ROW_VIA_DX
        vy = u(T.GATE_VIA_Y[0])
        self.box("Metal1", xo - PAD_HW, vy - LAND, xo + PAD_HW, ndrn.top)
        vias[("n", v.out)] = (xo, self._row_via("n", xo))
        xo = gx - ROW_VIA_DX
        vy = u(T.GATE_VIA_Y[1])
        self.box("Metal1", xo - PAD_HW, pdrn.bottom, xo + PAD_HW, vy + LAND)
        vias[("p", v.out)] = (xo, self._row_via("p", xo))
        self.deferred.append(lambda pin_nets: self._inverter_ties(v, vias, npad, pin_nets))
        ext = max(RAIL_STUB[1], ROW_VIA_DX + PAD_HW)
        c["act"] = gx + KEEP_ACT_HW + ACTS
        c["m1"] = gx + ext + M1S
        c["m2"] = gx + ROW_VIA_DX + PAD_HW + M2S
        self._grow(act=gx + KEEP_ACT_HW, m1=gx + ext, m2=gx + ROW_VIA_DX + PAD_HW)

    def _inverter_ties(self, v: Inverter, vias, npad, pin_nets):
        """Metal2 runs in the gate rows from the inverter's vias to the Block gate pins of v.ties; each
        run must keep M2.b from every other Metal2 shape already drawn."""
        runs = {}
        for padnet, net in v.ties.items():
            sides = [s for s in ("n", "p") if (s, padnet) in self.gate_pads]
            if len(sides) != 1 or net not in (v.inp, v.out):
                raise LayoutError(f"{self.name}: inverter tie {padnet} -> {net}: no such gate pin or net")
            side = sides[0]
            vx, vbox = vias[(side, net)]
            vy = u(T.GATE_VIA_Y[0 if side == "n" else 1])
            left = (side == "n") == (net == v.inp)          # n row: input left; p row: output left
            for gx2, _, m2 in self.gate_pads[(side, padnet)]:
                if (gx2 < vx) != left:
                    raise LayoutError(f"{self.name}: inverter tie {padnet} -> {net} runs the wrong way in its "
                                      f"gate row (the {side} row's {'input' if net == v.inp else 'output'} "
                                      f"runs {'left' if left else 'right'})")
                run = db.Box(min(vx, gx2), vy - BAR_HW, max(vx, gx2), vy + BAR_HW)
                others = db.Region(self.cell.shapes(self.layer("Metal2"))) - db.Region(m2) - db.Region(vbox)
                if not (others & db.Region(run.enlarged(M2S - 1, M2S - 1))).is_empty():
                    raise LayoutError(f"{self.name}: inverter tie {padnet} -> {net}: its gate-row run is blocked")
                self.box("Metal2", run.left, run.bottom, run.right, run.top)
                runs.setdefault((side, net), []).append(run)
        if v.inp in pin_nets:       # the pin: its p-row run (the access via lands on it), else its via pad
            x, vbox = vias[("p", v.inp)]
            box = None
            for r in runs.get(("p", v.inp), []):
                box = r if box is None else box + r
            self.pins.append(Pin(v.inp, box or vbox, "Metal2"))
            self.label("Metal1", v.inp, db.Box(x - GPAD_HW, npad.top - GPAD_H, x + GPAD_HW, npad.top))

    def _latch(self, l: Latch):
        cur = self.cursor
        half = u(0.285)
        a = max(cur["act"] + KEEP_ACT_HW, cur["m1"] + DSTUB[1], cur["m2"] + PAD_HW)
        a = -(-a // 5) * 5
        nO, pO = u(T.N_OUTER[0]), u(T.P_OUTER[1])
        xn = (a, a + 2 * half)                   # n pair, then its cut device
        xcn = xn[1] + LATCH_CUT_DX
        xcp = a                                  # p cut device, then the p pair
        xp = (a + LATCH_CUT_DX, a + LATCH_CUT_DX + 2 * half)
        srcs = {}
        n_terms = len(self.terms)
        for side, pairs, xs in (("n", l.n, xn), ("p", l.p, xp)):
            dev = "nclamp" if side == "n" else "pclamp"
            kw = {"y_bottom": nO} if side == "n" else {"y_top": pO}
            s1, pad1, _ = self.place(dev, xs[0], **kw)
            s2, pad2, _ = self.place(dev, xs[1], **kw)
            srcs[side] = (s1[1], s2[1] if side == "n" else s1[0])
            kind = f"{side}stub"
            for (gate, drain), xc, pad, drn, sgn in ((pairs[0], xs[0], pad1, s1[0], -1), (pairs[1], xs[1], pad2, s2[1], +1)):
                self.terms.append(Term(gate, xc, kind, (pad.left, pad.right), pad.top if side == "n" else pad.bottom))
                x1, x2 = sorted((xc + sgn * DSTUB[0], xc + sgn * DSTUB[1]))
                self.box("Metal1", min(x1, drn.left), drn.bottom, max(x2, drn.right), drn.top)
                self.terms.append(Term(drain, (x1 + x2) // 2, kind, (x1, x2), drn.bottom if side == "n" else drn.top))
        # cut devices where Clear's sit (gates 0.30 um from the tie's pSD / inside the band's), gates towards
        # the middle; drain (virtual rail) towards the pair, source to the rail
        for side, x, off in (("n", xcn, l.cut[0]), ("p", xcp, l.cut[1])):
            n = side == "n"
            act_edge = u(0.60 if n else 0.70)
            kw = {"y_bottom": act_edge} if n else {"y_top": self.H - act_edge}
            st, pad, _ = self.place("nclear" if n else "pclear", x, **kw)
            virt, rail_s = (st[0], st[1]) if n else (st[1], st[0])
            self.box("Metal1", rail_s.left, 0 if n else rail_s.bottom, rail_s.right, rail_s.top if n else self.H)
            # the virtual rail: Metal1 from the pair's shared source around its drain strip to the cut's drain
            src, drn = srcs[side]
            if n:           # M1.e: 0.22 from the rail (wider than 0.3 um, parallel run over 1 um)
                y2 = drn.bottom - M1S
                y1 = u(T.RAIL_WIDTH) // 2 + M1E
                self.box("Metal1", src.left, y1, src.right, src.top)
                self.box("Metal1", src.left, y1, virt.right, y2)
                self.box("Metal1", virt.left, y1, virt.right, virt.top)
            else:
                y1 = drn.top + M1S
                y2 = self.H - u(T.RAIL_WIDTH) // 2 - M1E
                self.box("Metal1", src.left, src.bottom, src.right, y2)
                self.box("Metal1", virt.left, y1, src.right, y2)
                self.box("Metal1", virt.left, virt.bottom, virt.right, y2)
            # gate to its phase track, as Clear's
            vy = pad.bottom + LAND if n else pad.top - LAND
            self.box("Metal1", x - STRAP_HW, vy - LAND, x + STRAP_HW, vy - LAND + u(0.35)) if n else \
                self.box("Metal1", x - STRAP_HW, vy + LAND - u(0.35), x + STRAP_HW, vy + LAND)
            self.via("Via1", x, vy)
            self.via("Via2", x, vy)
            p = self.box("Metal2", x - PAD_HW, vy + LAND - PAD_H, x + PAD_HW, vy + LAND) if n else \
                self.box("Metal2", x - PAD_HW, vy - LAND, x + PAD_HW, vy - LAND + PAD_H)
            self.obstacles.append(p)
            self.phase_gates.append((x, vy, off))
        # an n stub and a p stub of one net close together (the n pair's gate and the p pair's drain):
        # one via for both (their stubs overlap on the bar), not two vias closer than V1.b
        mine = self.terms[n_terms:]
        for t in mine:
            if t.kind != "pstub":
                continue
            for o in mine:
                if o.kind == "nstub" and o.net == t.net and abs(o.x - t.x) < 2 * HV + u(T.RULES["V1.b"]) \
                        and o.span[0] < t.span[1] and t.span[0] < o.span[1]:
                    t.x = o.x
        right = max(xcn + u(0.415), xp[1] + DSTUB[1])
        cur["act"] = max(xcn, xp[1]) + KEEP_ACT_HW + ACTS
        cur["m1"] = right + M1S
        cur["m2"] = xcn + PAD_HW + M2S
        self._grow(act=max(xcn, xp[1]) + KEEP_ACT_HW, m1=right, m2=xcn + PAD_HW)

    # ---------------------------------------------------------------- bars
    def _route_bars(self, pin_nets):
        tracks = [u(y) for y in T.BAR_TRACKS_Y]
        inset = u(0.07)
        strap_lo = u(T.N_INNER[0]) + inset + LAND
        strap_hi = u(T.P_INNER[1]) - inset - LAND
        by_net = {}
        for t in self.terms:
            by_net.setdefault(t.net, []).append(t)
        # a net at one position only (its strap or Metal3 strap joins its n and p contacts) needs no bar
        by_net = {n: ts for n, ts in by_net.items() if len(ts) > 1 or n in pin_nets}
        def extent(ts):
            return min(t.x for t in ts) - LAND, max(t.x for t in ts) + LAND
        outer_bar = u(T.OUTER_BAR_Y) if T.OUTER_BAR_Y is not None else None
        def ok_track(ts, y):
            for t in ts:
                if t.kind == "inner" and not (strap_lo <= y <= strap_hi):
                    return False
                if y == outer_bar and t.kind not in ("outer", "pstub"):
                    return False
            return True
        # clamp nets: n-side ones low, p-side ones high; then by left edge
        def rank(net):
            kinds = {t.kind for t in by_net[net]}
            return 0 if "nstub" in kinds else 2 if "pstub" in kinds else 1
        order = sorted(by_net, key=lambda n: (extent(by_net[n])[0], rank(n)))

        def fits(net, i, assign):
            lo, hi = extent(by_net[net])
            y = tracks[i]
            if not ok_track(by_net[net], y):
                return False
            bar = db.Box(lo, y - BAR_HW, hi, y + BAR_HW)
            for other, j in assign.items():
                olo, ohi = extent(by_net[other])
                if j == i and not (hi + M2S <= olo or lo >= ohi + M2S):
                    return False
            if any(bar.enlarged(M2S - 1, M2S - 1).overlaps(o) for o in self.obstacles):
                return False
            return self._stubs_ok(net, y, assign, tracks)

        def search(k, assign):
            """Depth-first over the nets in left-edge order (a cell has a handful of bars)."""
            if k == len(order):
                return assign
            net = order[k]
            cand = list(range(len(tracks)))
            if rank(net) == 2:
                cand.reverse()
            for i in cand:
                if fits(net, i, assign):
                    found = search(k + 1, {**assign, net: i})
                    if found is not None:
                        return found
            return None

        assign = search(0, {})
        if assign is None and T.OUTER_BAR_Y is not None:
            # the sixth bar over the p outer strip, for nets reached by outer straps and p stubs only
            tracks.append(u(T.OUTER_BAR_Y))
            assign = search(0, {})
        if assign is None:
            raise LayoutError(f"{self.name}: no assignment of bar tracks for nets {', '.join(order)}")
        for net, i in assign.items():
            y = tracks[i]
            ts = by_net[net]
            lo, hi = extent(ts)
            bar = self.box("Metal2", lo, y - BAR_HW, hi, y + BAR_HW)
            self.routes.append((net, sorted(t.x for t in ts), y))
            for t in ts:
                if t.kind == "outer":
                    if y == outer_bar:           # the strap rises from the p outer via stack to the bar
                        yp = u(T.OUTER_VIA_Y[1])
                        self.box("Metal3", t.x - M3_HW, yp, t.x + M3_HW, y + LAND)
                    self.via("Via2", t.x, y)
                    continue
                if t.kind == "pstub" and t.gate and y == outer_bar:
                    # a p clamp's gate pad lies below the sixth bar: Via1 in the pad grown down (its top
                    # M1.b below the drains), a Metal2 riser up to the bar
                    x1, x2 = t.span
                    vy = t.y0 + u(0.16) + u(0.03) - LAND
                    self.box("Metal1", x1, vy - LAND - u(0.06), x2, vy + LAND)     # 0.26 x 0.35: M1.d
                    self.via("Via1", t.x, vy)
                    self.box("Metal2", t.x - BAR_HW, vy - LAND, t.x + BAR_HW, y)
                    continue
                self.via("Via1", t.x, y)
                if t.kind in ("nstub", "pstub"):
                    x1, x2 = t.span
                    y1, y2 = (t.y0, y + LAND) if t.kind == "nstub" else (y - LAND, max(t.y0, y + LAND))
                    # (a p drain stub reaches the sixth bar, above the p clamps' gate pads)
                    self.box("Metal1", x1, y1, x2, y2)
            if net in pin_nets:
                self.pins.append(Pin(net, bar, "Metal2"))     # reached through its access pad
                self._m1_label(net, ts, y)

    def _stubs_ok(self, net, y, assign, tracks):
        """An n stub (rising to its bar) and a p stub (falling to its bar) on the same x must not
        overlap: the n bar lies below the p bar with a Metal1 space between the stub ends."""
        mine = [t for t in self.terms if t.net == net and t.kind in ("nstub", "pstub")]
        for other, i in assign.items():
            yo = tracks[i]
            for t in mine:
                for o in self.terms:
                    if o.net != other or o.kind not in ("nstub", "pstub") or o.kind == t.kind:
                        continue
                    if o.span[1] + M1S <= t.span[0] or t.span[1] + M1S <= o.span[0]:
                        continue
                    yn, yp = (y, yo) if t.kind == "nstub" else (yo, y)
                    if yp - yn < 2 * LAND + M1S:
                        return False
        return True

    def _m1_label(self, net, ts, y):
        """The kit's LVS reads pin names on Metal1: label the net on a Metal1 shape of its own."""
        t = ts[0]
        if t.kind == "inner":
            b = db.Box(t.x - STRAP_HW, y - LAND, t.x + STRAP_HW, y + LAND)
        elif t.kind == "outer":
            yc = u(T.OUTER_VIA_Y[0])
            b = db.Box(t.x - STRAP_HW, yc - LAND, t.x + STRAP_HW, yc + u(0.05))
        else:
            b = db.Box(t.span[0], y - LAND, t.span[1], y + LAND)
        self.label("Metal1", net, b)

    # ---------------------------------------------------------------- row furniture
    def finish(self, top_rail=None, bot_rail=None, ties=True, pin_nets=()):
        """Size the cell, route the bars, draw rails/ties/bands/tracks/phase connections, label."""
        site = u(T.SITE_WIDTH)
        e = self.extent
        need = max(e["act"] + ACTS // 2, e["m1"] + M1S // 2, e["m2"] + M2S // 2) if self.n_devices else 0
        for fn in self.deferred:
            fn(set(pin_nets))
        self._route_bars(set(pin_nets))
        for b in self.cell.shapes(self.layer("Metal2")).each():
            need = max(need, b.bbox().right + M2S // 2) if self.n_devices else need
        sites = self.width_sites or max(1, -(-need // site))
        if need > sites * site:
            raise LayoutError(f"{self.name}: needs {need / 1000} um, {sites} sites given")
        self.W = W = sites * site
        H = self.H
        rw = u(T.RAIL_WIDTH) // 2
        self.label("Metal1", "VSS", self.box("Metal1", 0, -rw, W, rw))
        self.label("Metal1", "VDD", self.box("Metal1", 0, H - rw, W, H + rw))
        self.box("NWell", -u(0.24), u(T.NWELL_BOTTOM), W + u(0.24), u(T.NWELL_TOP))
        # every cell carries the band (also taps and fills), so neighbours' bands merge (pSD.b), and
        # it reaches 0.10 um beyond the edges (pSD.c of an edge position's active)
        self.box("pSD", -u(0.10), u(T.PSD_BOTTOM), W + u(0.10), u(T.PSD_TOP))
        if ties:
            self._ties()
        for ph, y in T.PHASE_TRACK_Y.items():
            hw = u(T.PHASE_TRACK_WIDTH) // 2
            self.label(T.PHASE_TRACK_LAYER, ph, self.box(T.PHASE_TRACK_LAYER, 0, u(y) - hw, W, u(y) + hw))
        joined = self._gate_joins(set(pin_nets))
        for (side, net), pads in self.gate_pads.items():
            if net in pin_nets and (side, net) not in joined:
                gx, m1, m2 = pads[0]
                self.pins.append(Pin(net, db.Box(pads[0][2].left, m2.bottom, pads[-1][2].right, m2.top), "Metal2"))
                self.label("Metal1", net, m1)
        if top_rail:
            self._phases(top_rail, bot_rail)
        self.box("prBoundary", 0, 0, W, H)
        self._access(pin_nets)
        return self

    def _access(self, pin_nets):
        """Each signal pin's access: a Via2 on the pin's Metal2 and a Metal3 pad (the pin in the LEF)
        on a Metal3 column (0.20 wide) that is free from there to the row edge, down for n wires
        (*_N), up for p wires, clear of every Metal3 shape of the cell and of the other pins'
        columns: a router reaches the pad from Metal4 or along the column from outside the row.
        `self.access` = [(net, x, y of the Via2)]."""
        m3 = db.Region(self.cell.shapes(self.layer("Metal3")))
        m2 = db.Region(self.cell.shapes(self.layer("Metal2")))
        used = db.Region()
        self.access = list(self.join_access)
        edge, step = u(0.105), u(0.005) * 10
        for p in sorted((p for p in self.pins if p.layer == "Metal2" and p.net in pin_nets),
                        key=lambda p: (p.box.width(), p.box.left)):
            down = p.net.endswith("_N")
            y = p.box.center().y
            lo, hi = p.box.left + LAND, p.box.right - LAND
            mid = (lo + hi) // 2 // 5 * 5
            best = None
            for k in range(0, (hi - lo) // step + 2):
                for x in (mid - k * step, mid + k * step):
                    if not (lo <= x <= hi) or x - M3_HW < edge or x + M3_HW > self.W - edge:
                        continue
                    col = db.Box(x - M3_HW, -u(T.RAIL_WIDTH) if down else y - LAND, x + M3_HW,
                                 y + LAND if down else self.H + u(T.RAIL_WIDTH))
                    if not (m3 & db.Region(col.enlarged(M2S - 1, M2S - 1))).is_empty():   # M3.b = M2.b
                        continue
                    if not (used & db.Region(col.enlarged(M2S - 1, M2S - 1))).is_empty():
                        continue
                    best = (x, col)
                    break
                if best:
                    break
            if best is None:
                raise LayoutError(f"{self.name}: no Metal3 access column for pin {p.net}")
            used.insert(best[1])
            self.access.append((p.net, best[0], y))
            # the pin a router sees: a Via2 and a Metal3 pad on the access column, 0.20 x 0.72 um
            # reaching towards the row edge, or 0.30 x 0.48 um where the edge is nearer (gate pins)
            x = best[0]
            self.via("Via2", x, y)
            if down:
                y2 = y + LAND
                y1 = y2 - MIN_METAL_LEN
            else:
                y1 = y - LAND
                y2 = y1 + MIN_METAL_LEN
            hw = M3_HW
            if y1 < edge or y2 > self.H - edge:
                hw = PAD_HW
                y1, y2 = (y + LAND + u(0.005) - PAD_H, y + LAND + u(0.005)) if down else \
                         (y - LAND - u(0.005), y - LAND - u(0.005) + PAD_H)
            self.label("Metal3", p.net, self.box("Metal3", x - hw, y1, x + hw, y2))

    def _phases(self, top_rail, bot_rail):
        """TOP: a Metal4 column from each block's stack to the TOP track; BOT: a Metal4 column on each
        BOT position (and one next to each stack position, reached by two short jogs), each with a
        Via4 on the BOT track. Every Metal4 shape runs across the row, none along it (but the jogs)."""
        yt, yb = u(T.PHASE_TRACK_Y[top_rail]), u(T.PHASE_TRACK_Y[bot_rail])
        ys = u(T.TOP_STACK_Y)
        for x in self.stacks:
            lo, hi = min(ys, yt) - LAND, max(ys, yt) + LAND
            if hi - lo < MIN_METAL_LEN:
                hi = lo + MIN_METAL_LEN
            self.box("Metal4", x - M3_HW, lo, x + M3_HW, hi)
            self.via("Via4", x, yt)
        yn, yp = (u(v) for v in T.OUTER_VIA_Y)
        for x, on_stacks in self.bot_cols:
            e = LAND if on_stacks else M3_HW      # Via3 end enclosure on a BOT position's stacks
            self.box("Metal4", x - M3_HW, yn - e, x + M3_HW, yp + e)
            self.via("Via4", x, yb)
        for xs_, xn in self.bot_jogs:
            for y in (yn, yp):
                self.box("Metal4", min(xs_ - PAD_HW, xn - M3_HW), y - M3_HW, max(xs_ + PAD_HW, xn + M3_HW), y + M3_HW)
        i = T.PHASES.index(top_rail)
        for x, vy, off in self.phase_gates:
            y = u(T.PHASE_TRACK_Y[T.PHASES[(i + off) % 4]])
            lo, hi = min(vy, y) - LAND, max(vy, y) + LAND
            if hi - lo < MIN_METAL_LEN:
                lo, hi = (lo, lo + MIN_METAL_LEN) if y > vy else (hi - MIN_METAL_LEN, hi)
            self.box("Metal3", x - M3_HW, lo, x + M3_HW, hi)
            self.via("Via3", x, y)
            # a 0.20 x 0.72 um Metal4 pad across the track (vertical: it blocks one Metal4 routing track)
            self.box("Metal4", x - M3_HW, y - MIN_METAL_LEN // 2, x + M3_HW, y + MIN_METAL_LEN // 2)
            self.via("Via4", x, y)

    def _ties(self):
        """Substrate tie under VSS and n-well tie under VDD, full width, one Cont a site."""
        W, H = self.W, self.H
        h = u(0.15)
        self.box("Activ", 0, -h, W, h)
        self.box("pSD", -u(0.07), -u(0.30), W + u(0.07), u(0.30))
        self.box("Activ", 0, H - h, W, H + h)
        c = u(T.RULES["Cnt.a"]) // 2
        site = u(T.SITE_WIDTH)
        for k in range(W // site):
            x = k * site + site // 2
            self.box("Cont", x - c, -c, x + c, c)
            self.box("Cont", x - c, H - c, x + c, H + c)

    # ---------------------------------------------------------------- output
    def write(self, path):
        opts = db.SaveLayoutOptions()
        opts.write_context_info = False
        opts.gds2_write_timestamps = False   # byte-reproducible GDS
        self.ly.write(str(path), opts)
        return path


def build(name, elements, variant=None, pin_nets=()):
    """One cell from its elements; `variant` k ties TOP/BOT to template.PHASE_PAIRS[k]."""
    cell = CompactCell(name)
    for el in elements:
        cell.add(el)
    top, bot = T.PHASE_PAIRS[variant] if variant else (None, None)
    return cell.finish(top_rail=top, bot_rail=bot, pin_nets=pin_nets)

"""Shared layout helpers: place Magic's devices with klayout.db, wire them on the template.

A CRL cell is described as a list of *columns* (a pass gate = NMOS under PMOS sharing source
and drain straps; or a clamp device). `RowCell` places the columns left to right, draws the
rails, well/substrate ties, NWell/pSD bands and the four phase tracks, then routes every net:

* bottom channel (one Metal2 track): n-side gate inputs;
* top channel (one Metal2 track): p-side gate inputs;
* middle channel (Metal2 tracks on template.MIDDLE_TRACKS_Y, Via1 onto the Metal1 straps):
  outputs and inner series nodes. A strap on the cell's top or bottom power-clock rail
  reaches its phase track (template.PHASE_TRACK_LAYER) directly: the phase tracks lie over middle tracks, so the strap
  gets a stacked Via1..Via4 (with Metal2..Metal4 pads) there. No Metal2 bus carries a phase along the cell,
  which keeps the phases' coupling into the (floating, idle) outputs small.

Each signal pin is then brought out as a Metal4 riser (see `_access_pads`).
Tracks are given to nets by the left-edge algorithm; a net that does not fit raises
ChannelOverflow (the template is fixed: a cell that needs more tracks must be redrawn).
All coordinates are integers in database units (1 nm).
"""
from dataclasses import dataclass, field

import klayout.db as db

from . import template as T
from .devices import load


def u(x_um: float) -> int:
    """um -> dbu, on the 5 nm grid."""
    return int(round(x_um * 200)) * 5


class ChannelOverflow(RuntimeError):
    pass


VIA = u(T.RULES["V1.a"])            # 190
HV = VIA // 2                         # 95
ENDCAP = u(T.RULES["V1.c1"])          # 50: Metal1/Metal2 end-cap enclosure of Via1/Via2
LAND = HV + ENDCAP                    # 145: half-length of a via landing
M2W = u(T.RULES["M2.a"])
M2S = u(T.RULES["M2.b"])
M1S = u(T.RULES["M1.b"])
COLUMN_GAP = u(0.24)                  # Activ/Metal1 clearance between neighbouring columns
STUB_W = u(0.26)                      # gate stub width (= Magic's gate pad width)
DSTUB_W = u(0.21)                     # clamp drain stub width (Via1 + 2 x 0.01)
RAIL_PAD = u(0.36)                    # half-length of the Metal2..Metal4 pads of a rail's via stack (area)


M1_MIN_AREA = 0.09e6                  # M1.d, dbu^2
DEBUG = False
MAX_M3_NETS = 8                       # largest set of middle-channel nets tried on Metal3


def _stub_span(y_from, ty, width, attached=0):
    """Vertical extent of a Metal1 stub from a pad/strip edge to a Via1 landing on track ty,
    lengthened beyond the landing (away from the pad) to meet the Metal1 minimum area;
    `attached` is the height of same-width metal (the gate pad) the stub continues."""
    need = -(-int(M1_MIN_AREA) // width) - attached
    need = -(-need // 5) * 5
    if ty > y_from:
        return y_from, max(ty + LAND, y_from + need)
    return min(ty - LAND, y_from - need), y_from


@dataclass
class PassGate:
    """Transmission gate between nets a and b, controlled by signal (n wire, p wire).
    fingers=2 doubles the width (series networks): strips a, b, a."""
    gate_n: str
    gate_p: str
    a: str
    b: str
    fingers: int = 1


@dataclass
class Clamp:
    """Cross-coupled keeper: NMOS (n=True) from drain to VSS or PMOS to VDD, gated by gate.
    source: another net than the rail (a stacked device: the source strip gets a stub to the middle
    channel, mirrored left of the gate pad, like the drain's)."""
    n: bool
    gate: str
    drain: str
    source: str = None


@dataclass
class RailStrap:
    """A bare Metal1 strap on a power-clock rail, spanning the middle channel like a pass gate's
    strap: it balances the coupling of the neighbouring output strap (its own rail on one side,
    this opposite rail on the other), so an idle, floating output is not pushed at RESET."""
    net: str


@dataclass
class Jumper:
    """A bare Metal1 strap from the bottom channel's track to the top channel's, joining one net's
    buses in the channels named in `channels` (any of "bottom", "middle", "top"): a signal whose
    n wire and p wire are the same static net (the input cell) reaches both gate channels."""
    net: str
    channels: tuple = ("bottom", "middle", "top")


@dataclass
class Terminal:
    net: str
    x: int                    # centre x of the via column
    lo: int = None            # Metal1 already present from lo..hi (straps); None: stub needed
    hi: int = None
    stub_from: int = None     # y where a stub starts (edge of a pad/strip)
    stub_x: tuple = None      # (x1, x2) of the stub
    rail: bool = False        # strap on a phase: stacked Via1/Via2 to its track
    col: int = 0              # column index
    tracks: object = None     # predicate on a track's y (None: every track)
    attached: int = 0         # height of the pad the stub continues (for the M1 area rule)


@dataclass
class Pin:
    net: str
    box: db.Box
    layer: str = "Metal1"


class RowCell:
    def __init__(self, name: str, width_sites: int = None):
        self.name = name
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.cell = self.ly.create_cell(name)
        self.width_sites = width_sites
        self.terms = {"bottom": [], "middle": [], "top": []}
        self.pins = []
        self.x = u(T.EDGE_MARGIN)
        self.W = None
        self.H = u(T.ROW_HEIGHT)
        self.n_devices = 0
        self.n_cols = 0
        self.buses = []          # (pin net, x_lo, x_hi, track y) of every pin's Metal2 bus
        self.routes = []         # (net, [terminal x], track y) of every Metal2 bus, inner nodes too
        self.buses3 = []         # (pin net, x_lo, x_hi, track y) of a pin's Metal3 bus (overflow routing)

    # ---------------------------------------------------------------- drawing primitives
    def layer(self, lname):
        return self.ly.layer(*T.LAYERS[lname])

    def box(self, lname, x1, y1, x2, y2):
        b = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(lname)).insert(b)
        return b

    def via1(self, x, y):
        self.box("Via1", x - HV, y - HV, x + HV, y + HV)

    def rail_stack(self, x, y):
        """Via2..Via4 with Metal3/Metal4 pads above a rail's Metal2 pad, up to its phase track."""
        for via, metal in (("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", None)):
            self.box(via, x - HV, y - HV, x + HV, y + HV)
            if metal:
                self.box(metal, x - RAIL_PAD, y - M2W // 2, x + RAIL_PAD, y + M2W // 2)

    def label(self, lname, net, b: db.Box):
        self.box(lname + ".pin", b.left, b.bottom, b.right, b.top)
        c = b.center()
        self.cell.shapes(self.layer(lname + ".text")).insert(db.Text(net, db.Trans(c.x, c.y)))
        self.pins.append(Pin(net, b, lname))

    def place(self, devname, xc, y_bottom=None, y_top=None):
        """Copy a Magic device into the cell, active centred on xc, active bottom (or top) at y.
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
        return ([s.transformed(t) for s in dev.strips], dev.gate_pad.transformed(t),
                a.transformed(t))

    # ---------------------------------------------------------------- columns
    def _advance(self, half_width):
        self.n_cols += 1
        xc = self.x + half_width
        self.x = xc + half_width + COLUMN_GAP
        return xc

    def add(self, col):
        if isinstance(col, PassGate):
            self._pass_gate(col)
        elif isinstance(col, RailStrap):
            self._rail_strap(col)
        elif isinstance(col, Jumper):
            self._jumper(col)
        else:
            self._clamp(col)

    def _rail_strap(self, r: RailStrap):
        ndev, pdev = load("npass1"), load("ppass1")
        w = ndev.strips[0].width()
        xc = self._advance(w // 2)
        dn = u(T.NMOS_ACTIVE_BOTTOM) - ndev.active.bottom
        dp = u(T.PMOS_ACTIVE_TOP) - pdev.active.top
        strap = self.box("Metal1", xc - w // 2, ndev.strips[0].bottom + dn, xc + w // 2, pdev.strips[0].top + dp)
        self.terms["middle"].append(Terminal(r.net, xc, lo=strap.bottom, hi=strap.top, col=self.n_cols))

    def _jumper(self, j: Jumper):
        xc = self._advance(STUB_W // 2)
        strap = self.box("Metal1", xc - STUB_W // 2, u(T.BOTTOM_CHANNEL_Y) - LAND,
                         xc + STUB_W // 2, u(T.TOP_CHANNEL_Y) + LAND)
        for ch in j.channels:
            self.terms[ch].append(Terminal(j.net, xc, lo=strap.bottom, hi=strap.top, col=self.n_cols))

    def _pass_gate(self, g: PassGate):
        f = g.fingers
        ndev, pdev = load(f"npass{f}"), load(f"ppass{f}")
        half = max(ndev.active.width(), pdev.active.width()) // 2
        xc = self._advance(half)
        nstrips, npad, _ = self.place(f"npass{f}", xc, y_bottom=u(T.NMOS_ACTIVE_BOTTOM))
        pstrips, ppad, _ = self.place(f"ppass{f}", xc, y_top=u(T.PMOS_ACTIVE_TOP))
        nets = [g.a, g.b] if f == 1 else [g.a, g.b, g.a]
        for ns, ps, net in zip(nstrips, pstrips, nets):
            strap = self.box("Metal1", ns.left, ns.bottom, ns.right, ps.top)
            self.terms["middle"].append(Terminal(net, strap.center().x, lo=strap.bottom, hi=strap.top,
                                                 col=self.n_cols))
        # gate pads (joined across fingers) and stubs to the gate channels
        self.box("Metal1", npad.left, npad.bottom, npad.right, npad.top)
        self.box("Metal1", ppad.left, ppad.bottom, ppad.right, ppad.top)
        self.terms["bottom"].append(Terminal(g.gate_n, xc, stub_from=npad.bottom, attached=npad.height(),
                                             stub_x=(xc - STUB_W // 2, xc + STUB_W // 2)))
        self.terms["top"].append(Terminal(g.gate_p, xc, stub_from=ppad.top, attached=ppad.height(),
                                          stub_x=(xc - STUB_W // 2, xc + STUB_W // 2)))

    def _clamp(self, c: Clamp):
        name = "nclamp" if c.n else "pclamp"
        dev = load(name)
        half = dev.active.width() // 2
        # the drain stub sits one M1 space right of the gate pad
        pad_half = dev.gate_pad.width() // 2
        dx1 = pad_half + M1S
        dx2 = dx1 + DSTUB_W
        xc = self._advance(max(half, dx2))
        if c.n:
            strips, pad, act = self.place(name, xc, y_bottom=u(T.NMOS_ACTIVE_BOTTOM))
        else:
            strips, pad, act = self.place(name, xc, y_top=u(T.PMOS_ACTIVE_TOP))
        src, drn = strips[0], strips[-1]
        if c.source is None:
            # source to its rail: VSS at y=0 for NMOS, VDD at y=H for PMOS
            rail_y = 0 if c.n else self.H
            self.box("Metal1", src.left, src.bottom if c.n else src.top, src.right, rail_y)
        elif c.n:
            self.terms["middle"].append(Terminal(c.source, xc - dx1 - DSTUB_W // 2, stub_from=src.bottom,
                                                 stub_x=(xc - dx2, xc - dx1),
                                                 tracks=lambda ty: ty - LAND >= src.bottom))
        else:
            self.terms["middle"].append(Terminal(c.source, xc - dx1 - DSTUB_W // 2, stub_from=src.top,
                                                 stub_x=(xc - dx2, xc - dx1),
                                                 tracks=lambda ty: ty + LAND <= src.top))
        if c.n:   # stubs go up into the middle channel; tracks must clear the pad
            gate_ok = lambda ty: ty - LAND >= pad.bottom
            self.terms["middle"].append(Terminal(c.gate, xc, stub_from=pad.bottom,
                                                 stub_x=(pad.left, pad.right), tracks=gate_ok))
            self.terms["middle"].append(Terminal(c.drain, xc + dx1 + DSTUB_W // 2, stub_from=drn.bottom,
                                                 stub_x=(xc + dx1, xc + dx2),
                                                 tracks=lambda ty: ty - LAND >= drn.bottom))
        else:
            gate_ok = lambda ty: ty + LAND <= pad.top
            self.terms["middle"].append(Terminal(c.gate, xc, stub_from=pad.top,
                                                 stub_x=(pad.left, pad.right), tracks=gate_ok))
            self.terms["middle"].append(Terminal(c.drain, xc + dx1 + DSTUB_W // 2, stub_from=drn.top,
                                                 stub_x=(xc + dx1, xc + dx2),
                                                 tracks=lambda ty: ty + LAND <= drn.top))

    # ---------------------------------------------------------------- row furniture
    def finish(self, top_rail=None, bot_rail=None, ties=True, pin_nets=()):
        """Size the cell, draw rails/ties/bands/tracks, route, label. Returns self."""
        site = u(T.SITE_WIDTH)
        need = self.x - COLUMN_GAP + u(T.EDGE_MARGIN) if self.n_devices else 0
        sites = self.width_sites or max(1, -(-need // site))
        if need > sites * site:
            raise ValueError(f"{self.name}: needs {need / 1000} um, {sites} sites given")
        self.W = W = sites * site
        H = self.H
        rw = u(T.RAIL_WIDTH) // 2
        vss = self.box("Metal1", 0, -rw, W, rw)
        vdd = self.box("Metal1", 0, H - rw, W, H + rw)
        self.label("Metal1", "VSS", vss)
        self.label("Metal1", "VDD", vdd)
        self.box("NWell", -u(0.24), u(T.NWELL_BOTTOM), W + u(0.24), u(T.NWELL_TOP))
        if self.n_devices:
            self.box("pSD", -u(0.07), u(T.PSD_BOTTOM), W + u(0.07), u(T.PSD_TOP))
        if ties:
            self._ties()
        for ph, y in T.PHASE_TRACK_Y.items():
            hw = u(T.PHASE_TRACK_WIDTH) // 2
            b = self.box(T.PHASE_TRACK_LAYER, 0, u(y) - hw, W, u(y) + hw)
            self.label(T.PHASE_TRACK_LAYER, ph, b)
        for t in self.terms["middle"]:
            if t.net in (top_rail, bot_rail):      # one short pad a column, on the phase's own track
                py = u(T.PHASE_TRACK_Y[t.net])
                t.net, t.rail, t.tracks = f"{t.net}#{t.col}", True, (lambda ty, py=py: ty == py)
        self._route("bottom", [u(T.BOTTOM_CHANNEL_Y)], pin_nets)
        self._route("top", [u(T.TOP_CHANNEL_Y)], pin_nets)
        self._route("middle", [u(y) for y in T.MIDDLE_TRACKS_Y], pin_nets)
        self._access_pads()
        self.box("prBoundary", 0, 0, W, H)
        return self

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

    # ---------------------------------------------------------------- routing
    def _route(self, channel, tracks, pin_nets):
        by_net = {}
        for t in self.terms[channel]:
            by_net.setdefault(t.net, []).append(t)
        def extent(ts):
            lo = min(t.x - (RAIL_PAD if t.rail else LAND) for t in ts)
            hi = max(t.x + (RAIL_PAD if t.rail else LAND) for t in ts)
            if hi - lo < 2 * RAIL_PAD:        # a one-terminal bus: Metal2 minimum area (M2.d)
                lo, hi = (lo + hi) // 2 - RAIL_PAD, (lo + hi) // 2 + RAIL_PAD
            return lo, hi
        # rail pads have one possible track: place them first, then left-edge for the rest
        order = sorted(by_net, key=lambda n: (not any(t.rail for t in by_net[n]), extent(by_net[n])[0]))
        free = lambda occ, lo, hi: all(hi + M2S <= a or lo >= b + M2S for a, b in occ)

        def m3_free(boxes, b):
            return all(b.left >= o.right + M2S or b.right + M2S <= o.left or b.bottom >= o.top + M2S
                       or b.top + M2S <= o.bottom for o in boxes)

        def attempt(on_m3):
            """Left-edge on Metal2 (rail nets first, then every other net not in on_m3). The nets in
            on_m3 (middle channel only) then run on Metal3 over a track: at each terminal a Via1 +
            Metal2 landing (RAIL_PAD long: the Metal2 minimum area) + Via2 on the nearest track
            whose Metal2 is free there, joined to the Metal3 bus by a vertical Metal3 jog.
            Returns ((Metal2 assignment, Metal3 routes), None) or (None, failing net)."""
            used = {i: [] for i in range(len(tracks))}      # track -> [(lo, hi)] of Metal2
            m3 = []                                          # Metal3 boxes (rail stacks, buses, jogs)
            assign, assign3 = {}, {}
            m2 = [n for n in order if n not in on_m3]
            for net in m2:
                ts = by_net[net]
                if True:
                    lo, hi = extent(ts)
                    for i, ty in enumerate(tracks):
                        if any(t.tracks and not t.tracks(ty) for t in ts):
                            continue
                        if free(used[i], lo, hi):
                            used[i].append((lo, hi))
                            m3 += [db.Box(t.x - RAIL_PAD, ty - M2W // 2, t.x + RAIL_PAD, ty + M2W // 2)
                                   for t in ts if t.rail]
                            assign[net] = i
                            break
                    else:
                        return None, net
            # Metal3 nets: depth-first over their bus tracks (each net's landings greedy, nearest track)
            nets3 = [n for n in order if n in on_m3]

            def options(net, used, m3):
                ts = by_net[net]
                lo, hi = min(t.x for t in ts) - RAIL_PAD, max(t.x for t in ts) + RAIL_PAD
                for i, ty in enumerate(tracks):
                    bus = db.Box(lo, ty - M2W // 2, hi, ty + M2W // 2)
                    if not m3_free(m3, bus):
                        continue
                    # leave room on this track for the Metal3 access pad of every pin bus under it
                    room = 2 * RAIL_PAD + 2 * M2S
                    if any(n in pin_nets and ai == i and not (extent(by_net[n])[0] + room <= lo
                                                              or extent(by_net[n])[1] - room >= hi)
                           for n, ai in assign.items()):
                        continue
                    lands, shapes = [], [bus]
                    for t in ts:
                        for j in sorted(range(len(tracks)), key=lambda j: abs(j - i)):
                            tj = tracks[j]
                            if t.tracks and not t.tracks(tj):
                                continue
                            if not free(used[j], t.x - RAIL_PAD, t.x + RAIL_PAD):
                                continue
                            if any(j == j2 and abs(t.x - x2) < 2 * RAIL_PAD + M2S for x2, j2 in lands):
                                continue
                            jog = db.Box(t.x - M2W // 2, min(ty, tj) - LAND, t.x + M2W // 2, max(ty, tj) + LAND)
                            if j != i and not m3_free(m3, jog):
                                continue
                            lands.append((t.x, j))
                            if j != i:
                                shapes.append(jog)
                            break
                        else:
                            break
                    else:
                        yield i, lands, shapes

            def place(k, used, m3):
                if k == len(nets3):
                    return {}
                for i, lands, shapes in options(nets3[k], used, m3):
                    u2 = {j: list(v) for j, v in used.items()}
                    for x, j in lands:
                        u2[j].append((x - RAIL_PAD, x + RAIL_PAD))
                    rest = place(k + 1, u2, m3 + shapes)
                    if rest is not None:
                        rest[nets3[k]] = (i, lands, shapes)
                        return rest
                return None

            placed = place(0, used, m3)
            if placed is None:
                return None, nets3[0] if nets3 else None
            assign3.update(placed)
            return (assign, assign3), None

        res, failed = attempt(set())
        if res is None and channel == "middle":
            # some nets (not the rails) go to Metal3: the smallest sets first, wider nets first
            import itertools
            cand = sorted((n for n in by_net if not any(t.rail for t in by_net[n])),
                          key=lambda n: -(extent(by_net[n])[1] - extent(by_net[n])[0]))
            for k in range(1, min(len(cand), MAX_M3_NETS) + 1):
                for sub in itertools.combinations(cand, k):
                    res, _f = attempt(set(sub))
                    if res is not None:
                        break
                if DEBUG:
                    print('k', k, 'ok' if res else 'fail')
                if res is not None:
                    break
        if res is None:
            raise ChannelOverflow(f"{self.name}: no free {channel} track for net {failed}")
        assign, assign3 = res
        for net, i in assign.items():
            ty = tracks[i]
            ts = by_net[net]
            lo, hi = extent(ts)
            self.box("Metal2", lo, ty - M2W // 2, hi, ty + M2W // 2)
            self.routes.append((net, sorted(t.x for t in ts), ty))
            for t in ts:
                self.via1(t.x, ty)
                if t.rail:
                    self.rail_stack(t.x, ty)
                self._stub(t, ty)
            if net in pin_nets:
                self._pin_for(net, ts, ty)
                self.buses.append((net, lo, hi, ty))
        for net, (i, lands, shapes) in assign3.items():
            ty = tracks[i]
            ts = by_net[net]
            for sh in shapes:
                self.box("Metal3", sh.left, sh.bottom, sh.right, sh.top)
            self.routes.append((net, sorted(t.x for t in ts), ty))
            for t, (x, j) in zip(ts, lands):
                tj = tracks[j]
                self.via1(t.x, tj)
                self.box("Metal2", t.x - RAIL_PAD, tj - M2W // 2, t.x + RAIL_PAD, tj + M2W // 2)
                self.box("Via2", t.x - HV, tj - HV, t.x + HV, tj + HV)
                self._stub(t, tj)
            if net in pin_nets:
                self._pin_for(net, ts, tracks[lands[0][1]])
                self.buses3.append((net, shapes[0].left, shapes[0].right, ty))

    def _stub(self, t, ty):
        if t.lo is not None:
            return
        x1, x2 = t.stub_x
        y1, y2 = _stub_span(t.stub_from, ty, x2 - x1, t.attached)
        self.box("Metal1", x1, y1, x2, y2)

    def _access_pads(self):
        """Each signal pin is brought out as a Metal4 riser: Via2 on its Metal2 bus, a Metal3 pad,
        Via3, and Metal4 running to 0.105 um inside the cell edge: down for n wires (bottom
        channel inputs, _N outputs), up for p wires. A router joins the risers in channels above
        and below the row and never reaches into the cell below Metal4."""
        m3 = db.Region(self.cell.shapes(self.layer("Metal3")))
        m4 = db.Region(self.cell.shapes(self.layer("Metal4")))
        step, edge = u(0.05), u(0.105)
        s3, s4 = u(T.RULES["M3.b"]) - 1, u(T.RULES["M3.b"]) - 1
        self.risers = []
        for net, lo, hi, ty in sorted(self.buses, key=lambda b: (b[3], b[1])) + sorted(self.buses3, key=lambda b: (b[3], b[1])):
            if any(n == net for n, _ in self.risers):     # a net joined inside the cell (Jumper): one riser
                continue
            on_m3 = (net, lo, hi, ty) in self.buses3
            # n wires down, p wires up; a static net (interface cells) towards the nearer edge
            down = net.endswith("_N") or (not net.endswith("_P") and ty < self.H // 2)
            mid = (lo + hi) // 2 // 5 * 5
            for k in range(0, (hi - lo) // 2 // step + 1):
                done = False
                for x in (mid - k * step, mid + k * step):
                    if x - HV - ENDCAP < lo or x + HV + ENDCAP > hi:
                        continue
                    pad = db.Box(x - RAIL_PAD, ty - M2W // 2, x + RAIL_PAD, ty + M2W // 2)
                    min_len = u(0.72)      # M4.d: 0.144 um2 at 0.2 um width
                    riser = (db.Box(x - M2W // 2, edge, x + M2W // 2, max(ty + LAND, edge + min_len)) if down
                             else db.Box(x - M2W // 2, min(ty - LAND, self.H - edge - min_len), x + M2W // 2,
                                         self.H - edge))
                    if pad.left < edge or pad.right > self.W - edge:
                        continue
                    if on_m3:          # the Metal3 bus is the pad: Via3 on it, the riser up or down
                        if not (m4 & db.Region(riser.enlarged(s4, s4))).is_empty():
                            continue
                        self.box("Via3", x - HV, ty - HV, x + HV, ty + HV)
                        m4.insert(self.box("Metal4", riser.left, riser.bottom, riser.right, riser.top))
                        self.label("Metal3", net, db.Box(max(pad.left, lo), pad.bottom, min(pad.right, hi), pad.top))
                        self.risers.append((net, riser))
                        done = True
                        break
                    if not (m3 & db.Region(pad.enlarged(s3, s3))).is_empty():
                        continue
                    if not (m4 & db.Region(riser.enlarged(s4, s4))).is_empty():
                        continue
                    self.box("Via2", x - HV, ty - HV, x + HV, ty + HV)
                    self.box("Via3", x - HV, ty - HV, x + HV, ty + HV)
                    m3.insert(self.box("Metal3", pad.left, pad.bottom, pad.right, pad.top))
                    m4.insert(self.box("Metal4", riser.left, riser.bottom, riser.right, riser.top))
                    self.label("Metal3", net, pad)
                    self.risers.append((net, riser))
                    done = True
                    break
                if done:
                    break
            else:
                raise ChannelOverflow(f"{self.name}: no room for the Metal4 riser of {net}")

    def _pin_for(self, net, ts, ty):
        """Label a net on Metal1 at one of its terminals (a strap, or a gate stub)."""
        t = ts[0]
        if t.lo is not None:
            b = db.Box(t.x - u(0.13), t.lo, t.x + u(0.13), t.hi)
        else:
            x1, x2 = t.stub_x
            y1, y2 = _stub_span(t.stub_from, ty, x2 - x1, t.attached)
            b = db.Box(x1, y1, x2, y2)
        self.label("Metal1", net, b)

    # ---------------------------------------------------------------- output
    def write(self, path):
        opts = db.SaveLayoutOptions()
        opts.write_context_info = False
        opts.gds2_write_timestamps = False   # byte-reproducible GDS, as the compact cells
        self.ly.write(str(path), opts)
        return path

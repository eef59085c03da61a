"""Layout of the retractile-cascade adder (issue 17): bit-sliced, generated like the chain
(gilt_ramp/chain.py) with klayout.db.

Placement (from the description in gilt_ramp/adder.py, never the reverse; `row_order`): one row of
library cells, bit slice after bit slice. Slice i holds its input cells IA_i, IB_i (level 0), P_i
(level 1), C_{i+1} and S_i (level i + 1) and its output cell O_i; slice 0 also holds IC (level 0)
and C_1 (level 1) and puts S_0 (level 2) alone; the last slice ends with OC. Neighbouring cells on
the same clock pair abut and form a *segment* (the output cells' window is pair 0, so O_i and the
next slice's input cells are one segment). Every wire of a slice runs inside the slice or to the
next one (the carry), so the wiring per bit does not grow with N.

Clocks. A segment's cells share their PHI1/PHI1B Metal5 tracks (every cell is a p1 variant: TOP
on PHI1, BOT on PHI1B); between segments those two tracks are cut (a spacer of at least
adder_spec.CUT_SITES sites: rails, NWell and pSD bands, ties, no PHI1/PHI1B). Each segment's PHI1
track is fed with its top-rail clock CK<k> and its PHI1B track with its bottom-rail clock CK<k>B:
a feed is a TopMetal1 strap across the channel (the kit's TM1.a width, TM1.b space between
straps) with a TopVia1 on the track (Metal5 landing TV1.a + 2 TV1.c). A clock with several
segments (pairs 0, 1 and 2) has a Metal5 bus beyond the signal channels (top-rail clocks above
the row, bottom-rail clocks below), spanning its feeds, a TopVia1 on it under each feed; a
clock's first feed runs on to the block's edge, its port. So the clock wiring per bit does not
grow with N either. A segment too short for its two feeds has its tracks run on over the spacer
after it.
The cells' PHI2/PHI2B tracks carry no clock: they run on along the row, bridged over the spacers,
and are held at rest (PHI2 at VSS, PHI2B at VDD, as the description says: a Via1..Via4 stack at
each end of the row): a quiet Metal5 track between each cell's two clock tracks.

Signals: channels as in the chain: every pin is reached where the cell says (`access`: a Metal3
column from the pin's Via2 to the row edge), n wires in a channel below the row, p wires in one
above it, trunks on Metal4 tracks by the left-edge algorithm (one trunk every CHANNEL_PITCH_TRACKS
tracks), Metal3 drops, Via3 where they meet.

Ports: the static inputs (A_i, B_i, CIN) and outputs (S_i, COUT) run straight from their cell to
the block's edge (top edge for pins reached upwards, bottom edge for pins reached downwards) on
the access layer, a pin at the edge above (or below) their own slice; the clocks are TopMetal1
pins at the edge (CK<k> at the top, CK<k>B at the bottom) above (below) their first segment; VDD
and VSS are the Metal1 rails at the left end of the row (info["ports"] lists them by edge).
"""
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import adder as A
from . import adder_spec as S
from . import cells, library
from . import template as T
from .env import build_dir


def u(x_um: float) -> int:
    """um -> dbu, on the 5 nm grid."""
    return int(round(x_um * 200)) * 5


HV = u(0.095)                # half a Via1..Via4 (0.19)
LAND = u(0.145)              # half-length of a via landing with its end caps (V*.c1)
TRUNK_W = u(0.20)
TRACK = u(0.42)
FIRST_TRACK = u(0.135)       # first channel track centre, measured outwards from the row edge
MIN_TRUNK = u(0.72)          # Metal3/Metal4 at least this long at 0.20 um (Mn.d: 0.144 um2)
PAD_HW, PAD_H = u(0.15), u(0.48)          # Metal2..Metal4 via pads (Mn.d)
M1_HW = u(0.145)                          # Metal1 strap of a tie stack (Via1 + end caps)

LAYERS = dict(T.LAYERS)
LAYERS.update({"TopVia1": (125, 0), "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25)})


# ----------------------------------------------------------------------------- placement
@dataclass
class Segment:
    level: int                    # clock pair k (the output cells: their window pair, adder_spec.WINDOW_PAIR)
    gates: list
    x0: int = 0                   # first cell's left edge
    xc: int = 0                   # last cell's right edge
    xe: int = 0                   # end of its PHI1/PHI1B tracks (>= xc: run on over the spacer)
    feeds: dict = field(default_factory=dict)      # "top"/"bot" -> x of the TopVia1

    @property
    def clocks(self):
        """(top-rail clock, bottom-rail clock) of this segment: its PHI1 and PHI1B tracks' nets."""
        return (f"CK{self.level}", f"CK{self.level}B")


def pair_of(gate):
    """The clock pair a gate's rails hang on: its level, or the output cells' window pair."""
    return S.WINDOW_PAIR if gate.level is None else gate.level


def row_order(n):
    """The adder's gates in row order, bit slice after bit slice: IA_i IB_i (IC), P_i (C_1), C_{i+1}
    S_i (S_0 alone: level 2), O_i; OC last."""
    g = {x.name: x for x in A.topology(n)}
    names = []
    for i in range(n):
        if i == 0:
            names += ["IA0", "IB0", "IC", "P0", "C1", "S0", "O0"]
        else:
            names += [f"IA{i}", f"IB{i}", f"P{i}", f"C{i + 1}", f"S{i}", f"O{i}"]
    names.append("OC")
    if sorted(names) != sorted(g):
        raise ValueError("row_order() does not place every gate exactly once")
    return [g[k] for k in names]


def segments(n):
    """The gates in row order, neighbours on the same clock pair grouped into one segment (an
    output cell and the next slice's input cells share pair 0)."""
    out = []
    for x in row_order(n):
        if out and out[-1].level == pair_of(x):
            out[-1].gates.append(x)
        else:
            out.append(Segment(pair_of(x), [x]))
    return out


# ----------------------------------------------------------------------------- pins
def access_points(built):
    """[(pin, x, y, side)]: each signal pin's Via2 on its access (the cell's `access`: a Metal3 pad on
    a column free to the row edge, or a gate join's access on its Metal3 join track); side "n"
    (down, *_N) or "p" (up)."""
    return [(pin, x, y, "n" if pin.endswith("_N") else "p") for pin, x, y in built.access]


# ----------------------------------------------------------------------------- build
def build(n=S.N_BITS, swap=None, pitch=None):
    """Place and route; returns (gds path, top cell name, info). swap: a damaged copy of the
    description (see adder.pin_map), for the damaged-layout tests."""
    name = f"gr_adder{n}"
    pitch = pitch or S.CHANNEL_PITCH_TRACKS
    segs = segments(n)
    used = sorted({x.cell for s in segs for x in s.gates})
    ly = db.Layout()
    ly.dbu = 0.001
    for c in used:
        ly.read(str(library.build_cell(c)))
    top = ly.create_cell(name)
    built = {c: cells.build(c) for c in used}
    drop_l, trunk_l = "Metal3", "Metal4"      # drops continue the cells' Metal3 access columns
    L = lambda nm: ly.layer(*LAYERS[nm])
    box = lambda nm, x1, y1, x2, y2: top.shapes(L(nm)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(nm, net, b):
        top.shapes(L(nm + ".pin")).insert(b)
        top.shapes(L(nm + ".text")).insert(db.Text(net, db.Trans(b.center().x, b.center().y)))

    H = u(T.ROW_HEIGHT)
    site = u(T.SITE_WIDTH)
    hw = u(T.PHASE_TRACK_WIDTH) // 2
    yph = {ph: u(y) for ph, y in T.PHASE_TRACK_Y.items()}
    tv1, tv1_m5, tv1_tm1 = u(S.KIT["TV1.a"]), u(S.KIT["TV1.c"]), u(S.KIT["TV1.d"])
    tm1_w, tm1_s = u(S.KIT["TM1.a"]), u(S.KIT["TM1.b"])
    land5 = tv1 // 2 + tv1_m5                   # half the Metal5 landing of a TopVia1
    feed_pitch = tm1_w + tm1_s                  # TopMetal1 feeds side by side, centre to centre
    cut = S.CUT_SITES * site
    endcap = S.ENDCAP_SITES * site

    # --- place: segments left to right, each segment's two feeds at the first free positions
    x = endcap
    last_feed = -10 ** 9
    drops = {"n": {}, "p": {}}        # side -> net -> [(x, y where the drop starts)]
    gate_x = {}
    for k, s in enumerate(segs):
        s.x0 = x
        for g in s.gates:
            gate_x[g.name] = x
            cell = ly.cell(g.cell)
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
            m = A.pin_map(g, swap)
            for pin, px, py, side in access_points(built[g.cell]):
                net = m.get(pin)
                if net is not None:
                    drops[side].setdefault(net, []).append((x + px, py))
            x += built[g.cell].W
        s.xc = x
        f1 = max(s.x0 + land5, last_feed + feed_pitch)
        f2 = f1 + feed_pitch
        s.xe = max(s.xc, f2 + land5)
        s.xe = s.xc + -(-(s.xe - s.xc) // site) * site           # the tracks run on over whole sites
        s.feeds = {"top": f1, "bot": f2}
        last_feed = f2
        x = s.xe + cut
    width = x - cut + endcap          # the last segment's spacer is the right end cap
    xr = width

    # --- row furniture between and around the cells: rails, bands, ties, tracks over the spacers
    rw = u(T.RAIL_WIDTH) // 2
    spans = [(0, segs[0].x0)] + [(a.xc, b.x0) for a, b in zip(segs, segs[1:])] + [(segs[-1].xc, xr)]
    for a, b in spans:
        box("Metal1", a, -rw, b, rw)
        box("Metal1", a, H - rw, b, H + rw)
        box("NWell", a, u(T.NWELL_BOTTOM), b, u(T.NWELL_TOP))
        box("pSD", a, u(T.PSD_BOTTOM), b, u(T.PSD_TOP))
        _ties(box, a, b, H, T)
        for ph in ("PHI2", "PHI2B"):
            box(T.PHASE_TRACK_LAYER, a, yph[ph] - hw, b, yph[ph] + hw)
    for xe, d in ((0, -1), (xr, 1)):  # beyond the row's ends: NWell around the n-well tie (NW.e), pSD around
        box("NWell", xe, u(T.NWELL_BOTTOM), xe + d * u(0.24), u(T.NWELL_TOP))    # the substrate tie (pSD.c1)
        box("pSD", xe, -u(0.30), xe + d * u(0.07), u(0.30))
        box("pSD", xe, u(T.PSD_BOTTOM), xe + d * u(0.10), u(T.PSD_TOP))
    for s in segs:                    # a segment's clock tracks run on over its spacer
        if s.xe > s.xc:
            for ph in ("PHI1", "PHI1B"):
                box(T.PHASE_TRACK_LAYER, s.xc, yph[ph] - hw, s.xe, yph[ph] + hw)
    # quiet tracks held at rest: PHI2 -> VSS, PHI2B -> VDD, a via stack in each end cap
    for xs in (endcap // 2, xr - endcap // 2):
        for ph, rail_y in (("PHI2", 0), ("PHI2B", H)):
            y = yph[ph]
            box("Metal1", xs - M1_HW, rail_y, xs + M1_HW, y + (LAND if rail_y == 0 else -LAND))
            for v in ("Via1", "Via2", "Via3", "Via4"):
                box(v, xs - HV, y - HV, xs + HV, y + HV)
            for m in ("Metal2", "Metal3", "Metal4"):
                box(m, xs - PAD_HW, y - PAD_H // 2, xs + PAD_HW, y + PAD_H // 2)

    # --- signal channels
    info = {"width_um": width / 1000, "tracks": {}, "cells": sum(len(s.gates) for s in segs),
            "segments": len(segs), "pitch_tracks": pitch}
    static = set(A.static_inputs(n)) | set(A.static_outputs(n))
    ports_v = {"n": {}, "p": {}}      # static nets: side -> net -> (x, y) of the drop's start
    ch_edge = {"n": 0, "p": H}
    for side, nets in drops.items():
        sign = -1 if side == "n" else 1
        edge = 0 if side == "n" else H
        spans_ = {}
        for net, pts in nets.items():
            if net in static:
                if len(pts) != 1:
                    raise ValueError(f"static net {net} reached {len(pts)} times")
                ports_v[side][net] = pts[0]
                continue
            xs = [p[0] for p in pts]
            lo, hi = min(xs) - LAND, max(xs) + LAND
            if hi - lo < MIN_TRUNK:
                lo, hi = (lo + hi) // 2 - MIN_TRUNK // 2, (lo + hi) // 2 + MIN_TRUNK // 2
            spans_[net] = (lo, hi)
        tracks, assign = [], {}
        for net in sorted(spans_, key=lambda k_: (spans_[k_][0], k_)):
            lo, hi = spans_[net]
            for k_, occ in enumerate(tracks):
                if all(hi + u(0.21) <= a or lo >= b + u(0.21) for a, b in occ):
                    occ.append((lo, hi))
                    assign[net] = k_
                    break
            else:
                tracks.append([(lo, hi)])
                assign[net] = len(tracks) - 1
        info["tracks"][side] = len(tracks)
        far = [ty + sign * LAND for ty in (edge + sign * (FIRST_TRACK + k_ * TRACK * pitch) for k_ in set(assign.values()))]
        for net, k_ in sorted(assign.items()):
            ty = edge + sign * (FIRST_TRACK + k_ * TRACK * pitch)
            lo, hi = spans_[net]
            trunk = db.Box(lo, ty - TRUNK_W // 2, hi, ty + TRUNK_W // 2)
            top.shapes(L(trunk_l)).insert(trunk)
            top.shapes(L(trunk_l + ".text")).insert(db.Text(net, db.Trans(lo + LAND, ty)))
            for px, py in nets[net]:
                start = py                # the pin's Via2 (on its access pad or gate join)
                box(drop_l, px - TRUNK_W // 2, start, px + TRUNK_W // 2, ty + sign * LAND)
                box("Via3", px - HV, ty - HV, px + HV, ty + HV)
        # the channel's outer edge: its farthest trunk, at least 0.5 um beyond the row's edge
        ch_edge[side] = min(far + [edge - u(0.5)]) if sign < 0 else max(far + [edge + u(0.5)])

    # --- clock buses beyond the channels (top-rail clocks above, bottom-rail clocks below), for the
    # clocks with more than one segment; every clock's port is its first feed run on to the edge
    bus_w, bus_pitch = u(S.BUS_WIDTH), u(S.BUS_WIDTH + S.BUS_SPACE)
    feeds = {}                           # clock -> [(x, y of its track)]
    for s in segs:
        for which, ph, net in (("top", "PHI1", s.clocks[0]), ("bot", "PHI1B", s.clocks[1])):
            feeds.setdefault(net, []).append((s.feeds[which], yph[ph]))
    top_rail = {s.clocks[0] for s in segs}
    bus_y = {}
    for side in ("p", "n"):
        sign = 1 if side == "p" else -1
        y0 = ch_edge[side] + sign * (u(S.BUS_CLEAR) + bus_w // 2)
        nets = [c for c in A.sources(n) if (c in top_rail) == (side == "p") and len(feeds.get(c, ())) > 1]
        for j, net in enumerate(nets):
            bus_y[net] = y0 + sign * j * bus_pitch
    y_top = max([y for c, y in bus_y.items() if c in top_rail] + [ch_edge["p"]]) + bus_w // 2 + u(S.BUS_CLEAR)
    y_bot = min([y for c, y in bus_y.items() if c not in top_rail] + [ch_edge["n"]]) - bus_w // 2 - u(S.BUS_CLEAR)
    e = tv1 // 2 + tv1_tm1
    pin_h = u(S.KIT["TM1.a"])
    for net, fs in feeds.items():
        edge = y_top if net in top_rail else y_bot
        for j, (fx, ty) in enumerate(fs):
            box(T.PHASE_TRACK_LAYER, fx - land5, ty - land5, fx + land5, ty + land5)      # TopVia1 landing
            box("TopVia1", fx - tv1 // 2, ty - tv1 // 2, fx + tv1 // 2, ty + tv1 // 2)
            if net in bus_y:
                by = bus_y[net]
                box("TopVia1", fx - tv1 // 2, by - tv1 // 2, fx + tv1 // 2, by + tv1 // 2)
            end = edge if j == 0 else bus_y[net] + (e if net in top_rail else -e)
            box("TopMetal1", fx - tm1_w // 2, ty + (-e if net in top_rail else e), fx + tm1_w // 2, end)
            if j == 0:                   # the port: the first feed's end at the block's edge
                label("TopMetal1", net, db.Box(fx - tm1_w // 2, edge - pin_h if edge == y_top else edge,
                                               fx + tm1_w // 2, edge if edge == y_top else edge + pin_h))
        if net in bus_y:
            xs = [fx for fx, _ in fs]
            by = bus_y[net]
            box("Metal5", min(xs) - land5, by - bus_w // 2, max(xs) + land5, by + bus_w // 2)

    # --- static ports: straight from the cell to the block's edge on the access layer
    for side, nets in ports_v.items():
        for net, (px, py) in nets.items():
            start = py
            end = y_top if side == "p" else y_bot
            box(drop_l, px - TRUNK_W // 2, start, px + TRUNK_W // 2, end)
            pin = db.Box(px - TRUNK_W // 2, end - MIN_TRUNK, px + TRUNK_W // 2, end) if side == "p" else \
                db.Box(px - TRUNK_W // 2, end, px + TRUNK_W // 2, end + MIN_TRUNK)
            label(drop_l, net, pin)
    for net, y in (("VSS", 0), ("VDD", H)):
        label("Metal1", net, db.Box(0, y - rw, u(0.6), y + rw))
    box("prBoundary", 0, y_bot, xr, y_top)

    path = build_dir("adder") / f"{name}{'_' + swap[0] if swap else ''}{f'_pitch{pitch}' if pitch != S.CHANNEL_PITCH_TRACKS else ''}.gds"
    tmp = path.with_name(f".{path.name}.tmp")
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    opts.gds2_write_timestamps = False
    ly.write(str(tmp), opts)
    tmp.replace(path)
    bb = top.bbox()
    info.update({"height_um": bb.height() / 1000, "bbox_width_um": bb.width() / 1000,
                 "area_um2": round(bb.width() * bb.height() / 1e6, 1),
                 "row_um": (xr / 1000, H / 1000),
                 "devices": sum(built[x.cell].n_devices for s in segs for x in s.gates),
                 "slice_um": round((gate_x["IA2"] - gate_x["IA1"]) / 1000, 2) if n > 2 else None,
                 "segments_x": [(sg.level, sg.x0 / 1000, sg.xe / 1000) for sg in segs],
                 "track_y": dict(T.PHASE_TRACK_Y), "track_w": T.PHASE_TRACK_WIDTH,
                 "feeds": 2 * len(segs), "buses": len(bus_y), "ports": {"top": sorted(
                     [c for c in feeds if c in top_rail] + sorted(ports_v["p"])), "bottom": sorted(
                     [c for c in feeds if c not in top_rail] + sorted(ports_v["n"])), "left": ["VDD", "VSS"]}})
    return path, name, info


def _ties(box, a, b, H, T):
    """Substrate tie under VSS and n-well tie under VDD over [a, b], one Cont a site (as the cells')."""
    h = u(0.15)
    box("Activ", a, -h, b, h)
    box("pSD", a, -u(0.30), b, u(0.30))
    box("Activ", a, H - h, b, H + h)
    c = u(T.RULES["Cnt.a"]) // 2
    site = u(T.SITE_WIDTH)
    for k in range((b - a) // site):
        x = a + k * site + site // 2
        box("Cont", x - c, -c, x + c, c)
        box("Cont", x - c, H - c, x + c, H + c)


def damaged_cut(n=S.N_BITS):
    """A damaged copy for the tests: the cut between the first two segments (pair 0, pair 1) bridged
    on their PHI1 tracks by a Metal5 box, so CK0 and CK1 become one net; LVS must fail on it."""
    gds, name, info = build(n)
    (l0, _, xe0), (l1, x01, _) = info["segments_x"][:2]
    ly = db.Layout()
    ly.read(str(gds))
    y, hw = info["track_y"]["PHI1"], info["track_w"] / 2
    ly.cell(name).shapes(ly.layer(*LAYERS["Metal5"])).insert(db.DBox(xe0 - 0.2, y - hw, x01 + 0.2, y + hw))
    out = gds.with_name(f"{name}_cut_bridged.gds")
    ly.write(str(out))
    return out, name, (l0, l1)


def check_layout(n=S.N_BITS, mp=2):
    """Kit DRC, the kit's antenna deck and both LVS of the adder against the netlist written from
    its description."""
    import tempfile
    from . import checks
    gds, name, info = build(n)
    run = Path(tempfile.mkdtemp(prefix=f"check{n}_", dir=build_dir("adder")))     # a fresh folder a run
    cdl = A.schematic(n, run / f"{name}.cdl")
    res = {"drc": checks.drc(gds, run / "drc", name, mp=mp),
           "antenna": checks.antenna(gds, run / "antenna", name),
           "lvs_klayout": checks.lvs_klayout(gds, cdl, name, run / "lvs_kl"),
           "lvs_netgen": checks.lvs_netgen(gds, cdl, name, run / "lvs_ng")}
    return gds, res, info


def picture(n=S.N_BITS):
    gds, name, info = build(n)
    return library.layout_png(gds, name, 3000)

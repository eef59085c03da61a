"""Layout of the retractile-cascade adder, generated like the chain (gilt_ramp/chain.py): one row
of library cells, routed in a Metal3/Metal4 channel below the row (every riser that leaves the
row downwards: n wires, the static inputs) and one above it (p wires, ...), tracks by the
left-edge algorithm.

Placement (from the description in gilt_ramp/adder.py, never the reverse): the gates grouped by
level, level 0 first, the static output cells last. Each level's group of abutted cells shares its
four Metal5 tracks: PHI1 of group k is the clock CK<k>, PHI1B is CK<k>B. Between groups a gap of
GAP_SITES sites carries the rails (Metal1), the NWell band and Metal5 bridges of the two unused
tracks (PHI2, PHI2B: one net each along the row, held at rest); the clock tracks end there. The
static output group's PHI1/PHI1B tracks are joined to PHI2/PHI2B at the row's right end.
Ports: static inputs leave at the left end, the latched outputs at the right end (Metal3),
clocks are labelled on their Metal5 track, PHI2/PHI2B/VDD/VSS at the left end.
"""
from pathlib import Path

import klayout.db as db

from . import adder as A
from . import cells, library
from .gen1 import template as T          # the retractile cells' row (first generation)
from .chain import FIRST_TRACK, HV, LAND, TRACK, TRUNK_W
from .env import build_dir
from .gen1.layout import u

GAP_SITES = 3
MIN_TRUNK = u(0.72)          # Metal3 trunk at least this long (M3.d: 0.144 um2 at 0.20 um)


def groups(n):
    top = A.topology(n)
    levels = sorted({g.level for g in top if g.level is not None})
    out = [[g for g in top if g.level == k] for k in levels]
    out.append([g for g in top if g.level is None])
    return out


def build(n=A.S.N_BITS, swap=None, pitch=None):
    """Place and route; returns (gds path, top cell name, info). swap: a damaged copy of the
    description (see adder.pin_map), for the damaged-layout tests."""
    name = f"gr_adder{n}"
    pitch = pitch or A.S.CHANNEL_PITCH_TRACKS
    grp = groups(n)
    used = sorted({g.cell for gr in grp for g in gr})
    ly = db.Layout()
    ly.dbu = 0.001
    for c in used:
        ly.read(str(library.build_cell(c)))
    top = ly.create_cell(name)
    built = {c: cells.build(c) for c in used}
    L = lambda nm: ly.layer(*T.LAYERS[nm])
    H = u(T.ROW_HEIGHT)
    hw = u(T.PHASE_TRACK_WIDTH) // 2
    rw = u(T.RAIL_WIDTH) // 2
    gap = GAP_SITES * u(T.SITE_WIDTH)
    yph = {ph: u(y) for ph, y in T.PHASE_TRACK_Y.items()}
    drops = {"n": {}, "p": {}}
    x = 0
    labels = []                      # (layer, net, box)
    group_x = []
    for gi, gr in enumerate(grp):
        if gi:
            # gap: rails, NWell band, bridges of the unused tracks PHI2/PHI2B
            top.shapes(L("Metal1")).insert(db.Box(x, -rw, x + gap, rw))
            top.shapes(L("Metal1")).insert(db.Box(x, H - rw, x + gap, H + rw))
            top.shapes(L("NWell")).insert(db.Box(x, u(T.NWELL_BOTTOM), x + gap, u(T.NWELL_TOP)))
            for ph in ("PHI2", "PHI2B"):
                top.shapes(L(T.PHASE_TRACK_LAYER)).insert(db.Box(x, yph[ph] - hw, x + gap, yph[ph] + hw))
            x += gap
        x0 = x
        for g in gr:
            cell = ly.cell(g.cell)
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
            m = A.pin_map(g, swap)
            for pin, rb in built[g.cell].risers:
                net = m.get(pin)
                if net is None:
                    continue
                side = "p" if rb.top >= H - u(0.2) else "n"      # risers run to the edge they leave by
                drops[side].setdefault(net, []).append((x + rb.center().x, rb.bottom if side == "n" else rb.top))
            x += built[g.cell].W
        group_x.append((x0, x, gr[0].level))
    width = x
    # the static group's PHI1/PHI1B joined to PHI2/PHI2B beyond the row's right end
    ext = u(0.8)
    for ph in T.PHASES:
        top.shapes(L(T.PHASE_TRACK_LAYER)).insert(db.Box(width, yph[ph] - hw, width + ext, yph[ph] + hw))
    for a, b in (("PHI1", "PHI2"), ("PHI1B", "PHI2B")):
        top.shapes(L(T.PHASE_TRACK_LAYER)).insert(db.Box(width + ext - 2 * hw, yph[a] - hw, width + ext, yph[b] + hw))
    # clock labels: group k's PHI1 / PHI1B tracks
    for x0, x1, k in group_x:
        if k is None:
            continue
        for ph, net in (("PHI1", f"CK{k}"), ("PHI1B", f"CK{k}B")):
            labels.append((T.PHASE_TRACK_LAYER, net, db.Box(x0 + u(0.1), yph[ph] - hw, x0 + u(0.7), yph[ph] + hw)))
    for ph in ("PHI2", "PHI2B"):
        labels.append((T.PHASE_TRACK_LAYER, ph, db.Box(u(0.1), yph[ph] - hw, u(0.7), yph[ph] + hw)))
    for net, y in (("VSS", 0), ("VDD", H)):
        labels.append(("Metal1", net, db.Box(0, y - rw, u(0.6), y + rw)))
    # channels
    info = {"width_um": width / 1000, "tracks": {}, "cells": sum(len(g) for g in grp)}
    ins, outs = set(A.static_inputs(n)), set(A.static_outputs(n))
    for side, nets in drops.items():
        sign = -1 if side == "n" else 1
        edge = 0 if side == "n" else H
        ends = {net: (-u(1.0) if net in ins else width + ext + u(1.0)) for net in nets if net in ins | outs}
        spans = {}
        for net, pts in nets.items():
            if len(pts) < 2 and net not in ends and net.rsplit("_", 1)[-1] not in A.WIRES:
                continue                 # the latches' QB connects nowhere; an unused dual-rail wire
                                         # (s_i_p: the output cells read n wires) still gets its labelled stub
            xs = [p[0] for p in pts] + ([ends[net]] if net in ends else [])
            lo, hi = min(xs) - LAND, max(xs) + LAND
            if hi - lo < MIN_TRUNK:            # a one-drop stub: Metal3 minimum area (M3.d)
                lo, hi = (lo + hi) // 2 - MIN_TRUNK // 2, (lo + hi) // 2 + MIN_TRUNK // 2
            spans[net] = (lo, hi)
        tracks, assign = [], {}
        for net in sorted(spans, key=lambda k: spans[k][0]):
            lo, hi = spans[net]
            for k, occ in enumerate(tracks):
                if all(hi + u(0.21) <= a or lo >= b + u(0.21) for a, b in occ):
                    occ.append((lo, hi))
                    assign[net] = k
                    break
            else:
                tracks.append([(lo, hi)])
                assign[net] = len(tracks) - 1
        info["tracks"][side] = len(tracks)
        for net, k in assign.items():
            ty = edge + sign * (FIRST_TRACK + k * TRACK * pitch)
            lo, hi = spans[net]
            trunk = db.Box(lo, ty - TRUNK_W // 2, hi, ty + TRUNK_W // 2)
            top.shapes(L("Metal3")).insert(trunk)
            top.shapes(L("Metal3.text")).insert(db.Text(net, db.Trans(lo + LAND, ty)))
            for px, py in nets[net]:
                y1, y2 = sorted((py, ty + sign * LAND))
                top.shapes(L("Metal4")).insert(db.Box(px - TRUNK_W // 2, y1, px + TRUNK_W // 2, y2))
                top.shapes(L("Via3")).insert(db.Box(px - HV, ty - HV, px + HV, ty + HV))
            if net in ends:
                top.shapes(L("Metal3.pin")).insert(trunk)
    for lay, net, b in labels:
        top.shapes(L(lay + ".pin")).insert(b)
        top.shapes(L(lay + ".text")).insert(db.Text(net, db.Trans(b.center().x, b.center().y)))
    path = build_dir("adder") / f"{name}{'_' + swap[0] if swap else ''}{f'_pitch{pitch}' if pitch != A.S.CHANNEL_PITCH_TRACKS else ''}.gds"
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    ly.write(str(path), opts)
    bb = top.bbox()
    info.update({"height_um": bb.height() / 1000, "bbox_width_um": bb.width() / 1000,
                 "area_um2": round(bb.width() * bb.height() / 1e6, 1),
                 "devices": sum(built[g.cell].n_devices for gr in grp for g in gr)})
    return path, name, info


def check_layout(n=A.S.N_BITS, mp=2):
    """Kit DRC and both LVS of the adder against the netlist written from its description."""
    import tempfile
    from . import checks
    gds, name, info = build(n)
    run = Path(tempfile.mkdtemp(prefix=f"check{n}_", dir=build_dir("adder")))     # a fresh folder a run
    cdl = A.schematic(n, run / f"{name}.cdl")
    res = {"drc": checks.drc(gds, run / "drc", name, mp=mp),
           "lvs_klayout": checks.lvs_klayout(gds, cdl, name, run / "lvs_kl"),
           "lvs_netgen": checks.lvs_netgen(gds, cdl, name, run / "lvs_ng")}
    return gds, res, info


def picture(n=A.S.N_BITS):
    gds, name, info = build(n)
    return library.layout_png(gds, name, 3000)

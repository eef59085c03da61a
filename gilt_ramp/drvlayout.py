"""Layout of the stepwise power-clock driver: the tank ladder alone (cells/drv_tanks) and the whole
driver gr_driver (sequencer macro, switch row, level buses, tank ladder, phase-track stub), placed
and wired here with klayout.db from the numbers in driver_spec ("layout" section). Each check run
reads only its own folder.

  python -m gilt_ramp.drvlayout build     build/gds/gr_driver.gds (the sequencer through ORFS if needed)
  python -m gilt_ramp.drvlayout check     + kit DRC (--no_density) and kit LVS against the
                                          hand-written schematic cells/drv_driver/drv_driver.cdl

gr_driver, in its own coordinates (um; y of the row: driver_spec.ROW_Y):
  * the sequencer gr_drvseq (ORFS) at the origin, SEQ_SIDE square; its en_n / en_p pins on its
    right edge at driver_spec.seq_pin_y, clk / rst_n on its left edge (the driver's ports CLK, RST_N);
  * the switch row: 4 (N + 1) gr_drvsw1 abutted from x = SEQ_SIDE + ROW_GAP, switch s = l (N + 1) + j
    (line l in template.PHASES order, level j), its Metal1 rails on VSS (bottom) and VDD_DRV (top:
    the switches' n-well); each enable reaches its switch's EN_N (from below) or EN_P (from above)
    by one Metal3 wire with one bend, the staircase of pins making every pair disjoint;
  * each switch's A terminal (its Metal3 strap, read from the cell's GDS) drops through Via3 /
    Metal4 / Via4 onto the row's Metal5 track of its line: the row's four tracks ARE the four lines,
    and run on STUB um beyond the last switch (labelled PHI1..PHI2B at the end, where a chain abuts);
  * each switch's B terminal rises on Metal4 to the Metal5 bus of its level (BUS_ORDER), over the
    en_p column; the buses TK1..TK7 reach the tank ladder gr_drvtanks (above the buses, beside the
    macro) by a TopMetal1 drop onto each tank's top plate; the ladder's Metal5 VSS bar lies on the
    VSS bus;
  * the supplies: VDD_DRV (bus, row VDD rail, the macro's VDD straps) and VSS (bus, row VSS rail,
    the macro's VSS straps, the ladder's bottom plates), each with a Metal4 port pad (label VDD_DRV /
    VSS) under its bus beyond the row.
Only the sequencer, the enable columns, the row and the Metal4 rises use Metal3 / Metal4: the buses,
the ladder and the stub are Metal5 and above, so a die's Metal3 / Metal4 router may pass under them
(`m34_box` gives the part a router must keep out of).
"""
import argparse
import json
import sys
import time
from pathlib import Path

import klayout.db as db

from . import checks
from . import driver_spec as S
from . import template as T
from .cells import drv_divider, drv_tanks
from .env import REPO, build_dir, log

TANKS_CDL = Path(drv_tanks.__file__).with_suffix(".cdl")
DIVIDER_CDL = Path(drv_divider.__file__).with_suffix(".cdl")
NAME = "gr_driver"
SCHEMATIC = REPO / "cells" / "drv_driver" / "drv_driver.cdl"

LAY = dict(T.LAYERS)
LAY.update({"TopVia1": (125, 0), "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25),
            "TopVia2": (133, 0), "TopMetal2": (134, 0), "TopMetal2.pin": (134, 2), "TopMetal2.text": (134, 25)})
VIA = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}
VIA_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.42, "TopVia2": 1.06}
VIA_ENC = {"Via1": 0.06, "Via2": 0.06, "Via3": 0.06, "Via4": 0.06, "TopVia1": 0.42, "TopVia2": 0.5}
WIRE = 0.20                   # Metal3 enable wires, Metal4 level rises (kit minimum width)
PAD_M4 = 0.72                 # Metal4 landing of an A terminal's Via3 / Via4 (0.20 x 0.72 = kit min area)
SUPPLY_W = 0.6                # Metal4 rises of the row's rails
PORT = 3.0                    # Metal4 port pads of the supplies


class LayoutError(RuntimeError):
    pass


def u(x):
    return int(round(x * 1000))


def _box(cell, ly, layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    cell.shapes(ly.layer(*LAY[layer])).insert(db.Box(u(x1), u(y1), u(x2), u(y2)))


def _label(cell, ly, layer, text, x, y, half=0.1):
    """A pin: text on <layer>.text and a small box on <layer>.pin at (x, y)."""
    cell.shapes(ly.layer(*LAY[layer + ".text"])).insert(db.Text(text, db.Trans(u(x), u(y))))
    _box(cell, ly, layer + ".pin", x - half, y - half, x + half, y + half)


def _vias(cell, ly, via, cx, cy, w, h):
    """An array of `via` centred on (cx, cy) that fits a w x h box of both metals."""
    s, sp, enc = VIA[via], VIA_SPACE[via], VIA_ENC[via]
    nx = max(1, int((w - 2 * enc + sp) // (s + sp) + 1e-9))
    ny = max(1, int((h - 2 * enc + sp) // (s + sp) + 1e-9))
    x0 = cx - ((nx - 1) * (s + sp) + s) / 2
    y0 = cy - ((ny - 1) * (s + sp) + s) / 2
    for i in range(nx):
        for j in range(ny):
            _box(cell, ly, via, x0 + i * (s + sp), y0 + j * (s + sp), x0 + i * (s + sp) + s, y0 + j * (s + sp) + s)


# ------------------------------------------------------------------------------ the parts' geometry
def _labels(cell, ly, layer):
    """{text: [DPoint]} of the top-level texts of a cell on <layer>.text."""
    out = {}
    li = ly.find_layer(*LAY[layer + ".text"])
    if li is None:
        return out
    for s in cell.shapes(li).each():
        if s.is_text():
            out.setdefault(s.text.string, []).append(db.DPoint(s.text.trans.disp.x * ly.dbu, s.text.trans.disp.y * ly.dbu))
    return out


def _region(cell, ly, layer):
    li = ly.find_layer(*LAY[layer])
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))


def switch_geometry(ly, cell):
    """Everything the driver needs of the switch cell, read from its GDS (never hard-coded: the
    compact engine may move its shapes): width (prBoundary), the Metal5 tracks {phase: y}, the
    Metal3 strap of A and of B (the Metal3 shape that meets the terminal's Metal2 pin through a
    Via2), the EN_N / EN_P Metal3 pin boxes, and the cell's own Metal3 / Metal4 / Via3 / Via4 (to keep
    clear of)."""
    bnd = _region(cell, ly, "prBoundary")
    if bnd.is_empty():
        raise LayoutError(f"{cell.name}: no prBoundary")
    bb = bnd.bbox()
    g = {"width": bb.width() * ly.dbu, "height": bb.height() * ly.dbu}
    if abs(g["height"] - T.ROW_HEIGHT) > 1e-6:
        raise LayoutError(f"{cell.name}: prBoundary height {g['height']} is not the row height {T.ROW_HEIGHT}")
    m5 = _region(cell, ly, "Metal5")
    g["tracks"] = {}
    for ph, pts in _labels(cell, ly, "Metal5").items():
        hit = [p for p in m5.each() if p.bbox().contains(db.Point(u(pts[0].x), u(pts[0].y)))]
        if hit:
            g["tracks"][ph] = hit[0].bbox().center().y * ly.dbu
    if set(g["tracks"]) != set(T.PHASES):
        raise LayoutError(f"{cell.name}: Metal5 tracks {sorted(g['tracks'])}, want {T.PHASES}")
    m2pins = _region(cell, ly, "Metal2.pin")
    m3 = _region(cell, ly, "Metal3")
    v2 = _region(cell, ly, "Via2")
    for term in ("A", "B"):
        pts = _labels(cell, ly, "Metal2").get(term)
        if not pts:
            raise LayoutError(f"{cell.name}: no Metal2 label {term}")
        pin = [p for p in m2pins.each() if p.bbox().contains(db.Point(u(pts[0].x), u(pts[0].y)))]
        if not pin:
            raise LayoutError(f"{cell.name}: no Metal2 pin box under label {term}")
        pr = db.Region(pin[0].bbox())
        straps = [p for p in m3.each() if not (db.Region(p) & pr & v2).is_empty()]
        if not straps:
            raise LayoutError(f"{cell.name}: no Metal3 strap on {term}'s pin")
        b = max(straps, key=lambda p: p.bbox().height()).bbox()
        g[term] = (b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu)
    m3pins = _region(cell, ly, "Metal3.pin")
    for term, pts in _labels(cell, ly, "Metal3").items():
        pin = [p for p in m3pins.each() if p.bbox().contains(db.Point(u(pts[0].x), u(pts[0].y)))]
        if pin:
            b = pin[0].bbox()
            g[term] = (b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu)
    for term in ("EN_N", "EN_P"):
        if term not in g:
            raise LayoutError(f"{cell.name}: no Metal3 pin {term}")
    g["own"] = {k: _region(cell, ly, k) for k in ("Metal3", "Metal4", "Via3", "Via4")}
    return g


def macro_pins(ly, cell):
    """{pin name: (layer, DBox)} of an ORFS macro's edge pins (Metal2 / Metal3 / Metal4 texts on
    pin boxes), and its TopMetal1 / TopMetal2 supply pins {VDD|VSS: [DBox]}."""
    pins = {}
    for lname in ("Metal2", "Metal3", "Metal4"):
        boxes = [p.bbox() for p in _region(cell, ly, lname + ".pin").each()]
        for name, pts in _labels(cell, ly, lname).items():
            for b in boxes:
                if b.contains(db.Point(u(pts[0].x), u(pts[0].y))):
                    pins[name] = (lname, db.DBox(b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu))
    supplies = {}
    for lname in ("TopMetal1", "TopMetal2"):
        li = ly.find_layer(*LAY[lname + ".pin"])
        boxes = [] if li is None else [s.dbbox() for s in cell.shapes(li).each()]
        for name, pts in _labels(cell, ly, lname).items():
            if name in ("VDD", "VSS"):
                supplies.setdefault(name, []).extend(b for b in boxes if any(b.contains(p) for p in pts))
    return pins, supplies


# ------------------------------------------------------------------------------ the driver
def enable_route(g, s, kind):
    """The Metal3 wire from the sequencer's pin en_<kind>[s] to switch s's EN_N (kind n) / EN_P (p):
    (pin y, x of the vertical leg, y of the switch's pin), from the switch geometry g."""
    term = "EN_N" if kind == "n" else "EN_P"
    ex1, ey1, ex2, ey2 = g[term]
    x = S.SEQ_SIDE + S.ROW_GAP + s * g["width"]
    return S.seq_pin_y(kind, s), x + (ex1 + ex2) / 2, S.ROW_Y + (ey1 + ey2) / 2


def enable_wire_um():
    """{port: um of Metal3} of every enable wire outside the sequencer (en_n[s], en_p[s]): what each
    sequencer output drives besides its switch's gate (drvseq.power counts it)."""
    from . import library
    ly = db.Layout()
    ly.read(str(library.build_cell(S.SWITCH_CELL)))
    g = switch_geometry(ly, ly.cell(S.SWITCH_CELL))
    out = {}
    for s in range(len(T.PHASES) * (S.N_STEPS + 1)):
        for kind in ("n", "p"):
            py, ec, yend = enable_route(g, s, kind)
            out[f"en_{kind}[{s}]"] = round((ec - S.SEQ_SIDE) + abs(yend - py), 3)
    return out


def sequencer_gds(cores=2):
    from . import drvseq
    drvseq.build(cores)
    return drvseq.final_gds()


def read_into(ly, path):
    opt = db.LoadLayoutOptions()
    opt.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    ly.read(str(path), opt)


def build(path: Path = None, seq_gds: Path = None, cores=2):
    """Write gr_driver (build/gds/gr_driver.gds); returns (path, info). info holds the numbers the
    die and the report need (size, row, stub end, the box a Metal3/Metal4 router must avoid)."""
    from . import drvseq, library
    t0 = time.monotonic()
    seq_gds = Path(seq_gds or sequencer_gds(cores))
    sw_gds = library.build_cell(S.SWITCH_CELL)
    tk_gds = drv_tanks.write()
    dv_gds = drv_divider.write()
    ly = db.Layout()
    ly.dbu = 0.001
    read_into(ly, seq_gds)
    read_into(ly, sw_gds)
    read_into(ly, tk_gds)
    read_into(ly, dv_gds)
    seq, sw, tanks = ly.cell(drvseq.DESIGN), ly.cell(S.SWITCH_CELL), ly.cell(drv_tanks.NAME)
    div = ly.cell(drv_divider.NAME)
    for c, what in ((seq, seq_gds), (sw, sw_gds), (tanks, tk_gds), (div, dv_gds)):
        if c is None:
            raise LayoutError(f"{what} does not hold the expected cell")
    top = ly.create_cell(NAME)
    n = S.N_STEPS
    nsw = len(T.PHASES) * (n + 1)
    H = T.ROW_HEIGHT
    Y = S.ROW_Y
    B = lambda layer, *c: _box(top, ly, layer, *c)       # noqa: E731

    # ---- sequencer
    sbb = seq.dbbox()
    if abs(sbb.left) > 1e-6 or abs(sbb.bottom) > 1e-6 or abs(sbb.right - S.SEQ_SIDE) > 1e-6:
        raise LayoutError(f"{drvseq.DESIGN} spans {sbb}, driver_spec.SEQ_SIDE is {S.SEQ_SIDE}")
    top.insert(db.CellInstArray(seq.cell_index(), db.Trans()))
    pins, rings = macro_pins(ly, seq)
    for kind in ("n", "p"):
        for s in range(nsw + 1):
            name = f"en_{kind}[{s}]" if s < nsw else ("start" if kind == "n" else "start_b")
            if name not in pins or pins[name][0] != "Metal3" or abs(pins[name][1].right - S.SEQ_SIDE) > 1e-6 \
                    or abs(pins[name][1].center().y - S.seq_pin_y(kind, s)) > 1e-6:
                raise LayoutError(f"{drvseq.DESIGN}: pin {name} is {pins.get(name)}, flow/driver/pins.tcl puts it "
                                  f"on Metal3 at ({S.SEQ_SIDE}, {S.seq_pin_y(kind, s)})")

    # ---- switch row
    g = switch_geometry(ly, sw)
    W = g["width"]
    X0 = S.SEQ_SIDE + S.ROW_GAP
    ndv = S.DIV_SEGMENTS + 1                 # the start-up string's switches, after the line switches
    X_LINES = X0 + nsw * W
    X_END = X_LINES + ndv * W
    for s in range(nsw + ndv):
        top.insert(db.CellInstArray(sw.cell_index(), db.Trans(u(X0 + s * W), u(Y))))
    # the cell's own Metal4 / Via3 / Via4, to keep clear of (another engine may draw some there)
    own4 = g["own"]["Metal4"]
    bus_y = {net: Y + S.BUS_FIRST + i * S.BUS_PITCH for i, net in enumerate(S.BUS_ORDER)}
    ax1, ay1, ax2, ay2 = g["A"]
    bx1, by1, bx2, by2 = g["B"]
    mine4 = db.Region()
    for s in range(nsw):
        l, j = divmod(s, n + 1)
        ph = T.PHASES[l]
        x = X0 + s * W
        # A -> its line's track: Via3, Metal4 landing, Via4
        ty = g["tracks"][ph]
        if not (ay1 + 0.145 <= ty <= ay2 - 0.145):
            raise LayoutError(f"{S.SWITCH_CELL}: A's strap {g['A']} does not cross track {ph} at y {ty}")
        ac = (ax1 + ax2) / 2
        pad = (x + ac - WIRE / 2, Y + ty - PAD_M4 / 2, x + ac + WIRE / 2, Y + ty + PAD_M4 / 2)
        B("Metal4", *pad)
        mine4.insert(db.Box(*[u(v) for v in pad]))
        for v in ("Via3", "Via4"):
            B(v, x + ac - 0.095, Y + ty - 0.095, x + ac + 0.095, Y + ty + 0.095)
        # B -> its level's bus: Via3 at the strap's top, Metal4 up, Via4 on the bus
        bc = (bx1 + bx2) / 2
        vy = by2 - 0.145
        yb = bus_y[S.level_net(j)]
        rise = (x + bc - WIRE / 2, Y + vy - 0.145, x + bc + WIRE / 2, yb + 0.145)
        B("Metal4", *rise)
        mine4.insert(db.Box(*[u(v) for v in rise]))
        B("Via3", x + bc - 0.095, Y + vy - 0.095, x + bc + 0.095, Y + vy + 0.095)
        B("Via4", x + bc - 0.095, yb - 0.095, x + bc + 0.095, yb + 0.095)
        # enables: one Metal3 wire with one bend from the macro's pin to the switch's pin
        for kind in ("n", "p"):
            py, ec, yend = enable_route(g, s, kind)
            B("Metal3", S.SEQ_SIDE, py - WIRE / 2, ec + WIRE / 2, py + WIRE / 2)
            B("Metal3", ec - WIRE / 2, min(py, yend) - WIRE / 2, ec + WIRE / 2, max(py, yend) + (WIRE / 2 if py > yend else 0))
    # ---- the start-up string (gr_drvdiv) below its switches: node Dk's Metal2 riser jogs right on
    # Metal2 to switch k's A column (Via2, Metal3 pad, Via3), Metal4 rises to A's strap (Via3);
    # switch k's B rises to level k's bus like a line switch's; EN_N / EN_P on start / start_b
    dv_tops = drv_divider.riser_tops(ly, div)
    ac = (ax1 + ax2) / 2
    xa = [X_LINES + k * W + ac for k in range(ndv)]
    dx = xa[0] - S.DIV_JOG - dv_tops["D0"][0]        # the string's x: D0's riser DIV_JOG left of switch 0's A
    dy = Y - S.DIV_TOP_GAP - dv_tops["D0"][1]         # D0's riser top DIV_TOP_GAP below the row
    top.insert(db.CellInstArray(div.cell_index(), db.Trans(u(dx), u(dy))))
    en_x = {term: [X_LINES + k * W + (g[term][0] + g[term][2]) / 2 for k in range(ndv)] for term in ("EN_N", "EN_P")}
    m3_dv = db.Region()
    for k in range(ndv):
        xr, yr = dv_tops[f"D{k}"][0] + dx, dv_tops[f"D{k}"][1] + dy
        if xa[k] < xr + 0.3:
            raise LayoutError(f"{drv_divider.NAME}: node D{k}'s riser at x {xr:.3f} is not left of switch A at {xa[k]:.3f}")
        # the via stack S.DIV_VIA_OFF left of the A column (start's leg to EN_N runs up beside A)
        xp = xa[k] - S.DIV_VIA_OFF
        B("Metal2", xr - WIRE / 2, yr - WIRE / 2, xp + 0.15, yr + WIRE / 2)
        for v in ("Via2", "Via3"):
            B(v, xp - 0.095, yr - 0.095, xp + 0.095, yr + 0.095)
        pad = (xp - 0.145, yr - PAD_M4 / 2, xp + 0.145, yr + PAD_M4 / 2)
        B("Metal3", *pad)
        m3_dv.insert(db.Box(*[u(v) for v in pad]))
        ya = Y + ay1 + 0.145
        for m4 in ((xp - WIRE / 2, yr - PAD_M4 / 2, xp + WIRE / 2, ya + 0.145),
                   (xp - WIRE / 2, ya - 0.145, xa[k] + WIRE / 2, ya + 0.145)):
            B("Metal4", *m4)
            mine4.insert(db.Box(*[u(v) for v in m4]))
        B("Via3", xa[k] - 0.095, ya - 0.095, xa[k] + 0.095, ya + 0.095)
        x = X_LINES + k * W
        vy = by2 - 0.145
        yb = bus_y[S.level_net(k)]
        rise = (x + bc - WIRE / 2, Y + vy - 0.145, x + bc + WIRE / 2, yb + 0.145)
        B("Metal4", *rise)
        mine4.insert(db.Box(*[u(v) for v in rise]))
        B("Via3", x + bc - 0.095, Y + vy - 0.095, x + bc + 0.095, Y + vy + 0.095)
        B("Via4", x + bc - 0.095, yb - 0.095, x + bc + 0.095, yb + 0.095)
    # start (below the en_n column) to every EN_N of the string's switches, start_b (above the en_p
    # column) to every EN_P: a Metal3 run along the column's end, one leg up / down to each pin
    for pin, term in (("start", "EN_N"), ("start_b", "EN_P")):
        kind = "n" if term == "EN_N" else "p"
        py = S.seq_pin_y(kind, nsw)
        ye = Y + (g[term][1] + g[term][3]) / 2
        B("Metal3", S.SEQ_SIDE, py - WIRE / 2, en_x[term][-1] + WIRE / 2, py + WIRE / 2)
        for xe in en_x[term]:
            leg = (xe - WIRE / 2, min(py, ye) - WIRE / 2, xe + WIRE / 2, max(py, ye) + WIRE / 2)
            B("Metal3", *leg)
            if term == "EN_N" and not db.Region(db.Box(*[u(v) for v in leg])).separation_check(m3_dv, u(0.21)).is_empty():
                raise LayoutError(f"start's leg at x {xe:.3f} comes within 0.21 um of a string node's Metal3 pad")
    # the cell's own Metal4 against ours (within a cell and its neighbours): kit M4 spacing 0.21
    if not own4.is_empty():
        placed = db.Region()
        for s in range(nsw + ndv):
            placed += own4.moved(u(X0 + s * W), u(Y))
        near = placed.separation_check(mine4, u(0.21))
        if not near.is_empty() or not (placed & mine4).is_empty():
            raise LayoutError(f"{S.SWITCH_CELL}'s own Metal4 is within 0.21 um of the driver's wiring (e.g. "
                              f"{next(iter(near.each())).first.bounding_box() if not near.is_empty() else 'overlap'})")

    # ---- the row's rails: VSS (bottom) and VDD_DRV (top, the n-well) rise on Metal4 left of the row
    rw = T.RAIL_WIDTH / 2
    rails = {"VSS": (S.SEQ_SIDE + 1.6, Y), "VDD_DRV": (S.SEQ_SIDE + 3.2, Y + H)}
    for net, (xr, yr) in rails.items():
        B("Metal1", xr - 0.35, yr - rw, X0 + 0.3, yr + rw)
        for m in ("Metal1", "Metal2", "Metal3"):
            B(m, xr - 0.35, yr - 0.35, xr + 0.35, yr + 0.35)
        for v in ("Via1", "Via2", "Via3"):
            _vias(top, ly, v, xr, yr, 0.7, 0.7)
        B("Metal4", xr - SUPPLY_W / 2, yr - 0.35, xr + SUPPLY_W / 2, bus_y[net] + S.BUS_W / 2)
        _vias(top, ly, "Via4", xr, bus_y[net], SUPPLY_W, S.BUS_W)

    # ---- phase tracks: the row's own, run on as the stub; the driver's ports PHI* at its end
    hw = T.PHASE_TRACK_WIDTH / 2
    x_stub = X_END + S.STUB
    for ph, ty in g["tracks"].items():
        B("Metal5", X_END - 0.3, Y + ty - hw, x_stub, Y + ty + hw)
        top.shapes(ly.layer(*LAY["Metal5.text"])).insert(db.Text(ph, db.Trans(u(x_stub - 0.3), u(Y + ty))))
        B("Metal5.pin", x_stub - 0.6, Y + ty - hw, x_stub, Y + ty + hw)

    # ---- tank ladder above the buses, beside the macro; its VSS bar on the VSS bus
    tx = S.SEQ_SIDE + S.TANK_GAP_X
    ty0 = bus_y["VSS"] - S.BUS_W / 2
    top.insert(db.CellInstArray(tanks.cell_index(), db.Trans(u(tx), u(ty0))))
    tk = {name: pts[0] for name, pts in _labels(tanks, ly, "TopMetal1").items()}
    plate_bottom = {}
    tm1 = _region(tanks, ly, "TopMetal1")
    for name, p in tk.items():
        hit = [q.bbox() for q in tm1.each() if q.bbox().contains(db.Point(u(p.x), u(p.y)))]
        if not hit:       # the plates are in the device subcell: recursive region above holds them
            raise LayoutError(f"{drv_tanks.NAME}: no TopMetal1 plate under {name}")
        plate_bottom[name] = ty0 + hit[0].bottom * ly.dbu
    drops = {}
    for k in range(1, n):
        name = f"TK{k}"
        if name not in tk:
            raise LayoutError(f"{drv_tanks.NAME}: no tank {name}")
        xd = tx + tk[name].x
        drops[name] = xd
        yb = bus_y[name]
        dw = S.TANK_DROP_W / 2
        B("TopMetal1", xd - dw, yb - 0.63, xd + dw, plate_bottom[name] + 2.0)
        _vias(top, ly, "TopVia1", xd, yb, S.TANK_DROP_W, S.BUS_W)

    # ---- supplies of the macro: its TopMetal2 straps labelled VDD / VSS run to its right edge
    # (flow/driver/pdn.tcl); each goes on to a TopMetal1 riser beside the macro (TopVia2), the
    # riser reaches its bus (TopVia1)
    x_port = X_END + 4.0
    ports = {}
    tm1_right = _region(seq, ly, "TopMetal1").bbox().right * ly.dbu
    x_r = max(S.SEQ_SIDE, tm1_right) + 1.64 + 1.0 + 0.01
    risers = {"VSS": x_r, "VDD_DRV": x_r + 2.0 + 1.64 + 0.01}    # 2 um wide, TM1.b apart
    for net, ring in (("VSS", "VSS"), ("VDD_DRV", "VDD")):
        straps = [b for b in rings.get(ring, []) if b.width() > b.height() and abs(b.right - S.SEQ_SIDE) < 1e-3]
        if not straps:
            raise LayoutError(f"{drvseq.DESIGN}: no TopMetal2 strap labelled {ring} at its right edge")
        yb = bus_y[net]
        b = min(straps, key=lambda b: abs(b.center().y - yb))     # the strap nearest its bus
        xr, yh = risers[net], b.center().y
        B("TopMetal2", b.right - 1.0, b.bottom, xr + 1.0, b.top)
        B("TopMetal1", xr - 1.0, min(yh, yb) - 1.1, xr + 1.0, max(yh, yb) + 1.1)
        _vias(top, ly, "TopVia2", xr, yh, 2.0, b.height())
        _vias(top, ly, "TopVia1", xr, yb, 2.0, S.BUS_W)
        ports[net] = (x_port, yb)
    # ---- buses (Metal5), each from left of the rail rises to its last tap
    for net, yb in bus_y.items():
        xr = [X0 + s * W + (bx1 + bx2) / 2 for s in range(nsw + ndv) if S.level_net(s % (n + 1)) == net]
        if net in drops:
            xr.append(drops[net])
        if net in ports:
            xr.append(ports[net][0])
        B("Metal5", S.SEQ_SIDE + 0.6, yb - S.BUS_W / 2, max(xr) + 1.5, yb + S.BUS_W / 2)
    # ---- supply ports: Metal4 pads under the buses, Via4 onto them
    for net, (xp, yp) in ports.items():
        B("Metal4", xp - PORT / 2, yp - PORT / 2, xp + PORT / 2, yp + PORT / 2)
        _vias(top, ly, "Via4", xp, yp, PORT, S.BUS_W)
        top.shapes(ly.layer(*LAY["Metal4.text"])).insert(db.Text(net, db.Trans(u(xp), u(yp))))
        B("Metal4.pin", xp - PORT / 2, yp - PORT / 2, xp + PORT / 2, yp + PORT / 2)
    # ---- the macro's clk / rst_n: the driver's ports CLK / RST_N (labels on a Metal3 piece over the pin)
    for pin, port in (("clk", "CLK"), ("rst_n", "RST_N")):
        lname, b = pins[pin]
        B(lname, b.left, b.bottom, b.right, b.top)
        top.shapes(ly.layer(*LAY[lname + ".text"])).insert(db.Text(port, db.Trans(u(b.center().x), u(b.center().y))))
        B(lname + ".pin", b.left, b.bottom, b.right, b.top)

    path = Path(path or build_dir("gds") / f"{NAME}.gds")
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    opts.gds2_write_timestamps = False
    opts.select_cell(top.cell_index())
    ly.write(str(path), opts)
    bb = top.dbbox()
    m34 = db.Region()
    for lname in ("Metal3", "Metal4", "Via3"):
        m34 += _region(top, ly, lname)
    m34 -= db.Region(db.Box(u(ports["VSS"][0] - PORT), u(0), u(bb.right + 1), u(bb.top + 1)))   # the port pads
    mb = m34.bbox()
    info = {"name": NAME, "gds": str(path), "size_um": [round(bb.width(), 3), round(bb.height(), 3)],
            "origin_um": [round(bb.left, 3), round(bb.bottom, 3)],
            "row": {"x0": X0, "x_end": round(X_END, 3), "y": Y, "switches": nsw, "divider_switches": ndv,
                    "x_lines_end": round(X_LINES, 3), "switch_width": W},
            "divider_origin": [round(dx, 3), round(dy, 3)],
            "stub_end": [round(x_stub, 3), Y], "tracks": {ph: Y + y for ph, y in g["tracks"].items()},
            "m34_box": [mb.left * ly.dbu, mb.bottom * ly.dbu, mb.right * ly.dbu, mb.top * ly.dbu],
            "ports": {k: list(v) for k, v in ports.items()},
            "tanks_origin": [tx, ty0], "bus_y": bus_y, "seconds": round(time.monotonic() - t0, 1)}
    (build_dir("drvlayout") / "driver.json").write_text(json.dumps(info, indent=1))
    return path, info


# ------------------------------------------------------------------------------ netlist, checks
def sequencer_cdl() -> Path:
    """The sequencer's LVS netlist (ORFS write_cdl -include_fillers + the kit's stdcell CDL)."""
    from . import drvseq, orfs
    from .env import pdk_root
    kit = pdk_root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    return orfs.write_cdl(drvseq.final_odb(), [kit], build_dir("drvlayout", "seqcdl"), drvseq.DESIGN)


def pin_wrapper(seq_text: str) -> str:
    """The hand-written schematic instantiates the sequencer as gr_drvseq_pins, whose ports are in the
    order it states (clk rst_n en_n[0..] en_p[0..] start start_b VDD VSS); this wrapper maps them by
    NAME onto write_cdl's gr_drvseq (whose port order is ORFS's). Written from names only."""
    from .sim import ports_in
    from . import drvseq
    have = ports_in(seq_text, drvseq.DESIGN)
    if have is None:
        raise LayoutError(f"no .SUBCKT {drvseq.DESIGN} in the sequencer's netlist")
    nsw = len(T.PHASES) * (S.N_STEPS + 1)
    want = ["clk", "rst_n"] + [f"en_n[{s}]" for s in range(nsw)] + [f"en_p[{s}]" for s in range(nsw)] + \
        ["start", "start_b", "VDD", "VSS"]
    if sorted(have) != sorted(want):
        raise LayoutError(f"{drvseq.DESIGN}'s ports {sorted(set(have) ^ set(want))} differ from those "
                          f"{SCHEMATIC.name} expects")
    return f".SUBCKT gr_drvseq_pins {' '.join(want)}\nX0 {' '.join(have)} {drvseq.DESIGN}\n.ENDS\n"


def lvs_netlist(schematic: Path = None) -> Path:
    """One CDL for the kit's LVS: the sequencer's netlist, the pin wrapper, the switch's and the
    ladder's hand-written schematics and the driver's hand-written top level."""
    from .cells import drv_switch
    seq = sequencer_cdl().read_text()
    parts = [seq, pin_wrapper(seq), Path(drv_switch.__file__).with_suffix(".cdl").read_text(),
             TANKS_CDL.read_text(), DIVIDER_CDL.read_text(), Path(schematic or SCHEMATIC).read_text()]
    out = build_dir("drvlayout", "netlist") / f"{NAME}.cdl"
    out.write_text("\n".join(parts) + "\n")
    return out


def check_driver(gds: Path = None, tag="", what=("drc", "lvs"), schematic: Path = None):
    """Kit DRC (--no_density) and kit LVS of gr_driver; {check: Result}."""
    gds = Path(gds or build()[0])
    res = {}
    if "drc" in what:
        res["drc"] = checks.drc(gds, build_dir("drvlayout", f"drc{tag}"), NAME, mp=1)
    if "lvs" in what:
        res["lvs"] = checks.lvs_klayout(gds, lvs_netlist(schematic), NAME, build_dir("drvlayout", f"lvs{tag}"))
    return res


def clip(gds: Path, box, out: Path, name=NAME):
    """A flat copy of the window `box` (um) of a layout: the DRC of a damaged spot without the rest."""
    ly = db.Layout()
    ly.read(str(gds))
    src = ly.cell(name)
    ci = ly.clip(src.cell_index(), db.Box(*[u(v) for v in box]))
    c = ly.cell(ci)
    c.flatten(-1, True)
    c.name = f"{name}_clip"
    opts = db.SaveLayoutOptions()
    opts.select_cell(ci)
    opts.write_context_info = False
    ly.write(str(out), opts)
    return out, c.name


# ------------------------------------------------------------------------------ the tank ladder alone
def tanks_gds():
    return drv_tanks.write()


def check_divider(gds: Path = None, tag=""):
    """The start-up string alone: kit DRC (--no_density), kit LVS against its hand-written schematic,
    and the resistors the kit's LVS extracted [(w um, l um)] (from that run's netlist of the layout)."""
    import re
    gds = Path(gds or drv_divider.write())
    name = drv_divider.NAME
    run = build_dir("drvdiv", f"lvs{tag}")
    res = {"drc": checks.drc(gds, build_dir("drvdiv", f"drc{tag}"), name, mp=1),
           "lvs_klayout": checks.lvs_klayout(gds, DIVIDER_CDL, name, run)}
    ext = sorted(run.glob("*_extracted.cir"))
    text = ext[0].read_text() if ext else ""
    res["resistors"] = [(float(w), float(l)) for w, l in
                        re.findall(r"^R\S*\s+\S+\s+\S+\s+\S+\s+rppd\s+w=([\d.]+)u\s+l=([\d.]+)u", text, re.M)]
    return res


def check_tanks(gds: Path = None, tag=""):
    """Kit DRC (--no_density), kit LVS against the hand-written schematic, and the MIM area drawn
    (layer MIM 36/0). Magic + netgen is not used here: Magic writes each cmim with a property c=0
    that the schematic cannot match (netgen: "match uniquely with property errors"), so the kit's
    KLayout LVS is the LVS of the ladder."""
    gds = gds or tanks_gds()
    name = drv_tanks.NAME
    res = {"drc": checks.drc(gds, build_dir("drvtanks", f"drc{tag}"), name, mp=1),
           "lvs_klayout": checks.lvs_klayout(gds, TANKS_CDL, name, build_dir("drvtanks", f"lvs{tag}"))}
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(name)
    mim = db.Region(top.begin_shapes_rec(ly.layer(36, 0)))
    res["mim_um2"] = mim.area() * ly.dbu * ly.dbu
    bb = top.bbox()
    res["size_um"] = (bb.width() * ly.dbu, bb.height() * ly.dbu)
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m gilt_ramp.drvlayout", description=__doc__.split("\n\n")[0])
    ap.add_argument("what", choices=("build", "check"))
    ap.add_argument("--cores", type=int, default=2)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    path, info = build(cores=a.cores)
    log(f"drvlayout: {path} ({info['size_um'][0]:.1f} x {info['size_um'][1]:.1f} um) in {info['seconds']} s")
    if a.what == "build":
        return 0
    res = {}
    for k in ("drc", "lvs"):
        t1 = time.monotonic()
        res[k] = check_driver(path, what=(k,))[k]
        log(f"drvlayout: {k} {'ok' if res[k].ok else 'FAILED'}: {res[k].detail} ({time.monotonic() - t1:.0f} s)")
    log(f"drvlayout: done in {time.monotonic() - t0:.0f} s")
    return 0 if all(r.ok for r in res.values()) else 1


if __name__ == "__main__":
    sys.exit(main())

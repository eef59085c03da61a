"""The die's antenna gate load gr_antgate: one NMOS (the kit's sg13_lv_nmos, made by Magic's device
generator sg13g2::sg13_lv_nmos with its guard ring) whose gate is a phase pad's net and whose source,
drain and guard ring (the substrate tie) are VSS. Placed and wired with klayout.db.

Why (reports/die.md, DRC section): a phase net that reaches a pad carries the die's bond pad and its
bridge on TopMetal2 (5390 um2) and 8500 to 10300 um2 of metal in all. The only gates on it were the
sink boxes' phase-gated clears (0.30 x 0.13 um each, 2 or 4 a net). The kit's antenna deck
(rule_decks/antenna.drc) counts a net as diode-protected as soon as it holds more than 0.16 um2 of
source/drain diffusion (the pass gates' and the pad cell's diodes do), and then allows a fixed
cumulative metal-to-gate area ratio (Ant.e, 20000) whatever the diode's size: another diode does
not change the ratio; gate area does. GATE_UM2 of gate on each such net brings the ratio to about
2500 (the figures are in reports/die.md).

In the cell's own coordinates: one finger centred on the origin, gate contacts above and below
(the generator keeps its guard ring clear of the gate by pSD.j only with a contact row on both
ends), a Metal1 lead from the upper contacts across the guard ring's top side (drawn without
contacts or metal there) to a Via1 and the Metal2 pad labelled G above the ring; source and drain
run across in Metal1 onto the ring's sides, joined to its bottom side (label VSS).
Checked alone (kit DRC, kit LVS against the hand-written die_antgate.cdl beside this file) and in the
die (gr_core's LVS, the antenna deck).
"""
import os
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from gilt_ramp.env import build_dir, log, magicrc, tool

NAME = "gr_antgate"
DEVICE = "sg13_lv_nmos"
W, L, NF = 4.0, 1.0, 1          # um: finger width, gate length, fingers
GATE_UM2 = W * L * NF           # gate area (GatPoly over Activ) the deck counts
LAYERS = {"Activ": (1, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Via1": (19, 0),
          "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25)}
LEAD_W = 0.6                    # Metal1 lead / Via1 landing width
LAND_H = 0.5                    # landing height (Metal1 and Metal2 around one Via1)
RING_CLEAR = 0.3                # landing's distance above the guard ring's Activ


def u(x):
    return int(round(x * 1000))


def _device_gds() -> Path:
    out = build_dir("devices") / f"gr_dev_antgate_w{W:g}_l{L:g}_nf{NF}.gds"
    if out.exists():
        return out
    work = Path(tempfile.mkdtemp(prefix="antgate-", dir=out.parent))
    tmp = work / out.name
    script = work / "antgate.tcl"
    script.write_text("\n".join([
        f"set c [magic::gencell_makecell sg13g2::{DEVICE} w {W:g} l {L:g} nf {NF} guard 1 gtc 0 full_metal 0 "
        f"topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0]",
        "cellname rename $c gr_dev_antgate", "load gr_dev_antgate", f"gds write {tmp}", "quit -noprompt"]) + "\n")
    log("magic: generating the antenna gate load's NMOS")
    r = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                       capture_output=True, text=True, cwd=work, timeout=300)
    if not tmp.exists():
        raise RuntimeError(f"magic did not write {tmp}:\n{r.stdout[-1500:]}\n{r.stderr[-1500:]}")
    os.replace(tmp, out)
    for f in work.iterdir():
        f.unlink()
    work.rmdir()
    return out


def build(ly: db.Layout = None):
    """gr_antgate in `ly` (a new layout when None). Returns (layout, cell, info): info holds the
    Metal2 terminal G (x, y, um, in the cell) and the cell's extent."""
    ly = ly or db.Layout()
    ly.dbu = 0.001
    dev_path = _device_gds()
    src = db.Layout()
    src.read(str(dev_path))
    dev = ly.create_cell("gr_dev_antgate")
    dev.copy_tree(src.top_cell())
    for info in [src.get_info(i) for i in src.layer_indexes()]:
        if info.datatype in (25, 4) or (info.layer, info.datatype) == (189, 4):   # the generator's labels, boundary
            li = ly.find_layer(info.layer, info.datatype)
            if li is not None:
                dev.shapes(li).clear()
    top = ly.create_cell(NAME)
    top.insert(db.CellInstArray(dev.cell_index(), db.Trans()))

    def reg(name):
        return db.Region(dev.begin_shapes_rec(ly.layer(*LAYERS[name]))).merged()

    act = [p.bbox() for p in reg("Activ").each()]
    device = min(act, key=lambda b: b.area())        # the transistor's Activ (the ring's is the larger)
    ring = max(act, key=lambda b: b.area())
    gate_bar, strips, below, sides = None, [], [], []
    for p in reg("Metal1").each():
        b = p.bbox()
        if b.bottom >= device.top:
            gate_bar = b                             # the top gate contacts
        elif b.top <= device.bottom:
            below.append(b)                          # the bottom gate contacts, the ring's bottom side
        elif b.right <= device.left or b.left >= device.right:
            sides.append(b)
        else:
            strips.append(b)
    ring_bottom = min(below, key=lambda b: b.bottom) if below else None
    if gate_bar is None or len(below) != 2 or len(sides) != 2 or len(strips) != 2:
        raise RuntimeError(f"{dev_path.name}: unexpected Metal1 (gate bar {gate_bar}, {len(below)} below, "
                           f"{len(sides)} sides, {len(strips)} strips)")
    m1, v1, m2 = (ly.layer(*LAYERS[n]) for n in ("Metal1", "Via1", "Metal2"))
    left, right = min(sides, key=lambda b: b.left), max(sides, key=lambda b: b.left)
    # VSS: the ring's Metal1 bottom and sides joined, source and drain strips across onto the sides
    top.shapes(m1).insert(db.Box(left.left, ring_bottom.bottom, right.right, ring_bottom.top))
    for s in sides:
        top.shapes(m1).insert(db.Box(s.left, ring_bottom.bottom, s.right, s.top))
    for s in strips:
        side = left if s.left < left.right + (right.left - left.right) // 2 else right
        top.shapes(m1).insert(db.Box(min(s.left, side.left), s.bottom, max(s.right, side.right), s.top))
    # G: a Metal1 lead from the top gate contacts up across the ring's top side to a Via1 and its Metal2 pad
    cx = (gate_bar.left + gate_bar.right) // 2
    y0 = ring.top + u(RING_CLEAR)
    y1 = y0 + u(LAND_H)
    hw = u(LEAD_W) // 2
    top.shapes(m1).insert(db.Box(cx - hw, gate_bar.bottom, cx + hw, y1))
    top.shapes(m2).insert(db.Box(cx - hw, y0, cx + hw, y1))
    cy = (y0 + y1) // 2
    top.shapes(v1).insert(db.Box(cx - 95, cy - 95, cx + 95, cy + 95))
    top.shapes(ly.layer(*LAYERS["Metal2.pin"])).insert(db.Box(cx - hw, y0, cx + hw, y1))
    top.shapes(ly.layer(*LAYERS["Metal2.text"])).insert(db.Text("G", db.Trans(cx, cy)))
    vb = db.Box(left.left, ring_bottom.bottom, right.right, ring_bottom.top)
    top.shapes(ly.layer(*LAYERS["Metal1.pin"])).insert(vb)
    top.shapes(ly.layer(*LAYERS["Metal1.text"])).insert(db.Text("VSS", db.Trans(vb.center().x, vb.center().y)))
    bb = top.dbbox()
    info = {"G": (cx / 1000, cy / 1000), "lead_w": LEAD_W, "land": (y0 / 1000, y1 / 1000),
            "bbox": tuple(round(v, 3) for v in (bb.left, bb.bottom, bb.right, bb.top)), "gate_um2": GATE_UM2}
    return ly, top, info


def write(path: Path = None) -> Path:
    ly, top, _ = build()
    path = path or build_dir("gds") / f"{NAME}.gds"
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    opts.select_cell(top.cell_index())
    ly.write(str(path), opts)
    return path

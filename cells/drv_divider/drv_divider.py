"""The stepwise driver's start-up string: driver_spec.DIV_SEGMENTS equal P+ poly resistors (the kit's
rppd, made by Magic's device generator sg13g2::rppd: DIV_W x DIV_L each, side by side inside one
substrate guard ring), joined in series by Metal1 links at alternate ends, placed with klayout.db.

Node D0 is resistor 1's free end, Dk the link between resistors k and k + 1, DN resistor N's free
end. Each node has a Metal2 riser out of the top of the guard ring, labelled Dk on Metal2 at its
top end (driver_spec.DIV_RISER_TOP above the cell's origin, in the order the driver needs: D0's
riser is the longest). In the driver (gilt_ramp/drvlayout.py) D0 is switched to VSS, Dk to tank k
and DN to VDD_DRV while the sequencer's `start` is high. The guard ring is the substrate (VSS),
labelled VSS on Metal1. Not a row cell; checked on its own (gilt_ramp/drvlayout.check_divider:
kit DRC, kit LVS against drv_divider.cdl).
"""
import subprocess

import klayout.db as db

from gilt_ramp import driver_spec as S
from gilt_ramp.env import build_dir, log, magicrc, tool

NAME = "gr_drvdiv"
M1, M2, V1 = (8, 0), (10, 0), (19, 0)
GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
EXT_ENC = 0.18         # um, EXTBlock around the resistor's poly (kit Rppd.d; Magic's own rule: grow 180)
EXT_MERGE = 0.155      # um, EXTBlock merged across neighbouring resistors (Magic's rule: grow / shrink 155)
M1_TEXT, M2_TEXT = (8, 25), (10, 25)
M1_PIN, M2_PIN = (8, 2), (10, 2)
M1_ENC = 0.06         # um, Metal1 around the generator's end-contact bars (kit CntB.h1: 0.05)
RISER_W = 0.2          # um, Metal2 risers (kit M2 minimum 0.20)
V1_SIZE, V1_ENC = 0.19, 0.05


def _device_gds():
    n = S.DIV_SEGMENTS
    out = build_dir("devices") / f"gr_dev_rppd_w{S.DIV_W:g}_l{S.DIV_L:g}_nx{n}.gds"
    if out.exists():
        return out
    script = out.with_suffix(".tcl")
    tmp = out.with_suffix(".tmp.gds")
    script.write_text("\n".join([
        f"set c [magic::gencell_makecell sg13g2::{S.DIV_DEVICE} w {S.DIV_W:g} l {S.DIV_L:g} nx {n} m 1 guard 1 "
        "vias 0 doports 1]",
        "cellname rename $c gr_dev_rppd", "load gr_dev_rppd", f"gds write {tmp}", "quit -noprompt"]) + "\n")
    log(f"magic: generating the start-up string's {S.DIV_DEVICE} resistors")
    subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                   capture_output=True, text=True, cwd=out.parent, timeout=300)
    if not tmp.exists():
        raise RuntimeError(f"magic did not write {tmp}")
    tmp.rename(out)
    return out


def _ends(ly, dev):
    """{(i, 'top'|'bot'): DBox of the Metal1 end bar} of resistor i (left to right), from the
    generator's labels R1_i (top end) and R2_i (bottom end)."""
    li = ly.find_layer(*M1_TEXT)
    m1 = [s.dbbox() for s in dev.shapes(ly.find_layer(*M1)).each()]
    out = {}
    for s in dev.shapes(li).each():
        if not s.is_text() or not s.text.string.startswith("R"):
            continue
        side = "top" if s.text.string.startswith("R1_") else "bot"
        i = int(s.text.string.split("_")[1])
        p = db.DPoint(s.text.trans.disp.x * ly.dbu, s.text.trans.disp.y * ly.dbu)
        bars = [b for b in m1 if b.contains(p) and b.width() < 1.0]
        if len(bars) != 1:
            raise RuntimeError(f"{S.DIV_DEVICE}: no single Metal1 end bar under {s.text.string}")
        out[(i, side)] = bars[0]
    if len(out) != 2 * S.DIV_SEGMENTS:
        raise RuntimeError(f"{S.DIV_DEVICE}: {len(out)} end bars, want {2 * S.DIV_SEGMENTS}")
    return out


def nodes(ends):
    """[(x, y, side)] of nodes D0 .. DN: link k (between resistors k - 1 and k, k = 1 .. N - 1) at the
    top for odd k, the bottom for even k; D0 and DN the free ends."""
    n = S.DIV_SEGMENTS
    out = [(ends[(0, "bot")].center().x, ends[(0, "bot")].center().y, "bot")]
    for k in range(1, n):
        side = "top" if k % 2 else "bot"
        a, b = ends[(k - 1, side)], ends[(k, side)]
        out.append(((a.center().x + b.center().x) / 2, a.center().y, side))
    last = "bot" if (n - 1) % 2 else "top"        # resistor N's end that link N - 1 does not take
    e = ends[(n - 1, last)]
    out.append((e.center().x, e.center().y, last))
    return out


def build():
    """Returns (layout, top cell, {"tops": {node: (x, riser top y)}, "nodes": [(x, y, side) of D0 .. DN]})."""
    ly = db.Layout()
    ly.dbu = 0.001
    ly.read(str(_device_gds()))
    dev = ly.cell("gr_dev_rppd")
    top = ly.create_cell(NAME)
    top.insert(db.CellInstArray(dev.cell_index(), db.Trans()))
    u = lambda v: int(round(v * 1000))       # noqa: E731
    box = lambda layer, x1, y1, x2, y2: top.shapes(ly.layer(*layer)).insert(   # noqa: E731
        db.Box(u(min(x1, x2)), u(min(y1, y2)), u(max(x1, x2)), u(max(y1, y2))))
    # Magic's GDS output of this kit version draws the resistor body on PolyRes (128/0) but no
    # EXTBlock (111/0), which the kit's LVS needs to see a poly resistor (res_derivations.lvs:
    # polyres_mk = PolyRes & EXTBlock); it is added here by Magic's own rule for it (ihp-sg13g2-
    # cifout.tech, layer EXTBLOCK: the resistor's poly grown by 0.18 um, merged across 0.31 um gaps)
    pr = db.Region(dev.begin_shapes_rec(ly.find_layer(*POLYRES)))
    gp = db.Region(dev.begin_shapes_rec(ly.find_layer(*GATPOLY)))
    body = (pr + gp.interacting(pr.sized(1))).merged()
    ext = body.sized(u(EXT_ENC)).sized(u(EXT_MERGE)).sized(-u(EXT_MERGE))
    top.shapes(ly.layer(*EXTBLOCK)).insert(ext)
    ends = _ends(ly, dev)
    n = S.DIV_SEGMENTS
    for (i, side), e in ends.items():        # Metal1 around every end bar (the generator's is flush)
        box(M1, e.left - M1_ENC, e.bottom - M1_ENC, e.right + M1_ENC, e.top + M1_ENC)
    for k in range(1, n):                    # Metal1 links
        side = "top" if k % 2 else "bot"
        a, b = ends[(k - 1, side)], ends[(k, side)]
        box(M1, a.left - M1_ENC, a.bottom - M1_ENC, b.right + M1_ENC, a.top + M1_ENC)
    bb = dev.dbbox()
    guard_top = bb.top
    pts = nodes(ends)
    tops = {}
    for k, (x, y, side) in enumerate(pts):
        # Via1 on the node's Metal1, a Metal2 riser up past the guard ring to DIV_RISER_TOP - k pitches
        h = V1_SIZE / 2
        box(V1, x - h, y - h, x + h, y + h)
        box(M1, x - h - V1_ENC, y - h - V1_ENC, x + h + V1_ENC, y + h + V1_ENC)
        box(M2, x - RISER_W / 2, y - h - V1_ENC, x + RISER_W / 2, y + h + V1_ENC)
        yt = guard_top + S.DIV_RISER_TOP - k * S.DIV_RISER_PITCH
        box(M2, x - RISER_W / 2, y, x + RISER_W / 2, yt)
        top.shapes(ly.layer(*M2_TEXT)).insert(db.Text(f"D{k}", db.Trans(u(x), u(yt - 0.1))))
        box(M2_PIN, x - RISER_W / 2, yt - 0.2, x + RISER_W / 2, yt)
        tops[f"D{k}"] = (x, yt)
    # the guard ring (substrate tie) labelled VSS on its Metal1
    g = [s.dbbox() for s in dev.shapes(ly.find_layer(*M1)).each() if s.dbbox().width() > 1.0 and s.dbbox().bottom < bb.bottom + 0.5]
    if not g:
        raise RuntimeError(f"{S.DIV_DEVICE}: no guard ring found")
    gb = g[0]
    top.shapes(ly.layer(*M1_TEXT)).insert(db.Text("VSS", db.Trans(u(gb.center().x), u(gb.center().y))))
    box(M1_PIN, gb.center().x - 0.3, gb.bottom, gb.center().x + 0.3, gb.top)
    # the generator's own labels go: the cell labels its nets itself
    for lay in (M1_TEXT,):
        li = ly.find_layer(*lay)
        if li is not None:
            dev.shapes(li).clear()
    return ly, top, {"tops": tops, "nodes": pts}


def riser_tops(ly, cell):
    """{Dk: (x, y)} of the riser tops (the Metal2 labels) of a gr_drvdiv read back from its layout."""
    li = ly.find_layer(*M2_TEXT)
    return {s.text.string: (s.text.trans.disp.x * ly.dbu, s.text.trans.disp.y * ly.dbu + 0.1)
            for s in cell.shapes(li).each() if s.is_text()}


def write(path=None):
    ly, top, _ = build()
    path = path or build_dir("gds") / f"{NAME}.gds"
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    opts.gds2_write_timestamps = False
    ly.write(str(path), opts)
    return path

"""The stepwise driver's tank ladder: driver_spec.N_TANKS MIM capacitors (the kit's cmim, made by
Magic's device generator sg13g2::cap_cmim, TANK_SIDE square) in one row, placed with klayout.db.

Top plates (TopMetal1) are the tanks TK1 .. TK{N-1}, each labelled on TopMetal1; the bottom plates
(Metal5) are joined by a Metal5 bar along the row's lower edge and labelled VSS. Not a row cell (it
lies above the cell rows' Metal5 phase tracks' layer and has no template): it is checked on its
own (gilt_ramp/drvlayout.py: kit DRC, kit LVS against drv_tanks.cdl).
"""
import subprocess

import klayout.db as db

from gilt_ramp import driver_spec as S
from gilt_ramp.env import build_dir, log, magicrc, tool

NAME = "gr_drvtanks"
GAP = 3.0            # um between neighbouring bottom plates (Metal5 wide-metal spacing is far less)
BAR = 4.0            # um, Metal5 bar joining the bottom plates
M5, TM1 = (67, 0), (126, 0)
M5_TEXT, TM1_TEXT = (67, 25), (126, 25)
M5_PIN, TM1_PIN = (67, 2), (126, 2)


def _device_gds():
    out = build_dir("devices") / f"gr_dev_cmim{S.TANK_SIDE:g}.gds"
    if out.exists():
        return out
    script = out.with_suffix(".tcl")
    script.write_text("\n".join([
        f"set c [magic::gencell_makecell sg13g2::cap_cmim w {S.TANK_SIDE:g} l {S.TANK_SIDE:g} nx 1 ny 1]",
        f"cellname rename $c gr_dev_cmim", "load gr_dev_cmim", f"gds write {out}", "quit -noprompt"]) + "\n")
    log("magic: generating the tank cmim")
    subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                   capture_output=True, text=True, cwd=out.parent, timeout=300)
    if not out.exists():
        raise RuntimeError(f"magic did not write {out}")
    return out


def build():
    """Returns (layout, top cell)."""
    ly = db.Layout()
    ly.dbu = 0.001
    ly.read(str(_device_gds()))
    dev = ly.cell("gr_dev_cmim")
    # the generator's own labels and boundary are dropped: the ladder labels its nets itself
    for lay in (M5_TEXT, TM1_TEXT, (189, 4)):
        li = ly.find_layer(*lay)
        if li is not None:
            dev.shapes(li).clear()
    top = ly.create_cell(NAME)
    bb = dev.bbox()
    pitch = bb.width() + int(GAP * 1000)
    lm5, ltm1 = ly.layer(*M5), ly.layer(*TM1)
    lm5t, ltm1t = ly.layer(*M5_TEXT), ly.layer(*TM1_TEXT)
    bar_h = int(BAR * 1000)
    y0 = bar_h - bb.bottom          # devices sit on the bar
    for k in range(1, S.N_TANKS + 1):
        x = (k - 1) * pitch - bb.left
        top.insert(db.CellInstArray(dev.cell_index(), db.Trans(x, y0)))
        top.shapes(ltm1t).insert(db.Text(f"TK{k}", db.Trans(x, y0)))
        top.shapes(ly.layer(*TM1_PIN)).insert(db.Box(x - 1000, y0 - 1000, x + 1000, y0 + 1000))
        # bottom plate down to the bar
        top.shapes(lm5).insert(db.Box(x + bb.left, 0, x + bb.right, y0 + bb.bottom + 1000))
    width = (S.N_TANKS - 1) * pitch + bb.width()
    top.shapes(lm5).insert(db.Box(0, 0, width, bar_h))
    top.shapes(lm5t).insert(db.Text("VSS", db.Trans(width // 2, bar_h // 2)))
    top.shapes(ly.layer(*M5_PIN)).insert(db.Box(width // 2 - 1000, 0, width // 2 + 1000, bar_h))
    return ly, top


def write(path=None):
    ly, top = build()
    path = path or build_dir("gds") / f"{NAME}.gds"
    ly.write(str(path))
    return path

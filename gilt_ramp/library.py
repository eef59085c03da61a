"""Build the library's GDS: one file a cell, the whole library, and the DRC test structures
(each cell between two tap cells; the abutment array)."""
import os
import threading
from pathlib import Path

import klayout.db as db

from . import cells
from . import template as T
from .env import build_dir, log
from .compact import u


def cell_gds(name: str) -> Path:
    return build_dir("gds") / f"{name}.gds"


def _save(ly, path):
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    opts.gds2_write_timestamps = False   # byte-reproducible GDS
    ly.write(str(path), opts)
    return path


def build_cell(name: str) -> Path:
    """Generate one cell and write build/gds/<name>.gds. The file is written beside it under a name of
    this process and thread and moved into place whole: a reader (another thread, or a build running
    beside this one) never sees it half-written."""
    path = cell_gds(name)
    tmp = path.with_name(f".{name}.{os.getpid()}.{threading.get_ident()}.gds")
    cells.build(name).write(tmp)
    os.replace(tmp, path)
    return path


def build_all(names=None) -> Path:
    """Write every cell's GDS and build/gds/gilt_ramp.gds holding them all."""
    names = names or sorted(cells.CELLS)
    lib = db.Layout()
    lib.dbu = 0.001
    for n in names:
        path = build_cell(n)
        log(f"cell {n}: {path}")
        lib.read(str(path))
    return _save(lib, build_dir("gds") / "gilt_ramp.gds")


def _load_cells(ly, names):
    for n in names:
        p = cell_gds(n)
        if not p.exists():
            build_cell(n)
        ly.read(str(p))


def tap_context(names, top="gr_tapctx") -> tuple:
    """Every cell between two tap cells, one context per row band, bands 2 rows apart.
    Returns (gds path, {cell: (y_lo, y_hi) um of its band})."""
    ly = db.Layout()
    ly.dbu = 0.001
    _load_cells(ly, set(names) | {"gr_tap"})
    t = ly.create_cell(top)
    tap = ly.cell("gr_tap")
    H = u(T.ROW_HEIGHT)
    bands = {}
    for i, n in enumerate(names):
        y = i * 3 * H
        c = ly.cell(n)
        x = 0
        for cc in (tap, c, tap):
            t.insert(db.CellInstArray(cc.cell_index(), db.Trans(x, y)))
            x += cc.bbox_per_layer(ly.layer(*T.LAYERS["prBoundary"])).width()
        bands[n] = ((y - H) / 1000, (y + 2 * H) / 1000)
    path = _save(ly, build_dir("gds") / f"{top}.gds")
    return path, bands


def eulerian_sequence(names):
    """A sequence in which every ordered pair (a, b), a == b included, stands side by side once:
    an Eulerian circuit of the complete directed graph with loops (Hierholzer)."""
    out_edges = {a: list(names) for a in names}
    stack, seq = [names[0]], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            seq.append(stack.pop())
    return seq[::-1]


def abutment_array(names, row_width_um=300.0, top="gr_abut") -> Path:
    """Every cell beside every other cell: the Eulerian sequence cut into rows of about
    row_width_um, rows alternately flipped (MX) so that each cell has neighbours above and below
    sharing VDD or VSS; the last rows repeat the sequence with every cell mirrored (MY)."""
    ly = db.Layout()
    ly.dbu = 0.001
    _load_cells(ly, names)
    t = ly.create_cell(top)
    H = u(T.ROW_HEIGHT)
    seq = eulerian_sequence(list(names))
    pr = ly.layer(*T.LAYERS["prBoundary"])
    width = {n: ly.cell(n).bbox_per_layer(pr).width() for n in names}
    rows, row, w = [], [], 0
    for n in seq:
        row.append(n)
        w += width[n]
        if w >= u(row_width_um):
            rows.append(row)
            row, w = [], 0
    if row:
        rows.append(row)
    mirrored = [list(r) for r in rows]
    for k, (r, mirror) in enumerate([(r, False) for r in rows] + [(r, True) for r in mirrored]):
        flip = k % 2 == 1
        x = 0
        for n in r:
            c = ly.cell(n)
            wn = width[n]
            if not flip and not mirror:
                tr = db.Trans(db.Trans.R0, x, k * H)
            elif flip and not mirror:
                tr = db.Trans(db.Trans.M0, x, (k + 1) * H)
            elif not flip and mirror:
                tr = db.Trans(db.Trans.M90, x + wn, k * H)
            else:
                tr = db.Trans(db.Trans.R180, x + wn, (k + 1) * H)
            t.insert(db.CellInstArray(c.cell_index(), tr))
            x += wn
    return _save(ly, build_dir("gds") / f"{top}.gds")


def layout_png(gds: Path, out_name: str, width_px: int = 1600, lyp: Path = None) -> Path:
    """PNG of a layout (klayout.lay, all hierarchy levels, optional layer properties) in
    build/pictures/<out_name>.png, its height from the layout's aspect ratio."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if lyp is not None and Path(lyp).exists():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    bb = db.DBox()
    for top in view.active_cellview().layout().top_cells():
        bb += top.dbbox()
    out = build_dir("pictures") / f"{out_name}.png"
    view.save_image(str(out), width_px, max(200, int(width_px * bb.height() / max(bb.width(), 1e-3))))
    return out


def picture(name: str, width_px: int = 1600) -> Path:
    """PNG of a cell's layout in build/pictures/."""
    gds = cell_gds(name)
    if not gds.exists():
        build_cell(name)
    return layout_png(gds, name, width_px)

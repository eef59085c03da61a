"""Check a cell's GDS against the row template (template.py), independently of its generator.

Rules checked (each violation is one line of text):
  T1 boundary   prBoundary is (0, 0, W, ROW_HEIGHT) with W a multiple of SITE_WIDTH
  T2 rails      Metal1 covers the VSS rail [0,W] x [-RAIL/2, RAIL/2] and the VDD rail at H,
                labelled VSS and VDD
  T3 phases     the phase layer (Metal5) is exactly the four phase tracks: full width, stated
                y and width, each labelled with its phase name; nothing else on it
  T4 edges      Metal1..Metal5 stay within x in [0, W]; all metal within the row
                (y in [-RAIL/2, H + RAIL/2]), so a neighbouring row never shares a phase
  T5 wells      NWell covers [0, W] x [NWELL_BOTTOM, H]
  T6 vias       Via4 only on phase tracks; a CRL cell ties exactly two phases, the pair of its
                variant (template.PHASE_PAIRS[k] for a cell ..._pk), a pipeline end
                (template.PIPELINE_END_CELLS) all four; the retractile cells (one variant, p1) are
                CRL cells here: their rails on PHI1/PHI1B, and the output cell's supply cuts gated
                by that same pair (its window);
                a driver switch (cells/drv_switch) ties none: the four tracks pass through and
                its terminals are pins
  T7 Metal4     every merged Metal4 shape spans at most M4_MAX_ALONG along the row (rails reach
                their tracks across the row: vertical Metal4 routing tracks cross the cell)
"""
from pathlib import Path

import klayout.db as db

from . import template as T
from .compact import u


def _family(topcell):
    from . import cells
    try:
        return cells.family(topcell)
    except cells.UnknownCell:
        return None


def _variant(topcell):
    from . import cells
    try:
        return cells.variant(topcell)
    except cells.UnknownCell:
        return None


def _reg(ly, cell, name):
    r = db.Region(cell.begin_shapes_rec(ly.layer(*T.LAYERS[name])))
    r.merge()
    return r


def _texts(ly, cell, name):
    out = []
    it = cell.begin_shapes_rec(ly.layer(*T.LAYERS[name]))
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            out.append((s.text_string, s.text.transformed(it.trans()).trans.disp))
        it.next()
    return out


def check(gds: Path, topcell: str):
    """The violations (one line each); a layout that cannot be read is one (T0), never a pass."""
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        return [f"T0 cannot read {gds}: {str(e).splitlines()[0]}"]
    c = ly.cell(topcell)
    if c is None:
        return [f"T0 no cell {topcell} in {gds}"]
    errs = []
    H = u(T.ROW_HEIGHT)
    site = u(T.SITE_WIDTH)
    pr = _reg(ly, c, "prBoundary").bbox()
    W = pr.width()
    if pr.left != 0 or pr.bottom != 0 or pr.height() != H or W == 0 or W % site:
        errs.append(f"T1 boundary {pr} is not (0,0;W,{H}) with W a multiple of {site}")
    rw = u(T.RAIL_WIDTH) // 2
    m1 = _reg(ly, c, "Metal1")
    labels1 = _texts(ly, c, "Metal1.text")
    for net, y in (("VSS", 0), ("VDD", H)):
        rail = db.Region(db.Box(0, y - rw, W, y + rw))
        if not (rail - m1).is_empty():
            errs.append(f"T2 {net} rail not fully drawn on Metal1 at y={y / 1000}")
        if not any(t == net and rail.bbox().contains(p) for t, p in labels1):
            errs.append(f"T2 {net} rail not labelled")
    PL = T.PHASE_TRACK_LAYER
    m3 = _reg(ly, c, PL)
    tracks = db.Region()
    hw = u(T.PHASE_TRACK_WIDTH) // 2
    labels3 = _texts(ly, c, PL + ".text")
    for ph, y in T.PHASE_TRACK_Y.items():
        b = db.Box(0, u(y) - hw, W, u(y) + hw)
        tracks.insert(b)
        if not (db.Region(b) - m3).is_empty():
            errs.append(f"T3 phase track {ph} not full width at y={y}")
        if not any(t == ph and b.contains(p) for t, p in labels3):
            errs.append(f"T3 phase track {ph} not labelled {ph}")
    extra = m3 - tracks
    if not extra.is_empty():
        errs.append(f"T3 {PL} outside the phase tracks: {extra.bbox()}")
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        bb = _reg(ly, c, name).bbox()
        if bb.empty():
            continue
        if bb.left < 0 or bb.right > W:
            errs.append(f"T4 {name} outside the cell's width: {bb}")
        if bb.bottom < -rw or bb.top > H + rw:
            errs.append(f"T4 {name} outside the row: {bb}")
    nw = _reg(ly, c, "NWell")
    band = db.Region(db.Box(0, u(T.NWELL_BOTTOM), W, H))
    if not (band - nw).is_empty():
        errs.append("T5 NWell band not covering [0,W] x [NWELL_BOTTOM, H]")
    v2 = _reg(ly, c, "Via4")
    if not (v2 - tracks).is_empty():
        errs.append("T6 Via4 off the phase tracks")
    tied = sorted(ph for ph, y in T.PHASE_TRACK_Y.items()
                  if not (v2 & db.Region(db.Box(0, u(y) - hw, W, u(y) + hw))).is_empty())
    has_devices = not _reg(ly, c, "GatPoly").is_empty()
    if _family(topcell) == "drv_switch":
        if tied:
            errs.append(f"T6 driver switch tied to phases {tied}; its phase tracks must pass through")
    elif has_devices:
        pairs = [sorted(p) for p in T.PHASE_PAIRS.values()]
        variant = _variant(topcell)
        if variant in T.PHASE_PAIRS:
            pairs = [sorted(T.PHASE_PAIRS[variant])]
        if topcell.startswith(T.PIPELINE_END_CELLS):
            pairs = [sorted(T.PHASES)]
        if tied not in pairs:
            errs.append(f"T6 CRL cell tied to phases {tied}, not "
                        + (f"its variant's pair {pairs[0]}" if len(pairs) == 1 else "one of the template's pairs"))
    elif tied:
        errs.append(f"T6 device-free cell tied to phases {tied}")
    for poly in _reg(ly, c, "Metal4").each():
        bb = poly.bbox()
        if bb.width() > u(T.M4_MAX_ALONG):
            errs.append(f"T7 Metal4 runs {bb.width() / 1000} um along the row (> {T.M4_MAX_ALONG}): {bb}")
    return errs

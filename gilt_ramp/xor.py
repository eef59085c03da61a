"""XOR against the kit that sees near copies (issue 14, item 2).

Score of one of our cells against one sg13g2_stdcell cell: the matching area over the union,

    overlap = sum_L area(ours_L & kit_L) / sum_L area(ours_L | kit_L),  L in Activ, GatPoly, Metal1, Cont,

maximised over the 8 orientations of our cell (R0/90/180/270, each also mirrored) and over the
displacements that align the two cells. Displacements tried, per orientation:
  * corner alignment: each corner of our cell's box (prBoundary, else the extent of the four
    layers) onto each corner of the kit cell's box (16);
  * best overlap: the cross-correlation of the two cells' layer coverage maps (PIXEL_NM pixels,
    exact coverage from a 5 nm raster, all four layers summed, by FFT) gives the displacement of
    largest raster overlap over every translation; its PEAKS best peaks are then refined on the
    exact geometry by hill-climbing in GRID_NM steps (klayout Region AND areas).
Every score that decides is exact (klayout Region areas); the raster only proposes displacements.

Pairs are pruned by the bound overlap <= sum_L min(a_L, b_L) / sum_L max(a_L, b_L) (a, b: the
cells' layer areas): a pair whose bound is at most THRESHOLD cannot fail, and the largest score is
found by scoring pairs in decreasing bound until the bound falls below the best score.

A cell fails when its score against any kit cell exceeds THRESHOLD. The threshold and the two
numbers it rests on (the largest score of any of our cells, the smallest score of a real near
copy) are in reports/xor.md (`python -m gilt_ramp.xor report`).
"""
import sys
import time
from pathlib import Path

import numpy as np
import klayout.db as db

from . import template as T
from .env import REPO, pdk_root

LAYERS = ("Activ", "GatPoly", "Metal1", "Cont")
THRESHOLD = 0.55        # reports/xor.md: about midway between our largest score and the smallest near copy
PIXEL_NM = 80           # coarse raster for the correlation
GRID_NM = 5             # the kit's and our grid: exact raster and hill-climb step
PEAKS = 3               # correlation peaks refined per orientation
ORIENTS = [db.Trans(r, m, 0, 0) for m in (False, True) for r in range(4)]
REPORT = REPO / "reports" / "xor.md"


class Shapes:
    """One cell's merged regions on LAYERS (database units nm), their areas and its box."""

    def __init__(self, regions: dict, box: db.Box):
        self.regions = regions
        self.areas = {l: regions[l].area() for l in LAYERS}
        self.total = sum(self.areas.values())
        self.box = box

    @classmethod
    def of(cls, ly: db.Layout, cell: db.Cell):
        scale = ly.dbu / 0.001
        regs = {}
        for name in LAYERS:
            r = db.Region(cell.begin_shapes_rec(ly.layer(*T.LAYERS[name])))
            if abs(scale - 1) > 1e-9:
                r = r.transformed(db.ICplxTrans(scale))
            regs[name] = r.merged()
        pr = db.Region(cell.begin_shapes_rec(ly.layer(*T.LAYERS["prBoundary"])))
        box = pr.bbox() if not pr.is_empty() else db.Box()
        if box.empty():
            for r in regs.values():
                box += r.bbox()
        elif abs(scale - 1) > 1e-9:
            box = box.transformed(db.ICplxTrans(scale))
        return cls(regs, box)

    def transformed(self, t) -> "Shapes":
        return Shapes({l: r.transformed(t) for l, r in self.regions.items()}, self.box.transformed(t))


def bound(a: Shapes, b: Shapes) -> float:
    den = sum(max(a.areas[l], b.areas[l]) for l in LAYERS)
    return sum(min(a.areas[l], b.areas[l]) for l in LAYERS) / den if den else 0.0


def exact(a: Shapes, b: Shapes, dx: int, dy: int) -> float:
    """overlap of a moved by (dx, dy) nm with b."""
    t = db.Trans(dx, dy)
    inter = sum((a.regions[l].transformed(t) & b.regions[l]).area() for l in LAYERS)
    union = a.total + b.total - inter
    return inter / union if union else 0.0


def _raster(s: Shapes) -> tuple:
    """Coverage maps of the layers (array layer x row x column; PIXEL_NM pixels, exact from a
    GRID_NM raster: each pixel holds the fraction covered) and the origin (nm) of pixel (0, 0)."""
    k = PIXEL_NM // GRID_NM
    bb = db.Box()
    for r in s.regions.values():
        bb += r.bbox()
    if bb.empty():
        return np.zeros((len(LAYERS), 1, 1)), (0, 0)
    x0 = (bb.left // PIXEL_NM) * PIXEL_NM
    y0 = (bb.bottom // PIXEL_NM) * PIXEL_NM
    nx = -(-(bb.right - x0) // PIXEL_NM) * k
    ny = -(-(bb.top - y0) // PIXEL_NM) * k
    out = np.zeros((len(LAYERS), ny // k, nx // k))
    for n, l in enumerate(LAYERS):
        r = s.regions[l]
        fine = np.zeros((ny, nx), dtype=np.uint8)
        for poly in r.each():
            for tp in poly.decompose_trapezoids():
                b = tp.bbox()
                fine[(b.bottom - y0) // GRID_NM:(b.top - y0) // GRID_NM,
                     (b.left - x0) // GRID_NM:(b.right - x0) // GRID_NM] = 1
        out[n] = fine.reshape(ny // k, k, nx // k, k).sum(axis=(1, 3), dtype=np.float64)
    return out / (k * k), (x0, y0)


def _fast(n: int) -> int:
    """The smallest 2^a 3^b 5^c >= n (an FFT length numpy transforms fast)."""
    while True:
        m = n
        for p in (2, 3, 5):
            while m % p == 0:
                m //= p
        if m == 1:
            return n
        n += 1


class Oriented:
    """Our cell in the 8 orientations, each with its coverage maps; their FFTs are kept a size
    (one size holds the full correlation with kit cells of one size)."""

    def __init__(self, mine: Shapes):
        self.mine = mine
        self.views = []
        for t in ORIENTS:
            at = mine.transformed(t)
            ra, org = _raster(at)
            self.views.append((t, at, ra, org, {}))

    def coarse(self, kit: Shapes, kit_raster) -> list:
        """[(bound, approximate overlap, view index, [PEAKS displacements nm])] for each orientation,
        largest bound first. approximate: the cross-correlation of the coverage maps (every
        integer-pixel displacement), whose PEAKS best peaks seed the exact search. bound: no
        displacement at all in this orientation overlaps more (ours' coverage correlated with the
        kit's maps dilated by one pixel up and right: a displacement p pixels + r, 0 <= r < 1 pixel,
        moves a pixel of ours into at most the kit pixels p + {0, 1}^2)."""
        (rb, (bx, by)), dil = kit_raster[:2], kit_raster[2]
        out, ffts = [], {}
        for v, (t, at, ra, (ax, ay), cache) in enumerate(self.views):
            ha, wa = ra.shape[1:]
            size = (_fast(ha + dil.shape[1]), _fast(wa + dil.shape[2]))
            if size not in cache:
                cache[size] = np.fft.rfft2(ra[:, ::-1, ::-1].astype(np.float32), s=size)
            if size not in ffts:
                ffts[size] = (np.fft.rfft2(rb.astype(np.float32), s=size),
                              np.fft.rfft2(dil.astype(np.float32), s=size))
            fk, fd = ffts[size]
            # one correlation a layer, summed in the frequency domain: sum_L corr(ours_L, kit_L)
            corr = np.fft.irfft2((cache[size] * fk).sum(axis=0), s=size)[:ha + rb.shape[1] - 1, :wa + rb.shape[2] - 1]
            ub = float(np.fft.irfft2((cache[size] * fd).sum(axis=0), s=size).max()) * PIXEL_NM ** 2 * 1.0001
            ub = min(ub, sum(min(self.mine.areas[l], kit.areas[l]) for l in LAYERS))
            top = np.argpartition(corr, -PEAKS * 20, axis=None)[-PEAKS * 20:]
            top = top[np.argsort(corr.flat[top])[::-1]]
            peaks = []
            for idx in top:
                i, j = divmod(int(idx), corr.shape[1])
                d = ((j - wa + 1) * PIXEL_NM + bx - ax, (i - ha + 1) * PIXEL_NM + by - ay)
                if all(abs(d[0] - e[0]) > PIXEL_NM or abs(d[1] - e[1]) > PIXEL_NM for e in peaks):
                    peaks.append(d)
                if len(peaks) == PEAKS:
                    break
            inter = float(corr.flat[top[0]]) * PIXEL_NM ** 2
            total = self.mine.total + kit.total
            out.append((ub / (total - ub) if total > ub else 1.0, inter / (total - inter) if total > inter else 1.0,
                        v, peaks))
        return sorted(out, key=lambda o: (o[0], o[1]), reverse=True)

    def exact(self, kit: Shapes, coarse: list, floor: float) -> tuple:
        """(overlap, orientation, displacement nm): the best exact score, at the box-corner
        alignments and at the peaks refined, of every orientation whose bound exceeds the floor
        (raised by each score found)."""
        best = (0.0, None, None)
        kb = kit.box
        kc = [(kb.left, kb.bottom), (kb.left, kb.top), (kb.right, kb.bottom), (kb.right, kb.top)]
        for ub, _, v, peaks in sorted(coarse, key=lambda o: o[1], reverse=True):
            if ub <= max(floor, best[0]):
                continue
            t, at = self.views[v][:2]
            ab = at.box
            cands = {(x - u, y - w) for x, y in kc for u, w in
                     [(ab.left, ab.bottom), (ab.left, ab.top), (ab.right, ab.bottom), (ab.right, ab.top)]}
            got = max((exact(at, kit, *d), d) for d in cands)
            for d in peaks:
                got = _climb(at, kit, d, got)
            if got[0] > best[0]:
                best = (got[0], str(t), got[1])
        return best


def _climb(a: Shapes, b: Shapes, d, best):
    """Hill-climb the exact score from displacement d, in steps of half a pixel down to GRID_NM."""
    cur = exact(a, b, *d)
    step = PIXEL_NM // 2
    while step >= GRID_NM:
        nbrs = [(d[0] + i * step, d[1] + j * step) for i in (-1, 0, 1) for j in (-1, 0, 1) if i or j]
        s, n = max((exact(a, b, *n), n) for n in nbrs)
        if s > cur:
            cur, d = s, n
        else:
            step //= 2
    return max(best, (cur, d))


def _kit_raster(s: Shapes) -> tuple:
    """The kit cell's coverage maps, their origin, and the maps dilated one pixel up and right
    (binary: any coverage), one pixel of margin below and left."""
    rb, org = _raster(s)
    occ = np.pad(rb > 0, ((0, 0), (1, 1), (1, 1)))
    dil = occ[:, :-1, :-1] | occ[:, 1:, :-1] | occ[:, :-1, 1:] | occ[:, 1:, 1:]
    return rb, org, dil


# ------------------------------------------------------------------------------ the kit
_KIT = None


def kit_gds() -> Path:
    return pdk_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def kit_cells() -> dict:
    """{name: (Shapes, raster)} of every sg13g2_stdcell cell, read once a process."""
    global _KIT
    if _KIT is None:
        ly = db.Layout()
        ly.read(str(kit_gds()))
        _KIT = {}
        for c in ly.each_cell():
            if c.name.startswith("sg13g2_"):
                s = Shapes.of(ly, c)
                _KIT[c.name] = (s, _kit_raster(s))
    return _KIT


def cell_shapes(gds: Path, topcell: str) -> Shapes:
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(topcell)
    if c is None:
        raise ValueError(f"no cell {topcell} in {gds}")
    return Shapes.of(ly, c)


def against_kit(gds: Path, topcell: str, stop_at: float = None) -> dict:
    """Scores of one cell against every kit cell. Pairs whose area bound is at most the floor are
    skipped; the others get the raster bound and estimate of all 8 orientations, and those whose
    bound exceeds the floor are scored exactly, largest estimate first. floor: the best exact score
    so far (stop_at None: the largest score is found), or stop_at (the check: is any score above
    it?). Returns the best (overlap, kit cell, orientation, displacement), the number of pairs past
    the area bound and scored exactly, and the largest raster bound of a pair not scored."""
    mine = cell_shapes(gds, topcell)
    kit = kit_cells()
    ori = Oriented(mine)
    floor0 = 0.0 if stop_at is None else stop_at
    coarse = []
    for name, (s, r) in kit.items():
        if bound(mine, s) > floor0:
            c = ori.coarse(s, r)
            coarse.append((max(o[1] for o in c), max(o[0] for o in c), name, c))
    coarse.sort(reverse=True)
    best, n_exact, left = (0.0, None, None, None), 0, 0.0
    for _, ub, name, c in coarse:
        floor = max(best[0], floor0)
        if ub <= floor:
            left = max(left, ub)
            continue
        sc, o, d = ori.exact(kit[name][0], c, floor)
        n_exact += 1
        if sc > best[0]:
            best = (sc, name, o, d)
        if stop_at is not None and best[0] > stop_at:
            break
    return {"overlap": best[0], "kit_cell": best[1], "orient": best[2], "disp_nm": best[3],
            "coarse": len(coarse), "exact": n_exact, "bound_left": left}


def check(gds: Path, topcell: str):
    """(ok, detail): fails when the cell matches a kit cell over more than THRESHOLD of the union,
    and when there is nothing to compare (an unreadable GDS, no such cell, no shape on LAYERS): a
    check that cannot run fails."""
    try:
        mine = cell_shapes(gds, topcell)
    except (RuntimeError, ValueError, OSError) as e:
        return False, f"not checked: cannot read {topcell} from {gds}: {str(e).splitlines()[0]}"
    if mine.total == 0:
        return False, f"not checked: {topcell} in {gds} has no shape on {', '.join(LAYERS)}"
    r = against_kit(gds, topcell, stop_at=THRESHOLD)
    if r["overlap"] > THRESHOLD:
        return False, (f"near copy of {r['kit_cell']}: {100 * r['overlap']:.1f} % of the union matches "
                       f"({r['orient']}, moved {r['disp_nm']} nm; limit {100 * THRESHOLD:.0f} %)")
    return True, f"no near copy of any of {len(kit_cells())} kit cells (limit {100 * THRESHOLD:.0f} %)"


# ------------------------------------------------------------------------------ report
NEAR_COPIES = ("exact copy", "mirrored copy", "copy + one Metal1 square", "copy, one shape moved 5 nm",
               "copy + tie strip")
REPORT_KIT_CELLS = ("sg13g2_nand2_1", "sg13g2_inv_1", "sg13g2_dfrbp_1")


def near_copy(kind: str, kit_cell: str, as_name: str) -> Path:
    from . import mutate
    fn = {"exact copy": mutate.copy_kit_cell, "mirrored copy": mutate.mirrored_kit_copy,
          "copy + one Metal1 square": mutate.kit_copy_plus_metal1_square,
          "copy, one shape moved 5 nm": mutate.kit_copy_shape_moved,
          "copy + tie strip": mutate.kit_copy_plus_tie_strip}[kind]
    return fn(kit_gds(), kit_cell, as_name)


def _largest(job):
    what, a, b, c = job
    if what == "ours":
        from . import library
        return against_kit(library.build_cell(a), a)
    return against_kit(near_copy(b, a, c), c)


def _check_time(names):
    from . import library
    gds = {n: library.build_cell(n) for n in names}
    t0 = time.monotonic()
    kit_cells()
    t_kit = time.monotonic() - t0
    t1 = time.monotonic()
    for n in names:
        check(gds[n], n)
    return t_kit, time.monotonic() - t1


def measure(names=None, jobs=2) -> dict:
    """The largest score of each of our cells and of each near copy (all pairs that could beat the
    best, exactly), in `jobs` processes; and the time the check (xor.check) takes on all cells in
    one process, kit read included."""
    from concurrent.futures import ProcessPoolExecutor
    from . import cells
    names = names or sorted(cells.CELLS)
    jobs_ = [("ours", n, None, n) for n in names]
    jobs_ += [("copy", k, kind, f"gr_copy{i}") for i, (k, kind) in
              enumerate((k, kind) for k in REPORT_KIT_CELLS for kind in NEAR_COPIES)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        res = list(pool.map(_largest, jobs_))
    ours = {j[1]: r for j, r in zip(jobs_, res) if j[0] == "ours"}
    copies = {(j[1], j[2]): r for j, r in zip(jobs_, res) if j[0] == "copy"}
    t_kit, t_check = _check_time(names)
    return {"ours": ours, "copies": copies, "t_kit": t_kit, "t_check": t_check}


def report(m=None) -> Path:
    m = m or measure()
    worst = max(m["ours"].items(), key=lambda kv: kv[1]["overlap"])
    least = min(m["copies"].items(), key=lambda kv: kv[1]["overlap"])
    lines = ["# XOR against sg13g2_stdcell: near copies", "",
             "Generated by `python -m gilt_ramp.xor report` (method: gilt_ramp/xor.py docstring). Score of a cell "
             "against a kit cell: the area where both have Activ, GatPoly, Metal1 or Cont over the area where "
             "either has, at the best of the 8 orientations and of the aligning displacements (box corners onto box "
             "corners, and the best-overlap displacement from an FFT cross-correlation refined on the exact "
             "geometry in 5 nm steps).", "",
             f"- Largest score of any of our cells: **{100 * worst[1]['overlap']:.1f} %** "
             f"({worst[0]} vs {worst[1]['kit_cell']}).",
             f"- Smallest score of a real near copy: **{100 * least[1]['overlap']:.1f} %** "
             f"({least[0][1]} of {least[0][0]}).",
             f"- Threshold: a cell fails above **{100 * THRESHOLD:.0f} %** (xor.THRESHOLD): about the midpoint of the "
             f"two ({50 * (worst[1]['overlap'] + least[1]['overlap']):.1f} %): a copy must lose "
             f"{(1 - THRESHOLD) / (1 - least[1]['overlap']):.1f}x what a tie strip costs it before it passes, and our "
             f"largest score must grow {THRESHOLD / worst[1]['overlap']:.1f}x before a cell fails.",
             "- Pruning: a pair is scored exactly only while its raster bound (an upper bound of the score at any "
             "displacement, see the module docstring) exceeds the best score so far; the scores are exact "
             "(klayout Region areas) at the displacements tried.",
             f"- Runtime of the check (xor.check, one process): kit read and rasterised once {m['t_kit']:.1f} s; "
             f"all {len(m['ours'])} cells {m['t_check']:.1f} s.", "",
             "Per cell: the kit cell of largest score, the pairs past the area bound (bounded on the raster), "
             "the pairs scored exactly, and the largest raster bound of a pair left unscored (at most the best "
             "score, so no pair left could score more).", "",
             "| our cell | best kit cell | score % | raster pairs | exact pairs | largest bound left % |",
             "|---|---|---|---|---|---|"]
    for n, r in sorted(m["ours"].items()):
        lines.append(f"| {n} | {r['kit_cell'] or '-'} | {100 * r['overlap']:.1f} | {r['coarse']} | {r['exact']} | "
                     f"{100 * r['bound_left']:.1f} |")
    lines += ["", "Near copies (gilt_ramp/mutate.py) of kit cells:", "",
              "| kit cell | near copy | best kit cell | score % |", "|---|---|---|---|"]
    for (k, kind), r in m["copies"].items():
        lines.append(f"| {k} | {kind} | {r['kit_cell']} | {100 * r['overlap']:.1f} |")
    REPORT.write_text("\n".join(lines) + "\n")
    return REPORT


if __name__ == "__main__":
    if sys.argv[1:] != ["report"]:
        print("usage: python -m gilt_ramp.xor report", file=sys.stderr)
        sys.exit(2)
    print(report())

"""Run the library's checks, independent jobs side by side, and keep the results.

`check_library()` builds every cell and runs, in parallel:
  * the kit's DRC and its antenna deck on every cell placed between two tap cells (one layout,
    markers mapped back to the cell whose band they fall in) and on the abutment array;
  * LVS of every cell with the kit's KLayout deck and with Magic + netgen against its
    hand-written schematic (tap and fill cells: the device-free check);
  * the XOR against every sg13g2_stdcell cell, and the template checker.
Results go to build/check/results.json; `report()` turns them into reports/cells.md.
"""
import json
import os
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import klayout.db as db

from . import cells, checks, library, template_check
from . import template as T
from .env import REPO, build_dir, log

RESULTS = "results.json"


def schematic(name: str) -> Path:
    return cells.schematic(name)


def device_free(name: str) -> bool:
    return cells.family(name) in ("tap", "fill")


def lvs_cell(name: str, gds: Path = None, out: Path = None, cdl: Path = None) -> dict:
    """Both LVS tools on one cell; returns {'klayout': Result, 'netgen': Result}. cdl: another
    schematic than the cell's hand-written one (e.g. a damaged copy, gilt_ramp/mutate.py)."""
    gds = gds or library.cell_gds(name)
    out = out or build_dir("lvs", name)
    cdl = Path(cdl) if cdl else schematic(name)
    if device_free(name):
        return {"klayout": checks.devicefree(gds, name, out / "klayout"),
                "netgen": checks.lvs_netgen(gds, cdl, name, out / "netgen", device_free=True)}
    return {"klayout": checks.lvs_klayout(gds, cdl, name, out / "klayout"),
            "netgen": checks.lvs_netgen(gds, cdl, name, out / "netgen")}


def drc_in_context(names, tag="tapctx", mp=1, deck="drc"):
    """DRC (deck 'drc': the kit's main deck; 'antenna': its antenna deck) of every named cell
    between two taps; returns {cell: Result}."""
    gds, bands = library.tap_context(names, top=f"gr_{tag}")
    if deck == "antenna":
        r = checks.antenna(gds, build_dir("antenna") / tag, topcell=f"gr_{tag}")
    else:
        r = checks.drc(gds, build_dir("drc", tag), topcell=f"gr_{tag}", mp=mp)
    per = {n: [] for n in names}
    for rule, box, cell in r.items:
        if cell in per:                  # a marker inside a library cell (deep mode: local coordinates)
            per[cell].append(rule)
            continue
        y = box.center().y               # a marker in the context's top cell: the band it falls in
        for n, (lo, hi) in bands.items():
            if lo <= y < hi:
                per[n].append(rule)
    out = {}
    for n in names:
        rules = per[n]
        counts = {k: rules.count(k) for k in set(rules)}
        ok = r.detail != "" and not rules and (r.ok or bool(r.items))
        if not r.items and not r.ok:     # the run itself failed
            ok = False
        out[n] = checks.Result(ok, "clean" if ok else (", ".join(f"{k}: {v}" for k, v in sorted(counts.items()))
                                                      or r.detail), counts)
    return out


def check_library(names=None, jobs=None, only=None):
    """only: None (everything) or one of 'drc', 'lvs'."""
    names = names or sorted(cells.CELLS)
    jobs = jobs or max(2, os.cpu_count() or 2)
    t0 = time.time()
    log(f"building {len(names)} cells; {jobs} parallel jobs")
    library.build_all(names)
    abut = library.abutment_array(names)
    results = {n: {} for n in names}
    timing = {}

    def timed(label, fn, *a, **k):
        t = time.time()
        r = fn(*a, **k)
        timing[label] = round(time.time() - t, 1)
        return r

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {}
        if only in (None, "drc"):
            futs[pool.submit(timed, "drc tap context", drc_in_context, names)] = ("drc", None)
            futs[pool.submit(timed, "drc abutment array", checks.drc, abut, build_dir("drc", "abut"),
                             "gr_abut", min(4, jobs))] = ("abut", None)
            futs[pool.submit(timed, "antenna tap context", drc_in_context, names, "tapctx", 1,
                             "antenna")] = ("antenna", None)
            futs[pool.submit(timed, "antenna abutment array", checks.antenna, abut,
                             build_dir("antenna") / "abut", "gr_abut")] = ("abut_antenna", None)
        if only in (None, "lvs"):
            for n in names:
                futs[pool.submit(timed, f"lvs {n}", lvs_cell, n)] = ("lvs", n)
        abut_result = checks.Result(True, "not run")
        abut_antenna = checks.Result(True, "not run")
        for f in as_completed(futs):
            kind, n = futs[f]
            r = f.result()
            if kind == "drc":
                for cn, res in r.items():
                    results[cn]["drc"] = res
                log(f"drc (between taps): {sum(x.ok for x in r.values())}/{len(r)} cells clean")
            elif kind == "antenna":
                for cn, res in r.items():
                    results[cn]["antenna"] = res
                log(f"antenna (between taps): {sum(x.ok for x in r.values())}/{len(r)} cells clean")
            elif kind == "abut_antenna":
                abut_antenna = r
                log(f"antenna (abutment array): {r.detail} ({r.seconds:.0f} s)")
            elif kind == "abut":
                abut_result = r
                log(f"drc (abutment array): {r.detail}")
            else:
                results[n]["lvs_klayout"] = r["klayout"]
                results[n]["lvs_netgen"] = r["netgen"]
                log(f"lvs {n}: klayout {r['klayout'].detail}; netgen {r['netgen'].detail}")
    for n in names:
        results[n]["xor"] = checks.xor_kit(library.cell_gds(n), n)
        errs = template_check.check(library.cell_gds(n), n)
        results[n]["template"] = checks.Result(not errs, "; ".join(errs) or "ok")
    summary = {"cells": {}, "abutment": {"ok": abut_result.ok, "detail": abut_result.detail},
               "abutment_antenna": {"ok": abut_antenna.ok, "detail": abut_antenna.detail},
               "timing_s": timing, "total_s": round(time.time() - t0, 1)}
    for n in names:
        info = cell_info(n)
        info.update({k: {"ok": v.ok, "detail": v.detail} for k, v in results[n].items()})
        for k in CHECKS:
            info.setdefault(k, {"ok": None, "detail": "not run"})
        summary["cells"][n] = info
    (build_dir("check") / RESULTS).write_text(json.dumps(summary, indent=1, sort_keys=True))
    return summary


def cell_info(name):
    ly = db.Layout()
    ly.read(str(library.cell_gds(name)))
    c = ly.cell(name)
    pr = db.Region(c.begin_shapes_rec(ly.layer(*T.LAYERS["prBoundary"]))).bbox()
    gate = db.Region(c.begin_shapes_rec(ly.layer(*T.LAYERS["GatPoly"])))
    act = db.Region(c.begin_shapes_rec(ly.layer(*T.LAYERS["Activ"])))
    channels = (gate & act).merged()
    return {"width_um": pr.width() / 1000, "height_um": pr.height() / 1000,
            "area_um2": round(pr.width() * pr.height() / 1e6, 3),
            "gates": channels.count(), "devices": cells.build(name).n_devices}


CHECKS = ("drc", "antenna", "lvs_klayout", "lvs_netgen", "xor", "template")


def report(summary=None) -> Path:
    if summary is None:
        summary = json.loads((build_dir("check") / RESULTS).read_text())
    lines = ["# gilt-ramp cells", "",
             f"Generated by `make report` from one run of every check (row height {T.ROW_HEIGHT} um, "
             f"site {T.SITE_WIDTH} um). DRC: the kit's run_drc.py --no_density on the cell between two "
             "tap cells. Antenna: the kit's antenna deck (run_drc.py --antenna_only) on the same context. LVS: the kit's KLayout deck and Magic + netgen against the hand-written schematic "
             "(tap/fill: no device extracted, pins on separate nets, netgen pin lists equal). XOR: no near copy of any sg13g2_stdcell cell "
             "(Activ, GatPoly, Metal1, Cont; gilt_ramp/xor.py, reports/xor.md). Template: gilt_ramp/template_check.py.", "",
             "| cell | width um | area um2 | devices | DRC | antenna | LVS KLayout | LVS netgen | XOR | template |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for n, c in sorted(summary["cells"].items()):
        st = lambda k: {True: "pass", False: "FAIL", None: "not run"}[c.get(k, {}).get("ok")]
        lines.append(f"| {n} | {c['width_um']:.2f} | {c['area_um2']:.2f} | {c['devices']} | "
                     + " | ".join(st(k) for k in CHECKS) + " |")
    # first generation (one diffusion island a device, row 5.04 um; reports/cells.md of 2026-12-16
    # before the compact cells), measured on its own GDS: the comparison issue 13 asks for
    first = {"gr_crlbuf": (15.36, 77.41), "gr_crlinv": (15.36, 77.41), "gr_crlnand2": (27.36, 137.89)}
    lines += ["", "Second generation (compact) against the first:", "",
              "| cell | area um2 now | area um2 first generation | ratio |", "|---|---|---|---|"]
    for base, (_, a0) in first.items():
        now = summary["cells"].get(f"{base}_p1")
        if now:
            lines.append(f"| {base}_pK | {now['area_um2']:.2f} | {a0:.2f} | {now['area_um2'] / a0:.2f} |")
    # the retractile cells of issue 17 on the first-generation row (H 5.04 um), as the adder used them
    # before the compact cells (the same devices): width x 5.04 um of their generated GDS
    first_r = {"gr_rbuf_p1": (11.04, 55.64), "gr_rxor2_p1": (18.24, 91.93), "gr_rmaj3_p1": (26.88, 135.48),
               "gr_rin_p1": (13.92, 70.16), "gr_rout_p1": (13.44, 67.74)}
    for name, (_, a0) in first_r.items():
        now = summary["cells"].get(name)
        if now:
            lines.append(f"| {name} | {now['area_um2']:.2f} | {a0:.2f} | {now['area_um2'] / a0:.2f} |")
    ab = summary["abutment"]
    lines += ["", f"Abutment array (every ordered pair of cells side by side, rows flipped and mirrored): "
              f"DRC {'clean' if ab['ok'] else 'FAIL: ' + ab['detail']}"
              + (f"; antenna {'clean' if summary['abutment_antenna']['ok'] else 'FAIL: ' + summary['abutment_antenna']['detail']}"
                 if "abutment_antenna" in summary else "") + ".", ""]
    cs = summary["cells"]
    if "gr_crlbuf_p1" in cs and "gr_crlnand2_p1" in cs:
        from . import figures
        lines.append(figures.table({"13.buf_area": round(cs["gr_crlbuf_p1"]["area_um2"], 2),
                                    "13.nand2_area": round(cs["gr_crlnand2_p1"]["area_um2"], 2),
                                    "17.crl_xor2_cells": sum(n.startswith("gr_crlxor2_") for n in cs)}))
    path = REPO / "reports" / "cells.md"
    path.write_text("\n".join(lines))
    return path

"""Every cell: kit DRC and antenna deck between taps, abutment array, LVS (KLayout and netgen), XOR, template."""
import pytest

from gilt_ramp import cells

NAMES = sorted(cells.CELLS)


@pytest.mark.parametrize("check", ["drc", "antenna", "lvs_klayout", "lvs_netgen", "xor", "template"])
@pytest.mark.parametrize("cell", NAMES)
def test_cell(library_results, cell, check):
    r = library_results["cells"][cell][check]
    assert r["ok"], f"{cell} {check}: {r['detail']}"


def test_abutment_array_drc_clean(library_results):
    r = library_results["abutment"]
    assert r["ok"], r["detail"]


def test_abutment_array_antenna_clean(library_results):
    r = library_results["abutment_antenna"]
    assert r["ok"], r["detail"]


def test_crl_cells_have_the_papers_device_counts(library_results):
    for n, c in library_results["cells"].items():
        fam = cells.family(n)
        want = {"crl_buf": 20, "crl_inv": 20, "crl_nand2": 36, "crl_sink": 20, "crl_maj3": 84,
                "drv_switch": 4,                 # driver switch: one column, 2 NMOS + 2 PMOS in parallel
                # retractile (SET networks only): the hand-written schematics' devices
                "rbuf": 12, "rxor2": 28, "rmaj3": 44, "rin": 14, "rout": 10}.get(fam, 0)
        if n.startswith(("gr_crlbuf2_", "gr_crlinv2_")):
            want = 36      # every pass gate drawn as two columns

        assert c["devices"] == want, n


# ---------------------------------------------------------------- the reports of this run (issue 23)
def test_cells_report_is_this_runs(library_results):
    """reports/cells.md is what `make report` writes from this run of every check."""
    from gilt_ramp import reportcheck, run
    probs = reportcheck.equal_problems("reports/cells.md", run.REPORT.read_text(), run.report_text(library_results))
    assert probs == [], probs


def test_damaged_cells_report_is_caught(library_results):
    from gilt_ramp import reportcheck, run
    text = run.report_text(library_results)
    bad = "".join(l for l in text.splitlines(keepends=True) if not l.startswith("| gr_rout_p1 |"))
    assert reportcheck.equal_problems("reports/cells.md", bad, text)
    row = next(l for l in text.splitlines() if l.startswith("| gr_crlnand2_p1 |"))
    cols = row.split(" | ")
    cols[2] = f"{float(cols[2]) + 1:.2f}"                     # area 1 um2 more
    assert reportcheck.equal_problems("reports/cells.md", text.replace(row, " | ".join(cols)), text)


def test_antenna_report_rows_are_this_runs(library_results):
    """reports/antenna.md's rows of the cells between taps (their number and result) and of the
    abutment array are this run's."""
    from gilt_ramp import antenna
    probs = antenna.report_problems(antenna.REPORT.read_text(), library_results)
    assert probs == [], "run `make antenna`: " + "; ".join(probs)


def test_damaged_antenna_report_is_caught(library_results):
    """A report of an earlier library (28 cells), and one showing a failing cell clean."""
    from gilt_ramp import antenna
    text = antenna.REPORT.read_text()
    row = antenna.cells_rows(library_results)[0]
    assert row in text
    bad = text.replace(row, row.replace(f"| {len(NAMES)} |", "| 28 |"))
    assert any("this run" in p for p in antenna.report_problems(bad, library_results))
    failing = {**library_results, "cells": {**library_results["cells"], "gr_crlinv_p3": {
        **library_results["cells"]["gr_crlinv_p3"], "antenna": {"ok": False, "detail": "Ant.b: 1"}}}}
    assert any("FAIL: gr_crlinv_p3: Ant.b: 1" in p for p in antenna.report_problems(text, failing))


@pytest.fixture(scope="module")
def xor_now(library_results):
    """Each cell's layout digest, and the full scores of the cheap cells (tap and fill, ~1 s in all)."""
    from gilt_ramp import library, xor
    digests = {n: xor.digest(library.cell_gds(n), n) for n in NAMES}
    rescored = {n: xor.against_kit(library.cell_gds(n), n) for n in NAMES if cells.family(n) in ("tap", "fill")}
    return digests, rescored


def test_xor_report_describes_these_cells(xor_now):
    """reports/xor.md (`make xor-report`): one row for every library cell, each scored on the cell's
    layout as built here (digest of its Activ, GatPoly, Metal1, Cont), with the code's scoring
    parameters and kit; the tap and fill rows scored again here and equal."""
    from gilt_ramp import xor
    digests, rescored = xor_now
    assert rescored
    probs = xor.report_problems(xor.REPORT.read_text(), digests, rescored)
    assert probs == [], "run `make xor-report`: " + "; ".join(probs)


def test_damaged_xor_report_is_caught(xor_now):
    """A cell's row missing, a score changed, a cell redrawn since the report (the NAND2's inner strap
    cut, gilt_ramp/mutate.py), another threshold."""
    from gilt_ramp import library, mutate, xor
    digests, rescored = xor_now
    text = xor.REPORT.read_text()
    bad = "".join(l for l in text.splitlines(keepends=True) if not l.startswith("| gr_rxor2_p1 |"))
    assert any("no row gr_rxor2_p1" in p for p in xor.report_problems(bad, digests, rescored))
    row = next(l for l in text.splitlines() if l.startswith("| gr_tap |"))
    cols = row.split(" | ")
    cols[2] = f"{float(cols[2]) - 0.5:.1f}"
    assert any("the report says '| gr_tap" in p for p in xor.report_problems(text.replace(row, " | ".join(cols)),
                                                                            digests, rescored))
    cut = mutate.cut_inner_node_layout(library.cell_gds("gr_crlnand2_p1"), "gr_crlnand2_p1")
    redrawn = {**digests, "gr_crlnand2_p1": xor.digest(cut, "gr_crlnand2_p1")}
    assert any("gr_crlnand2_p1 was scored on another layout" in p for p in xor.report_problems(text, redrawn, rescored))
    bad = text.replace(xor.scoring_line(), xor.scoring_line().replace("threshold 55 %", "threshold 60 %"))
    assert any("other parameters" in p for p in xor.report_problems(bad, digests, rescored))

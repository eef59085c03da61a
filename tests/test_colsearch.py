"""The column-order search of gilt_ramp/colsearch.py (issue 17 item 1, reports/crl_xor2.md): its model
admits the library's own drawings, finds the XOR2 form that the row holds, and finds no drawing of
the paper's XOR2 form (SET and RESET twins on shared nodes) on the template as it is."""
import pytest

from gilt_ramp import cells, colsearch
from gilt_ramp.compact import Block


def drawing(elements):
    return [(list(e.gates), list(e.inner), list(e.outer)) if isinstance(e, Block) else "C" for e in elements]


def maj3_problem():
    def half(rail, m1, m2, y, pre, comp):
        s = "B" if comp else ""
        return [(pre + "A" + s, rail, m1), (pre + "B" + s, m1, y), (pre + "C" + s, m1, y), (pre + "B" + s, rail, m2),
                (pre + "C" + s, m2, y)]
    inner = sum((half("TOP", a, b, y, r, c) for r in ("", "R") for a, b, y, c in
                 (("M1", "M2", "Y_N", 0), ("M5", "M6", "YB_N", 1))), [])
    outer = sum((half("BOT", a, b, y, r, c) for r in ("", "R") for a, b, y, c in
                 (("M3", "M4", "Y_P", 0), ("M7", "M8", "YB_P", 1))), [])
    return colsearch.Problem(inner, outer)


def test_model_admits_the_library_drawings():
    """Every rule of the model is one the engine enforces: the drawings the engine built pass it."""
    from gilt_ramp.cells import crl_maj3, crl_xor2
    p = maj3_problem()
    assert colsearch._admit(drawing(crl_maj3.elements()), p, colsearch._gates(p))
    p = colsearch.problem("unshared")
    assert colsearch._admit(drawing(crl_xor2.elements()), p, colsearch._gates(p))


def test_model_rejects_a_drawing_the_engine_rejects():
    """gr_crlxor2's two blocks with the clamps at the end instead of between them: Y and YB then run
    the whole cell beside both networks' inner nodes; neither the model nor the engine has a drawing."""
    from gilt_ramp.cells import crl_xor2
    p = colsearch.problem("unshared")
    s, c, r = drawing(crl_xor2.elements())
    bad = [s, r, c]
    assert not colsearch._admit(bad, p, colsearch._gates(p))
    cell, err = colsearch.engine_try("gr_crlxor2_p1", bad, 1, crl_xor2.INPUTS + crl_xor2.OUTPUTS)
    assert cell is None and "no assignment of bar tracks" in err


@pytest.mark.parametrize("indep", [False, True])
def test_no_drawing_of_the_papers_xor2(indep):
    best, st, _ = colsearch.run_case("shared", {"indep": indep})
    assert best is None and st.nodes > 1000


def test_the_papers_xor2_fits_without_the_joins_or_with_two_more_bars():
    """So it is the bars with the two join tracks that leave no order (not a fault of the model)."""
    assert colsearch.run_case("shared", {"joins": False})[0] is not None
    assert colsearch.run_case("shared", {"max_bars": 8})[0] is not None


def test_unshared_xor2_found_and_built():
    best, _, _ = colsearch.run_case("unshared", {})
    assert best is not None and best[0] == 2
    cell, els = colsearch.engine_try("gr_crlxor2_p1", best[1], 1, cells.crl_xor2.INPUTS + cells.crl_xor2.OUTPUTS)
    assert cell is not None and cell.W == 9120
    c = cells.build("gr_crlxor2_p1")
    assert (c.W, c.n_devices) == (9120, 52) and "gr_crlxor2_p1" not in cells.CELLS

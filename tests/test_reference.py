"""Reference designs from the kit's static cells (issue 7): ORFS layouts DRC- and LVS-clean with
the kit's decks, and the extracted register chain passing every bit stream in tests/cases at tt/27 C.

One ORFS build per design per session (module-scoped fixture; reused from build/reference when
its inputs are unchanged)."""
import pytest

from gilt_ramp import reference as R


@pytest.fixture(scope="module")
def built():
    return R.build(R.DESIGNS)


@pytest.fixture(scope="module")
def drc_results(built):
    return R.drc(R.DESIGNS)


@pytest.fixture(scope="module")
def lvs_results(built):
    return R.lvs(R.DESIGNS)


@pytest.fixture(scope="module")
def chain_results(built):
    R.pex(R.DESIGNS)
    out = {}
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=R.ncores()) as pool:
        futs = {c.stem: pool.submit(R.sim_chain, c, "tt", 27) for c in R.cases()}
        for name, f in futs.items():
            out[name] = f.result()
    return out


@pytest.mark.parametrize("design", R.DESIGNS)
def test_layout_uses_kit_cells_only(built, design):
    masters = built[design]["masters"]
    assert masters and all(m.startswith("sg13g2_") for m in masters), masters
    if design == "reg_chain":
        assert masters.get("sg13g2_dfrbpq_1") == 8 and masters.get("sg13g2_buf_2") == 1, masters
    else:
        assert masters.get("sg13g2_nand2_1") == 1 and masters.get("sg13g2_inv_1") == 16, masters


@pytest.mark.parametrize("design", R.DESIGNS)
def test_drc_clean(drc_results, design):
    r = drc_results[design]
    assert r["ok"] and not r["counts"], r["detail"]


@pytest.mark.parametrize("design", R.DESIGNS)
def test_lvs_clean(lvs_results, design):
    r = lvs_results[design]
    assert r["ok"], r["detail"]


def test_cases_present():
    assert {c.stem for c in R.cases()} >= {"zeros", "ones", "alternating", "walking_one", "prbs64"}


@pytest.mark.parametrize("case", [c.stem for c in R.cases()])
def test_chain_stream_tt27(chain_results, case):
    r = chain_results[case]
    assert r["ok"], f"{case}: expected {r['expected']}\n got      {r['got']}\n wrong bits {r['errors']}"
    assert r["e_bit_stage_j"] and r["e_bit_stage_j"] > 0

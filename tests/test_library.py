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

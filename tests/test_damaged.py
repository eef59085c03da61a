"""Damaged copies of freshly generated cells are caught by the check meant for them, and the
intact originals pass the same check."""
import pytest

from gilt_ramp import checks, library, mutate, run, template_check, xor
from gilt_ramp.env import build_dir

CELL = "gr_crlnand2_p1"


def test_metal1_spacing_cut_caught_by_kit_drc():
    """The damaged copy runs in the very folder where the intact cell's clean report lies
    (issue 14: a verdict is read from its own run only); then a malformed GDS in the same folder,
    which writes no report, is no result rather than the clean one left there."""
    g = library.build_cell(CELL)
    folder = build_dir("tests", "drc_same_folder")
    assert checks.drc(g, folder, CELL).ok
    clean = {f.name: f.read_bytes() for f in folder.glob("*.lyrdb")}
    assert any(n.endswith("_full.lyrdb") for n in clean)
    bad = checks.drc(mutate.metal1_spacing_cut(g, CELL), folder, CELL)
    assert not bad.ok and bad.counts.get("M1.b", 0) >= 1, bad.detail
    for name, data in clean.items():            # the intact cell's clean reports back in place
        (folder / name).write_bytes(data)
    broken = build_dir("tests") / "drc_malformed.gds"
    broken.write_bytes(g.read_bytes()[:200])
    r = checks.drc(broken, folder, CELL)
    assert not r.ok, r.detail


def test_only_contact_removed_caught_by_both_lvs():
    """Both LVS tools on the damaged copy in the folder where the intact cell just passed (its
    'PASS (netlists match)' log and netgen's 'match uniquely' lie there until the next run)."""
    g = library.build_cell(CELL)
    folder = build_dir("tests", "lvs_same_folder")
    ok = run.lvs_cell(CELL, g, folder)
    assert ok["klayout"].ok and ok["netgen"].ok, (ok["klayout"].detail, ok["netgen"].detail)
    res = run.lvs_cell(CELL, mutate.remove_only_contact(g, CELL), folder)
    assert not res["klayout"].ok, res["klayout"].detail
    assert not res["netgen"].ok, res["netgen"].detail


@pytest.mark.parametrize("kind", xor.NEAR_COPIES)
def test_kit_cell_near_copy_caught_by_xor(kind):
    """Exact, mirrored, + one Metal1 square, one shape moved 5 nm, + tie strip: each a near copy
    of sg13g2_nand2_1 (gilt_ramp/mutate.py), caught by the XOR check the library runs."""
    r = checks.xor_kit(xor.near_copy(kind, "sg13g2_nand2_1", "gr_crlnand2_p1"), "gr_crlnand2_p1")
    assert not r.ok and "sg13g2_nand2_1" in r.detail, r.detail


def test_moved_phase_track_caught_by_template_checker():
    g = library.build_cell(CELL)
    assert template_check.check(g, CELL) == []
    errs = template_check.check(mutate.move_phase_track(g, CELL), CELL)
    assert any(e.startswith("T3") for e in errs), errs


def test_metal4_bus_along_the_row_caught_by_template_checker():
    g = library.build_cell(CELL)
    assert template_check.check(g, CELL) == []
    errs = template_check.check(mutate.metal4_bus(g, CELL), CELL)
    assert any(e.startswith("T7") for e in errs), errs


def test_retractile_cell_on_another_pair_caught_by_template_checker():
    """The retractile buffer drawn with its rails on PHI2/PHI2B but named gr_rbuf_p1 (T6: a cell _pk
    ties its variant's pair)."""
    g = library.build_cell("gr_rbuf_p1")
    assert template_check.check(g, "gr_rbuf_p1") == []
    errs = template_check.check(mutate.drawn_on_other_pair("gr_rbuf_p1", 2), "gr_rbuf_p1")
    assert any(e.startswith("T6") for e in errs), errs


def test_shorted_tap_pins_caught_by_devicefree_check():
    g = library.build_cell("gr_tap")
    assert run.lvs_cell("gr_tap", g, build_dir("tests", "tap_ok"))["klayout"].ok
    r = run.lvs_cell("gr_tap", mutate.short_phase_tracks(g, "gr_tap"), build_dir("tests", "tap_short"))
    assert not r["klayout"].ok and "PHI1" in r["klayout"].detail


def test_swapped_inputs_caught_by_both_lvs():
    g = library.build_cell("gr_crlbuf_p2")
    res = run.lvs_cell("gr_crlbuf_p2", mutate.swap_pin_labels(g, "gr_crlbuf_p2"), build_dir("tests", "lvs_swap"))
    assert not res["klayout"].ok, res["klayout"].detail
    assert not res["netgen"].ok, res["netgen"].detail


def test_inner_node_cut_caught_by_both_lvs():
    g = library.build_cell(CELL)
    res = run.lvs_cell(CELL, mutate.cut_inner_node_layout(g, CELL), build_dir("tests", "lvs_cut"))
    assert not res["klayout"].ok, res["klayout"].detail
    assert not res["netgen"].ok, res["netgen"].detail


import pytest  # noqa: E402


@pytest.mark.parametrize("cell", ["gr_crlbuf_p1", "gr_crlinv_p3", "gr_crlnand2_p2"])
def test_antenna_plate_on_gate_input_caught_by_kit_antenna_deck(cell):
    g = library.build_cell(cell)
    assert checks.antenna(g, build_dir("tests", f"ant_intact_{cell}"), cell).ok
    bad = checks.antenna(mutate.antenna_plate(g, cell), build_dir("tests", f"ant_plate_{cell}"), cell)
    assert not bad.ok and any(k.startswith("Ant.b") for k in bad.counts), bad.detail


@pytest.mark.parametrize("cell,a,b", [("gr_rxor2_p1", "B_N", "BB_N"), ("gr_crlmaj3_p1", "C_N", "CB_N")])
def test_swapped_joined_gate_labels_caught_by_both_lvs(cell, a, b):
    """Cells whose gate signals sit on several columns (joined on the gate-join tracks): the labels
    of an input's true and complement n wires exchanged; the intact cell passes in the same folder."""
    g = library.build_cell(cell)
    folder = build_dir("tests", f"lvs_swap_{cell}")
    ok = run.lvs_cell(cell, g, folder)
    assert ok["klayout"].ok and ok["netgen"].ok, (ok["klayout"].detail, ok["netgen"].detail)
    res = run.lvs_cell(cell, mutate.swap_pin_labels(g, cell, a, b), folder)
    assert not res["klayout"].ok, res["klayout"].detail
    assert not res["netgen"].ok, res["netgen"].detail

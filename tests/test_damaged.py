"""Damaged copies of freshly generated cells are caught by the check meant for them, and the
intact originals pass the same check."""
from gilt_ramp import checks, library, mutate, run, template_check
from gilt_ramp.env import build_dir, pdk_root

CELL = "gr_crlnand2_p1"


def test_metal1_spacing_cut_caught_by_kit_drc():
    g = library.build_cell(CELL)
    assert checks.drc(g, build_dir("tests", "drc_intact"), CELL).ok
    bad = checks.drc(mutate.metal1_spacing_cut(g, CELL), build_dir("tests", "drc_cut"), CELL)
    assert not bad.ok and bad.counts.get("M1.b", 0) >= 1, bad.detail


def test_only_contact_removed_caught_by_both_lvs():
    g = library.build_cell(CELL)
    res = run.lvs_cell(CELL, mutate.remove_only_contact(g, CELL), build_dir("tests", "lvs_nocont"))
    assert not res["klayout"].ok, res["klayout"].detail
    assert not res["netgen"].ok, res["netgen"].detail


def test_kit_cell_copy_caught_by_xor():
    kit = pdk_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    r = checks.xor_kit(mutate.copy_kit_cell(kit, "sg13g2_nand2_1", "gr_crlnand2_p1"), "gr_crlnand2_p1")
    assert not r.ok and "sg13g2_nand2_1" in r.detail


def test_moved_phase_track_caught_by_template_checker():
    g = library.build_cell(CELL)
    assert template_check.check(g, CELL) == []
    errs = template_check.check(mutate.move_phase_track(g, CELL), CELL)
    assert any(e.startswith("T3") for e in errs), errs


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

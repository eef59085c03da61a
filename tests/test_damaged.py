"""Damaged copies of freshly generated cells are caught by the check meant for them, and the
intact originals pass the same check. Damaged copies of the hand-written schematics (issue 25: one
device just past the W/L tolerance of the kit's netgen setup, two ports exchanged in a subcircuit's
.SUBCKT line) are caught by LVS alone, both tools, against the intact layout."""
import subprocess
import sys

import pytest

from gilt_ramp import cells, checks, library, mutate, run, template_check, xor
from gilt_ramp.env import REPO, build_dir, fresh_run_dir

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


# ------------------------------------------------------------------ damaged hand-written schematics (issue 25)
def positional_cells():
    """(family, cell, subcircuit) for every cell family (the library's and the study's) whose
    hand-written schematic instantiates a subcircuit of its own by position: the family's first cell
    whose .SUBCKT does so."""
    out, seen = [], set()
    for n in list(cells.CELLS) + list(cells.STUDY):
        fam = cells.family(n)
        if fam in seen:
            continue
        pos = mutate.positional_subckts(cells.schematic(n))
        sub = next((s for s, users in pos.items() if any(p.lower() == n.lower() for p, _ in users)), None)
        if sub:
            out.append((fam, n, sub))
            seen.add(fam)
    return out


POSITIONAL = positional_cells()


def test_every_schematic_with_a_positional_subcircuit_is_damaged():
    """Every cells/*/*.cdl that instantiates one of its own subcircuits by position belongs to a family
    the test below damages (a new family, or a schematic outside the cells the library knows, shows
    here)."""
    have = {f for f, _, _ in POSITIONAL}
    want = {p.parent.name for p in sorted((REPO / "cells").glob("*/*.cdl")) if mutate.positional_subckts(p)}
    assert want and want <= have, sorted(want - have)


@pytest.mark.parametrize("family,cell,subckt", POSITIONAL, ids=[f for f, _, _ in POSITIONAL])
def test_damaged_schematic_caught_by_lvs_alone(family, cell, subckt):
    """The intact layout against (a) the hand-written schematic (must pass), (b) a copy with one device
    of the subcircuit (one with no parallel partner, so no merge hides it) 1.2 x the tolerance of the
    kit's netgen setup wider (even families) or longer (odd ones): 1 % -> 1.2 %, (c) a copy with that
    subcircuit's first two NMOS-gate ports exchanged in its .SUBCKT line; all in the same run folder.
    Each damaged copy must be a mismatch of both tools, netgen's for (b) a property error; and a copy
    0.8 x the tolerance off passes netgen, so (b) is just past the tolerance the setup states."""
    cdl = cells.schematic(cell)
    param = "wl"[[f for f, _, _ in POSITIONAL].index(family) % 2]
    device = mutate.lone_devices(cdl, subckt, param)[0]
    tol = checks.netgen_tolerance(mutate.device_model(cdl, device, subckt), param)
    a, b = mutate.nmos_gate_ports(cdl, subckt)[:2]
    g = library.build_cell(cell)
    folder = build_dir("tests", f"lvs_schematic_{cell}")
    res = run.lvs_cell(cell, g, folder)
    assert res["klayout"].ok and res["netgen"].ok, (res["klayout"].detail, res["netgen"].detail)
    sized = mutate.schematic_device_scaled(cdl, device, 1 + 1.2 * tol, param, subckt)
    res = run.lvs_cell(cell, g, folder, sized)
    assert not res["klayout"].ok, f"{device} {param} x{1 + 1.2 * tol:g}: KLayout {res['klayout'].detail}"
    assert not res["netgen"].ok and "property errors" in res["netgen"].detail, \
        f"{device} {param} x{1 + 1.2 * tol:g}: netgen {res['netgen'].detail}"
    within = mutate.schematic_device_scaled(cdl, device, 1 + 0.8 * tol, param, subckt)
    r = checks.lvs_netgen(g, within, cell, folder / "netgen")
    assert r.ok, f"{device} {param} x{1 + 0.8 * tol:g} (inside the tolerance): netgen {r.detail}"
    swapped = mutate.schematic_ports_swapped(cdl, subckt, a, b)
    res = run.lvs_cell(cell, g, folder, swapped)
    assert not res["klayout"].ok, f"{subckt} {a}<->{b}: KLayout {res['klayout'].detail}"
    assert not res["netgen"].ok, f"{subckt} {a}<->{b}: netgen {res['netgen'].detail}"


SHARED_CASE = REPO.parent / "shared" / "cases" / "c-lvs-damage" / "make_damaged.py"


def test_shared_case_c_lvs_damage():
    """The shared case as it stands (../shared/cases/c-lvs-damage, beside the clone as CI puts it):
    its two damaged copies of crl_nand2.cdl (MS3N 1.2 % wider; A_N and B_N exchanged in
    gr_crlnand2_core's .SUBCKT line), each through `gilt-ramp lvs gr_crlnand2_p1 --schematic F` on the
    freshly built layout: both tools a mismatch, exit 1; the intact schematic passes (exit 0) in the
    same run folder."""
    if not SHARED_CASE.is_file():
        pytest.fail(f"{SHARED_CASE} not found: CI puts the shared cases beside the clone (../shared); "
                    "this case must run")
    out = fresh_run_dir(build_dir("tests", "c-lvs-damage"))
    r = subprocess.run([sys.executable, str(SHARED_CASE), "cells/crl_nand2/crl_nand2.cdl", str(out),
                        "--device", "MS3N", "--w-scale", "1.012", "--subckt", "gr_crlnand2_core",
                        "--swap", "A_N", "B_N"], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr

    def lvs(*extra):
        p = subprocess.run([sys.executable, "-m", "gilt_ramp.cli", "lvs", CELL, *extra], cwd=REPO,
                           capture_output=True, text=True)
        print(p.stdout)
        return p.returncode, [l for l in p.stdout.splitlines() if l.startswith(f"{CELL}: LVS ")]

    code, lines = lvs()
    assert code == 0 and len(lines) == 2 and all(": pass" in l for l in lines), lines
    for name in ("w_past_tolerance.cdl", "ports_swapped.cdl"):
        code, lines = lvs("--schematic", str(out / name))
        assert code == 1 and len(lines) == 2 and all(": FAIL" in l for l in lines), (name, lines)

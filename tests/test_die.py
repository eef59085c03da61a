"""The shuttle test die (issue 8): build, kit cells as delivered, core LVS, pad connections, and a
damaged copy for each way the pad check can fail (a cut via, a short); the kit's antenna deck on the
phase pads' nets, with the antenna gate loads removed as its damaged copy. The kit's DRC of the whole
die (~8-11 min on 2 cores) does not fit CI's budget beside the Liberty regeneration: `make die-drc`.
The build includes the stepwise driver: on a clean clone its sequencer goes through ORFS here (73-84 s
on 2 cores, cached by its inputs; tests/test_driver.py then reuses it)."""
from pathlib import Path

import klayout.db as db
import pytest

from gilt_ramp import checks, die
from gilt_ramp.cells import die_antgate
from gilt_ramp.env import build_dir, pdk_root


@pytest.fixture(scope="module")
def built():
    return die.build(with_picture=False)


@pytest.fixture(scope="module")
def layout(built):
    ly = db.Layout()
    ly.read(built["gds"])
    return ly


def test_size_and_pads(built, layout):
    top = layout.cell("gr_die")
    assert built["die_um"] == die.DIE
    assert abs(top.dbbox().width() - die.DIE) < 1e-3 and abs(top.dbbox().height() - die.DIE) < 1e-3
    assert len(built["pads"]) == 32
    names = [p["name"] for p in built["pads"]]
    assert len(set(names)) == 32
    kinds = {p["cell"] for p in built["pads"]}
    assert "sg13g2_IOPadAnalog" in kinds
    for ph in die.PHASES:
        for n in (ph, "E_" + ph):
            assert next(p for p in built["pads"] if p["name"] == n)["cell"] == "sg13g2_IOPadAnalog"
    counts = {}
    for inst in top.each_inst():
        counts[inst.cell.name] = counts.get(inst.cell.name, 0) + 1
    assert counts["sg13g2_Corner"] == 4
    assert counts["gr_bondpad"] == 32
    assert counts["sealring"] == 1


def test_kit_io_cells_as_delivered(layout):
    """Every sg13g2_io cell in the die equals the kit's (same name, same shapes on every layer)."""
    kit = db.Layout()
    kit.read(str(pdk_root() / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"))
    used = {i.cell.name for i in layout.cell("gr_die").each_inst() if i.cell.name.startswith("sg13g2_")}
    assert used
    for name in used:
        a, b = layout.cell(name), kit.cell(name)
        assert b is not None, name
        for li in kit.layer_indexes():
            info = kit.get_info(li)
            la = layout.find_layer(info)
            ra = db.Region(a.begin_shapes_rec(la)) if la is not None else db.Region()
            rb = db.Region(b.begin_shapes_rec(li))
            assert (ra ^ rb).is_empty(), f"{name} differs from the kit on {info}"


def test_core_lvs(built):
    r = checks.lvs_klayout(Path(built["core_gds"]), Path(built["core_cdl"]), "gr_core",
                           build_dir("tests", "die_core_lvs"))
    assert r.ok, r.detail


def test_pad_connections(built):
    ok, lines = die.connectivity(Path(built["gds"]))
    assert ok, "\n".join(l for l in lines if l.startswith("FAIL"))
    assert sum(l.startswith("ok") for l in lines) >= 40


def _damaged(built, tag, edit):
    src = Path(built["gds"])
    ly = db.Layout()
    ly.read(str(src))
    edit(ly, ly.cell("gr_core"))
    out = build_dir("tests", "die_damaged") / f"gr_die_{tag}.gds"
    ly.write(str(out))
    return out


def test_damaged_cut_via_caught(built):
    """Remove the Via2 of the X8_N pad stub: the output pad no longer reaches the chain."""
    layer, x, y = built["pad_terms"]["X8_N"]

    def edit(ly, core):
        v2 = ly.layer(*die.L["Via2"])
        p = db.Point(die.u(x), die.u(y))
        gone = [s for s in core.shapes(v2).each() if s.bbox().contains(p)]
        assert gone
        for s in gone:
            core.shapes(v2).erase(s)
    ok, lines = die.connectivity(_damaged(built, "cutvia", edit))
    assert not ok
    assert any(l.startswith("FAIL X8_N") for l in lines)


def test_damaged_short_caught(built):
    """A Metal2 bridge between the X0_N and X0_BN pad stubs: reported as a short."""
    _, xa, ya = built["pad_terms"]["X0_N"]
    _, xb, yb = built["pad_terms"]["X0_BN"]

    def edit(ly, core):
        core.shapes(ly.layer(*die.L["Metal2"])).insert(
            db.Box(die.u(min(xa, xb)), die.u(ya - 0.3), die.u(max(xa, xb)), die.u(ya + 0.3)))
    ok, lines = die.connectivity(_damaged(built, "short", edit))
    assert not ok
    assert any("short" in l and "X0_N" in l and "X0_BN" in l for l in lines), "\n".join(lines)


def test_bringup_pad_map_matches_die():
    """docs/bringup.md's pad table lists every pad at the side, index and kit cell die.py places it."""
    import re
    from gilt_ramp.env import REPO
    rows = re.findall(r"^\| ([SENW]) \| (\d) \| (\w+) \| (sg13g2_\w+)", (REPO / "docs" / "bringup.md").read_text(), re.M)
    got = {(s, int(i), n, c) for s, i, n, c in rows}
    want = {(side, i, name, die.IO[kind]) for side, pads in die.SIDES.items() for i, (name, kind) in enumerate(pads)}
    assert got == want
    assert f"{die.DIE:g} x {die.DIE:g} um" in (REPO / "docs" / "bringup.md").read_text()


def test_phase_wires_carry_the_peak_current(built):
    """At the fastest ramp (0.2 ns) every narrow piece of every phase path carries its load's peak
    current within the kit's current-density rule (die.PIECES)."""
    cur = built["currents"]
    assert set(cur) == set(die.PHASES) | {"E_" + p for p in die.PHASES}
    for net, c in cur.items():
        assert c["pieces_ok"], (net, [(w, cap, i) for w, cap, i in c["pieces"] if i > cap])


def test_driver_on_the_die(built, layout):
    """The stepwise driver (issue 16) is on the die with its own supply pad (analog, so its current is
    measured alone) and its clock pad; the shift register's phases are the driver's (no pad), the energy
    chain keeps its own phase pads. That the chain is joined to the driver's stub, and the driver to
    its pads, is checked by the core LVS and the pad check above."""
    pads = {p["name"]: p["cell"] for p in built["pads"]}
    assert pads["VDD_DRV"] == "sg13g2_IOPadAnalog" and pads["DRV_CLK"] == "sg13g2_IOPadIn"
    names = [i.cell.name for i in layout.cell("gr_core").each_inst()]
    assert names.count("gr_driver") == 1 and names.count("gr_chain8") == 2
    assert built["instances"]["driver"] == "gr_driver"
    assert not set(die.DRIVEN.values()) & set(pads)
    assert die.DRIVER_NETS["VDD_DRV"] in pads and die.DRIVER_NETS["CLK"] in pads and die.DRIVER_NETS["RST_N"] in pads


def test_antgate_cell_drc_lvs():
    """The antenna gate load gr_antgate alone: kit DRC (--no_density) clean, kit LVS against its
    hand-written schematic (cells/die_antgate/die_antgate.cdl)."""
    gds = die_antgate.write(build_dir("tests", "die_antgate") / "gr_antgate.gds")
    r = checks.drc(gds, build_dir("tests", "die_antgate", "drc"), die_antgate.NAME)
    assert r.ok, r.detail
    r = checks.lvs_klayout(gds, Path(die_antgate.__file__).with_suffix(".cdl"), die_antgate.NAME,
                           build_dir("tests", "die_antgate", "lvs"))
    assert r.ok, r.detail


def test_phase_pads_antenna(built, layout):
    """The kit's antenna deck on the phase pads' nets (die.phase_net_clip: every shape the deck connects
    into them, cut out of the whole die, ~15 s instead of the whole die's ~6 min): clean. Each of these
    nets carries the bond pad's TopMetal2; without the antenna gate load the sink boxes' clears on it
    fail Ant.e_TopMetal2 (next test). Every phase pad has its load in gr_core."""
    names = [i.cell.name for i in layout.cell("gr_core").each_inst()]
    assert names.count(die_antgate.NAME) == len(die.ANTGATE_NETS) == 8
    r = die.antenna_phase_nets(Path(built["gds"]), build_dir("tests", "die_antenna_phasenets"))
    assert r.ok, r.detail
    assert set(r.stats) == set(die.ANTGATE_NETS)
    for net, st in r.stats.items():
        assert st["gate_um2"] >= die_antgate.GATE_UM2 and st["TopMetal2_um2"] >= die.BOND ** 2, (net, st)


def test_damaged_antgate_removed_caught(built):
    """The die with its antenna gate loads removed (the die before 2026-12-16): the same check reports
    Ant.e_TopMetal2 on the sink boxes' clear gates, as the whole die's deck did (24 markers)."""
    def edit(ly, core):
        gone = [i for i in core.each_inst() if i.cell.name == die_antgate.NAME]
        assert gone
        for i in gone:
            i.delete()
    r = die.antenna_phase_nets(_damaged(built, "no_antgate", edit), build_dir("tests", "die_antenna_damaged"))
    assert not r.ok
    assert set(r.counts) == {"Ant.e_TopMetal2"} and r.counts["Ant.e_TopMetal2"] > 0, r.detail

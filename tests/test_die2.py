"""The adder die gr_die2 (issue 17, item 7; gilt_ramp/dies.py, built by the die flow of gilt_ramp/die.py):
the adder read from its own GDS, the kit IO cells as delivered, the core LVS against the netlist written
from the instance list, the pad connections with a damaged copy for each way they can fail (a cut via, a
short, a clock's cut via stack), the clock wires against their peak current, the bring-up section against the
code, and the kit's antenna deck on the clock pads' nets with the antenna gate loads removed as its
damaged copy. The whole-die kit DRC and antenna deck: `make die2-drc` (not in CI: time)."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from gilt_ramp import adder, adder_layout, checks, die, dies, diereport
from gilt_ramp.cells import die_antgate
from gilt_ramp.env import REPO, build_dir, pdk_root

D2 = dies.GR_DIE2


@pytest.fixture(scope="module")
def built():
    return die.build(with_picture=False, d=D2)


@pytest.fixture(scope="module")
def layout(built):
    ly = db.Layout()
    ly.read(built["gds"])
    return ly


def test_size_and_pads(built, layout):
    """The smallest ring that holds every pad the adder needs (dies.ring_size), places left over as ground."""
    top = layout.cell(D2.name)
    w, h, cw, ch = die.size(D2)
    assert built["die_wh_um"] == [w, h]
    assert abs(top.dbbox().width() - w) < 1e-3 and abs(top.dbbox().height() - h) < 1e-3
    names = [p["name"] for p in built["pads"]]
    need = len(dies.ADDER_CLOCKS) + len(adder.static_inputs(dies.ADDER_N)) + len(adder.static_outputs(dies.ADDER_N)) \
        + 1 + len(dies.RING_SUPPLIES)
    nx, ny = dies.ring_size(need)
    assert len(names) == len(set(names)) == 2 * (nx + ny) and len(D2.sides["S"]) == nx and len(D2.sides["E"]) == ny
    assert 2 * (nx + ny) - need < 4 and 2 * (nx + ny - 1) < need       # no smaller ring would hold them
    cells = {p["name"]: p["cell"] for p in built["pads"]}
    n = dies.ADDER_N
    for c in dies.ADDER_CLOCKS + ["VDD_ADD"]:
        assert cells[c] == "sg13g2_IOPadAnalog", c
    for x in adder.static_inputs(n):
        assert cells[x] == "sg13g2_IOPadIn", x
    for x in adder.static_outputs(n):
        assert cells[x] == "sg13g2_IOPadOut4mA", x
    counts = {}
    for inst in top.each_inst():
        counts[inst.cell.name] = counts.get(inst.cell.name, 0) + 1
    assert counts["sg13g2_Corner"] == 4 and counts["gr_bondpad"] == len(names) and counts["sealring"] == 1
    core = [i.cell.name for i in layout.cell(D2.core).each_inst()]
    assert core.count(die_antgate.NAME) == len(D2.antgate) == len(dies.ADDER_CLOCKS)


def test_pad_map_follows_the_ports():
    """The pad map is derived from the adder as built: its ports' pads go around the ring in the order the
    ports' pins (read from its GDS) go around the adder, and each pin is on the edge info["ports"] gives."""
    gds, name, info = adder_layout.build(dies.ADDER_N)
    own = db.Layout()
    own.read(str(gds))
    cell = own.cell(name)
    bb = cell.dbbox()
    pins = die.read_pins(own, cell)
    for edge, ports in info["ports"].items():
        for p in ports:
            assert die._around(bb, pins[p][0][1].center())[0] == edge, (p, edge)
    ring = [n for side in "SENW" for n, _ in D2.sides[side]]
    kinds = dies.adder_pad_kinds()
    nets = {p: n for p, n in D2.parts[0].nets.items() if n in kinds}
    assert set(nets.values()) == set(kinds) and set(kinds) <= set(ring)
    order = [nets[p] for _, p in sorted((die._around(bb, pins[p][0][1].center())[1], p) for p in nets)]
    got = [n for n in ring if n in set(order)]
    k = got.index(order[0])
    assert got[k:] + got[:k] == order


def test_pads_abut_cleanly():
    """No two pads of a side abut in a pair the kit's DRC rejects at the seam (die.BAD_ABUTMENTS, measured),
    on either die; a map with one is refused before anything is built."""
    assert die.check_abutments(D2) == [] and die.check_abutments(dies.GR_DIE) == []
    bad = dies.DieSpec(**{**D2.__dict__, "sides": {**D2.sides, "N": [("IOVDD", "iovdd"), ("X", "in")] + D2.sides["N"][2:]}})
    with pytest.raises(die.DieError, match="may not abut"):
        die.build(with_picture=False, d=bad)


def test_adder_read_from_its_gds(built, layout):
    """The adder on the die is adder_layout.build()'s cell as it is: same bounding box, placed whole, every
    port of the adder a die net (its size and pins are read from its GDS, never written in the die's code)."""
    gds, name, info = adder_layout.build(dies.ADDER_N)
    own = db.Layout()
    own.read(str(gds))
    bb = own.cell(name).dbbox()
    placed = [i for i in layout.cell(D2.core).each_inst() if i.cell.name == name]
    assert len(placed) == 1
    got = placed[0].cell.dbbox()
    assert abs(got.width() - bb.width()) < 1e-3 and abs(got.height() - bb.height()) < 1e-3
    assert built["adder"]["size_um"] == [round(bb.width(), 2), round(bb.height(), 2)]
    assert set(dies.ADDER_NETS) == set(adder.ports(dies.ADDER_N))


def test_kit_io_cells_as_delivered(layout):
    kit = db.Layout()
    kit.read(str(pdk_root() / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"))
    used = {i.cell.name for i in layout.cell(D2.name).each_inst() if i.cell.name.startswith("sg13g2_")}
    assert {"sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadAnalog", "sg13g2_Corner"} <= used
    for name in used:
        a, b = layout.cell(name), kit.cell(name)
        for li in kit.layer_indexes():
            la = layout.find_layer(kit.get_info(li))
            ra = db.Region(a.begin_shapes_rec(la)) if la is not None else db.Region()
            assert (ra ^ db.Region(b.begin_shapes_rec(li))).is_empty(), f"{name} differs from the kit on {kit.get_info(li)}"


def test_core_lvs(built):
    """Kit LVS of gr_core2 (the adder, the antenna gate loads, the die's wiring) against the netlist
    written from the instance list: the adder's from its description, never from the layout."""
    text = Path(built["core_cdl"]).read_text()
    assert f".SUBCKT {D2.core} " in text and f"Xadder " in text
    r = checks.lvs_klayout(Path(built["core_gds"]), Path(built["core_cdl"]), D2.core, build_dir("tests", "die2_core_lvs"))
    assert r.ok, r.detail


def test_pad_connections(built):
    ok, lines = die.connectivity(Path(built["gds"]), D2)
    assert ok, "\n".join(l for l in lines if l.startswith("FAIL"))
    for net in dies.ADDER_CLOCKS + adder.static_inputs(dies.ADDER_N) + adder.static_outputs(dies.ADDER_N) + ["VDD_ADD"]:
        assert any(l.startswith(f"ok   {net}:") and "gr_adder" in l for l in lines), net
    assert sum(l.startswith("ok") for l in lines) >= 40


def _damaged(built, tag, edit):
    ly = db.Layout()
    ly.read(built["gds"])
    edit(ly, ly.cell(D2.core))
    out = build_dir("tests", "die2_damaged") / f"{D2.name}_{tag}.gds"
    ly.write(str(out))
    return out


def test_damaged_cut_via_caught(built):
    """The Via2 of an output pad's stub removed: the output pad no longer reaches the adder."""
    out = adder.static_outputs(dies.ADDER_N)[-1]
    _, x, y = built["pad_terms"][out]

    def edit(ly, core):
        v2 = ly.layer(*die.L["Via2"])
        gone = [s for s in core.shapes(v2).each() if s.bbox().contains(db.Point(die.u(x), die.u(y)))]
        assert gone
        for s in gone:
            core.shapes(v2).erase(s)
    ok, lines = die.connectivity(_damaged(built, "cutvia", edit), D2)
    assert not ok and any(l.startswith(f"FAIL {out}:") for l in lines)


def _adjacent_inputs():
    for side, pads in D2.sides.items():
        for (a, ka), (b, kb) in zip(pads, pads[1:]):
            if ka == kb == "in":
                return a, b
    raise AssertionError("no two input pads side by side")


def test_damaged_short_caught(built):
    """A Metal2 bridge between two neighbouring input pads' stubs: reported as a short."""
    a, b = _adjacent_inputs()
    _, xa, ya = built["pad_terms"][a]
    _, xb, yb = built["pad_terms"][b]

    def edit(ly, core):
        core.shapes(ly.layer(*die.L["Metal2"])).insert(
            db.Box(die.u(min(xa, xb) - 0.3), die.u(min(ya, yb) - 0.3), die.u(max(xa, xb) + 0.3), die.u(max(ya, yb) + 0.3)))
    ok, lines = die.connectivity(_damaged(built, "short", edit), D2)
    assert not ok
    assert any("short" in l and a in l and b in l for l in lines), "\n".join(lines)


def test_damaged_clock_stack_caught(built):
    """The TopVia1 of a clock's via stack below the adder's edge removed (where its TopMetal1 strap or pin
    comes down to Metal5): the clock pad no longer reaches the adder."""
    clk = dies.ADDER_CLOCKS[len(dies.ADDER_CLOCKS) // 2]
    (x, y, w, _), = built["adder"]["stacks"][clk]

    def edit(ly, core):
        tv1 = ly.layer(*die.L["TopVia1"])
        box = db.Box(die.u(x - w / 2), die.u(y - 1.1), die.u(x + w / 2), die.u(y + 1.1))
        gone = [s for s in core.shapes(tv1).each() if box.contains(s.bbox().center())]
        assert gone
        for s in gone:
            core.shapes(tv1).erase(s)
    ok, lines = die.connectivity(_damaged(built, "cutstack", edit), D2)
    assert not ok and any(l.startswith(f"FAIL {clk}:") for l in lines), "\n".join(l for l in lines if "FAIL" in l)


def test_clock_wires_carry_the_peak_current(built):
    """At the sizing ramp (a fifth of the adder's fastest characterised ramp) every piece of every clock's
    path on the die carries the clock's peak current (the adder's measured load and the die's wire) within
    the kit's current-density rule (die.ADDER_PIECES)."""
    cur = built["currents"]
    assert set(cur) == set(dies.ADDER_CLOCKS)
    for net, c in cur.items():
        assert c["c_adder_f"] > 0 and c["wire_um"] > 0, net
        assert c["pieces_ok"], (net, [(w, cap, i) for w, cap, i in c["pieces"] if i > cap])


def test_bringup_section_matches_die():
    """docs/bringup.md's adder-die section lists every pad at the side, index and kit cell the die places it,
    and the clock table is adder_spec's schedule."""
    from gilt_ramp import adder_spec as AS
    text = (REPO / "docs" / "bringup.md").read_text()
    b, e = diereport.BEGIN.format(name=D2.name, folder=D2.folder), diereport.END.format(name=D2.name)
    assert b in text and e in text
    sec = text[text.index(b):text.index(e)]
    rows = re.findall(r"^\| (\w+) \| ([SENW]) \| (\d) \| (sg13g2_\w+)", sec, re.M)
    got = {(s, int(i), n, c) for n, s, i, c in rows}
    want = {(side, i, name, die.IO[kind]) for side, pads in D2.sides.items() for i, (name, kind) in enumerate(pads)}
    assert got == want
    sched, _, _ = AS.schedule(dies.ADDER_N, AS.RAMP_NS)
    for k, (r, f) in sched.items():
        assert f"| {k} | CK{k} / CK{k}B | {r:.2f} | {f:.2f} |" in sec
    w, h = die.size(D2)[:2]
    assert f"{w:g} x {h:g} um" in sec


def test_clock_pads_antenna(built, layout):
    """The kit's antenna deck on the clock pads' nets (die.phase_net_clip): clean, each with its load."""
    r = die.antenna_phase_nets(Path(built["gds"]), build_dir("tests", "die2_antenna_clocknets"), d=D2)
    assert r.ok, r.detail
    assert set(r.stats) == set(D2.antgate)
    for net, st in r.stats.items():
        assert st["gate_um2"] >= die_antgate.GATE_UM2 and st["TopMetal2_um2"] >= die.BOND ** 2, (net, st)


def test_damaged_antgate_removed_caught(built):
    """Without the antenna gate loads the same check fails: Ant.e_TopMetal2 on the gates the window pair
    (pair 0, CK0/CK0B) reaches, the output cells' supply cuts (the other CK rails reach no gate of the adder)."""
    def edit(ly, core):
        gone = [i for i in core.each_inst() if i.cell.name == die_antgate.NAME]
        assert gone
        for i in gone:
            i.delete()
    r = die.antenna_phase_nets(_damaged(built, "no_antgate", edit), build_dir("tests", "die2_antenna_damaged"), d=D2)
    assert not r.ok
    assert set(r.counts) == {"Ant.e_TopMetal2"} and r.counts["Ant.e_TopMetal2"] > 0, r.detail

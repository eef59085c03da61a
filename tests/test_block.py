"""The OpenROAD block of the CRL library (issue 6, items 5 and 6): gr_block placed and routed by
ORFS on rows of the library's own site, every cell used, taps within reach of every CRL device,
each row's phase tracks its own, and the merged GDS clean in the kit's DRC and LVS. A strap via
on the wrong track must fail LVS.

One ORFS run per session at most (reused from build/block when its inputs are unchanged)."""
import pytest

from gilt_ramp import block as B
from gilt_ramp import checks, mutate
from gilt_ramp import template as T


@pytest.fixture(scope="module")
def built():
    return B.build()


@pytest.fixture(scope="module")
def struct(built):
    return B.structure()


def test_lef_matches_the_merged_gds():
    B.check_views()          # raises when the LEF the router sees differs from the GDS merged


def test_final_gds_api(built):
    gds, top = B.final_gds()
    assert gds.exists() and top == "gr_block"


def test_every_cell_of_its_netlist_and_the_flow_placed(struct):
    """Every cell gr_block.v instantiates, and the flow's taps and both fill cells, are placed in the
    routed block (the library's every cell across the signed-off blocks: tests/test_every_cell.py)."""
    need = B.gr_block().required_cells()
    assert set(B.gr_block().netlist.cells()) | set(B.FLOW_CELLS) <= set(need)
    assert struct["unused_cells"] == [], struct["masters"]
    assert set(need) <= set(struct["masters"]), struct["masters"]


def test_rows_of_the_library_site_alternately_flipped(struct):
    orients = struct["row_orients"]
    assert len(orients) >= 2 and all(o == ("R0" if i % 2 == 0 else "MX") for i, o in enumerate(orients)), orients


def test_taps_within_reach(struct):
    assert struct["taps"] > 0 and struct["tap_distance_um"] <= T.MAX_TAP_DISTANCE, struct


def test_phase_tracks_one_row_each(struct):
    assert struct["tracks_shared"] == [] and struct["rows_without_4_tracks"] == [], struct
    assert struct["phase_tracks"] == len(T.PHASES) * struct["rows"]
    assert struct["phase_vias"] == struct["phase_tracks"] * B.STRAP_GROUPS


def test_drc_clean(built):
    r = B.drc()
    assert r["ok"] and not r["counts"], r["detail"]


def test_antenna_clean(built):
    r = B.antenna()
    assert r["ok"] and not r["counts"], r["detail"]
    # ORFS's own antenna check and repair ran after global routing (config.mk) and left nothing
    assert r["orfs"]["grt_repair_ran"] and r["orfs"]["grt_violations"], r["orfs"]
    assert r["orfs"]["grt_violations"][-1] == 0 and r["orfs"]["drt_violations"][-1:] in ([], [0]), r["orfs"]
    # OpenROAD's checker sees the LEF's gate areas (ratios computed) and finds nothing on the final database
    assert r["orfs"]["final_net_violations"] == 0 and r["orfs"]["worst_cumulative"], r["orfs"]


def test_damaged_antenna_plate_on_block_gate_input_caught(built):
    gds, top = B.final_gds()
    bad = mutate.antenna_plate(gds, top, pins=B.input_ports())
    r = checks.antenna(bad, B.root() / "antenna_damaged", top)
    assert not r.ok and any(k.startswith("Ant.b") for k in r.counts), r.detail


def test_lvs_match(built):
    r = B.lvs()
    assert r["ok"], r["detail"]


def test_damaged_strap_via_fails_lvs(built):
    bad = B.damaged_phase_via(B.root() / "damaged_phase_via.gds")
    cdl = B.write_cdl()
    r = checks.lvs_klayout(bad, cdl, "gr_block", B.root() / "lvs_damaged")
    assert not r.ok, "a TopVia1 shorting PHI1 onto the PHI2 track passed LVS"
    extracted = next((B.root() / "lvs_damaged").glob("*_extracted.cir")).read_text()
    assert "PHI1|PHI2" in extracted or "PHI2|PHI1" in extracted, "LVS failed, but not on the phase short"


@pytest.mark.parametrize("same_net", [False, True], ids=["other-net", "same-net"])
def test_router_checks_kit_m3b_at_pads(built, same_net):
    r = B.m3_probe(1, same_net)
    assert r["wires"] > 100 and r["kit_violations"] > 0
    assert r["disagree"] == [], r["disagree"][:5]


def test_block_is_one_user_of_the_block_flow(built):
    blk = B.gr_block()
    assert blk.root().name == "gr_block" and blk.root().parent.name == "blocks"
    sdc = blk.sdc().read_text()
    assert "set_clock_transition" in sdc and all(f"[get_ports {p}]" in sdc for p in T.PHASES)


def test_lvs_netlist_written_from_the_verilog(built):
    """The LVS netlist is the Verilog's boxes over the hand-written schematics, nothing from the
    routed database."""
    cdl = B.write_cdl().read_text()
    top = cdl[cdl.index(".SUBCKT gr_block "):]
    top = top[:top.index(".ENDS")]
    xs = [l.split() for l in top.splitlines() if l.startswith("X")]
    boxes = B.gr_block().netlist.boxes
    assert sorted((x[0][1:], x[-1]) for x in xs) == sorted((b.inst, b.cell) for b in boxes)
    assert "write_cdl" not in cdl and "gr_fill" not in cdl


@pytest.fixture(scope="module")
def gate_level(built):
    from gilt_ramp import gatesim
    nl = B.gr_block().netlist
    ins = {"a0": "0110100110010110011", "b0": "1011001110001011010", "c0": "1100101011100010110",
           "h0": "0101110010011010001", "h1": "1001011100101100110", "h2": "0011100101110100011",
           "sin": "1101000111010010110", "en": "1" * 19, "enb": "0" * 19}
    assert set(ins) == set(gatesim.all_inputs(nl))
    return B.gr_block().simulate(ins, "tt", 27)


def test_gate_level_streams_equal_the_extracted_block(gate_level):
    """gr_block's Verilog with the cells' models (Icarus) and ngspice on the Magic-extracted routed
    block (tt, 27 C, 10 ns ramps) give the same output streams, which are the block's logic: the
    pipeline's outputs, the retractile gates' (held inputs), and the static output (gr_rin -> stage 2
    -> gr_rout -> the switch, closed)."""
    r = gate_level
    assert r["spice"] == r["verilog"], r
    assert r["verilog"] == r["expected"], r
    assert {"m4", "rb", "rx", "rm", "q"} <= set(r["expected"])


def test_damaged_extracted_block_differs_from_gate_level(gate_level):
    """Damaged copy: the extracted block with a0's n wire and its complement's exchanged at its
    pins; the same check must see streams that differ."""
    from gilt_ramp import mutate
    blk = B.gr_block()
    net = mutate.block_swap_port_wires(next((blk.root() / "pex").glob("*_sim.spice")), "gr_block", "a0_n", "a0_bn")
    ins = {k: v[:8] for k, v in gate_level["inputs"].items()}
    r = blk.simulate(ins, "tt", 27, netlist=net, tag="_damaged")
    assert r["spice"] != r["verilog"], r


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_sta_with_phase_transitions_meets_timing_without_max_transition(corner):
    """OpenSTA on gr_block's netlist with the SDC the flow writes (the four phases as clocks with their
    transition, the documented 10 ns ramp) at each Liberty corner: setup and hold met on every
    phase-to-phase path, no max-transition violation, no warning."""
    r = B.gr_block().sta(corner)
    assert r["ok"] and not r["warnings"], r


def test_damaged_sdc_with_slow_phases_fails_sta():
    """The same netlist with an SDC written for 100 ns ramps (phase transitions far beyond the
    Liberty's tables): OpenSTA reports max-transition violations and the check fails."""
    from gilt_ramp.env import build_dir
    blk = B.gr_block()
    bad = build_dir("mutants", "sta") / "gr_block_100ns.sdc"
    bad.write_text(B.write_sdc(blk.netlist, t_ramp=100e-9))
    r = blk.sta("typ", sdc=bad)
    assert not r["ok"] and r["max_slew_violations"] > 0, r

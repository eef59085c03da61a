"""The netlist helper (gilt_ramp/netlist.py), the Verilog models in a pipeline (Icarus, phases as
digital clocks), and the user block command's checks of bad input (one line, exit 2, before ORFS).
Fast: no ngspice, no ORFS."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from gilt_ramp import block, chain, gatesim, netlist
from gilt_ramp import template as T
from gilt_ramp.env import REPO

CASES = Path(__file__).parent / "cases"
GR_BLOCK_V = REPO / "flow" / "block" / "gr_block.v"
MESH_V = CASES / "gr_mesh.v"
PRBS = "1000000100000110000101000111100100010110011101010011111010000111"


def streams(nl, nbits=24, seed=5):
    return block.random_streams(nl, nbits, seed)


# ----------------------------------------------------------------------------- the helper
@pytest.mark.parametrize("desc", ["flow/block/gr_block.py", "tests/cases/gr_mesh.py"])
def test_committed_verilog_is_written_from_its_description(desc):
    d = REPO / desc
    assert d.with_suffix(".v").read_text() == netlist.verilog_of(d), f"run python -m gilt_ramp.netlist write {desc}"


@pytest.mark.parametrize("end", ["sink", "self"])
def test_chain_topology_is_the_papers_pipeline(end):
    boxes = chain.topology(8, end)
    assert [b.name for b in boxes] == [f"{k}{j}" for j in range(1, 9) for k in "FI"] + (["S"] if end == "sink" else [])
    for j in range(1, 9):
        f, i = boxes[2 * j - 2], boxes[2 * j - 1]
        assert (f.cell, f.set_in, f.reset_in, f.out) == (f"gr_crlbuf_p{(j - 1) % 4 + 1}", f"x{j - 1}", f"y{j}", f"x{j}")
        assert (i.cell, i.set_in, i.out) == (f"gr_crlbuf_p{j % 4 + 1}", f"x{j}", f"y{j}")
        assert i.reset_in == (f"y{j + 1}" if j < 8 else "z" if end == "sink" else "y8")   # fig. 4: resets itself
    if end == "sink":
        s = boxes[-1]
        assert (s.cell, s.set_in, s.reset_in, s.out) == (f"gr_crlsink_p{chain.variant_s(8)}", "y8", None, "z")


def test_second_block_size_and_mix():
    nl = netlist.read_verilog(MESH_V)
    cells = nl.summary()
    assert len([b for b in nl.boxes if b.kind != "sink"]) >= 100
    assert all(f"gr_crl{k}_p{v}" in cells for k in ("buf", "inv", "nand2") for v in (1, 2, 3, 4)), cells
    nand_depth = {}
    for b in sorted(nl.boxes, key=lambda b: b.stage):
        d = max([nand_depth.get(c.sig, 0) for c in b.set_in])
        nand_depth[b.out] = d + (b.kind == "nand2")
    assert max(nand_depth.values()) >= 3
    assert nl.summary() != netlist.read_verilog(GR_BLOCK_V).summary()


def test_end_is_pluggable():
    """One place switches the end of every pipeline: an End's close() gives the last inverse box's
    RESET inputs and may add boxes of its own."""
    seen = []

    class SinkEnd:
        def close(self, inv_box, add_box):
            seen.append(inv_box.inst)
            add_box(netlist.Box(f"{inv_box.inst}_sink", "buf", inv_box.stage + 1, [netlist.Conn(inv_box.out)],
                                f"{inv_box.out}_s", [netlist.Conn(f"{inv_box.out}_s")], role="end"))
            return [netlist.Conn(f"{inv_box.out}_s")]
    p = chain.pipeline(3)
    p.end = SinkEnd()
    nl = p.expand()
    assert seen == ["I3"] and nl.boxes[-1].inst == "I3_sink"
    assert nl.boxes[-2].reset_in[0].sig == "y3_s"
    assert isinstance(netlist.DEFAULT_END, netlist.SinkEnd)


def test_inverter_end_resets_from_its_complement():
    """An inverter lane's last inverse box resets from the same value as its own output: the
    sink's output (a copy of it) complemented, or, self-resetting, its own output complemented."""
    nl = netlist.read_verilog(GR_BLOCK_V)
    end = next(b for b in nl.boxes if b.inst == "u_ib4")
    sink = next(b for b in nl.boxes if b.kind == "sink" and b.set_in[0].sig == end.out)
    assert end.reset_in[0].sig == sink.out and end.reset_in[0].inverted
    p = __import__("importlib").util.spec_from_file_location("g", REPO / "flow/block/gr_block.py")
    m = __import__("importlib").util.module_from_spec(p)
    p.loader.exec_module(m)
    pl = m.pipeline()
    pl.end = netlist.SelfResetEnd()
    end = next(b for b in pl.expand().boxes if b.inst == "u_ib4")
    assert end.reset_in[0].sig == end.out and end.reset_in[0].inverted


# ----------------------------------------------------------------------------- models in a pipeline
def test_chain_gate_level_streams():
    nl = chain.pipeline(8).expand()
    v = chain.verilog(8, gate_level=True)
    got = gatesim.verilog_streams(v, nl, {"x0": PRBS}, chain.DEFAULT_RAMP)
    assert got["x8"] == PRBS


@pytest.mark.parametrize("path", [GR_BLOCK_V, MESH_V], ids=["gr_block", "gr_mesh"])
def test_block_gate_level_streams_equal_logic(path):
    nl = netlist.read_verilog(path)
    ins = streams(nl)
    got = gatesim.verilog_streams(path, nl, ins, chain.DEFAULT_RAMP)
    assert got == gatesim.expected(nl, ins)
    assert all(set(s) <= {"0", "1"} for s in got.values())


def test_models_catch_a_wrong_reset(tmp_path):
    """Damaged copy: gr_block's inverter-lane end reset from its sink's output uncomplemented (the
    mistake gr_block.v had before issue 15, then with a self-reset): the end box is left charged (X),
    and so is the lane. The reader cannot see it (stages are right), the models do."""
    text = GR_BLOCK_V.read_text()
    bad = text.replace(".RA_N(yb4_z_bn), .RA_P(yb4_z_bp), .RAB_N(yb4_z_n), .RAB_P(yb4_z_p)",
                       ".RA_N(yb4_z_n), .RA_P(yb4_z_p), .RAB_N(yb4_z_bn), .RAB_P(yb4_z_bp)")
    assert bad != text
    p = tmp_path / "gr_block.v"
    p.write_text(bad)
    nl = netlist.read_verilog(GR_BLOCK_V)
    got = gatesim.verilog_streams(p, nl, streams(nl), chain.DEFAULT_RAMP, tmp_path)
    assert "X" in got["b4"]
    self_reset = text.replace(".RA_N(yb4_z_bn), .RA_P(yb4_z_bp), .RAB_N(yb4_z_n), .RAB_P(yb4_z_p)",
                              ".RA_N(yb4_n), .RA_P(yb4_p), .RAB_N(yb4_bn), .RAB_P(yb4_bp)")
    p.write_text(self_reset)
    with pytest.raises(netlist.NetlistError, match="resets itself"):
        netlist.read_verilog(p)


def test_models_catch_a_missing_reset(tmp_path):
    """Damaged copy: F3's RESET inputs tied to F2's SET source (stage 1, too early): the box's SET
    input is idle at its falling edge and no RESET path conducts, so the model strands it."""
    v = chain.verilog(8, tmp_path / "c.v", gate_level=True).read_text()
    bad = v.replace("gr_crlbuf_p3 F3 (\n    .A_N(x2_n), .A_P(x2_p), .AB_N(x2_bn), .AB_P(x2_bp),\n"
                    "    .RA_N(y3_n), .RA_P(y3_p), .RAB_N(y3_bn), .RAB_P(y3_bp),",
                    "gr_crlbuf_p3 F3 (\n    .A_N(x2_n), .A_P(x2_p), .AB_N(x2_bn), .AB_P(x2_bp),\n"
                    "    .RA_N(x1_n), .RA_P(x1_p), .RAB_N(x1_bn), .RAB_P(x1_bp),")
    assert bad != v
    p = tmp_path / "bad.v"
    p.write_text(bad)
    got = gatesim.verilog_streams(p, chain.pipeline(8).expand(), {"x0": PRBS}, chain.DEFAULT_RAMP, tmp_path)
    assert "X" in got["x8"]
    with pytest.raises(netlist.NetlistError, match="RESET input x1 is at stage 1"):
        netlist.read_verilog(p)


# ----------------------------------------------------------------------------- the user command
def _damage(tmp_path, old, new, count=1):
    text = GR_BLOCK_V.read_text()
    for o, n in zip(*((old, new) if isinstance(old, tuple) else ((old,), (new,)))):
        assert o in text
        text = text.replace(o, n, count)
    p = tmp_path / "gr_block.v"
    p.write_text(text)
    return p


BAD = [
    ("unknown cell", "gr_crlbuf_p2 u_fa2 (", "gr_crlxor_p2 u_fa2 (", "unknown cell gr_crlxor_p2"),
    ("non-CRL cell", "gr_crlbuf_p2 u_fa2 (", "sg13g2_buf_1 u_fa2 (", "not a CRL cell"),
    ("flow cell", "gr_crlbuf_p2 u_fa2 (", "gr_tap u_fa2 (", "placed by the flow"),
    ("missing wire (pin)", ".AB_P(a0_bp),", "", "AB_P is not connected"),
    ("missing wire (port)", "a0_n, a0_p, a0_bn, a0_bp,", "a0_n, a0_p, a0_bn,", "missing wire a0_bp"),
    ("phase order", "gr_crlbuf_p2 u_fa2 (", "gr_crlbuf_p3 u_fa2 (", "needs variant _p2"),
    ("wires of two signals", ".AB_N(a0_bn)", ".AB_N(b0_bn)", "not the four wires of one signal"),
    # retractile and interface cells (gilt_ramp.netlist.timing_rule)
    ("retractile gate on a pipeline signal", "gr_rbuf_p1 u_rbuf (\n    .A_N(h0_n), .A_P(h0_p), .AB_N(h0_bn), .AB_P(h0_bp),",
     "gr_rbuf_p1 u_rbuf (\n    .A_N(a1_n), .A_P(a1_p), .AB_N(a1_bn), .AB_P(a1_bp),", "inputs must be held"),
    ("pipelined box on a held input", ".A_N(a0_n), .A_P(a0_p), .AB_N(a0_bn), .AB_P(a0_bp),",
     ".A_N(h2_n), .A_P(h2_p), .AB_N(h2_bn), .AB_P(h2_bp),", "a held input of a retractile gate"),
    ("static output latched outside its window", ".A_N(e2_n), .A_P(e2_p), .AB_N(e2_bn), .AB_P(e2_bp),\n    .Q(q_i)",
     ".A_N(a3_n), .A_P(a3_p), .AB_N(a3_bn), .AB_P(a3_bp),\n    .Q(q_i)", "writers must move inside the window"),
    ("static input cell on no static input", ("  input  wire sin,  // static\n", ".IN(sin)"), ("", ".IN(q_i)"),
     "no static input port"),
    ("variant the library lacks", "gr_rbuf_p1 u_rbuf (", "gr_rbuf_p2 u_rbuf (", "no such variant"),
]


@pytest.mark.parametrize("what,old,new,msg", BAD, ids=[b[0] for b in BAD])
def test_block_bad_input_is_one_line_exit_2_before_orfs(tmp_path, what, old, new, msg):
    p = _damage(tmp_path, old, new)
    env_build = tmp_path / "build"
    r = subprocess.run([sys.executable, "-m", "gilt_ramp.cli", "block", "--verilog", str(p)], capture_output=True,
                       text=True, env={**__import__("os").environ, "GILT_RAMP_BUILD": str(env_build)})
    assert r.returncode == 2, r.stderr
    lines = [l for l in r.stderr.splitlines() if l.strip()]
    assert len(lines) == 1 and msg in lines[0], r.stderr
    assert not (env_build / "blocks").exists()                  # nothing half-written, ORFS never started


def test_block_floorplan_on_the_site_grid():
    for path in (GR_BLOCK_V, MESH_V):
        fp = block.floorplan(netlist.read_verilog(path))
        x1, y1, x2, y2 = fp["core"]
        for v in (x1, x2, fp["die"][2]):
            assert abs(v / T.SITE_WIDTH - round(v / T.SITE_WIDTH)) < 1e-6
        for v in (y1, y2, fp["die"][3]):
            assert abs(v / T.ROW_HEIGHT - round(v / T.ROW_HEIGHT)) < 1e-6
        assert fp["rows"] >= 2 and (x2 - x1) * (y2 - y1) * fp["utilisation"] >= fp["cell_um2"]
        # cells in one row of CELL_ROW_STEP, the bottom and the top row among them
        assert (fp["rows"] - 1) % block.CELL_ROW_STEP == 0
        assert fp["cell_rows"] == (fp["rows"] - 1) // block.CELL_ROW_STEP + 1


def test_vertical_tracks_on_the_site_grid_over_the_gate_pads():
    """The block's vertical tracks repeat the site, and their offset puts a Via3 (its Metal3 inside
    the pad) on a track over more gate pads than any other offset on the 5 nm grid."""
    assert abs(block.TRACK_X_PITCH - T.SITE_WIDTH) < 1e-9
    off = block.track_offset()
    assert 0 <= off < block.TRACK_X_PITCH and abs(off * 200 - round(off * 200)) < 1e-6
    pads = [(b.left + b.right) / 2000 for b in block.gate_pads() if b.width() == 300]
    slack = (0.30 - block.VIA3_M3_WIDTH) / 2 + 1e-6
    served = lambda o: sum(1 for c in pads if min((c - o) % 0.48, (o - c) % 0.48) <= slack)
    assert len(pads) > 100 and served(off) == max(served(k * 0.005) for k in range(96)), (off, served(off))


def test_sdc_has_phase_clocks_and_their_transition():
    from gilt_ramp import liberty
    nl = netlist.read_verilog(MESH_V)
    sdc = block.write_sdc(nl)
    for ph in T.PHASES:
        assert f"[get_ports {ph}]" in sdc
    slew = liberty.slew_of_ramp(chain.DEFAULT_RAMP) * 1e9
    assert f"set_clock_transition {slew:g} [all_clocks]" in sdc
    # t (stage 4) is taken by a stage-5 box on p1: n wires at PHI1 rising, p wires at PHI1B falling
    assert nl.stages["t"] == 4
    assert re.search(r"set_output_delay 0 -clock phi1 \[get_ports \{[^}]*t_n t_bn", sdc)
    assert re.search(r"set_output_delay 0 -clock phi1b -clock_fall \[get_ports \{[^}]*t_p t_bp", sdc)


def test_antenna_fragile_pins_from_the_lef():
    """The flow puts a cell beside its driver when an input's gate area lets less metal on one
    layer than a minimum wire across two cell rows (block.antenna_fragile_pins, from the LEF):
    gr_rout's writers are, no pipelined box's pass gates are."""
    frag = block.antenna_fragile_pins()
    assert frag == [f"gr_rout_p1/{p}" for p in ("AB_N", "AB_P", "A_N", "A_P")], frag
    lef = "MACRO x\n PIN A\n DIRECTION INPUT ;\n ANTENNAGATEAREA 0.001 ;\n PIN B\n DIRECTION INPUT ;\n ANTENNAGATEAREA 0.5 ;\n"
    assert block.antenna_fragile_pins(lef) == ["x/A"]

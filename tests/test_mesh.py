"""gr_mesh, the second test block (issue 15 item 6): 115 CRL boxes (every variant of the buffer,
inverter, NAND2 and sink; four NAND2 levels), routed in CI through the user command
(`gilt-ramp block --verilog tests/cases/gr_mesh.v ...`, as `make mesh`): kit DRC zero, the kit's
antenna deck clean, LVS match, the structure check, and the gate-level streams (Icarus, the
cells' models) equal to ngspice on the Magic-extracted routed block at tt/27 C.

Cost (CI): one ORFS run, kit DRC, antenna and LVS of the routed block, one extraction and one
ngspice run of MESH_BITS random bits a stream (reports/mesh.md gives the times)."""
import subprocess
import sys

import pytest

from gilt_ramp import block as B
from gilt_ramp.env import REPO

MESH_V = REPO / "tests" / "cases" / "gr_mesh.v"
# the user command's arguments, the same as the Makefile's `mesh` target (checked below)
UTILISATION, DENSITY = "0.2", "0.28"
MESH_BITS = 8          # random bits a stream (seed 1): every output sees both values; reports/mesh.md: 16


def mesh():
    return B.Block(MESH_V, utilisation=float(UTILISATION), density=float(DENSITY))


@pytest.fixture(scope="module")
def routed():
    """The user command, as a user types it (one ORFS run; reused when its inputs are unchanged)."""
    cmd = [sys.executable, "-m", "gilt_ramp.cli", "block", "--verilog", str(MESH_V),
           "--utilisation", UTILISATION, "--density", DENSITY]
    r = subprocess.run(cmd, cwd=REPO, capture_output=True, text=True)
    return r, mesh()


def test_make_mesh_runs_the_same_command():
    mk = (REPO / "Makefile").read_text()
    assert f"--verilog tests/cases/gr_mesh.v --utilisation {UTILISATION} --density {DENSITY}" in mk


def test_mesh_is_the_second_test_block(routed):
    _, blk = routed
    nl = blk.netlist
    cells = {b.cell for b in nl.boxes}
    assert len(nl.boxes) >= 100, len(nl.boxes)
    for fam in ("gr_crlbuf", "gr_crlinv", "gr_crlnand2", "gr_crlsink"):
        assert {f"{fam}_p{k}" for k in range(1, 5)} <= cells, (fam, sorted(cells))


def test_user_command_passes(routed):
    r, _ = routed
    assert r.returncode == 0, (r.stdout + r.stderr)[-3000:]


def test_drc_zero(routed):
    _, blk = routed
    d = blk._load("drc.json", None)
    assert d and d["ok"] and not d["counts"], d


def test_antenna_clean(routed):
    _, blk = routed
    a = blk._load("antenna.json", None)
    assert a and a["ok"] and not a["counts"], a


def test_lvs_match(routed):
    _, blk = routed
    v = blk._load("lvs.json", None)
    assert v and v["ok"], v


def test_structure(routed):
    _, blk = routed
    s = blk._load("structure.json", None)
    assert s and s["ok"] and s["taps"] > 0 and not s["rows_without_4_tracks"], s


def test_gate_level_streams_equal_the_extracted_mesh(routed):
    """Random streams (seed 1) through the extracted routed block (ngspice, tt, 27 C, 10 ns ramps)
    and through its Verilog with the cells' models (Icarus): the same output streams, which are
    the block's logic."""
    _, blk = routed
    r = blk.simulate(B.random_streams(blk.netlist, MESH_BITS), "tt", 27)
    assert r["spice"] == r["verilog"], r
    assert r["verilog"] == r["expected"], r

"""Every library cell in at least one OpenROAD-routed block that CI signs off (issue 21).

The blocks: gr_block (tests/test_block.py) and gr_mesh (tests/test_mesh.py), each with kit DRC,
antenna, LVS and the structure check (block.signed_off_blocks()). The library's cells are read from
the library itself (gilt_ramp.cells.CELLS, and `gilt-ramp cells` in the shared case), never from a
list kept beside the blocks; the instances from the routed final GDS with klayout.db.

The shared case ../shared/cases/c-every-cell/check_every_cell.py runs as it stands (cwd the repo
root, as CI has it); without ../shared the test fails. Damaged copies must fail: a library with one
more cell, gr_block's final GDS with one cell's instances removed, and gr_mesh alone. Cheap once the
blocks are built (same lane: the ORFS runs of test_block.py and test_mesh.py are reused; run alone,
this file builds them)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from gilt_ramp import block as B
from gilt_ramp import cells
from gilt_ramp.env import REPO, build_dir

CASE = REPO.parent / "shared" / "cases" / "c-every-cell" / "check_every_cell.py"


@pytest.fixture(scope="module")
def routed():
    out = {}
    for blk in B.signed_off_blocks():
        blk.build()
        out[blk.top] = blk.final_gds()[0]
    return out


def run_case(*gds):
    if not CASE.is_file():
        pytest.fail(f"the shared case {CASE} is missing (CI puts shared/ beside the clone, as ../shared): "
                    "it cannot run, and a check that cannot run fails")
    gr = Path(sys.executable).with_name("gilt-ramp")
    env = {**os.environ, "GILT_RAMP": str(gr)} if gr.exists() else dict(os.environ)
    return subprocess.run([sys.executable, str(CASE), *map(str, gds)], cwd=REPO, capture_output=True, text=True,
                          env=env, timeout=300)


def test_shared_case_every_cell_passes(routed):
    """The shared case on the final GDS of every signed-off block: PASS, exit 0."""
    r = run_case(*routed.values())
    assert r.returncode == 0 and "c-every-cell: PASS" in r.stdout, r.stdout + r.stderr
    n = len(cells.CELLS)
    assert f"{n} library cells, {n} in the routed block(s)" in r.stdout, r.stdout


def test_every_library_cell_in_a_signed_off_block(routed):
    cov = B.library_coverage(routed)
    assert cov["missing"] == [], cov["missing"]
    assert set(cov["where"]) == set(cells.CELLS)
    # gr_block alone holds every library cell (its structure check requires them: require_all_cells)
    assert all("gr_block" in w for w in cov["where"].values()), cov["where"]
    assert B.gr_block().require_all_cells and set(cells.CELLS) <= set(B.gr_block().required_cells())


def test_damaged_library_with_one_more_cell_fails(routed):
    cov = B.library_coverage(routed, library=sorted(cells.CELLS) + ["gr_crlxor2_p1"])
    assert cov["missing"] == ["gr_crlxor2_p1"], cov


def test_damaged_block_without_a_cell_fails(routed):
    """gr_block's final GDS with every instance of gr_rin_p1 removed (the cell is in no other
    block): both the project's check and the shared case fail, naming it."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(routed["gr_block"]))
    top = ly.cell("gr_block")
    gone = [i for i in top.each_inst() if i.cell.name == "gr_rin_p1"]
    assert gone
    for i in gone:
        i.delete()
    bad = build_dir("mutants", "every_cell") / "gr_block_without_rin.gds"
    ly.write(str(bad))
    cov = B.library_coverage({**routed, "gr_block": bad})
    assert cov["missing"] == ["gr_rin_p1"], cov
    r = run_case(bad, routed["gr_mesh"])
    assert r.returncode == 1 and "FAIL" in r.stdout and "gr_rin_p1" in r.stdout, r.stdout + r.stderr


def test_gr_mesh_alone_fails(routed):
    """gr_mesh holds the pipelined buffer, inverter, NAND2 and sink cells only: the shared case on
    it alone fails and names the cells it lacks."""
    r = run_case(routed["gr_mesh"])
    assert r.returncode == 1 and "FAIL" in r.stdout and "gr_crlmaj3_p1" in r.stdout and "gr_rin_p1" in r.stdout, \
        r.stdout + r.stderr

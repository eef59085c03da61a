"""The second test block (issue 15 item 6): tests/cases/gr_mesh.v, written with the netlist
helper from tests/cases/gr_mesh.py (115 CRL boxes, 105 of them buffers, inverters and NAND2s, four NAND2
levels, every variant of every CRL
cell), routed with the user command's flow (gilt_ramp.block.Block, as `gilt-ramp block --verilog`):
kit DRC clean, LVS against the Verilog's netlist, the structure check, and its gate-level streams
(Icarus, the cells' models) equal to ngspice on the Magic-extracted routed block at tt 27 C.

One ORFS run per session at most (reused from build/blocks/gr_mesh when its inputs are unchanged)."""
from pathlib import Path

import pytest

from gilt_ramp import block as B
from gilt_ramp import liberty
from gilt_ramp import template as T

V = Path(__file__).parent / "cases" / "gr_mesh.v"
BITS = 12
UTILISATION = 0.2       # as `make mesh`, the default
DENSITY = 0.28          # as `make mesh`: at 0.3 / 0.4 global routing congests on Metal4


@pytest.fixture(scope="module")
def blk():
    b = B.Block(V, utilisation=UTILISATION, density=DENSITY)
    b.build()
    return b


@pytest.fixture(scope="module")
def struct(blk):
    return blk.structure()


def test_size_and_mix(blk):
    cells = blk.netlist.summary()
    assert len(blk.netlist.boxes) >= 100 and sum(n for c, n in cells.items() if "nand2" in c) >= 3
    assert all(f"gr_crl{k}_p{v}" in cells for k in ("buf", "inv", "nand2") for v in (1, 2, 3, 4)), cells


def test_structure(struct):
    assert struct["ok"], struct
    assert struct["phase_tracks"] == len(T.PHASES) * struct["rows"]


def test_drc_clean(blk):
    r = blk.drc()
    assert r["ok"] and not r["counts"], r["detail"]


def test_lvs_match(blk):
    r = blk.lvs()
    assert r["ok"], r["detail"]


def test_gate_level_streams_equal_the_extracted_block(blk):
    r = blk.simulate(B.random_streams(blk.netlist, BITS, seed=2), "tt", 27)
    assert r["spice"] == r["verilog"], r
    assert r["verilog"] == r["expected"], r


@pytest.mark.parametrize("corner", list(liberty.CORNERS))
def test_sta_phase_to_phase_slack(blk, corner):
    """Setup and hold met on every phase-to-phase path at the block's phase timing."""
    r = blk.sta(corner)
    assert r["setup_slack_ns"] >= 0 and r["hold_slack_ns"] >= 0, r

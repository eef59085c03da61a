"""gr_mesh, the second test block (issue 15 item 6): tests/cases/gr_mesh.v (115 CRL boxes over 11
stages, written from tests/cases/gr_mesh.py) through the user command, as `make mesh` runs it
(`gilt-ramp block --verilog tests/cases/gr_mesh.v --utilisation 0.2 --density 0.28`): detailed
routing ends at zero violations, the kit's DRC finds nothing, the kit's antenna deck and OpenROAD's
antenna check find nothing, the kit's LVS matches the netlist written from the Verilog, the
structure check passes, and the routed block's Magic-extracted netlist in ngspice gives the
streams of its Verilog with the cells' models on 8 random bits at tt/27 C.

One ORFS run per session at most (reused from build/blocks/gr_mesh when its inputs are unchanged).
Measured from nothing built on 2 cores (taskset -c 2,3): 11.5 min, of which the user command 353 s
(ORFS 284 s: global route 95 s, detailed route 159 s; kit DRC 54 s) and the streams 339 s (Magic
extraction 57 s, ngspice 8 bits ~280 s)."""
import json
import subprocess
import sys

import pytest

import background
from gilt_ramp import block as B
from gilt_ramp import liberty
from gilt_ramp import template as T
from gilt_ramp.env import REPO

VERILOG = REPO / "tests" / "cases" / "gr_mesh.v"
USER_ARGS = ["block", "--verilog", str(VERILOG)] + [a for k, v in B.MESH_ARGS.items() for a in (f"--{k}", f"{v:g}")]
JOB = "gr_mesh: the user command, then 8 random bits extracted vs gate-level"


def make_mesh():
    assert B.MESH_VERILOG == VERILOG
    return B.gr_mesh()


@background.job(JOB, {"test_mesh.py"})
def run_mesh():
    """The user command (ORFS, structure, kit DRC, antenna, LVS and the report; exit 0 only when every
    check passed), then, if it passed, the streams of the routed mesh: (CompletedProcess, streams or None).
    Started in the background when the session starts (tests/background.py): nearly all of it keeps
    one core busy (detailed routing, one ngspice run of the extracted mesh)."""
    r = subprocess.run([sys.executable, "-m", "gilt_ramp.cli", *USER_ARGS], capture_output=True, text=True, cwd=REPO)
    streams = None
    if r.returncode == 0:
        m = make_mesh()
        streams = m.simulate(B.random_streams(m.netlist, 8), "tt", 27)
    return r, streams


@pytest.fixture(scope="module")
def mesh():
    return make_mesh()


@pytest.fixture(scope="module")
def ran():
    return background.result(JOB) or run_mesh()


@pytest.fixture(scope="module")
def user_command(ran):
    return ran[0]


def result(mesh, name):
    return json.loads((mesh.root() / name).read_text())


def test_user_command_passes(user_command):
    assert user_command.returncode == 0, (user_command.stdout + user_command.stderr)[-3000:]
    assert "all checks passed" in user_command.stdout + user_command.stderr


def test_detailed_routing_converged(mesh, user_command):
    runs = mesh.drt_violations()
    assert runs and all(run for run in runs), runs
    assert runs[-1][-1] == 0, runs


def test_cells_in_every_other_row_alternately_flipped(mesh, user_command):
    st = result(mesh, "structure.json")
    fp = mesh.floorplan
    assert st["rows"] == fp["cell_rows"] == (fp["rows"] - 1) // B.CELL_ROW_STEP + 1, (st, fp)
    assert all(o == ("R0" if i % 2 == 0 else "MX") for i, o in enumerate(st["row_orients"])), st["row_orients"]


def test_structure(mesh, user_command):
    st = result(mesh, "structure.json")
    assert st["ok"], st
    assert st["taps"] > 0 and st["tap_distance_um"] <= T.MAX_TAP_DISTANCE, st
    assert st["tracks_shared"] == [] and st["rows_without_4_tracks"] == [], st
    assert st["phase_tracks"] == len(T.PHASES) * st["rows"], st


def test_drc_clean(mesh, user_command):
    r = result(mesh, "drc.json")
    assert r["ok"] and not r["counts"], r["detail"]


def test_antenna_clean(mesh, user_command):
    r = result(mesh, "antenna.json")
    assert r["ok"] and not r["counts"], r["detail"]
    assert r["orfs"]["final_net_violations"] == 0, r["orfs"]


def test_lvs_match(mesh, user_command):
    r = result(mesh, "lvs.json")
    assert r["ok"], r["detail"]


def test_gate_level_streams_equal_the_extracted_mesh(ran):
    """The Verilog with the cells' models (Icarus) and ngspice on the Magic-extracted routed mesh
    (tt, 27 C, 10 ns ramps) give the same output streams, which are the netlist's logic."""
    cp, r = ran
    assert cp.returncode == 0
    assert r["spice"] == r["verilog"], r
    assert r["verilog"] == r["expected"], r


@pytest.mark.parametrize("corner", list(liberty.CORNERS))
def test_sta_with_phase_transitions_meets_timing_without_max_transition(mesh, user_command, corner):
    """OpenSTA on gr_mesh's netlist with the SDC the user command writes (the four phases as clocks
    with their transition, 10 ns ramps) at each Liberty corner: setup and hold met, no max-transition
    violation, no warning (the damaged SDC that must fail: tests/test_block.py)."""
    r = mesh.sta(corner)
    assert r["ok"] and not r["warnings"], r

"""Every cell after Magic extraction: ngspice against its Verilog model at tt/27 C and ss/125 C
(tap/fill: the DC test), and damaged layouts that must fail after extraction."""
import subprocess
import sys

import pytest

from gilt_ramp import cells, library, mutate, sim
from gilt_ramp.env import build_dir

NAMES = sorted(cells.CELLS)
POINTS = [("tt", 27.0), ("ss", 125.0)]


@pytest.fixture(scope="module")
def results():
    return sim.sweep(NAMES, None, None, points=POINTS)


@pytest.fixture(scope="module")
def sims(results):
    return {(n, c, t): (ok, detail) for n, c, t, ok, detail, r in results}


@pytest.mark.parametrize("corner,temp", POINTS)
@pytest.mark.parametrize("cell", NAMES)
def test_extracted_cell_matches_verilog(sims, cell, corner, temp):
    ok, detail = sims[(cell, corner, temp)]
    assert ok, detail


def test_report_rows_are_this_runs(results):
    """reports/sim.md (`make sim`, issue 23): one row for every library cell at every point make sim runs,
    and its rows at the two points simulated here equal the rows this run writes (the bench is
    deterministic: one ngspice thread)."""
    assert set(POINTS) <= set(sim.REPORT_POINTS)
    probs = sim.report_problems(sim.REPORT.read_text(), results)
    assert probs == [], "run `make sim`: " + "; ".join(probs[:10])


def test_damaged_sim_report_is_caught(results):
    """Damaged copies of reports/sim.md: a cell's rows missing, one number changed at a point CI
    simulates, a row of a point make sim does not run, the header of an earlier bench."""
    text = sim.REPORT.read_text()
    cell = "gr_crlmaj3_p3"
    missing = "".join(l for l in text.splitlines(keepends=True) if not l.startswith(f"| {cell} |"))
    assert any(f"{cell} tt 27 C: no row" in p for p in sim.report_problems(missing, results))
    row = sim.report_row(next(r for r in results if r[0] == "gr_crlnand2_p1" and r[1] == "tt" and r[2] == 27))
    assert row in text
    cells_ = row.split(" | ")
    cells_[5] = f"{float(cells_[5]) * 1.01:.2f}"          # energy 1 % off
    changed = text.replace(row, " | ".join(cells_))
    assert any("gr_crlnand2_p1 tt 27 C: the report says" in p for p in sim.report_problems(changed, results))
    extra = text + row.replace("| tt | 27 |", "| tt | 150 |") + "\n"
    assert any("gr_crlnand2_p1 tt 150 C: a row of a point" in p for p in sim.report_problems(extra, results))
    old_head = text.replace("every library cell at", "15 cells at", 1)
    assert any("above the table" in p for p in sim.report_problems(old_head, results))


@pytest.mark.parametrize("cell,mutation", [
    ("gr_crlbuf_p1", "swap"), ("gr_crlinv_p2", "swap"), ("gr_crlnand2_p3", "swap"), ("gr_crlnand2_p1", "cut")])
def test_damaged_layout_fails_after_extraction(cell, mutation):
    """A damaged copy of the freshly generated layout (input labels A_N/AB_N exchanged, or the NAND2's
    inner series node cut), extracted by Magic like the intact cell, fails against the Verilog model."""
    g = library.build_cell(cell)
    bad = mutate.swap_pin_labels(g, cell) if mutation == "swap" else mutate.cut_inner_node_layout(g, cell)
    net = sim.pex_netlist(cell, bad, build_dir("mutants", "pex", f"{cell}_{mutation}"))
    r = sim.simulate_cell(cell, "tt", 27, netlist=net, tag="_" + mutation)
    assert not r.ok, r.table()


def test_damaged_output_cell_fails_lvs_and_after_extraction():
    """The retractile family's damaged copy: the output cell with its two NMOS writers' gates on each
    other's wire (mutate.rout_writers_swapped) fails both LVS against the hand-written schematic and the
    extracted cell against its Verilog model."""
    from gilt_ramp import run
    cell = "gr_rout_p1"
    bad = mutate.rout_writers_swapped(cell)
    lvs = run.lvs_cell(cell, bad, build_dir("mutants", "lvs", f"{cell}_writers"))
    assert not lvs["klayout"].ok and not lvs["netgen"].ok, (lvs["klayout"].detail, lvs["netgen"].detail)
    net = sim.pex_netlist(cell, bad, build_dir("mutants", "pex", f"{cell}_writers"))
    r = sim.simulate_cell(cell, "tt", 27, netlist=net, tag="_writers")
    print(r.table())
    assert not r.ok, r.table()


def gr(*args):
    return subprocess.run([sys.executable, "-m", "gilt_ramp.cli", *args], capture_output=True, text=True)


@pytest.mark.parametrize("args,msg", [
    (["sim", "gr_nope", "--corner", "tt"], "unknown cell"),
    (["sim", "gr_crlbuf_p1", "--corner", "xx"], "unknown corner"),
    (["sim", "gr_crlbuf_p1", "--temp", "200"], "outside the supported"),
    (["sim", "gr_crlbuf_p1", "--temp", "hot"], "not a number"),
    (["sim", "--all", "--corners", "tt", "--temps", "27", "--report"], "whole sweep only")])
def test_sim_bad_input_is_one_clear_error(args, msg):
    r = gr(*args)
    assert r.returncode == 2 and msg in r.stderr and "Traceback" not in r.stderr

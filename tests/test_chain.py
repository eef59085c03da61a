"""The CRL shift register: layout DRC/LVS, bit streams through the extracted chain at -40, 27 and
125 C (tt), the two damaged copies failing on the same stream, and malformed stream files."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gilt_ramp import bits, chain, mutate

CASES = Path(__file__).parent / "cases"
STREAMS = ["zeros", "ones", "alternating", "walking_one", "prbs64"]
N = 8


@pytest.fixture(scope="module")
def layout():
    return chain.check_layout(N)


@pytest.fixture(scope="module")
def runs(layout):
    gds = layout[0]
    net = chain.extract(N, gds)
    top = f"gr_chain{N}"
    jobs = [(f"{s}", net, "tt", 27) for s in STREAMS]
    jobs += [("prbs64", net, "tt", -40), ("prbs64", net, "tt", 125)]
    jobs += [("alternating", mutate.chain_swap_rails(net, top), "tt", 27, "swap_rails"),
             ("alternating", mutate.chain_cut_clamp(net, top), "tt", 27, "cut_clamp")]

    def one(j):
        name, netlist, corner, temp = j[:4]
        tag = "_" + (j[4] if len(j) > 4 else name)
        return (j[4] if len(j) > 4 else "intact", name, temp), chain.simulate(
            bits.read(CASES / f"{name}.bits"), corner, temp, N, netlist=netlist, tag=tag)

    with ThreadPoolExecutor(max_workers=int(os.environ.get("GILT_RAMP_JOBS", os.cpu_count() or 2))) as pool:
        return dict(pool.map(one, jobs))


@pytest.mark.parametrize("check", ["drc", "antenna", "lvs_klayout", "lvs_netgen"])
def test_chain_layout_clean(layout, check):
    r = layout[1][check]
    assert r.ok, r.detail


@pytest.mark.parametrize("stream", STREAMS)
def test_stream_intact_at_27C(runs, stream):
    r = runs[("intact", stream, 27)]
    assert r.ok, r.table()


@pytest.mark.parametrize("temp", [-40, 125])
def test_prbs64_intact_at_temperature(runs, temp):
    r = runs[("intact", "prbs64", temp)]
    assert r.ok, r.table()


@pytest.mark.parametrize("damage", ["swap_rails", "cut_clamp"])
def test_damaged_chain_fails_on_the_same_stream(runs, damage):
    assert runs[("intact", "alternating", 27)].ok
    r = runs[(damage, "alternating", 27)]
    assert not r.ok, r.table()


def _intact(runs):
    return [(name, r) for (tag, name, temp), r in runs.items() if tag == "intact"]


def test_report_is_this_layout_and_these_runs(layout, runs):
    """reports/chain.md (`make chain`, issue 23): its layout lines are this layout's, it has a row for
    every stream at -40/27/125 C, and the rows of the runs made here (result, hold violations) are
    these runs'."""
    probs = chain.report_problems(chain.REPORT.read_text(), layout[1], layout[2], _intact(runs))
    assert probs == [], "run `make chain`: " + "; ".join(probs)


def test_damaged_chain_report_is_caught(layout, runs):
    """Damaged copies: an earlier area, a run's row missing, a run's result changed."""
    text = chain.REPORT.read_text()
    area = f"{layout[2]['width_um']:.2f} x {layout[2]['height_um']:.2f} um"
    assert area in text
    bad = text.replace(area, f"{layout[2]['width_um'] + 0.48:.2f} x {layout[2]['height_um']:.2f} um")
    assert any("this layout" in p for p in chain.report_problems(bad, layout[1], layout[2], _intact(runs)))
    bad = "".join(l for l in text.splitlines(keepends=True) if not l.startswith("| prbs64 | 64 | tt | 125 |"))
    assert any("no row prbs64 125 C" in p for p in chain.report_problems(bad, layout[1], layout[2], _intact(runs)))
    row = next(l for l in text.splitlines() if l.startswith("| ones | 16 | tt | 27 |"))
    bad = text.replace(row, row.replace("| pass | 0 |", "| pass | 3 |"))
    assert bad != text
    assert any("the report says '| ones" in p for p in chain.report_problems(bad, layout[1], layout[2], _intact(runs)))


def test_partial_run_does_not_write_the_report():
    """`chainrun --report` at other temperatures than make chain's: one line, exit 2, report untouched."""
    before = chain.REPORT.read_bytes()
    r = subprocess.run([sys.executable, "-m", "gilt_ramp.chainrun", "--temps", "27", "--report"],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "whole run only" in r.stderr and len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert chain.REPORT.read_bytes() == before


@pytest.mark.parametrize("case,msg", [("bad_char.bits.invalid", "is not a bit"),
                                      ("empty.bits.invalid", "no bits"), ("missing.bits", "no such")])
def test_malformed_stream_is_one_clear_error_and_no_simulation(case, msg):
    r = subprocess.run([sys.executable, "-m", "gilt_ramp.cli", "chain", "--bits", str(CASES / case)],
                       capture_output=True, text=True)
    assert r.returncode == 2 and msg in r.stderr and "Traceback" not in r.stderr
    assert "chain:" not in r.stderr          # stopped before the simulation started


def test_bit_format_parser():
    assert bits.parse("01 # c 1\n 1\t0") == [0, 1, 1, 0]
    with pytest.raises(bits.BitStreamError):
        bits.parse("0 1 x")


@pytest.mark.parametrize("stream", STREAMS)
def test_gate_level_models_give_the_extracted_streams(runs, stream):
    """The chain's Verilog (chain.verilog, gate level) with the cells' models in Icarus, phases as
    digital clocks, gives the same output stream as ngspice on the extracted layout (tt 27 C)."""
    from gilt_ramp import gatesim
    r = runs[("intact", stream, 27)]
    nl = chain.pipeline(N).expand()
    v = chain.verilog(N, gate_level=True)
    got = gatesim.verilog_streams(v, nl, {"x0": "".join(map(str, r.bits))}, r.t_ramp)
    assert got[f"x{N}"] == "".join(r.out), r.table()

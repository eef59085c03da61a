"""The retractile-cascade adder (issue 17): its spec and docs, the description's cascade rule,
the layout (kit DRC, both LVS against the netlist written from the description), ngspice on the
Magic-extracted layout over tests/cases/adder_ci.vec at tt/27 C and ss/125 C, damaged copies
(a carry's true and complement rails swapped; two nested clock pairs exchanged), malformed vector
files. Cost on 2 cores: see reports/adder.md."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gilt_ramp import adder, adder_doc, adder_layout, checks
from gilt_ramp import adder_spec as S
from gilt_ramp.env import build_dir

CASES = Path(__file__).parent / "cases"
CI_VECTORS = CASES / "adder_ci.vec"
JOBS = int(os.environ.get("GILT_RAMP_JOBS", os.cpu_count() or 2))
DAMAGE_VECTORS = [(3, 5, 0), (7, 1, 1), (15, 15, 1)]


# The retractile cells' own checks (kit DRC between taps and in the abutment array, both LVS, XOR,
# template, device counts, extracted vs Verilog at tt/27 and ss/125, LEF and Liberty) are the
# library's (tests/test_library.py, test_sim.py, test_views.py, test_liberty.py): the cells are in
# cells.CELLS.


def test_docs_adder_md_is_generated_from_spec():
    assert adder_doc.PATH.read_text() == adder_doc.render(), "run `python -m gilt_ramp.adder_doc`"


def test_cascade_has_n_plus_one_nested_pairs_in_order():
    for n in (S.N_BITS, S.N_BITS_WIDE):
        assert S.levels(n) + 1 == n + 1
        sched, sample, period = S.schedule(n)
        rises = [sched[k][0] for k in sorted(sched)]
        falls = [sched[k][1] for k in sorted(sched)]
        assert rises == sorted(rises) and falls == sorted(falls, reverse=True)
        # nested: a pair starts falling only after every higher pair has finished falling
        for k in range(1, len(sched)):
            assert falls[k - 1] >= falls[k] + S.RAMP_NS
        assert rises[-1] + S.RAMP_NS <= sample <= falls[-1]


def test_every_gate_takes_inputs_from_lower_levels_only():
    adder.topology(S.N_BITS)            # raises on a violation
    adder.topology(S.N_BITS_WIDE)


def test_ci_vectors_cover_every_carry_propagate_length():
    vecs = adder.read_vectors(CI_VECTORS)
    assert len(vecs) >= S.MIN_CI_VECTORS
    assert {adder.propagate_length(*v) for v in vecs} == set(range(S.N_BITS + 1))


@pytest.mark.parametrize("case,msg", [("adder_range.vec.invalid", "out of range"),
                                      ("adder_fields.vec.invalid", "expected three decimal integers"),
                                      ("adder_empty.vec.invalid", "no vector"),
                                      ("nope.vec", "no such vector file")])
def test_malformed_vector_file_is_one_clear_error(case, msg):
    r = subprocess.run([sys.executable, "-m", "gilt_ramp.adder", "sim", "--vectors", str(CASES / case)],
                       capture_output=True, text=True)
    assert r.returncode == 2 and msg in r.stderr and "Traceback" not in r.stderr, r.stderr
    assert len(r.stderr.strip().splitlines()) == 1


@pytest.fixture(scope="module")
def layout():
    return adder_layout.check_layout(S.N_BITS, mp=min(2, JOBS))


@pytest.mark.parametrize("check", ["drc", "antenna", "lvs_klayout", "lvs_netgen"])
def test_adder_layout_clean(layout, check):
    r = layout[1][check]
    assert r.ok, r.detail


def _run_all(jobs):
    net = adder.extract(S.N_BITS)

    def one(j):
        tag, corner, temp, v, swap = j
        netlist = net if swap is None or swap[0] == "level" else adder.extract(S.N_BITS, swap)
        return (tag, corner, temp), adder.simulate(v, S.N_BITS, corner, temp, swap=swap, netlist=netlist,
                                                   tag=f"_{tag}")

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(pool.map(one, jobs))


@pytest.fixture(scope="module")
def runs(layout):
    vecs = adder.read_vectors(CI_VECTORS)
    return _run_all([("intact", "tt", 27, vecs, None), ("intact", "ss", 125, vecs, None)])


@pytest.fixture(scope="module")
def damaged_runs(layout):
    return _run_all([("carry_rails_swapped", "tt", 27, DAMAGE_VECTORS, ("rails", "c1")),
                     ("clocks_exchanged", "tt", 27, DAMAGE_VECTORS, ("level", 1, 2))])


@pytest.mark.parametrize("corner,temp", [("tt", 27), ("ss", 125)])
def test_extracted_adder_adds_ci_vectors(runs, corner, temp):
    r = runs[("intact", corner, temp)]
    print(r.summary())
    assert r.ok, "\n".join(map(str, r.failures[:20]))


@pytest.mark.parametrize("damage", ["carry_rails_swapped", "clocks_exchanged"])
def test_damaged_adder_fails(damaged_runs, damage):
    """Damaged copies: c1's true and complement rails exchanged at its inputs (description damaged,
    layout regenerated, extracted again); clock pairs 1 and 2 exchanged at the extracted adder's
    ports (the nested order broken)."""
    r = damaged_runs[(damage, "tt", 27)]
    print(r.summary())
    assert not r.ok


def test_layout_segments_one_clock_pair_each():
    """Bit-sliced placement: every gate placed once; a segment's cells on one clock pair (the output
    cells on the window pair), neighbouring segments on different pairs (their tracks are cut)."""
    for n in (S.N_BITS, S.N_BITS_WIDE):
        segs = adder_layout.segments(n)
        assert sorted(g.name for s in segs for g in s.gates) == sorted(g.name for g in adder.topology(n))
        assert all(adder_layout.pair_of(g) == s.level for s in segs for g in s.gates)
        assert all(a.level != b.level for a, b in zip(segs, segs[1:]))


def test_layout_ports_on_the_edges():
    gds, name, info = adder_layout.build(S.N_BITS)
    placed = set(info["ports"]["top"]) | set(info["ports"]["bottom"]) | set(info["ports"]["left"])
    assert placed == set(adder.ports(S.N_BITS))


def test_wiring_per_bit_does_not_grow_with_n():
    """The extracted capacitance of the dual-rail wires and of the clock nets, per bit, at 8 bits
    against 4 (the level-grouped layout had 608 against 308 fF of wire a bit)."""
    w = {n: adder.wire_caps(n)["per_bit_fF"] for n in (S.N_BITS, S.N_BITS_WIDE)}
    c = {n: sum(adder.rail_caps(n, adder.extract(n)).values()) / n for n in (S.N_BITS, S.N_BITS_WIDE)}
    print(f"wire C per bit {w}, clock C per bit {c}")
    assert w[S.N_BITS_WIDE] <= 1.05 * w[S.N_BITS]
    assert c[S.N_BITS_WIDE] <= 1.05 * c[S.N_BITS]


def test_damaged_layout_cut_bridged_fails_lvs():
    """The Metal5 cut between two segments on different clock pairs bridged (CK0 and CK1 shorted on
    their PHI1 tracks): the kit's LVS against the description must fail."""
    gds, name, pairs = adder_layout.damaged_cut(S.N_BITS)
    assert pairs[0] != pairs[1]
    run = build_dir("adder", "damaged_cut")
    r = checks.lvs_klayout(gds, adder.schematic(S.N_BITS, run / f"{name}.cdl"), name, run / "lvs_kl")
    assert not r.ok and "do not match" in r.detail, r.detail

"""The committed Liberty files against an independent simulation (issue 22, gilt_ramp/libcheck.py).

Every cell at every corner: each entry type (SET and RESET delay and transition of the n and p
outputs, setup and hold of the SET and RESET inputs, internal power, capacitance, leakage; the
output cell's write arcs and window energy, the input cell's static input) compared at one point of
its tables with an ngspice run of the cell's extracted netlist that shares no measurement code with
the writer (charbench.py, liberty.py). Damaged copies, each wrong in one entry of one cell, made by
gilt_ramp/mutate.py at every corner (a factor of 2, edges or senses exchanged, setup and hold
exchanged, rise and fall power exchanged, the least input vector's delay tabled for the worst, a
too conservative constraint) must be rejected, and the intact file accepted; so must the shared case
../shared/cases/c-lib-arcs (its damage_lib.py and the issue's command, as they stand)."""
import os
import re
import shutil
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

import pytest

from gilt_ramp import libcheck, liberty, mutate
from gilt_ramp.env import REPO, build_dir

JOBS = int(os.environ.get("GILT_RAMP_JOBS", os.cpu_count() or 2))
SHARED_CASE = REPO.parent / "shared" / "cases" / "c-lib-arcs"
EXPECTED = {"crl": {"delay", "transition", "energy", "capacitance", "leakage", "setup", "hold"},
            "sink": {"delay", "transition", "energy", "capacitance", "leakage", "setup", "hold"},
            "held": {"delay", "transition", "energy", "capacitance", "leakage", "setup", "hold"},
            "out": {"delay", "transition", "energy", "capacitance", "leakage", "setup"},
            "static": {"capacitance", "leakage"}}


def _inputs(cell, kind):
    """A cell's SET ("set") or RESET ("reset") input wires."""
    pins = libcheck.input_pins(cell, libcheck.subckt_pins(libcheck.netlist(cell), cell))
    return [p for p in pins if libcheck.reset_pin(p) == (kind == "reset")]


def _all(fn, cell, kind):
    """fn applied to each of the cell's SET or RESET inputs in turn (one damage of the whole kind)."""
    def f(text):
        for p in _inputs(cell, kind):
            text = fn(text, p)
        return text
    return f


# (corner, name, cell, damage(text) -> text, entry type that must fail). Constraint damages are on
# cells whose bracket bench is short; the others reuse the intact file's simulations.
DAMAGES = [
    ("typ", "inv2_YB_N_fall_transition_doubled", "gr_crlinv2_p4",
     lambda t: mutate.liberty_scale_table(t, "gr_crlinv2_p4", "YB_N", "fall_transition", 2.0), "transition"),
    ("typ", "rxor2_Y_P_edges_swapped", "gr_rxor2_p1", lambda t: mutate.liberty_swap_edges(t, "gr_rxor2_p1", "Y_P"),
     "delay"),
    ("typ", "rout_Q_senses_inverted", "gr_rout_p1", lambda t: mutate.liberty_swap_sense(t, "gr_rout_p1", "Q"), "delay"),
    ("typ", "tap_PHI1_capacitance_doubled", "gr_tap",
     lambda t: mutate.liberty_scale_attr(t, "gr_tap", "PHI1", "capacitance", 2.0), "capacitance"),
    ("typ", "inv_p1_Y_N_cell_rise_fall_swapped", "gr_crlinv_p1",
     lambda t: mutate.liberty_swap_tables(t, "gr_crlinv_p1", "Y_N", "cell_rise", "cell_fall"), "delay"),
    ("typ", "buf_p3_reset_setup_too_conservative", "gr_crlbuf_p3",
     _all(lambda t, p: mutate.liberty_scale_table(t, "gr_crlbuf_p3", p, r"(rise|fall)_constraint", 1.5,
                                                  timing_type=r"setup_\w+"), "gr_crlbuf_p3", "reset"), "setup"),
    ("typ", "inv2_p1_set_hold_too_conservative", "gr_crlinv2_p1",
     _all(lambda t, p: mutate.liberty_scale_table(t, "gr_crlinv2_p1", p, r"(rise|fall)_constraint", 1.3,
                                                  timing_type=r"hold_\w+"), "gr_crlinv2_p1", "set"), "hold"),
    ("slow", "maj3_YB_P_cell_rise_halved", "gr_crlmaj3_p2",
     lambda t: mutate.liberty_scale_table(t, "gr_crlmaj3_p2", "YB_P", "cell_rise", 0.5), "delay"),
    ("slow", "maj3_Y_N_rise_fall_power_swapped", "gr_crlmaj3_p2",
     lambda t: mutate.liberty_swap_tables(t, "gr_crlmaj3_p2", "Y_N"), "energy"),
    ("slow", "maj3_C_N_capacitance_doubled", "gr_crlmaj3_p2",
     lambda t: mutate.liberty_scale_attr(t, "gr_crlmaj3_p2", "C_N", "capacitance", 2.0), "capacitance"),
    ("slow", "maj3_leakage_halved", "gr_crlmaj3_p2",
     lambda t: mutate.liberty_scale_attr(t, "gr_crlmaj3_p2", None, "cell_leakage_power", 0.5), "leakage"),
    ("slow", "rbuf_hold_halved", "gr_rbuf_p1",
     _all(lambda t, p: mutate.liberty_scale_table(t, "gr_rbuf_p1", p, r"(rise|fall)_constraint", 0.5,
                                                  timing_type=r"hold_\w+"), "gr_rbuf_p1", "set"), "hold"),
    ("slow", "rbuf_A_N_hold_halved", "gr_rbuf_p1",
     lambda t: mutate.liberty_scale_table(t, "gr_rbuf_p1", "A_N", "fall_constraint", 0.5, timing_type="hold_falling"),
     "hold"),
    ("slow", "sink_setup_too_conservative", "gr_crlsink_p3",
     _all(lambda t, p: mutate.liberty_scale_table(t, "gr_crlsink_p3", p, r"(rise|fall)_constraint", 1.5,
                                                  timing_type=r"setup_\w+"), "gr_crlsink_p3", "set"), "setup"),
    ("fast", "rin_IN_fall_power_halved", "gr_rin_p1",
     lambda t: mutate.liberty_scale_table(t, "gr_rin_p1", "IN", "fall_power", 0.5), "energy"),
    ("fast", "rin_leakage_when_IN_halved", "gr_rin_p1",
     lambda t: mutate.liberty_scale_attr(t, "gr_rin_p1", None, factor=0.5, when="IN"), "leakage"),
    ("fast", "rout_setup_halved", "gr_rout_p1",
     _all(lambda t, p: mutate.liberty_scale_table(t, "gr_rout_p1", p, r"(rise|fall)_constraint", 0.5),
          "gr_rout_p1", "set"), "setup"),
    ("fast", "sink_p4_NXT_capacitance_halved", "gr_crlsink_p4",
     lambda t: mutate.liberty_scale_attr(t, "gr_crlsink_p4", libcheck.rails("gr_crlsink_p4")[2], "capacitance", 0.5),
     "capacitance"),
    ("fast", "buf_p2_reset_hold_halved", "gr_crlbuf_p2",
     _all(lambda t, p: mutate.liberty_scale_table(t, "gr_crlbuf_p2", p, r"(rise|fall)_constraint", 0.5,
                                                  timing_type=r"hold_\w+"), "gr_crlbuf_p2", "reset"), "hold"),
    ("fast", "nand2_p4_reset_setup_hold_swapped", "gr_crlnand2_p4",
     _all(lambda t, p: mutate.liberty_swap_setup_hold(t, "gr_crlnand2_p4", p), "gr_crlnand2_p4", "reset"), "setup"),
]
# The least input vector's delay tabled for the worst: a table scaled so that at the check's point it
# holds the least of the vectors' simulated delays (the MAJ3's SET arc: 4 vectors set Y_N).
LEAST_FOR_WORST = ("slow", "gr_crlmaj3_p2", "Y_N", "cell_rise")
_MEMO = {}


def _group(cell):
    """The cells checked with a damaged one: its core group (so its bench is the intact file's)."""
    if libcheck.kind(cell) in ("static", "out"):
        return [cell]
    crl = [n for n in liberty.crl_cells() if libcheck.kind(n) not in ("static", "out")]
    return next(g for g in liberty.core_groups(crl, {n: libcheck.netlist(n) for n in crl}) if cell in g)


@lru_cache(maxsize=None)
def _results(corner):
    """The intact committed file of the corner, every cell, and this corner's damaged copies (each
    against its cell's core group); the simulations are shared (libcheck.check_corner's memo)."""
    c = liberty.CORNERS[corner]
    assert c.path.exists(), f"{c.path} missing: run `make views`"
    memo = _MEMO.setdefault(corner, {})
    res, cpu = libcheck.check_corner(c, [c.path], liberty.library_cells(), jobs=JOBS, memo=memo)
    out = {"intact": res[c.path], "cpu": cpu}
    text = c.path.read_text()
    folder = build_dir("mutants", "libcheck", corner)
    for cn, name, cell, fn, typ in DAMAGES:
        if cn != corner:
            continue
        p = folder / name / c.path.name
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(fn(text))
        assert p.read_text() != text, name
        r, secs = libcheck.check_corner(c, [p], _group(cell), jobs=JOBS, memo=memo)
        out[name] = r[p]
        out["cpu"] += secs
    print(f"{corner}: {out['cpu']:.0f} CPU s of ngspice")
    return out


@pytest.mark.parametrize("corner", list(liberty.CORNERS))
def test_committed_liberty_agrees_with_independent_simulation(corner):
    """Every entry type of every cell of the committed file agrees with the independent simulation."""
    E = _results(corner)["intact"]
    bad = [e.line() for e in E if not e.ok]
    assert not bad, "\n".join(bad)
    for n in liberty.library_cells():
        types = {e.type for e in E if e.cell == n}
        assert EXPECTED[libcheck.kind(n)] <= types, (n, sorted(types))


@pytest.mark.parametrize("damage", [d[:2] for d in DAMAGES], ids=lambda d: f"{d[0]}-{d[1]}")
def test_damaged_liberty_caught(damage):
    corner, name = damage
    _, _, cell, _, typ = next(d for d in DAMAGES if d[:2] == damage)
    E = _results(corner)[name]
    bad = [e for e in E if not e.ok]
    print("\n".join(e.line() for e in bad))
    assert any(e.cell == cell and e.type == typ for e in bad), f"{name}: no {typ} mismatch on {cell}"
    assert all(e.cell == cell for e in bad), [e.line() for e in bad if e.cell != cell]


def test_least_vector_for_worst_caught():
    """A delay table holding the least input vector's delay instead of the worst's is rejected (the
    vectors differ by more than the tolerance there: asserted, so that the test is not vacuous)."""
    corner, cell, pin, table = LEAST_FOR_WORST
    c = liberty.CORNERS[corner]
    intact = [e for e in _results(corner)["intact"] if e.cell == cell and e.what.startswith(f"{pin} {table} ")]
    assert len(intact) == 1 and intact[0].ok and intact[0].least is not None, [e.line() for e in intact]
    e = intact[0]
    assert 1 - e.least / e.sim > libcheck.TOLERANCE["delay"], e.line()
    p = build_dir("mutants", "libcheck", corner, "least_for_worst") / c.path.name
    p.write_text(mutate.liberty_scale_table(c.path.read_text(), cell, pin, table, e.least / e.sim))
    r, _ = libcheck.check_corner(c, [p], _group(cell), jobs=JOBS, memo=_MEMO.setdefault(corner, {}))
    bad = [x for x in r[p] if not x.ok]
    print("\n".join(x.line() for x in bad))
    assert [x.what for x in bad] == [e.what], [x.line() for x in bad]


def _recheck(lib_dir, cell):
    """The issue's command: python -m gilt_ramp.liberty recheck --cells CELL --lib-dir DIR."""
    r = subprocess.run([sys.executable, "-m", "gilt_ramp.liberty", "recheck", "--cells", cell, "--lib-dir", str(lib_dir)],
                       cwd=REPO, capture_output=True, text=True, timeout=1800)
    return r.returncode, r.stdout + r.stderr


def test_shared_case_c_lib_arcs():
    """../shared/cases/c-lib-arcs as it stands: its damage_lib.py makes five copies of the committed typ
    file, each wrong in one entry of gr_crlnand2_p3; the issue's command rejects each (exit 1, a
    mismatch) and accepts the intact file (exit 0)."""
    script = SHARED_CASE / "damage_lib.py"
    if not script.exists():
        pytest.fail(f"the shared case is missing: {script} (CI puts shared/ beside the clone)")
    cell, lib = "gr_crlnand2_p3", liberty.CORNERS["typ"].path
    out = build_dir("cases", "c-lib-arcs")
    shutil.rmtree(out)
    out.mkdir(parents=True)
    r = subprocess.run([sys.executable, str(script), str(lib.relative_to(REPO)), cell, str(out)], cwd=REPO,
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    kinds = sorted(p.name for p in out.iterdir() if (p / lib.name).exists())
    assert len(kinds) == 5, (kinds, r.stdout)
    expect = {"YB_N_cell_rise_halved": "YB_N cell_rise", "Y_P_cell_fall_halved": "Y_P cell_fall",
              "Y_N_cell_fall_halved": "Y_N cell_fall", "Y_P_edges_swapped": "Y_P cell_",
              "A_N_setup_hold_swapped": "A_N"}
    for kind in kinds:
        rc, text = _recheck(out / kind, cell)
        print(f"--- {kind}: exit {rc}\n" + "\n".join(l for l in text.splitlines() if "FAIL" in l or "recheck" in l))
        assert rc == 1, f"{kind}: exit {rc} (a mismatch must exit 1)\n{text}"
        fails = [l for l in text.splitlines() if l.endswith(": FAIL")]
        assert fails and all(l.startswith(f"{cell} ") for l in fails), text
        assert any(expect[kind] in l for l in fails), (kind, fails)
    (out / "intact").mkdir()
    shutil.copy(lib, out / "intact" / lib.name)
    rc, text = _recheck(out / "intact", cell)
    print(f"--- intact: exit {rc}\n{text.splitlines()[-1]}")
    assert rc == 0, text


def test_recheck_bad_input_exits_2():
    """An unknown cell or corner, a missing folder, a Liberty file the check cannot read: one line,
    exit 2, nothing simulated."""
    bad = build_dir("mutants", "libcheck", "malformed")
    (bad / liberty.CORNERS["typ"].path.name).write_text("library (x) {\n  cell (gr_crlbuf_p1) {\n")
    for args in (["--cells", "gr_nope"], ["--corners", "tepid"], ["--lib-dir", str(bad / "none")],
                 ["--cells", "gr_crlbuf_p1", "--lib-dir", str(bad)]):
        r = subprocess.run([sys.executable, "-m", "gilt_ramp.liberty", "recheck", *args], cwd=REPO,
                           capture_output=True, text=True, timeout=300)
        assert r.returncode == 2, (args, r.stdout, r.stderr)
        assert len(r.stderr.strip().splitlines()) == 1 and re.match(r"gilt-ramp liberty: ", r.stderr), r.stderr


def test_own_liberty_reader_reads_every_group():
    """The check's own Liberty reader: every cell, pin, timing and power group of the committed file, the
    units of its header."""
    c = liberty.CORNERS["typ"]
    lib = libcheck.Library(c.path.read_text())
    assert set(lib.cells) == set(liberty.library_cells())
    assert (lib.time, lib.cap, lib.leak, lib.energy) == (1e-9, 1e-12, 1e-9, 1e-12)
    n = sum(len(p.sub("timing")) for g in lib.cells.values() for p in g.sub("pin"))
    assert n == c.path.read_text().count("timing () {")
    with pytest.raises(libcheck.LibertyError):
        libcheck.Library("library (x) {\n  cell (a) {\n")


def test_greatest_and_least_on_unequal_values_both_orders():
    """The check's own worst (greatest) and least over vectors, on unequal values in either order."""
    for vals in ([1.0, 3.0, 2.0], [3.0, 2.0, 1.0], [1.0, 2.0, 3.0], [None, 2.0, 1.0]):
        assert libcheck.greatest(vals) == max(v for v in vals if v is not None)
        assert libcheck.least(vals) == min(v for v in vals if v is not None)
    assert libcheck.greatest([None]) is None


def test_criterion_margin_takes_the_worst_criterion_both_orders():
    """libcheck.margin: the worst of level, delay and energy decides, whichever comes first."""
    ref = (0.0, {"Y_N": 1.0, "YB_N": 1.0}, 1.0)
    for d in ({"Y_N": 1.5, "YB_N": 1.0}, {"Y_N": 1.0, "YB_N": 1.5}):
        assert libcheck.margin((0.0, d, 1.0), ref, 1.0) == pytest.approx(1.5 / 1.1 - 1)
    assert libcheck.margin((0.0, {"Y_N": 1.0, "YB_N": None}, 1.0), ref, 1.0) == float("inf")
    assert libcheck.margin((0.1, {"Y_N": 1.0, "YB_N": 1.0}, 1.0), ref, 1.0) == pytest.approx(0.1 / 0.05 - 1)

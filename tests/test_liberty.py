"""Liberty views (issues 6, 14, 15, 22): regenerated equal committed byte for byte (the regeneration itself
checks every cell sharing another's timing tables within 10 % of its own runs; equality shows only that
the writer is deterministic: what the tables say is compared with an independent simulation in
tests/test_libcheck.py); yosys (read_liberty without -lib) and OpenSTA read every corner without a
warning, a missing output function caught; the kit's corner names; the writer's worst over input
vectors (liberty._worst and the measurements built on it: delays, transitions, pin charges, the
constraint sweeps' criterion, the largest transition and a variant's deviation) on unequal values in
both orders; OpenSTA times the CRL shift register with the four phases as clocks."""
import os

import pytest

from gilt_ramp import chain, charbench as cb, liberty, mutate, sta
from gilt_ramp.env import build_dir

JOBS = int(os.environ.get("GILT_RAMP_JOBS", os.cpu_count() or 2))
TT = liberty.CORNERS["typ"]


@pytest.fixture(scope="session")
def regenerated():
    """Every corner characterised afresh from the freshly generated cells (build/lib/regen)."""
    return {p.name: p for p in liberty.write(jobs=JOBS, out_dir=build_dir("lib", "regen"))}


@pytest.mark.parametrize("corner", list(liberty.CORNERS))
def test_committed_liberty_equals_regenerated(regenerated, corner):
    c = liberty.CORNERS[corner]
    assert liberty.compare_committed(c.path, regenerated[c.path.name]) == []


@pytest.mark.parametrize("corner", list(liberty.CORNERS))
def test_yosys_and_opensta_read_without_warnings(corner):
    assert liberty.readers(liberty.CORNERS[corner].path) == []


def test_missing_output_function_caught_by_yosys():
    bad = build_dir("mutants", "lib_fn") / TT.path.name
    bad.write_text(mutate.liberty_drop_function(TT.path.read_text(), "gr_crlbuf_p1", "Y_N"))
    probs = liberty.readers(bad)
    assert any("Missing function on output Y_N" in p for p in probs), probs


def test_corners_are_the_kits():
    """Same names, voltages and temperatures as the kit's sg13g2_stdcell Liberty files."""
    import re
    from gilt_ramp.env import pdk_root
    kit = pdk_root() / "libs.ref/sg13g2_stdcell/lib"
    for c in liberty.CORNERS.values():
        k = kit / f"sg13g2_stdcell_{c.tag}.lib"
        assert k.exists(), k
        head = k.read_text()[:20000]
        assert float(re.search(r"nom_voltage\s*:\s*([0-9.]+)", head).group(1)) == pytest.approx(c.vdd)
        assert float(re.search(r"nom_temperature\s*:\s*(-?[0-9.]+)", head).group(1)) == pytest.approx(c.temp)
        ours = c.path.read_text()[:4000]
        assert f"nom_voltage : {c.vdd:.2f};" in ours and f"nom_temperature : {c.temp:g};" in ours


def _eval(expr, env):
    return int(eval(expr.replace("&", " and ").replace("|", " or ").replace("!", " not "), {}, env))


def test_output_function_is_the_cells_logic():
    """The ff groups' next_state, evaluated on every input vector's wires (the input cell: its static
    input), gives each output's SET level; the output cell's latch, on every state of its four wires
    and of Q, writes Q = 1 for a true signal, 0 for a false one, and holds it while the wires rest."""
    from gilt_ramp import charbench as cb
    from gilt_ramp.sim import input_wires, signal_names, wires
    for name in liberty.crl_cells():
        if liberty.output_cell(name):
            for a in (0, 1, None):
                for iq in (0, 1):
                    env = dict(wires("A", 0, idle=True) if a is None else wires("A", a), IQ=iq)
                    expr = f"{liberty.OUT_SET} | (IQ & !{liberty.OUT_RESET})"
                    assert _eval(expr, env) == (iq if a is None else a), (name, a, iq)
            continue
        for vec in cb.vectors(name):
            env = {}
            for s, v in zip(signal_names(name), vec):
                env.update(input_wires(name, s, v))
            for o, level in cb.out_levels(name, vec).items():
                expr = liberty.output_function(name, o)
                assert _eval(expr, env) == level, (name, vec, o, expr)


def test_variant_sharing_rejects_a_damaged_variant():
    """A cell whose own delays are 15 % off its group's reference is not given the shared tables."""
    import copy
    ref = {f"{i},{liberty.CONSTRAINT_LOAD}": {k: {o: 1e-10 * (1 + i) for o in liberty.OUTPUTS}
                                              for k in liberty.SHARED_KINDS} for i in range(len(liberty.RAMPS))}
    ok = copy.deepcopy(ref)
    bad = copy.deepcopy(ref)
    bad[f"1,{liberty.CONSTRAINT_LOAD}"]["reset_delay"]["YB_P"] *= 1.15
    assert liberty.deviation(ok, ref) == 0.0
    assert liberty.deviation(bad, ref) > liberty.VARIANT_TOLERANCE


def test_core_signature_tells_a_changed_device():
    """Cores are shared only when identical: one device's width changed makes another core."""
    from gilt_ramp.sim import pex_netlist
    n = "gr_crlbuf_p2"
    net = pex_netlist(n)
    bad = build_dir("mutants", "core") / net.name
    text = net.read_text()
    bad.write_text(text.replace(" w=1u ", " w=1.2u ", 1))
    assert liberty.core_signature(net, n) == liberty.core_signature(net, n)
    assert liberty.core_signature(bad, n) != liberty.core_signature(net, n)
    groups = liberty.core_groups(["gr_crlbuf_p1", "gr_crlbuf_p2", "gr_crlinv_p1"],
                                 {"gr_crlbuf_p1": pex_netlist("gr_crlbuf_p1"), "gr_crlbuf_p2": bad,
                                  "gr_crlinv_p1": pex_netlist("gr_crlinv_p1")})
    assert ["gr_crlbuf_p2"] in groups, groups


@pytest.mark.parametrize("corner", list(liberty.CORNERS))
def test_sta_times_chain_without_warnings(corner):
    pairs, selfreset, warnings, folder = sta.run(8, sta.TR, 1.25 * sta.TR, corner)
    print(sta.table(pairs))
    assert not warnings, warnings
    # every phase feeds the next one: n wires (phi_k -> phi_k+1), p wires on the complements,
    # RESET inputs from the inverse boxes; each ordered pair a quarter period apart is timed
    launched = {(p.launch, p.capture) for p in pairs}
    assert len(launched) >= 8, launched
    assert all(p.slack_ns >= 0 for p in pairs), sta.table(pairs)
    if chain.END == "self":       # fig. 4: the last inverse box resets itself, reported on its own
        assert {p.kind for p in selfreset} == {"setup", "hold"}
    else:                         # the sink end: every RESET input is a phase-to-phase path
        assert selfreset == []


def test_sta_phases_too_close_violate():
    pairs, _, warnings, folder = sta.run(8, sta.TR, 0.6 * sta.TR, "typ")
    print(sta.table(pairs))
    assert not warnings
    assert any(p.kind == "setup" and p.slack_ns < 0 for p in pairs), sta.table(pairs)


# ---------------------------------------------------------------- the worst over input vectors (issue 22)
def test_worst_on_unequal_values_both_orders():
    """liberty._worst is the greatest, None ignored, whichever order the values come in."""
    for vals in ([1.0, 2.0, 3.0], [3.0, 2.0, 1.0], [2.0, 3.0, 1.0], [None, 1.0, 3.0], [3.0, None, 1.0]):
        assert liberty._worst(vals) == 3.0, vals
        assert liberty._worst(iter(vals)) == 3.0, vals
    assert liberty._worst([-2.0, -1.0]) == -1.0 and liberty._worst([-1.0, -2.0]) == -1.0
    assert liberty._worst([None]) is None and liberty._worst([]) is None


class _FakeRun:
    """A stand-in for charbench.Run: every measurement of cycle k from tables given per cycle."""

    def __init__(self, name, cycles, delay=None, slew=None, charge=None, half=None, full=1.0):
        self.name, self.cycles, self.corner, self.t_ramp, self.load = name, cycles, "typ", 1e-9, 1e-14
        self.delay, self.slew_, self.q, self.half, self.full = delay or {}, slew or {}, charge or {}, half or {}, full
        self.w = {}

    def driven(self, k):
        return cb.Run.driven(self, k)

    def set_delay(self, k, o):
        return self.delay.get(k, 1e-10)

    reset_delay = set_delay

    def slew(self, k, o, *a):
        return self.slew_.get(k, 1e-10)

    def set_ok(self, k):
        return True

    reset_ok = set_ok

    def level_error(self, k, sample):
        return 0.0

    def energy(self, k, a=0.0, b=cb.CYCLE):
        return self.full if (a, b) == (0.0, cb.CYCLE) else self.full / 2 + self.half.get(k, 0.0)

    def charge(self, k, a, b, src):
        return self.q.get((k, src), 1e-15)

    def signal_pins(self):
        return ["A_N", "B_N"]


@pytest.mark.parametrize("order", [(1.0, 2.0, 3.0), (3.0, 2.0, 1.0)])
def test_defaults_take_the_worst_vector_in_either_order(order):
    """_measure_defaults: Y_N of the NAND2 rises in three vectors; its delay, transition and the pins'
    charges are the greatest of theirs, whichever vector holds it."""
    name = "gr_crlnand2_p1"
    cyc = liberty._cycles_default(name)
    ks = [k for k in range(1, len(cyc)) if "Y_N" in cb.Run.driven(_FakeRun(name, cyc), k)]
    assert len(ks) == 3
    d = {k: v * 1e-10 for k, v in zip(ks, order)}
    q = {(k, "A_N"): v * 1e-15 for k, v in zip(ks, order)}
    m = liberty._measure_defaults(_FakeRun(name, cyc, delay=d, slew=d, charge=q))
    assert m["set_delay"]["Y_N"] == pytest.approx(3e-10) and m["reset_slew"]["Y_N"] == pytest.approx(3e-10)
    assert m["pin_charge"]["A_N"] == pytest.approx(3e-15)


@pytest.mark.parametrize("first_fails", [0, 1])
def test_constraint_sweep_takes_the_worst_vector_in_either_order(first_fails):
    """_measure_constraints: at each grid point the worst input vector decides. One vector's half cycle
    draws 0.15 (above the 0.1 of the mean dissipation the criterion allows) from the second SET setup
    point on, the other's only from the fourth; whichever of the two vectors it is, the boundary lies
    between the first and second points (the least vector's would put it two points later)."""
    name = "gr_crlbuf_p1"
    cyc = liberty._cycles_sweep(name)
    nv = len(cb.vectors(name))
    half = {}
    k = len(liberty._cycles_default(name))
    for seq, _ in liberty.sweeps(name):      # each sweep: its restoring cycle, then grid point by point
        k += 1
        g = liberty._sweep_grid(seq, name)
        for i in range(len(g)):
            for j in range(nv):
                half[k + i * nv + j] = 0.15 if i >= (1 if j == first_fails else 3) else 0.0
        k += len(g) * nv
    m = liberty._measure_constraints(_FakeRun(name, cyc, half=half))
    for key in ("set_setup", "reset_setup", "set_hold", "reset_hold"):
        g = liberty._sweep_grid("late" if key.endswith("setup") else "hold", name)
        mg = m["margins"][key]
        assert mg[0] < 0 < mg[1] and mg[2] > 0, (key, mg)
        d = g[0] + (g[1] - g[0]) * (0 - mg[0]) / (mg[1] - mg[0])
        assert m[key] == pytest.approx(-d if key.endswith("setup") else d), key


@pytest.mark.parametrize("order", [(1.0, 1.3), (1.3, 1.0)])
def test_variant_deviation_is_the_largest_in_either_order(order):
    """deviation: the largest relative difference over outputs and kinds, whichever holds it."""
    ref = {f"{i},{liberty.CONSTRAINT_LOAD}": {k: {o: 1e-10 for o in liberty.OUTPUTS} for k in liberty.SHARED_KINDS}
           for i in range(len(liberty.RAMPS))}
    mine = {key: {k: dict(v) for k, v in p.items()} for key, p in ref.items()}
    mine[f"0,{liberty.CONSTRAINT_LOAD}"]["set_delay"]["Y_N"] = order[0] * 1e-10
    mine[f"0,{liberty.CONSTRAINT_LOAD}"]["set_delay"]["YB_N"] = order[1] * 1e-10
    assert liberty.deviation(mine, ref) == pytest.approx(0.3)


@pytest.mark.parametrize("order", [(5e-9, 9e-9), (9e-9, 5e-9)])
def test_max_transition_is_the_largest_in_either_order(order):
    """default_max_transition: the largest tabled transition (or phase slew), whichever point holds it."""
    data = {"c": {"points": {"0,0": {"set_slew": {"Y_N": order[0]}}, "0,1": {"reset_slew": {"Y_P": order[1]}}}}}
    assert liberty.max_transition(data) == pytest.approx(9e-9)


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a"), ("b", "c", "a")])
def test_closest_member_is_the_reference_in_any_order(order):
    """closest: the member whose largest deviation from the others is least (b, between a and c), in
    whichever order the group lists them."""
    def pts(x):
        return {f"{i},{liberty.CONSTRAINT_LOAD}": {k: {o: x * 1e-10 for o in liberty.OUTPUTS}
                                                   for k in liberty.SHARED_KINDS} for i in range(len(liberty.RAMPS))}
    own = {"a": pts(1.0), "b": pts(1.05), "c": pts(1.1)}
    assert liberty.closest(list(order), own) == "b"


@pytest.mark.parametrize("order", [0, 1])
def test_level_error_is_the_worst_output_in_either_order(order):
    """charbench.Run.level_error (the sweeps' level criterion): the output furthest from its level
    decides, whichever output it is."""
    import numpy as np
    t = np.linspace(0, cb.CYCLE * 2e-9, 2001)
    off = (0.10, 0.02) if order else (0.02, 0.10)
    w = {"v(y_n)": np.full_like(t, (1 - off[0]) * 1.2), "v(yb_n)": np.full_like(t, 0.0),
         "v(y_p)": np.full_like(t, off[1] * 1.2), "v(yb_p)": np.full_like(t, 1.2)}
    run = cb.Run("gr_crlbuf_p1", "typ", 25.0, 1e-9, 1e-14, [cb.Cycle((1,)), cb.Cycle((1,))], t, w)
    assert run.level_error(1, "S") == pytest.approx(0.10)

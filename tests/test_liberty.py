"""Liberty views (issues 6, 14, 15): regenerated equal committed byte for byte (the regeneration itself
checks every cell sharing another's timing tables within 10 % of its own runs), one arc a cell
re-simulated off the table points within 10 % of the (shared) table, a halved delay caught; yosys
(read_liberty without -lib) and OpenSTA read every corner without a warning, a missing output
function caught; the kit's corner names; OpenSTA times the CRL shift register with the four phases
as clocks."""
import os

import pytest

from gilt_ramp import chain, liberty, mutate, sta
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


@pytest.mark.parametrize("cell", liberty.crl_cells())
def test_arc_resimulated_within_10_percent(cell):
    ok, got, want, text = liberty.recheck(cell, TT)
    print(text)
    assert ok, text


def test_halved_liberty_delay_caught_by_arc_recheck():
    cell = "gr_crlnand2_p3"
    bad = build_dir("mutants", "lib") / TT.path.name
    bad.write_text(mutate.halve_liberty_delay(TT.path.read_text(), cell, "Y_N"))
    assert liberty.recheck(cell, TT)[0]
    ok, got, want, text = liberty.recheck(cell, TT, bad)
    print(text)
    assert not ok and want < 0.6 * got, text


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

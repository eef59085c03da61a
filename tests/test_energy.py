"""Coarse energy check (CI): chains of energy.LENGTHS_CI stages at one ramp time (energy.RAMPS_CI),
power integrated inside ngspice per device. Fails when the device total and the source total
disagree (energy.BALANCE_TOL_J a period), when the two windows of a number disagree, when a
figure regresses past its CI bound (energy.CI_BOUNDS), or when the static chain at the same bit
rate is not the costlier. Each of these checks is shown to fail on a damaged copy."""
import pytest

from gilt_ramp import chain, energy, figures, mutate

T_CI = energy.RAMPS_CI[0]


@pytest.fixture(scope="module")
def res():
    return energy.sweep(energy.RAMPS_CI, energy.LENGTHS_CI, cells_too=False, static_rates="best")


def test_device_total_equals_source_total(res):
    for n, r in res["chain"][T_CI]["by_length"].items():
        for b in r["balance"]:
            assert abs(b) <= energy.BALANCE_TOL_J, (n, r["balance"])


def test_windows_agree(res):
    for n, r in res["chain"][T_CI]["by_length"].items():
        e1, e2 = r["dev"]
        assert abs(e1 - e2) <= max(energy.WINDOW_TOL * max(abs(e1), abs(e2)), energy.BALANCE_TOL_J), (n, e1, e2)
    m1, m2 = res["chain"][T_CI]["mid_windows"]
    assert abs(m1 - m2) <= energy.WINDOW_TOL * max(m1, m2), (m1, m2)


def test_streams_and_hold(res):
    r = res["chain"][T_CI]
    assert r["ok"] and r["hold"] == 0, r["hold"]


def test_figures_within_ci_bounds(res):
    r = res["chain"][T_CI]
    assert 0 < r["mid_stage"] <= energy.CI_BOUNDS["stage_bit_ci_ramp"], r["mid_stage"]
    for w, v in res["wires"].items():
        assert 0 < v["total"] <= energy.CI_BOUNDS["wire_c"], (w, v["total"])
    assert r["circ_stage"] > 0


def test_static_chain_costlier_at_same_rate(res):
    st = res["static"][T_CI]
    assert st["ok"], st
    assert st["e_flop_bit"] > (energy.FF_BOXES // 2) * res["chain"][T_CI]["mid_stage"]


def test_estimate_and_plot(res, tmp_path):
    assert res["r_avg"] > 0 and res["chain"][T_CI]["estimate"] > 0
    assert energy.plot(res, tmp_path / "e.png").exists()
    rows = figures.parse(energy.report(res, tmp_path / "energy.md").read_text())
    assert set(rows) == set(energy.FIGURE_IDS.values()) and all(v is not None for v in rows.values()), rows


def test_report_rows_at_the_ci_ramp_are_this_runs(res):
    """reports/energy.md (`make energy`, issue 23): its rows at the ramp CI runs (the chain table, the
    static chain but its ngspice seconds), its wire table and pass-gate line are this run's."""
    probs = energy.report_problems(energy.REPORT.read_text(), res)
    assert probs == [], "run `make energy`: " + "; ".join(probs)


def test_damaged_energy_report_is_caught(res):
    """Damaged copies: an energy of the CI ramp's row changed, a wire's total changed."""
    text = energy.REPORT.read_text()
    row = next(l for l in text.splitlines() if l.startswith(f"| {T_CI * 1e9:g} | ") and l.count("|") > 10)
    cols = row.split(" | ")
    cols[2] = f"{float(cols[2]) * 1.01:.2f}"
    assert any("this run" in p for p in energy.report_problems(text.replace(row, " | ".join(cols)), res))
    w = next(iter(res["wires"]))
    row = next(l for l in text.splitlines() if l.startswith(f"| {w} | "))
    cols = row.split(" | ")
    cols[6] = f"{float(cols[6]) + 1:.2f}"
    assert any("this run" in p for p in energy.report_problems(text.replace(row, " | ".join(cols)), res))


def test_damaged_unsensed_devices_break_the_balance():
    n = min(energy.LENGTHS_CI)
    r = energy.chain_energy(T_CI, n, damage=mutate.energy_unsensed_class, tag="_energy_unsensed")
    assert max(abs(b) for b in r["balance"]) > energy.BALANCE_TOL_J, r["balance"]


def test_damaged_extra_wire_cap_breaks_the_wire_bound():
    n = max(energy.LENGTHS_CI)
    net = chain.extract(n)
    bad = mutate.chain_extra_wire_cap(net, f"gr_chain{n}", f"x{n // 2}_n", energy.CI_BOUNDS["wire_c"])
    w = energy.wire_capacitance(bad, f"gr_chain{n}", f"x{n // 2}_n")
    assert w["total"] > energy.CI_BOUNDS["wire_c"], w["total"]

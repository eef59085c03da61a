"""Coarse energy sweep (CI): positive, falling with ramp time from 1 ns to 10 ns (the adiabatic
range), and each chain number reproducible within 5 % between two windows of settled periods."""
import pytest

from gilt_ramp import energy


@pytest.fixture(scope="module")
def res():
    return energy.sweep(energy.RAMPS_CI)


def test_energy_positive(res):
    for t, r in res["chain"].items():
        assert r["e_cycle"] > 0, t
    for c, d in res["cells"].items():
        for t, r in d.items():
            assert r["e_cycle"] > 0, (c, t)


def test_energy_falls_with_ramp_time_in_adiabatic_range(res):
    e = {t: r["e_stage_bit"] for t, r in res["chain"].items()}
    assert e[1e-9] > e[10e-9], e
    for c, d in res["cells"].items():
        assert d[1e-9]["e_cycle"] > d[10e-9]["e_cycle"], c


@pytest.mark.parametrize("t", energy.RAMPS_CI)
def test_chain_energy_reproducible_within_5_percent(res, t):
    e1, e2 = res["chain"][t]["e_windows"]
    assert abs(e1 - e2) <= 0.05 * max(abs(e1), abs(e2)), (e1, e2)


def test_estimate_and_plot(res, tmp_path):
    assert res["r_avg"] > 0 and res["c_n_fF"] > 0 and res["c_p_fF"] > 0
    assert energy.plot(res, tmp_path / "e.png").exists()


def test_static_reference_beside_crl(res):
    st = res["static"]
    assert set(st) == {t for t in res["chain"] if t <= 10e-9}
    for t, r in st.items():
        assert r["ok"] and r["e_stage_bit"] > 0, (t, r)

"""Liberty views (issue 6): regenerated equal committed byte for byte, one arc a cell re-simulated off
the table points within 10 %, a halved delay caught; OpenSTA reads them without warnings and times
the CRL shift register with the four phases as clocks."""
import os

import pytest

from gilt_ramp import liberty, mutate, sta
from gilt_ramp.env import build_dir

JOBS = int(os.environ.get("GILT_RAMP_JOBS", os.cpu_count() or 2))
TT = liberty.CORNERS["tt"]


@pytest.fixture(scope="session")
def regenerated():
    """Every corner characterised afresh from the freshly generated cells (build/lib/regen)."""
    return {p.name: p for p in liberty.write(jobs=JOBS, out_dir=build_dir("lib", "regen"))}


@pytest.mark.parametrize("corner", list(liberty.CORNERS))
def test_committed_liberty_equals_regenerated(regenerated, corner):
    c = liberty.CORNERS[corner]
    assert c.path.exists(), f"{c.path} missing: run `make views`"
    assert c.path.read_bytes() == regenerated[c.path.name].read_bytes(), \
        f"{c.path} differs from the regenerated file: run `make views`"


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
def test_sta_times_chain_without_warnings(corner):
    pairs, selfreset, warnings, folder = sta.run(8, sta.TR, 1.25 * sta.TR, corner)
    print(sta.table(pairs))
    assert not warnings, warnings
    # every phase feeds the next one: n wires (phi_k -> phi_k+1), p wires on the complements,
    # RESET inputs from the inverse boxes; each ordered pair a quarter period apart is timed
    launched = {(p.launch, p.capture) for p in pairs}
    assert len(launched) >= 8, launched
    assert all(p.slack_ns >= 0 for p in pairs), sta.table(pairs)
    assert {p.kind for p in selfreset} == {"setup", "hold"}


def test_sta_phases_too_close_violate():
    pairs, _, warnings, folder = sta.run(8, sta.TR, 0.6 * sta.TR, "tt")
    print(sta.table(pairs))
    assert not warnings
    assert any(p.kind == "setup" and p.slack_ns < 0 for p in pairs), sta.table(pairs)

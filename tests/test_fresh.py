"""Every tool run reads only its own output (issue 14, item 1): env.fresh_run_dir empties a run's
folder, and a folder outside build/ (or the temp folder) is never emptied. The DRC and LVS cases
(a damaged cell run where the intact one's clean report lies) are in test_damaged.py."""
import pytest

from gilt_ramp import checks, reference
from gilt_ramp.env import BUILD, REPO, SetupError, build_dir, fresh_run_dir


def test_fresh_run_dir_empties():
    d = build_dir("tests", "fresh", "run")
    (d / "old_PASS.log").write_text("Comparison mode: PASS (netlists match).")
    (d / "sub").mkdir(exist_ok=True)
    assert fresh_run_dir(d) == d.resolve() and list(d.iterdir()) == []


@pytest.mark.parametrize("where", ["repo", "build", "outside"])
def test_fresh_run_dir_refuses_foreign_folders(where):
    path = {"repo": REPO, "build": BUILD, "outside": REPO / "gilt_ramp"}[where]
    with pytest.raises(SetupError):
        fresh_run_dir(path)
    assert path.is_dir()


def test_lvs_verdict_mismatch_wins():
    assert checks.lvs_verdict("PASS (netlists match)") is True
    assert checks.lvs_verdict("PASS (netlists match)\nFAIL (netlists do not match)") is False
    assert checks.lvs_verdict("nothing") is None


DECK = """* fresh folder
V1 a 0 1
R1 a 0 1k
.tran 1n 10n
{meas}
.end
"""


def test_ngspice_reads_its_own_run():
    """A run whose deck measures nothing does not see the value an earlier run measured there."""
    d = build_dir("tests", "fresh", "ngspice")
    v = reference.run_ngspice(DECK.format(meas=".meas tran va FIND v(a) AT=5n"), d, "x")
    assert abs(v["va"] - 1.0) < 1e-6
    (d / "old.out").write_text("va = 1.0\n")
    v = reference.run_ngspice(DECK.format(meas=""), d, "x")
    assert "va" not in v and not (d / "old.out").exists()


def test_every_test_file_runs_in_one_lane():
    """`make test` runs the files in lanes (tests/lanes.py): each file in exactly one lane."""
    import lanes
    assert lanes.check_lanes() == []


def test_lane_problems_are_caught():
    import lanes
    bad = {k: list(v) for k, v in lanes.LANES.items()}
    first, second = list(bad)[:2]
    moved = bad[first].pop()
    assert any("in no lane" in p and moved in p for p in lanes.check_lanes(bad))
    bad[first].append(moved)
    bad[second].append(moved)
    assert any("more than one lane" in p for p in lanes.check_lanes(bad))
    bad[second].append("test_nope.py")
    assert any("not in tests/" in p for p in lanes.check_lanes(bad))

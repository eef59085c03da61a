"""The one list of unmet figures (issue 14, item 5): reports/unmet.md is generated from
gilt_ramp/figures.py, the list agrees with every report's machine-readable Figures rows (a figure
a report shows met cannot stay listed, a figure a report shows cannot be missing), `make release`
refuses while it holds a row, and no test is skipped or switched off."""
import re
import subprocess
import sys

import pytest

from gilt_ramp import figures
from gilt_ramp.env import REPO


def test_unmet_md_is_generated_from_module():
    assert figures.UNMET.read_text() == figures.render(), "run `make unmet`"


def test_reports_agree_with_the_list():
    assert figures.problems() == []


def test_rows_well_formed():
    for f in figures.FIGURES:
        assert f.id.startswith(f"{f.issue}.") and f.cmp in ("<=", ">=", "stated"), f
        assert (f.goal is None) == (f.cmp == "stated"), f
        assert f.report.startswith("reports/") and f.report.endswith(".md"), f
        if f.measured is not None:
            assert (REPO / f.report).exists(), f"{f.id}: measured in {f.report}, which does not exist"


def test_table_round_trip():
    vals = {"13.buf_area": 77.41, "14.mc_pass": None, "13.e_stage_bit": 0.25}
    assert figures.parse(figures.table(vals)) == vals
    assert "| yes |" in figures.table({"13.e_stage_bit": 0.25})
    with pytest.raises(KeyError):
        figures.table({"99.unknown": 1.0})


def _reports():
    return {f"reports/{p.name}": p.read_text() for p in sorted(figures.REPORTS.glob("*.md")) if p != figures.UNMET}


def test_damaged_report_showing_a_listed_figure_met_is_caught():
    reps = _reports()
    text = reps["reports/cells.md"]
    assert "| 13.buf_area |" in text
    reps["reports/cells.md"] = re.sub(r"^\| 13\.buf_area \|.*$", figures.table({"13.buf_area": 28.0}).splitlines()[-1],
                                      text, flags=re.M)
    probs = figures.problems(reps)
    assert any("13.buf_area" in p and "(met)" in p for p in probs), probs


def test_damaged_report_showing_an_unlisted_figure_is_caught():
    reps = _reports()
    reps["reports/cells.md"] += "| 13.unlisted_area | a figure nobody listed | 500 um2 | <= 10 um2 | no |\n"
    probs = figures.problems(reps)
    assert any("13.unlisted_area" in p and "missing" in p for p in probs), probs


def test_release_refuses_while_a_row_is_listed():
    r = subprocess.run([sys.executable, "-m", "gilt_ramp.figures", "release"], capture_output=True, text=True,
                       cwd=REPO)
    if figures.unmet():
        assert r.returncode == 1 and len(r.stderr.strip().splitlines()) == 1, (r.returncode, r.stderr)
        assert f"{len(figures.unmet())} unmet figures" in r.stderr
    else:
        assert r.returncode == 0, r.stderr


SKIPS = ["pytest.mark." + "skip", "pytest." + "skip(", "x" + "fail", "importor" + "skip"]


def test_no_skipped_or_switched_off_check():
    """No test is skipped or expected to fail, and the only environment variable the tests read is
    the job count (no switch that drops a check)."""
    bad = []
    for p in sorted((REPO / "tests").glob("*.py")):
        text = p.read_text()
        bad += [f"{p.name}: {s}" for s in SKIPS if s in text]
        for m in re.finditer(r"environ(?:\.get)?\s*[\[(]\s*[\"'](\w+)", text):
            if m.group(1) != "GILT_RAMP_JOBS":
                bad.append(f"{p.name}: reads ${m.group(1)}")
        bad += [f"{p.name}: getenv" for _ in re.finditer(r"getenv\(", text)]
    assert bad == [], bad

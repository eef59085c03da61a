"""The committed reports and what CI checks of them (issue 23).

REPORTS holds one row for every reports/*.md and docs/*.md: the command its first lines name as the
one that writes it, and how CI checks it:

  equal   CI writes it again from the committed code and inputs and compares it byte for byte
  rows    CI compares the rows it computes itself (the points its tests simulate, the cells its check
          run scores) with the report's rows; the rest of the report is the stated command's last run
  record  a measured record of a run too long for CI's time budget (README.md says which): CI checks
          only what `problems()` checks of every report
  hand    written by hand (no command writes it)

`problems()` checks every report, whatever its kind (cheap: text only):
  * every reports/*.md and docs/*.md has a row here, and every row's file exists;
  * the report's first lines name its command (a report of kind equal/rows/record), and every command
    named there exists: `make T` a target of the Makefile, `python -m gilt_ramp.M [SUB]` a module that
    runs (and knows SUB), `gilt-ramp SUB` a subcommand of the command line; every file such a command
    names as its input (a path with a '/') is in the repository;
  * every cell a report names (a library-style name: gr_<family>_pN, gr_tap, gr_fillN, gr_drvswN) is
    a library cell or a study cell (cells.STUDY);
  * a report that lists the cells (CELL_TABLES) lists exactly the cells of the library (or of its
    generator's set, e.g. the Liberty cells), each once a table;
  * a report with a row a bit stream (STREAM_TABLES) has a row for every stream of tests/cases at
    each corner and temperature it shows;
  * README.md's list of reports puts each report under its kind.
The comparisons of kinds equal and rows live in the test named in each row (Report.test), beside the
results they compare with: tests/test_sim.py (sim.report_problems), tests/test_library.py (cells.md,
antenna.report_problems, xor.report_problems), tests/test_chain.py (chain.report_problems),
tests/test_energy.py (energy.report_problems), tests/test_montecarlo.py (montecarlo.report_problems),
tests/test_reports.py (sta.md), and the older ones of unmet.md and the generated docs.
"""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .env import REPO

KINDS = ("equal", "rows", "record", "hand")


@dataclass(frozen=True)
class Report:
    path: str           # relative to the repository
    kind: str           # one of KINDS
    command: str        # the command the report's first lines name ("" for hand)
    test: str = ""      # the test file that compares it (kinds equal and rows)


REPORTS = [
    Report("reports/adder.md", "record", "python -m gilt_ramp.adder_report"),
    Report("reports/antenna.md", "rows", "make antenna", "tests/test_library.py"),
    Report("reports/block.md", "record", "gilt-ramp block --verilog flow/block/gr_block.v"),
    Report("reports/cells.md", "equal", "make report", "tests/test_library.py"),
    Report("reports/chain.md", "rows", "make chain", "tests/test_chain.py"),
    Report("reports/ci.md", "hand", ""),
    Report("reports/crl_xor2.md", "record", "python -m gilt_ramp.xor2_study"),
    Report("reports/die.md", "record", "python -m gilt_ramp.die report"),
    Report("reports/die2.md", "record", "python -m gilt_ramp.die --die gr_die2 report"),
    Report("reports/driver.md", "record", "make driver"),
    Report("reports/energy.md", "rows", "make energy", "tests/test_energy.py"),
    Report("reports/liberty.md", "record", "make views"),
    Report("reports/mesh.md", "record", "gilt-ramp block --verilog tests/cases/gr_mesh.v"),
    Report("reports/montecarlo.md", "rows", "make montecarlo", "tests/test_montecarlo.py"),
    Report("reports/reference.md", "record", "python -m gilt_ramp.reference report"),
    Report("reports/sim.md", "rows", "make sim", "tests/test_sim.py"),
    Report("reports/sta.md", "equal", "make sta", "tests/test_reports.py"),
    Report("reports/unmet.md", "equal", "make unmet", "tests/test_figures.py"),
    Report("reports/xor.md", "rows", "make xor-report", "tests/test_library.py"),
    Report("docs/adder.md", "equal", "python -m gilt_ramp.adder_doc", "tests/test_adder.py"),
    Report("docs/bringup.md", "hand", ""),
    Report("docs/driver.md", "equal", "gilt-ramp driver-doc", "tests/test_driver.py"),
    Report("docs/liberty.md", "hand", ""),
    Report("docs/template.md", "equal", "gilt-ramp template-doc", "tests/test_template.py"),
]

HEAD_CHARS = 1500        # a report names its command in its first lines (title and first paragraph)
NAMED = re.compile(r"(?:[Gg]enerated|[Ww]ritten)\b(?:(?!\. )[^|]){0,160}?\bby\s+`([^`]+)`(?:\s*\(`([^`]+)`\))?", re.S)
CELL_NAME = re.compile(r"\bgr_(?:[a-z0-9]+_p[1-9]|tap|fill[0-9]+|drvsw[0-9]+)\b")


def _library():
    from . import cells
    return sorted(cells.CELLS)


def _liberty():
    from . import liberty
    return liberty.library_cells()


# Reports that list the cells: (report, the start of the header line of the table(s) that list them,
# the cells they must list). Each such table lists exactly these cells, once each (sim.md: a row a cell
# and point; its rows are checked point by point in tests/test_sim.py).
CELL_TABLES = [
    ("reports/cells.md", "| cell | width um |", _library),
    ("reports/xor.md", "| our cell |", _library),
    ("reports/sim.md", "| cell | corner |", _library),
    ("reports/liberty.md", "| cell | area um2 | tables |", _liberty),
]


# Reports with a row a bit stream of tests/cases (and corner, temperature): (report, the start of the
# table's header). At every corner and temperature the table has, it has a row for every stream (the
# streams are the command's inputs: a report without a stream that is there is an earlier run's).
STREAM_TABLES = [
    ("reports/reference.md", "| case | bits | corner | T (C) |"),
    ("reports/chain.md", "| stream | bits | corner | T C |"),
]


def streams() -> set:
    return {p.name[:-len(".bits")] for p in (REPO / "tests" / "cases").glob("*.bits")}


def texts() -> dict:
    """{path: text} of every committed report (reports/*.md, docs/*.md)."""
    return {str(p.relative_to(REPO)): p.read_text()
            for d in ("reports", "docs") for p in sorted((REPO / d).glob("*.md"))}


def tables(text: str, header: str) -> list:
    """The rows (lists of cell strings) of every markdown table whose header line starts with header."""
    out, rows, on = [], None, False
    for line in text.splitlines():
        if line.startswith(header):
            rows, on = [], True
            out.append(rows)
            continue
        if on:
            if line.startswith("|---"):
                continue
            if line.startswith("|"):
                rows.append([c.strip() for c in line.strip().strip("|").split("|")])
            else:
                on = False
    return out


def named_commands(text: str) -> list:
    """The commands the first lines of a report name as what writes it (backticked after 'Generated by',
    'written by', 'Generated from', with the module form in brackets beside it)."""
    out = []
    for m in NAMED.finditer(text[:HEAD_CHARS]):
        out.append(m.group(1))
        if m.group(2) and m.group(2).split()[0] in ("make", "python", "gilt-ramp"):    # not a source file
            out.append(m.group(2))
    return out


def _make_targets() -> set:
    return set(re.findall(r"^([A-Za-z0-9_.-]+):", (REPO / "Makefile").read_text(), re.M))


def _cli_subcommands() -> set:
    """gilt-ramp's subcommands: its parsers (add_parser("x"), or one a name of a `for name in (...)`
    loop) and the ones handed to a module of their own (argv[:1] == ["x"])."""
    src = (REPO / "gilt_ramp" / "cli.py").read_text()
    subs = set(re.findall(r"add_parser\(\s*[\"']([\w-]+)[\"']", src))
    subs |= set(re.findall(r"argv\[:1\] == \[[\"']([\w-]+)[\"']\]", src))
    for loop in re.findall(r"for name in \(([^)]*)\):\n\s+p = sub\.add_parser\(name", src):
        subs |= set(re.findall(r"[\"']([\w-]+)[\"']", loop))
    return subs


def command_problems(cmd: str) -> list:
    """Why cmd (as a report names it) is not a command of this repository (empty: it is)."""
    words = cmd.split()
    probs = []
    if words[:1] == ["make"]:
        tgt = next((w for w in words[1:] if "=" not in w), None)
        if tgt is None or tgt not in _make_targets():
            probs.append(f"`{cmd}`: no target {tgt!r} in the Makefile")
    elif words[:2] == ["python", "-m"] and len(words) > 2 and words[2].startswith("gilt_ramp."):
        mod = REPO / "gilt_ramp" / (words[2].split(".", 1)[1].replace(".", "/") + ".py")
        if not mod.exists():
            probs.append(f"`{cmd}`: no module {words[2]}")
        else:
            src = mod.read_text()
            if "__name__ == \"__main__\"" not in src and "__name__ == '__main__'" not in src:
                probs.append(f"`{cmd}`: {words[2]} does not run as a program")
            # its subcommand: the first word that is a name and no option's value
            sub = next((w for i, w in enumerate(words[3:], 3)
                        if re.fullmatch(r"[a-z][\w-]*", w) and not words[i - 1].startswith("--")), None)
            if sub and f'"{sub}"' not in src and f"'{sub}'" not in src:
                probs.append(f"`{cmd}`: {words[2]} knows no subcommand {sub!r}")
    elif words[:1] == ["gilt-ramp"]:
        if len(words) < 2 or words[1] not in _cli_subcommands():
            probs.append(f"`{cmd}`: gilt-ramp has no subcommand {words[1] if len(words) > 1 else ''!r}")
    else:
        probs.append(f"`{cmd}`: not a command of this repository (make, python -m gilt_ramp.*, gilt-ramp)")
    for w in words[1:]:
        w = w.split("=", 1)[-1]                   # make's VAR=FILE
        if "/" in w and not (REPO / w).exists():
            probs.append(f"`{cmd}`: its input {w} is not in the repository")
    return probs


def readme_lists(readme: str) -> dict:
    """{kind: set of report paths} from README.md's report list: one bullet a kind, each starting with
    its README_LABELS text, the reports in backticks."""
    out = {}
    for kind, label in README_LABELS.items():
        m = re.search(r"^- " + re.escape(label) + r"(.*)$", readme, re.M)
        out[kind] = set(re.findall(r"`((?:reports|docs)/[\w.-]+\.md)`", m.group(1))) if m else None
    return out


README_LABELS = {"equal": "Regenerated in CI and compared byte for byte:",
                 "rows": "Compared in CI with the results CI computes itself:",
                 "record": "Measured records that CI does not rerun",
                 "hand": "Written by hand:"}


def problems(reports: dict = None, readme: str = None) -> list:
    """Every problem of the committed reports (or of the given {path: text}) that text alone shows."""
    from . import cells
    reports = texts() if reports is None else reports
    readme = (REPO / "README.md").read_text() if readme is None else readme
    rows = {r.path: r for r in REPORTS}
    probs = []
    for p in sorted(set(reports) - set(rows)):
        probs.append(f"{p}: not in gilt_ramp/reportcheck.py REPORTS (say what writes it and how CI checks it)")
    for p in sorted(set(rows) - set(reports)):
        probs.append(f"{p}: listed in REPORTS but not committed")
    known = set(cells.CELLS) | set(cells.STUDY)
    for path, text in sorted(reports.items()):
        r = rows.get(path)
        named = named_commands(text)
        for c in named:
            probs += [f"{path}: {p}" for p in command_problems(c)]
        if r is None:
            continue
        if r.kind not in KINDS:
            probs.append(f"{path}: unknown kind {r.kind!r}")
        if r.kind != "hand":
            if r.command not in named:
                probs.append(f"{path}: its first lines do not name its command `{r.command}` "
                             f"(named: {', '.join(f'`{c}`' for c in named) or 'none'})")
        if r.kind in ("equal", "rows") and not (REPO / r.test).exists():
            probs.append(f"{path}: the test that checks it, {r.test}, does not exist")
        stale = sorted(set(CELL_NAME.findall(text)) - known)
        if stale:
            probs.append(f"{path}: names cells that are not in the library: {', '.join(stale)}")
    for path, header, want in CELL_TABLES:
        text = reports.get(path)
        if text is None:
            continue
        want = set(want())
        found = tables(text, header)
        if not found:
            probs.append(f"{path}: no table '{header} ...' listing the cells")
        for k, t in enumerate(found):
            names = [row[0] for row in t]
            if path == "reports/sim.md":          # a row a point: each cell the same number of times
                names = sorted(set(names))
            dup = sorted({n for n in names if names.count(n) > 1})
            missing, extra = sorted(want - set(names)), sorted(set(names) - want)
            where = f"{path} (table {k + 1})" if len(found) > 1 else path
            if missing:
                probs.append(f"{where}: cells of the library missing: {', '.join(missing)}")
            if extra:
                probs.append(f"{where}: rows of cells not in the library: {', '.join(extra)}")
            if dup:
                probs.append(f"{where}: cells listed twice: {', '.join(dup)}")
    for path, header in STREAM_TABLES:
        text = reports.get(path)
        if text is None:
            continue
        found = tables(text, header)
        if not found:
            probs.append(f"{path}: no table '{header} ...' of the bit streams")
        points = {}
        for t in found:
            for row in t:
                points.setdefault((row[2], row[3]), []).append(row[0])
        for (corner, temp), names in sorted(points.items()):
            missing, extra = sorted(streams() - set(names)), sorted(set(names) - streams())
            if missing:
                probs.append(f"{path}: {corner} {temp} C: no row of the streams {', '.join(missing)} (tests/cases)")
            if extra:
                probs.append(f"{path}: {corner} {temp} C: rows of streams not in tests/cases: {', '.join(extra)}")
    lists = readme_lists(readme)
    for kind in KINDS:
        want = {r.path for r in REPORTS if r.kind == kind}
        got = lists[kind]
        if got is None:
            probs.append(f"README.md: no line '- {README_LABELS[kind]} ...' (the reports of kind {kind})")
        elif got != want:
            probs.append(f"README.md: '{README_LABELS[kind]}' lists {', '.join(sorted(got - want)) or 'nothing more'}"
                         f" beyond, and lacks {', '.join(sorted(want - got)) or 'nothing'} of, the reports of kind {kind}")
    return probs


def equal_problems(path: str, committed: str, written: str) -> list:
    """A report of kind equal against the text its command writes now: the first line that differs."""
    if committed == written:
        return []
    a, b = committed.splitlines(), written.splitlines()
    k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    return [f"{path}: not what its command writes now (line {k + 1}: committed "
            f"{a[k] if k < len(a) else '(end)'!r}, written {b[k] if k < len(b) else '(end)'!r}); "
            f"run `{next(r.command for r in REPORTS if r.path == path)}`"]


def main(argv=None) -> int:
    probs = problems()
    for p in probs:
        print(p)
    print(f"reports: {len(REPORTS)} listed, {len(probs)} problems")
    return 1 if probs else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

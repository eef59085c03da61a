"""`make test`: every test file, in lanes that run side by side.

One pytest process runs its files one after another, and most files are long chains of single tool
runs (an ORFS flow, an extracted transient, a kit DRC deck): on a machine with more cores than that
the rest sit idle. Here the test files are split into LANES, each a pytest process of its own with a
build folder of its own (GILT_RAMP_BUILD=build/lanes/<lane>), so two lanes never touch one another's
runs. Every file is in exactly one lane (a file missing from LANES is an error, so none is left out);
what two lanes both need (the cells, their extraction) is built by each. Files sharing a long
build (the sequencer's ORFS run: the die and the driver; the reference designs: the die and the
reference tests) share a lane.

Progress: every test's verdict as it comes, prefixed by its lane; each lane's whole pytest output
in build/lanes/<lane>/pytest.log. At the end: each lane's failures and slowest tests, the merged
"gilt-ramp checks" table (tests/checks_summary.py) and the unmet figures. The exit code is the
worst lane's (a lane killed by a signal counts as failed).
"""
import json
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

TESTS = Path(__file__).resolve().parent
REPO = TESTS.parent
sys.path.insert(0, str(TESTS))
sys.path.insert(0, str(REPO))

# Lanes, of about equal length (wall minutes of each file in one pytest process on 6 cores,
# reports/ci.md: driver 18, die 3.5, reference 5.3, garbled 0.5 | liberty 15, library 5, sim 3, netlist 2 |
# adder 10, block 9, mesh (its ORFS run in the background from the start), die2 2 | chain 5, energy 5,
# montecarlo 4, damaged 3.5 + 2 for the damaged schematics of issue 25, libcheck ~6 on 2 jobs: issue 22).
# Files sharing a long build share a lane, so that it is made once: the die, the driver and the reference
# tests (the sequencer's and the reference designs' ORFS runs, started in the background with the
# session), gr_die2 and the adder's tests (the adder's layout). In the driver lane the files that do not
# wait for the driven-chain benches (tests/test_driver.py, in the background from the start) come first.
LANES = {
    "driver": ["test_die.py", "test_reference.py", "test_cli.py", "test_garbled.py", "test_reports.py",
               "test_driver.py"],
    "views": ["test_liberty.py", "test_library.py", "test_sim.py", "test_views.py", "test_template.py",
              "test_netlist.py", "test_fresh.py", "test_figures.py", "test_colsearch.py"],
    "blocks": ["test_adder.py", "test_block.py", "test_mesh.py", "test_die2.py", "test_every_cell.py"],
    "chain": ["test_chain.py", "test_energy.py", "test_montecarlo.py", "test_damaged.py", "test_libcheck.py"],
}
VERDICTS = (" PASSED", " FAILED", " ERROR", " SKIPPED", " XFAIL", " XPASS")


def check_lanes(lanes=LANES):
    """Every tests/test_*.py in exactly one lane, and nothing else."""
    files = sorted(p.name for p in TESTS.glob("test_*.py"))
    listed = [f for fs in lanes.values() for f in fs]
    dup = sorted({f for f in listed if listed.count(f) > 1})
    missing = sorted(set(files) - set(listed))
    unknown = sorted(set(listed) - set(files))
    problems = []
    if dup:
        problems.append(f"in more than one lane: {', '.join(dup)}")
    if missing:
        problems.append(f"in no lane (add to tests/lanes.py LANES): {', '.join(missing)}")
    if unknown:
        problems.append(f"in a lane but not in tests/: {', '.join(unknown)}")
    return problems


def _section(text, start):
    """The lines of a pytest report from a '=== start ... ===' separator to the next one."""
    out, on = [], False
    for line in text.splitlines():
        if line.startswith("=") and line.rstrip("=").strip(" =").startswith(start.strip()):
            on = True
        elif on and line.startswith("=") and line.endswith("=") and " " in line:
            break
        if on:
            out.append(line)
    return out


def cpu_table(build):
    """Each test file's wall and CPU seconds (tests/conftest.py's test_cpu.json of every lane), largest
    CPU first, and the sum: on a machine of n cores the suite needs at least sum / n seconds."""
    rows, total = [], 0.0
    for lane in LANES:
        f = Path(build) / "lanes" / lane / "test_cpu.json"
        if not f.exists():
            rows.append((0.0, 0.0, f"{lane}: no test_cpu.json"))
            continue
        per = {}
        for nodeid, (wall, cpu) in json.loads(f.read_text()).items():
            w, c = per.get(nodeid.split("::")[0], (0.0, 0.0))
            per[nodeid.split("::")[0]] = (w + wall, c + cpu)
        for name, (w, c) in per.items():
            rows.append((c, w, f"{lane}: {name}"))
            total += c
    lines = [f"{c:9.0f} CPU-s {w:8.0f} s wall  {what}" for c, w, what in sorted(rows, reverse=True)]
    return lines + [f"{total:9.0f} CPU-s in all: at least {total / 2 / 60:.0f} min on 2 cores"]


def run(build, jobs, extra=()):
    problems = check_lanes()
    if problems:
        print("lanes: " + "; ".join(problems), file=sys.stderr)
        return 2
    t0 = time.time()
    procs, logs, threads = {}, {}, []
    lock = threading.Lock()
    print(f"== test: {sum(len(f) for f in LANES.values())} test files in {len(LANES)} lanes side by side "
          f"({jobs} jobs each): " + "; ".join(f"{k}: {' '.join(v)}" for k, v in LANES.items()), flush=True)
    for lane, files in LANES.items():
        folder = Path(build) / "lanes" / lane
        folder.mkdir(parents=True, exist_ok=True)
        for stale in ("test_outcomes.json", "pytest.log", "test_cpu.json"):
            (folder / stale).unlink(missing_ok=True)
        env = {**os.environ, "GILT_RAMP_BUILD": str(folder.resolve()), "GILT_RAMP_JOBS": str(jobs)}
        cmd = [sys.executable, "-m", "pytest", "-v", "-rA", "--durations=25", "-p", "no:cacheprovider",
               *extra, *[f"tests/{f}" for f in files]]
        logs[lane] = folder / "pytest.log"
        procs[lane] = subprocess.Popen(cmd, cwd=REPO, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True, bufsize=1)

        def pump(lane=lane, p=procs[lane], log=logs[lane]):
            with open(log, "w") as f:
                for line in p.stdout:
                    f.write(line)
                    if line.startswith("tests/") and any(v in line for v in VERDICTS):
                        with lock:
                            print(f"[{lane} {(time.time() - t0) / 60:5.1f} min] {line.rstrip()}", flush=True)
        th = threading.Thread(target=pump, daemon=True)
        th.start()
        threads.append(th)
    codes = {}
    for lane, p in procs.items():
        codes[lane] = p.wait()
    for th in threads:
        th.join()
    merged = {}
    for lane in LANES:
        text = logs[lane].read_text()
        print(f"\n{'=' * 30} lane {lane}: exit {codes[lane]} {'=' * 30}")
        for start in ("FAILURES", "ERRORS", "slowest", "short test summary info"):
            sec = _section(text, start)
            if start == "short test summary info":
                sec = [l for l in sec if not l.startswith("PASSED")]
            if sec:
                print("\n".join(sec))
        last = [l for l in text.splitlines() if l.startswith("=")][-1:]
        print("\n".join(last))
        f = Path(build) / "lanes" / lane / "test_outcomes.json"
        if f.exists():
            merged.update(json.loads(f.read_text()))
        else:
            print(f"lane {lane}: no outcomes written (pytest stopped early: see {logs[lane]})")
            codes[lane] = codes[lane] or 2
    print(f"\n{'=' * 30} CPU seconds by test file (user + sys, tools included) {'=' * 30}")
    print("\n".join(cpu_table(build)))
    import checks_summary
    from gilt_ramp import figures
    print(f"\n{'=' * 30} gilt-ramp checks (all lanes) {'=' * 30}")
    print("\n".join(checks_summary.table(merged)))
    print(f"{'=' * 30} unmet figures (gilt_ramp/figures.py) {'=' * 30}")
    print("\n".join(figures.summary_lines()))
    worst = max((c if c > 0 else 2) for c in codes.values() if c != 0) if any(codes.values()) else 0   # killed: < 0
    print(f"== test: {'all lanes passed' if worst == 0 else 'FAILED in ' + ', '.join(k for k, c in codes.items() if c)}"
          f" in {(time.time() - t0) / 60:.1f} min")
    return worst


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python tests/lanes.py")
    ap.add_argument("--build", default=str(REPO / "build"))
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("GILT_RAMP_JOBS", 0)) or os.cpu_count() or 2)
    ap.add_argument("pytest_args", nargs="*", help="more pytest arguments (e.g. -x)")
    a = ap.parse_args(argv)
    return run(a.build, a.jobs, a.pytest_args)


if __name__ == "__main__":
    sys.exit(main())

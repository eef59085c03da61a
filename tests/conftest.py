import json
import os
import resource
import time

import pytest

import background
from gilt_ramp import run


# ---------------------------------------------------------------- long serial jobs in the background
# (tests/background.py): the driver's sequencer and the reference designs through ORFS, each cached by
# its inputs; tests/test_mesh.py registers gr_mesh's user command and streams.
@background.job("sequencer ORFS", {"test_die.py", "test_driver.py"})
def _drvseq():
    from gilt_ramp import drvseq, orfs
    drvseq.build(cores=orfs.ncores())


@background.job("reference designs ORFS", {"test_die.py", "test_reference.py"})
def _reference():
    from gilt_ramp import reference
    reference.build()


def pytest_collection_finish(session):
    if session.config.option.collectonly:       # nothing runs: no job either
        return
    background.start({item.path.name for item in session.items})


def pytest_sessionfinish(session):
    background.join_all()
    from gilt_ramp.env import build_dir
    (build_dir() / "test_cpu.json").write_text(json.dumps(_CPU, indent=0, sort_keys=True))


# ---------------------------------------------------------------- CPU seconds a test (reports/ci.md)
# This process's and its finished children's CPU time (user + sys) from a test's setup to its
# teardown, with the wall time: what the background jobs' tools spent while it ran counts to it.
# tests/lanes.py adds them up by file.
_CPU = {}


def _cpu_now():
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    t, c = time.time(), _cpu_now()
    yield
    _CPU[item.nodeid] = [round(time.time() - t, 1), round(_cpu_now() - c, 1)]


@pytest.fixture(scope="session")
def library_results():
    """One run of every check on every freshly generated cell (parallel jobs)."""
    jobs = int(os.environ.get("GILT_RAMP_JOBS", os.cpu_count() or 2))
    return run.check_library(jobs=jobs)


# ---------------------------------------------------------------- summary at the end of `make test`
# (tests/checks_summary.py). The outcomes also go to the build folder (test_outcomes.json), where
# tests/lanes.py merges the lanes' into one table.
def pytest_terminal_summary(terminalreporter):
    import json
    import checks_summary
    from gilt_ramp import figures
    from gilt_ramp.env import build_dir
    outcome = checks_summary.outcomes(terminalreporter.stats)
    (build_dir() / "test_outcomes.json").write_text(json.dumps(outcome, indent=0, sort_keys=True))
    if outcome:
        terminalreporter.write_sep("=", "gilt-ramp checks")
        for line in checks_summary.table(outcome):
            terminalreporter.write_line(line)
    terminalreporter.write_sep("=", "unmet figures (gilt_ramp/figures.py)")
    for line in figures.summary_lines():
        terminalreporter.write_line(line)

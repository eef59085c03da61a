"""Long serial jobs started in the background when the test session starts.

ORFS runs whose detailed routing keeps one core busy for minutes, and single long ngspice runs,
needed by test files late in the run: on a machine with few cores they would leave the other cores
idle while the files before them wait. A job is registered with `job(name, needed_by)` (in
tests/conftest.py, or by the test file itself, which pytest imports at collection); when collection
ends, every job that a collected file needs starts in a thread of its own (tests/conftest.py calls
start()). The test asks for `result(name)`: it waits for the job and gets its value, or None when the
job was not started or failed (it is only logged here), and then does the work itself, so that a
failure is reported by the test that needs it, with its error. Jobs that build cached results (ORFS)
hold env.build_lock, so a test that builds the same thing waits and finds it cached.
"""
import threading

from gilt_ramp.env import log

JOBS = {}          # name -> (set of test file names that need it, callable)
_threads, _results = {}, {}


def job(name, needed_by):
    def register(fn):
        JOBS[name] = (set(needed_by), fn)
        return fn
    return register


def _run(name, fn):
    try:
        _results[name] = fn()
        log(f"background job done: {name}")
    except Exception as e:
        log(f"background job failed: {name}: {type(e).__name__}: {e}")


def start(files):
    for name, (needed_by, fn) in JOBS.items():
        if files & needed_by and name not in _threads:
            log(f"background job started: {name} (for {', '.join(sorted(files & needed_by))})")
            t = threading.Thread(target=_run, args=(name, fn), name=name, daemon=True)
            _threads[name] = t
            t.start()


def result(name):
    t = _threads.get(name)
    if t is None:
        return None
    t.join()
    return _results.get(name)


def join_all():
    for t in _threads.values():     # never leave a job's ORFS or ngspice run behind
        t.join()

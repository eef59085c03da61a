"""Where the kit and the tools lie, and where generated files go. One clear error if absent."""
import fcntl
import os
import shutil
import sys
import threading
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("GILT_RAMP_BUILD", REPO / "build"))

# OpenROAD (and every other OpenMP program the flows start) waits for work with its threads spinning
# by default: on a machine whose cores are all busy (make test's lanes, parallel ngspice runs) the
# spinning threads burn the CPU the other jobs need. Measured on this machine with every core busy:
# gr_mesh's global placement, 4 threads, 82 CPU-s and 199 s wall spinning, 0.27 CPU-s and 3.9 s wall
# with passive waiting (same result, 391 iterations). Children inherit it; a value set by the user wins.
os.environ.setdefault("OMP_WAIT_POLICY", "PASSIVE")


class SetupError(RuntimeError):
    """The machine lacks something the project needs (kit, tool)."""


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root / "ihp-sg13g2"
    if not (kit / "libs.tech").is_dir():
        raise SetupError(f"IHP SG13G2 kit not found at {kit} (set PDK_ROOT to the folder holding ihp-sg13g2)")
    return kit


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise SetupError(f"tool '{name}' not found on PATH")
    return path


def kit_python() -> str:
    """The Python that has klayout, pandas, PyYAML, docopt for the kit's run_drc.py/run_lvs.py."""
    for cand in (os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python"):
        if cand and Path(cand).exists():
            return cand
    raise SetupError("no Python for the kit's DRC/LVS scripts (set PYTHON_EXE; needs klayout, pandas, PyYAML, docopt)")


def magicrc() -> Path:
    return pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def build_dir(*parts) -> Path:
    p = BUILD.joinpath(*parts)
    p.mkdir(parents=True, exist_ok=True)
    return p


def fresh_run_dir(path) -> Path:
    """The folder of one tool run (DRC, LVS, netgen, Magic, ngspice, OpenSTA, OpenROAD), emptied:
    whatever an earlier run left there (logs, reports, waves) is gone, so a verdict read from the
    folder is this run's own. Only folders under BUILD, or under the system temp folder and outside
    the repository, are emptied (a clone may itself lie in the temp folder: its sources are never a
    run folder); a path that holds BUILD or the repository is refused."""
    import tempfile
    p = Path(path).resolve()
    repo, build, tmp = REPO.resolve(), BUILD.resolve(), Path(tempfile.gettempdir()).resolve()
    in_build = build in p.parents
    in_tmp = tmp in p.parents and not (p == repo or repo in p.parents)
    if not (in_build or in_tmp) or p in (repo, build, tmp) or p in repo.parents or p in build.parents:
        raise SetupError(f"refusing to empty {p}: a tool's run folder lies under {build} (or the temp folder "
                         f"outside the repository)")
    if p.exists():
        shutil.rmtree(p)
    p.mkdir(parents=True)
    return p


def run_dir_in(parent, prefix: str) -> Path:
    """A new, empty run folder of a unique name inside parent (for runs that may go side by side
    with the same parent); the caller removes it when done."""
    import tempfile
    parent = Path(parent)
    parent.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=prefix + ".", dir=parent)).resolve()


def log(msg: str):
    print(f"[gilt-ramp] {msg}", file=sys.stderr, flush=True)



class _BuildLock:
    """A thread lock (re-entrant for its owner) with a lock file under BUILD/locks for other processes."""

    def __init__(self, name):
        self.name, self.rlock, self.depth, self.file = name, threading.RLock(), 0, None

    def __enter__(self):
        self.rlock.acquire()
        if self.depth == 0:
            self.file = open(build_dir("locks") / f"{self.name}.lock", "w")
            fcntl.flock(self.file, fcntl.LOCK_EX)
        self.depth += 1
        return self

    def __exit__(self, *exc):
        self.depth -= 1
        if self.depth == 0:
            self.file.close()          # releases the flock
            self.file = None
        self.rlock.release()
        return False


_BUILD_LOCKS = {}
_BUILD_LOCKS_GUARD = threading.Lock()


def build_lock(name: str) -> _BuildLock:
    """Held while a cached build (an ORFS run and its stamp) is checked and, if stale, made: threads
    of this process that ask for the same build (a test's fixture while the session's background start
    of it runs, tests/conftest.py) wait for it and then find it cached; other processes wait on the
    lock file."""
    with _BUILD_LOCKS_GUARD:
        return _BUILD_LOCKS.setdefault(name, _BuildLock(name))


def compare_view(committed, regenerated, remedy: str) -> list:
    """A committed view (LEF, Liberty) against its regenerated content (text, bytes, or the path of
    the regenerated file): [] when byte for byte equal, else one line saying how it differs (missing,
    cut short, first differing line). A committed file that is missing or cannot be read is a
    difference, never a pass."""
    committed = Path(committed)
    if isinstance(regenerated, Path):
        if not regenerated.is_file():
            return [f"regenerated file {regenerated} missing: the regeneration did not finish"]
        regenerated = regenerated.read_bytes()
    want = regenerated.encode() if isinstance(regenerated, str) else bytes(regenerated)
    if not committed.is_file():
        return [f"{committed} missing: {remedy}"]
    try:
        have = committed.read_bytes()
    except OSError as e:
        return [f"{committed} unreadable ({e}): {remedy}"]
    if have == want:
        return []
    a, b = have.decode(errors="replace").splitlines(), want.decode(errors="replace").splitlines()
    k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    how = ("cut short" if len(have) < len(want) and want.startswith(have) else
           "longer" if have.startswith(want) else f"differs from line {k + 1}")
    return [f"{committed} {how} ({len(a)} lines, regenerated {len(b)}): {remedy}"]

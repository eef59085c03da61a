"""OpenROAD-flow-scripts runs and the sign-off helpers around them, shared by the reference
designs (gilt_ramp/reference.py) and the CRL block (gilt_ramp/block.py).

* run():         `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=... WORK_HOME=...` from a clean work
                 directory (ORFS's make does not see configuration changes), log in WORK_HOME/make.log
* inputs_hash(): what a run depends on that ORFS's make does not track, for the caches
* openroad():    one OpenROAD Tcl script in batch mode, its log kept next to it
* area():        die, core, cell and fill area and the instance masters of a routed database
* write_cdl():   the LVS netlist: `write_cdl -include_fillers -masters {...}` with the masters prepended
* Step:          times one step, prints a progress line at its start and end, records the runtime
Nothing here copies a file out of $FLOW_HOME: configurations point at the platform's files.
"""
import fnmatch
import hashlib
import os
import shutil
import subprocess
import threading
import time
from pathlib import Path

from .env import SetupError, log, tool

PLATFORM = "ihp-sg13g2"


class OrfsError(RuntimeError):
    pass


def flow_home() -> Path:
    p = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (p / "Makefile").exists():
        raise SetupError(f"ORFS not found at {p} (set FLOW_HOME to ORFS's flow directory)")
    return p


def ncores() -> int:
    """Cores this process may use (what `nproc` prints: honours affinity, e.g. taskset or CI)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def results_dir(work_home: Path, nickname: str, variant: str = "base") -> Path:
    return Path(work_home) / "results" / PLATFORM / nickname / variant


def inputs_hash(files, *extra) -> str:
    """Hash of the named files' names and contents and of the extra strings."""
    h = hashlib.sha256()
    for f in sorted(Path(x) for x in files):
        h.update(f.name.encode())
        h.update(f.read_bytes() if f.exists() else b"<missing>")
    h.update(str(flow_home()).encode())
    for e in extra:
        h.update(str(e).encode())
    return h.hexdigest()


def run(config: Path, work_home: Path, cores: int, variables: dict = None, final: Path = None,
        what: str = "ORFS run") -> float:
    """One ORFS run from a clean WORK_HOME; returns its wall time. Raises OrfsError on failure
    (or when `final` is given and was not written), quoting the tail of make.log."""
    wh = Path(work_home)
    if wh.exists():
        shutil.rmtree(wh)        # ORFS's make does not see config changes: start clean
    wh.mkdir(parents=True)
    cmd = [tool("make"), "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={config}",
           f"WORK_HOME={wh}", f"NUM_CORES={cores}"]
    cmd += [f"{k}={v}" for k, v in (variables or {}).items()]
    t0 = time.monotonic()
    with open(wh / "make.log", "w") as logf:
        r = subprocess.run(cmd, stdout=logf, stderr=subprocess.STDOUT, cwd=wh)
    dt = time.monotonic() - t0
    if r.returncode != 0 or (final is not None and not Path(final).exists()):
        tail = "\n".join((wh / "make.log").read_text(errors="replace").splitlines()[-15:])
        raise OrfsError(f"{what} failed (exit {r.returncode}); see {wh}/make.log:\n{tail}")
    return dt


def openroad(script_text: str, run_dir: Path, name: str, timeout: int = 600) -> str:
    """Run one Tcl script in OpenROAD (batch); stdout returned, log in run_dir/name.log."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / f"{name}.tcl"
    script.write_text(script_text)
    r = subprocess.run([tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, cwd=run_dir, timeout=timeout)
    (run_dir / f"{name}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise OrfsError(f"openroad {name} failed (exit {r.returncode}); see {run_dir}/{name}.log")
    return r.stdout


AREA_TCL = """
read_db {odb}
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
puts "AREA die [expr {{double([$die dx]) * [$die dy] / $dbu / $dbu}}] dx [expr {{double([$die dx]) / $dbu}}] dy [expr {{double([$die dy]) / $dbu}}]"
puts "AREA core [expr {{double([$core dx]) * [$core dy] / $dbu / $dbu}}] dx [expr {{double([$core dx]) / $dbu}}] dy [expr {{double([$core dy]) / $dbu}}]"
foreach inst [$block getInsts] {{
  set m [$inst getMaster]
  puts "INST [$m getName] [expr {{double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}}]"
}}
"""


def area(odb: Path, run_dir: Path, fill_patterns=()) -> dict:
    """Die/core area and size, cell area and count (fill: masters matching fill_patterns,
    counted apart) and {master: count} of every instance, fill included."""
    out = openroad(AREA_TCL.format(odb=odb), run_dir, "area")
    vals, cells, fill, n, masters = {}, 0.0, 0.0, 0, {}
    for line in out.splitlines():
        tok = line.split()
        if line.startswith("AREA "):
            vals[tok[1]] = {k: float(v) for k, v in zip(tok[1::2], tok[2::2])}
        elif line.startswith("INST "):
            m, a = tok[1], float(tok[2])
            masters[m] = masters.get(m, 0) + 1
            if any(fnmatch.fnmatch(m, p) for p in fill_patterns):
                fill += a
            else:
                cells += a
                n += 1
    return {"die_um2": vals["die"]["die"], "die_w_um": vals["die"]["dx"], "die_h_um": vals["die"]["dy"],
            "core_um2": vals["core"]["core"], "core_w_um": vals["core"]["dx"], "core_h_um": vals["core"]["dy"],
            "cell_um2": cells, "cells": n, "fill_um2": fill, "masters": dict(sorted(masters.items()))}


INSTANCES_TCL = """
read_db {odb}
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {{
  set b [$inst getBBox]
  puts "INST [$inst getName] [[$inst getMaster] getName] [$inst getOrient] [expr {{double([$b xMin]) / $dbu}}] [expr {{double([$b yMin]) / $dbu}}] [expr {{double([$b xMax]) / $dbu}}] [expr {{double([$b yMax]) / $dbu}}]"
}}
foreach row [$block getRows] {{
  set b [$row getBBox]
  puts "ROW [$row getName] [$row getOrient] [expr {{double([$b xMin]) / $dbu}}] [expr {{double([$b yMin]) / $dbu}}] [expr {{double([$b xMax]) / $dbu}}] [expr {{double([$b yMax]) / $dbu}}]"
}}
"""


def instances(odb: Path, run_dir: Path) -> tuple:
    """([(name, master, orient, (x1, y1, x2, y2))], [(row, orient, (x1, y1, x2, y2))]) in um."""
    insts, rows = [], []
    for line in openroad(INSTANCES_TCL.format(odb=odb), run_dir, "instances").splitlines():
        t = line.split()
        if t[:1] == ["INST"]:
            insts.append((t[1], t[2], t[3], tuple(float(v) for v in t[4:8])))
        elif t[:1] == ["ROW"]:
            rows.append((t[1], t[2], tuple(float(v) for v in t[3:7])))
    return insts, rows


def def_wirelength(def_path: Path) -> dict:
    """Routed length (um) per layer and via count per via of the regular nets of a DEF (NETS),
    and the length per layer of each special net (SPECIALNETS):
    {"nets": {layer: um}, "vias": {via: n}, "special": {net: {layer: um}}}."""
    import re
    text = Path(def_path).read_text()
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    out = {"nets": {}, "vias": {}, "special": {}}
    stmt = re.compile(r"(?:ROUTED|NEW|FIXED|COVER)\s+(\S+)[^()]*?((?:\(\s*[-\d*]+\s+[-\d*]+(?:\s+-?\d+)?\s*\)\s*)+)([A-Za-z]\w*)?")
    for section in ("NETS", "SPECIALNETS"):
        m = re.search(rf"^{section} \d+ ;(.*?)^END {section}", text, re.S | re.M)
        if not m:
            continue
        for entry in re.split(r"\n\s*- ", m.group(1))[1:]:
            net = entry.split()[0]
            for st in stmt.finditer(entry):
                layer, pts, tail = st.group(1), st.group(2), st.group(3)
                xy, last = [], None
                for p in re.findall(r"\(([^)]*)\)", pts):
                    v = p.split()
                    x = last[0] if v[0] == "*" else float(v[0])
                    y = last[1] if v[1] == "*" else float(v[1])
                    last = (x, y)
                    xy.append(last)
                seg = sum(abs(a[0] - b[0]) + abs(a[1] - b[1]) for a, b in zip(xy, xy[1:])) / units
                if section == "NETS":
                    if seg:
                        out["nets"][layer] = out["nets"].get(layer, 0.0) + seg
                    if tail and tail not in ("NEW", "RECT", "VIRTUAL", "MASK"):
                        out["vias"][tail] = out["vias"].get(tail, 0) + 1
                elif seg:
                    d = out["special"].setdefault(net, {})
                    d[layer] = d.get(layer, 0.0) + seg
    return out


def write_cdl(odb: Path, masters, run_dir: Path, top: str) -> Path:
    """LVS netlist of a routed database: write_cdl -include_fillers -masters {masters}, then the
    masters' own text prepended (the kit's deck needs every subckt in one file)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    top_cdl = run_dir / f"{top}_top.cdl"
    ms = " ".join(str(m) for m in masters)
    openroad(f"read_db {odb}\nwrite_cdl -include_fillers -masters {{{ms}}} {top_cdl}\n", run_dir, "write_cdl")
    full = run_dir / f"{top}.cdl"
    full.write_text("\n".join(Path(m).read_text() for m in masters) + "\n" + top_cdl.read_text())
    return full


_LOG_LOCK = threading.Lock()


def progress(prefix: str, msg: str):
    with _LOG_LOCK:          # one whole line at a time from worker threads
        log(f"{prefix}: {msg}")


class Step:
    """Times one step, prints a progress line at its start and end, and on success calls
    record(name, seconds, detail)."""

    def __init__(self, name, detail="", prefix="orfs", record=None):
        self.name, self.detail, self.prefix, self.record = name, detail, prefix, record
        self.seconds = None

    def __enter__(self):
        self.t0 = time.monotonic()
        progress(self.prefix, f"[{self.name}] start {self.detail}".rstrip())
        return self

    def __exit__(self, exc_type, exc, tb):
        dt = time.monotonic() - self.t0
        self.seconds = dt
        progress(self.prefix, f"[{self.name}] {'done' if exc is None else 'FAILED'} in {dt:.1f} s")
        if exc is None and self.record:
            self.record(self.name, dt, self.detail)
        return False

"""Sign-off checks with the kit's own decks, and the library's own checks.

* drc(gds)            : the kit's run_drc.py --no_density; result = rule -> count
* lvs_klayout(gds,cdl): the kit's run_lvs.py (deep); pass only on "PASS (netlists match)"
* lvs_netgen(gds,cdl) : Magic ngspice(lvs) extraction + netgen with the kit's setup;
                        pass only on "match uniquely" without property or port errors; a layout
                        Magic writes no netlist of is a failure ("netgen not run")
* antenna(gds)        : the kit's antenna deck (run_drc.py --antenna_only); result = rule -> count
* devicefree(gds)     : tap/fill cells: the kit's deck extracts no device, and every label is
                        on a net of its own (no two pins shorted)
* xor_kit(gds)        : no near copy of a sg13g2_stdcell cell (gilt_ramp/xor.py); a layout that
                        cannot be read, or holds nothing to compare, fails ("not checked")
A check that cannot run fails: a missing or malformed input is never a pass (tests/test_garbled.py).
"""
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from . import template as T
from .env import SetupError, fresh_run_dir, kit_python, run_dir_in, log, magicrc, pdk_root, tool


@dataclass
class Result:
    ok: bool
    detail: str = ""
    counts: dict = field(default_factory=dict)
    items: list = field(default_factory=list)    # DRC: (rule, db.DBox, cell) of each marker; the
                                                 # box is in the coordinates of that cell
    seconds: float = 0.0


def _run(cmd, cwd=None, timeout=3600):
    return subprocess.run(cmd, capture_output=True, text=True, cwd=cwd, timeout=timeout)


# ------------------------------------------------------------------------------------ DRC
def drc(gds: Path, run_dir: Path, topcell: str = None, mp: int = 1) -> Result:
    """run_dir is emptied first (env.fresh_run_dir): the reports read are this run's own."""
    script = pdk_root() / "libs.tech/klayout/tech/drc/run_drc.py"
    # --density_thr sets the KLayout thread count of every deck run (run_drc.py: switches["threads"]);
    # one thread: the multi-threaded deep-mode run of the maximal deck crashed (SIGSEGV) at random here
    cmd = [kit_python(), str(script), f"--path={gds}", "--no_density", f"--run_dir={run_dir}", f"--mp={mp}",
           "--density_thr=1"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    for attempt in (1, 2):
        run_dir = fresh_run_dir(run_dir)
        r = _run(cmd)
        (run_dir / "run_drc.log").write_text(r.stdout + r.stderr)
        # a KLayout crash (segfault) leaves a partial report: that is no result, run it again once
        crashed = "Signal number" in r.stdout + r.stderr or "returned non-zero exit status" in r.stdout + r.stderr
        if not crashed:
            break
        log(f"drc {gds.name}: KLayout crashed (attempt {attempt}); see {run_dir}/run_drc.log")
    if crashed:
        return Result(False, f"KLayout crashed twice running the DRC deck; see {run_dir}/run_drc.log")
    dbs = sorted(run_dir.glob("*_full.lyrdb"))
    if not dbs:
        return Result(False, f"run_drc.py wrote no report (exit {r.returncode}); see {run_dir}/run_drc.log")
    counts, items = {}, []
    for f in dbs:
        rep = rdb.ReportDatabase("")
        rep.load(str(f))
        for it in rep.each_item():
            name = rep.category_by_id(it.category_id()).name()
            counts[name] = counts.get(name, 0) + 1
            box = db.DBox()
            for v in it.each_value():
                g = v.geometry() if hasattr(v, "geometry") else None
                if v.is_polygon():
                    box += v.polygon().bbox()
                elif v.is_edge_pair():
                    box += v.edge_pair().bbox()
                elif v.is_box():
                    box += v.box()
                elif v.is_edge():
                    box += v.edge().bbox()
            items.append((name, box, rep.cell_by_id(it.cell_id()).name()))
    ok = not counts and r.returncode == 0
    detail = "clean" if ok else ", ".join(f"{k}: {v}" for k, v in sorted(counts.items())) or f"exit {r.returncode}"
    return Result(ok, detail, counts, items)


def antenna(gds: Path, run_dir: Path, topcell: str = None) -> Result:
    """The kit's antenna deck (run_drc.py --antenna_only: rule_decks/antenna.drc, rules Ant.a .. Ant.i)
    in a fresh run folder; result = rule -> count, items as drc()."""
    import time
    run_dir = fresh_run_dir(run_dir)     # read only this run's report
    script = pdk_root() / "libs.tech/klayout/tech/drc/run_drc.py"
    cmd = [kit_python(), str(script), f"--path={gds}", "--antenna_only", f"--run_dir={run_dir}", "--density_thr=1"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    t = time.time()
    r = _run(cmd)
    secs = time.time() - t
    (run_dir / "run_drc.log").write_text(r.stdout + r.stderr)
    dbs = sorted(run_dir.glob("*_antenna.lyrdb"))
    if not dbs:
        return Result(False, f"run_drc.py --antenna_only wrote no report (exit {r.returncode}); see {run_dir}/run_drc.log",
                      seconds=secs)
    counts, items = _read_rdb(dbs)
    ok = not counts and r.returncode == 0
    detail = "clean" if ok else ", ".join(f"{k}: {v}" for k, v in sorted(counts.items())) or f"exit {r.returncode}"
    return Result(ok, detail, counts, items, secs)


def _read_rdb(dbs):
    counts, items = {}, []
    for f in dbs:
        rep = rdb.ReportDatabase("")
        rep.load(str(f))
        for it in rep.each_item():
            name = rep.category_by_id(it.category_id()).name()
            counts[name] = counts.get(name, 0) + 1
            box = db.DBox()
            for v in it.each_value():
                if v.is_polygon():
                    box += v.polygon().bbox()
                elif v.is_edge_pair():
                    box += v.edge_pair().bbox()
                elif v.is_box():
                    box += v.box()
                elif v.is_edge():
                    box += v.edge().bbox()
            items.append((name, box, rep.cell_by_id(it.cell_id()).name()))
    return counts, items


# ------------------------------------------------------------------------------------ LVS
LVS_MISMATCH = ("netlists do not match", "Netlists don't match")
LVS_PASS = "PASS (netlists match)"


def lvs_verdict(text: str):
    """True (match), False (mismatch) or None (no verdict) from run_lvs.py's output of ONE run;
    a mismatch anywhere wins over a pass."""
    if any(m in text for m in LVS_MISMATCH):
        return False
    return True if LVS_PASS in text else None


def lvs_klayout(gds: Path, cdl: Path, topcell: str, run_dir: Path) -> Result:
    """run_dir is emptied first (env.fresh_run_dir), so the logs read are this run's own."""
    run_dir = fresh_run_dir(run_dir)
    script = pdk_root() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    r = _run([kit_python(), str(script), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={topcell}",
              "--run_mode=deep", f"--run_dir={run_dir}"])
    text = r.stdout + r.stderr
    for f in run_dir.glob("*.log"):
        text += f.read_text(errors="replace")
    (run_dir / "run_lvs.out").write_text(r.stdout + r.stderr)
    verdict = lvs_verdict(text)
    if verdict is True:
        return Result(True, "netlists match")
    if verdict is False:
        return Result(False, f"netlists do not match (see {run_dir})")
    return Result(False, f"run_lvs.py did not finish (exit {r.returncode}); see {run_dir}")


class ExtractionError(RuntimeError):
    """Magic wrote no netlist (an unreadable GDS, no such top cell, a Magic crash)."""


def magic_extract(gds: Path, topcell: str, out_dir: Path, style="lvs") -> Path:
    """Magic extraction of one cell. style 'lvs': ngspice(lvs) netlist for netgen;
    style 'pex': C and coupling C (no threshold) for simulation. Magic runs in a run folder of its
    own (env.run_dir_in: empty, unique, so no .ext file of another run is read back and runs side
    by side do not meet); the netlist is then moved into out_dir (atomically: a simulation reading
    out_dir's netlist meanwhile never sees half a file)."""
    gds = Path(gds).resolve()
    out_dir = Path(out_dir).resolve()
    run = run_dir_in(out_dir, f"magic_{topcell}_{style}")
    spice = run / f"{topcell}_{style}.spice"
    lines = [f"gds read {gds}", f"load {topcell}", "select top cell"]
    if style == "lvs":
        lines += ["extract style ngspice(lvs)", "extract do local", "extract all", "ext2spice lvs"]
    else:
        lines += ["extract do local", "extract all", "ext2spice lvs", "ext2spice cthresh 0",
                  "ext2spice rthresh 0"]
    lines += [f"ext2spice -o {spice}", "quit -noprompt"]
    script = run / f"{topcell}_{style}.tcl"
    script.write_text("\n".join(lines) + "\n")
    r = _run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)], cwd=run)
    (run / f"{topcell}_{style}.log").write_text(r.stdout + r.stderr)
    if not spice.exists():
        raise ExtractionError(f"magic extraction of {topcell} wrote no netlist; see {run}")
    out = out_dir / spice.name
    os.replace(spice, out)
    shutil.rmtree(run)
    return out


def lvs_netgen(gds: Path, cdl: Path, topcell: str, run_dir: Path, device_free=False) -> Result:
    """device_free: for tap/fill cells netgen compares pins only (it reports a circuit without
    elements as "Not checked"); pass needs equal pin lists and no device in Magic's netlist."""
    cdl = Path(cdl).resolve()
    run_dir = fresh_run_dir(run_dir)            # Magic's and netgen's files of this run only
    try:
        spice = magic_extract(gds, topcell, run_dir, "lvs")
    except ExtractionError as e:                # nothing to compare: the check fails
        return Result(False, f"netgen not run: {e}")
    setup = pdk_root() / "libs.tech/netgen/ihp-sg13g2_setup.tcl"
    out = run_dir / "netgen.out"
    r = _run([tool("netgen"), "-batch", "lvs", f"{spice} {topcell}", f"{cdl} {topcell}", str(setup), str(out)],
             cwd=run_dir)
    text = out.read_text(errors="replace") if out.exists() else ""
    (run_dir / "netgen.log").write_text(r.stdout + r.stderr)
    if device_free:
        devs = [l for l in spice.read_text().splitlines() if l[:1] in ("M", "X", "R", "C", "D")]
        if devs:
            return Result(False, f"netgen: {len(devs)} devices extracted from a device-free cell")
        if "Cell pin lists are equivalent" in text:
            return Result(True, "no devices, pin lists equivalent")
        return Result(False, f"netgen: pin lists differ (see {out})")
    if re.search(r"property errors", text, re.I):    # "Property errors were found", "match uniquely with property errors"
        return Result(False, f"netgen: property errors (see {out})")
    final = text.split("Final result")[-1] if "Final result" in text else ""
    if "port errors" in text or "failed pin matching" in final:
        # a pin on a different node than in the schematic (e.g. a gate cut off its pin's pad):
        # netgen still says "match uniquely", with port errors
        return Result(False, f"netgen: pins do not match (port errors, see {out})")
    if "match uniquely" in text and "do not match" not in final:
        return Result(True, "match uniquely")
    return Result(False, f"netgen: circuits do not match (see {out})")


def netgen_tolerance(model: str, param: str) -> float:
    """The relative tolerance on `param` (w, l) that the kit's netgen setup (ihp-sg13g2_setup.tcl)
    gives devices of `model` (e.g. sg13_lv_nmos): read from the setup file itself, so a test that
    damages a device just past it follows the setup. SetupError when the setup states none."""
    setup = pdk_root() / "libs.tech/netgen/ihp-sg13g2_setup.tcl"
    text = setup.read_text()
    for block in re.split(r"^set devices \{\}", text, flags=re.M)[1:]:
        if not re.search(rf"^lappend devices {re.escape(model)}\s*$", block, flags=re.M):
            continue
        found = {}
        for m in re.finditer(r"tolerance((?:\s*\{\w+\s+[0-9.eE+-]+\})+)", block):
            for k, v in re.findall(r"\{(\w+)\s+([0-9.eE+-]+)\}", m.group(1)):
                found.setdefault(k, set()).add(float(v))
        if len(found.get(param, ())) == 1:
            return found[param].pop()
    raise SetupError(f"{setup}: no single '{param}' tolerance for {model}")


def devicefree(gds: Path, topcell: str, run_dir: Path) -> Result:
    """For tap and fill cells, which hold no device: the kit's deck must extract none, and each
    pin label must sit on a net of its own."""
    run_dir = fresh_run_dir(run_dir)
    script = pdk_root() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    r = _run([kit_python(), str(script), f"--layout={gds}", f"--topcell={topcell}", "--run_mode=deep",
              "--net_only", f"--run_dir={run_dir}"])
    cirs = list(run_dir.glob("*_extracted.cir"))
    if not cirs:
        return Result(False, f"run_lvs.py --net_only wrote no netlist (exit {r.returncode})")
    devs = [l for l in cirs[0].read_text().splitlines() if l[:1] in ("M", "R", "C", "D", "Q")]
    if devs:
        return Result(False, f"{len(devs)} devices extracted from a device-free cell")
    shorts = label_shorts(gds, topcell)
    if shorts:
        return Result(False, "pins shorted: " + "; ".join(shorts))
    return Result(True, "no devices, pins on separate nets")


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Cont": ("sd", "Metal1"), "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
        "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}


def connect_vias(l2n, regs, vias):
    """Each metal and via layer conducts; each via {name: (below, above)} joins its two metals."""
    for v, (a, b) in vias.items():
        for x in (a, v, b):
            l2n.connect(regs[x])
        l2n.connect(regs[a], regs[v])
        l2n.connect(regs[v], regs[b])


def connectivity(gds: Path, topcell: str, with_poly: bool = False):
    """Nets of the wiring stack (source/drain diffusion = Activ not under GatPoly, Cont, Metal1..5
    and their vias), named from the metal labels. with_poly: GatPoly joins its Cont too (the gates
    of a net, for antenna areas). Returns (LayoutToNetlist, {layer: region})."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(topcell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    regs = {n: l2n.make_layer(ly.layer(*T.LAYERS[n]), n) for n in ["Activ", "GatPoly", *METALS, *VIAS]}
    regs["sd"] = regs["Activ"] - regs["GatPoly"]
    l2n.register(regs["sd"], "sd")
    for m in METALS:
        if m + ".text" in T.LAYERS:
            l2n.connect(regs[m], l2n.make_text_layer(ly.layer(*T.LAYERS[m + ".text"]), m + "_t"))
    connect_vias(l2n, regs, VIAS)
    if with_poly:
        l2n.connect(regs["GatPoly"])
        l2n.connect(regs["GatPoly"], regs["Cont"])
    l2n.extract_netlist()
    l2n._layout = ly                 # keep the layout the regions read from alive
    return l2n, regs


def label_shorts(gds: Path, topcell: str):
    """Nets of the wiring stack carrying two pin names."""
    l2n, _ = connectivity(gds, topcell)
    shorts = []
    for c in l2n.netlist().each_circuit():
        for net in c.each_net():
            names = set(net.name.split(",")) if net.name and "," in net.name else set()
            if len(names) > 1:
                shorts.append(",".join(sorted(names)))
    return shorts


# ------------------------------------------------------------------------------------ XOR
def xor_kit(gds: Path, topcell: str) -> Result:
    """Not a near copy of any sg13g2_stdcell cell (gilt_ramp/xor.py: matching area of Activ, GatPoly,
    Metal1 and Cont over their union, best of 8 orientations and the aligning displacements, at
    most xor.THRESHOLD)."""
    from . import xor
    ok, detail = xor.check(gds, topcell)
    return Result(ok, detail)

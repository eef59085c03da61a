"""Sign-off checks with the kit's own decks, and the library's own checks.

* drc(gds)            : the kit's run_drc.py --no_density; result = rule -> count
* lvs_klayout(gds,cdl): the kit's run_lvs.py (deep); pass only on "PASS (netlists match)"
* lvs_netgen(gds,cdl) : Magic ngspice(lvs) extraction + netgen with the kit's setup;
                        pass only on "match uniquely" without "Property errors"
* devicefree(gds)     : tap/fill cells: the kit's deck extracts no device, and every label is
                        on a net of its own (no two pins shorted)
* xor_kit(gds)        : no cell equal to a sg13g2_stdcell cell on Activ, GatPoly, Metal1
"""
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from . import template as T
from .env import kit_python, log, magicrc, pdk_root, tool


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
    run_dir.mkdir(parents=True, exist_ok=True)
    script = pdk_root() / "libs.tech/klayout/tech/drc/run_drc.py"
    # --density_thr sets the KLayout thread count of every deck run (run_drc.py: switches["threads"]);
    # one thread: the multi-threaded deep-mode run of the maximal deck crashed (SIGSEGV) at random here
    cmd = [kit_python(), str(script), f"--path={gds}", "--no_density", f"--run_dir={run_dir}", f"--mp={mp}",
           "--density_thr=1"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    for attempt in (1, 2):
        for old in run_dir.glob("*.lyrdb"):
            old.unlink()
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


# ------------------------------------------------------------------------------------ LVS
def lvs_klayout(gds: Path, cdl: Path, topcell: str, run_dir: Path) -> Result:
    run_dir.mkdir(parents=True, exist_ok=True)
    script = pdk_root() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    r = _run([kit_python(), str(script), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={topcell}",
              "--run_mode=deep", f"--run_dir={run_dir}"])
    text = r.stdout + r.stderr
    for f in run_dir.glob("*.log"):
        text += f.read_text(errors="replace")
    (run_dir / "run_lvs.out").write_text(r.stdout + r.stderr)
    if "PASS (netlists match)" in text:
        return Result(True, "netlists match")
    if "netlists do not match" in text or "Netlists don't match" in text:
        return Result(False, f"netlists do not match (see {run_dir})")
    return Result(False, f"run_lvs.py did not finish (exit {r.returncode}); see {run_dir}")


def magic_extract(gds: Path, topcell: str, out_dir: Path, style="lvs") -> Path:
    """Magic extraction of one cell. style 'lvs': ngspice(lvs) netlist for netgen;
    style 'pex': C and coupling C (no threshold) for simulation."""
    out_dir, gds = Path(out_dir).resolve(), Path(gds).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{topcell}_{style}.spice"
    lines = [f"gds read {gds}", f"load {topcell}", "select top cell"]
    if style == "lvs":
        lines += ["extract style ngspice(lvs)", "extract do local", "extract all", "ext2spice lvs"]
    else:
        lines += ["extract do local", "extract all", "ext2spice lvs", "ext2spice cthresh 0",
                  "ext2spice rthresh 0"]
    lines += [f"ext2spice -o {out}", "quit -noprompt"]
    script = out_dir / f"{topcell}_{style}.tcl"
    script.write_text("\n".join(lines) + "\n")
    if out.exists():
        out.unlink()
    r = _run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)], cwd=out_dir)
    (out_dir / f"{topcell}_{style}.log").write_text(r.stdout + r.stderr)
    if not out.exists():
        raise RuntimeError(f"magic extraction of {topcell} wrote no netlist; see {out_dir}")
    return out


def lvs_netgen(gds: Path, cdl: Path, topcell: str, run_dir: Path, device_free=False) -> Result:
    """device_free: for tap/fill cells netgen compares pins only (it reports a circuit without
    elements as "Not checked"); pass needs equal pin lists and no device in Magic's netlist."""
    run_dir, cdl = Path(run_dir).resolve(), Path(cdl).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    spice = magic_extract(gds, topcell, run_dir, "lvs")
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
    if "Property errors" in text:
        return Result(False, f"netgen: property errors (see {out})")
    final = text.split("Final result")[-1] if "Final result" in text else ""
    if "port errors" in text or "failed pin matching" in final:
        # a pin on a different node than in the schematic (e.g. a gate cut off its pin's pad):
        # netgen still says "match uniquely", with port errors
        return Result(False, f"netgen: pins do not match (port errors, see {out})")
    if "match uniquely" in text and "do not match" not in final:
        return Result(True, "match uniquely")
    return Result(False, f"netgen: circuits do not match (see {out})")


def devicefree(gds: Path, topcell: str, run_dir: Path) -> Result:
    """For tap and fill cells, which hold no device: the kit's deck must extract none, and each
    pin label must sit on a net of its own."""
    run_dir.mkdir(parents=True, exist_ok=True)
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


def connectivity(gds: Path, topcell: str):
    """Nets of the wiring stack (source/drain diffusion = Activ not under GatPoly, Cont, Metal1..5
    and their vias), named from the metal labels. Returns (LayoutToNetlist, {layer: region})."""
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
_KIT_REGIONS = None
XOR_LAYERS = ("Activ", "GatPoly", "Metal1")


def _regions(ly, cell):
    out = {}
    for name in XOR_LAYERS:
        reg = db.Region(cell.begin_shapes_rec(ly.layer(*T.LAYERS[name])))
        reg.merge()
        out[name] = reg
    return out


def kit_cells():
    global _KIT_REGIONS
    if _KIT_REGIONS is None:
        ly = db.Layout()
        ly.read(str(pdk_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
        _KIT_REGIONS = {c.name: _normalised(_regions(ly, c)) for c in ly.each_cell()
                        if c.name.startswith("sg13g2_")}
    return _KIT_REGIONS


def _normalised(regs):
    """Shift so the lower-left corner of the Activ/GatPoly/Metal1 extent is at the origin."""
    bb = db.Box()
    for r in regs.values():
        bb += r.bbox()
    t = db.Trans(-bb.left, -bb.bottom)
    return {k: r.transformed(t) for k, r in regs.items()}


def xor_kit(gds: Path, topcell: str) -> Result:
    """Equal to a kit cell means: Activ, GatPoly and Metal1 XOR to nothing, with the cells'
    lower-left corners (of their Activ/GatPoly/Metal1 extent) aligned."""
    ly = db.Layout()
    ly.read(str(gds))
    mine = _normalised(_regions(ly, ly.cell(topcell)))
    equal = [name for name, regs in kit_cells().items()
             if all((mine[l] ^ regs[l]).is_empty() for l in XOR_LAYERS)]
    if equal:
        return Result(False, "equal to kit cell(s): " + ", ".join(equal))
    return Result(True, f"differs from all {len(kit_cells())} kit cells")

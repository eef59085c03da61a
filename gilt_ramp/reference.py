"""Reference designs from the kit's static cells (issue 7): a ring oscillator and a register chain.

Both come from Verilog in flow/reference/ that instantiates sg13g2_stdcell cells as they are,
placed and routed by ORFS (ihp-sg13g2 platform, $FLOW_HOME), checked with the kit's KLayout DRC
(run_drc.py --no_density) and LVS (write_cdl -include_fillers from 6_final.odb, kit CDL
prepended), extracted by Magic (C only, hierarchical; pre_layout=0 on every extracted device)
and simulated with ngspice and the kit's PSP models.

  python -m gilt_ramp.reference build  [--design D] [--force]   ORFS runs (cached in build/reference/orfs)
  python -m gilt_ramp.reference drc    [--design D]             kit DRC, zero violations needed
  python -m gilt_ramp.reference lvs    [--design D]             kit KLayout LVS, "PASS (netlists match)"
  python -m gilt_ramp.reference pex    [--design D]             Magic extraction for simulation
  python -m gilt_ramp.reference sim    [--sweep] [--corners ..] [--temps ..] [--rate HZ] [--cases ..]
  python -m gilt_ramp.reference report                          reports/reference.md from the results
  python -m gilt_ramp.reference all    [--sweep]                every step above, in order

Everything generated goes under build/reference/. Exit status 0 only when every check passed.
Simulation conventions (stated in the report):
  * Magic C extraction (checks.magic_extract style "pex": local extraction, coupling C, no
    threshold, no R); the kit model's pre_layout parameter is set to 0 on each extracted device,
    so the layout's own parasitics are not counted twice.
  * .option rshunt=1e12 (1 TOhm from every node to ground): the fill cells' floating metal nodes
    otherwise make the matrix singular. Its leakage (~pA a node) is far below the figures reported.
  * Energy is the energy delivered by the 1.2 V VDD source only (inputs are ideal sources).
"""
import argparse
import fnmatch
import json
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bits as bitstreams
from . import checks, orfs
from .env import REPO, SetupError, build_dir, build_lock, fresh_run_dir, pdk_root, tool

FLOW = REPO / "flow" / "reference"
ADDER_FLOW = REPO / "flow" / "adder_ref"       # static ripple adders for the retractile comparison (issue 17)
ADDER_DESIGNS = ("adder4", "adder8")
CASES = REPO / "tests" / "cases"
REPORT = REPO / "reports" / "reference.md"
DESIGNS = ("ring_osc", "reg_chain")
VDD = 1.2
CORNERS = ("tt", "ss")
TEMPS = (-40, 27, 125)
CHAIN_STAGES = 8
RO_DIVIDE = 16
RO_LOAD_F = 5e-15            # load on the ring oscillator's pad-side output
CHAIN_LOAD_F = 5e-15         # load on the register chain's q
DEFAULT_RATE = 100e6         # register chain bit rate (Hz)
ENERGY_CASE = "prbs64"       # the stream whose energy is reported per bit per stage
EDGE = 50e-12                # input rise/fall time
# Integration settings, chosen by a step study at tt/27 C (see the report):
#  ring: trapezoidal, max step 2 ps: frequency within 0.1 % of gear at 0.5 ps (gear at 10 ps
#        reads 2.5 % low: its damping slows the oscillation); energy within 0.1 %.
#  chain: gear, reltol 1e-4, max step 100 ps: energy within 0.01 % of max step 5 ps (with the
#        default reltol 1e-3 the run stopped on "timestep too small").
RO_OPTIONS = "method=trap"
RO_TMAX = 2e-12
CHAIN_OPTIONS = "method=gear reltol=1e-4"
CHAIN_TMAX = 100e-12
#  chain at low bit rates (energy.py runs it at the CRL's rates, down to ~0.2 MHz): the max step is
#        tied to the clock period, period / CHAIN_STEPS_PER_PERIOD, never below CHAIN_TMAX; the edges
#        are breakpoints and gear's error control takes small steps there. Alternating stream, tt/27:
#        20 MHz 64.04 fJ (500 ps) vs 64.07 (100 ps); 2 MHz 64.37 (5 ns) vs 64.39 (1.25 ns); a run's time
#        hardly depends on the rate. Never above CHAIN_TMAX_SLOW: at 0.4 MHz (25 ns) gear stopped on
#        "timestep too small" at a clock edge.
CHAIN_STEPS_PER_PERIOD = 100
CHAIN_TMAX_SLOW = 5e-9


def chain_tmax(rate):
    return min(CHAIN_TMAX_SLOW, max(CHAIN_TMAX, 1 / rate / CHAIN_STEPS_PER_PERIOD))


class ReferenceError(orfs.OrfsError):
    pass


# ------------------------------------------------------------------------------ bookkeeping
def root() -> Path:
    return build_dir("reference")


ncores = orfs.ncores


def _load(name, default):
    p = root() / name
    return json.loads(p.read_text()) if p.exists() else default


def _save(name, data):
    (root() / name).write_text(json.dumps(data, indent=1, sort_keys=True))


def record_runtime(step: str, seconds: float, detail: str = ""):
    rt = _load("runtimes.json", {})
    rt[f"{step} [{ncores()} cores]"] = {"step": step, "seconds": round(seconds, 1), "detail": detail,
                                         "cores": ncores(), "when": time.strftime("%Y-%m-%d %H:%M")}
    _save("runtimes.json", rt)


def progress(msg):
    orfs.progress("reference", msg)


class Step(orfs.Step):
    """Times one step, prints a progress line at its start and end, records the runtime."""

    def __init__(self, name, detail=""):
        super().__init__(name, detail, prefix="reference", record=record_runtime)


# ------------------------------------------------------------------------------ ORFS
flow_home = orfs.flow_home


def work_home(design) -> Path:
    return root() / "orfs" / design


def results(design) -> Path:
    return orfs.results_dir(work_home(design), f"reference_{design}")


def final_gds(design) -> Path:
    return results(design) / "6_final.gds"


def final_odb(design) -> Path:
    return results(design) / "6_final.odb"


def flow_dir(design) -> Path:
    return ADDER_FLOW if design in ADDER_DESIGNS else FLOW


def _inputs_hash(design) -> str:
    """Hash of everything the ORFS run depends on that ORFS's make does not track."""
    files = [f for f in flow_dir(design).glob("*") if f.suffix in (".v", ".sdc", ".tcl", ".mk")]
    if design in ADDER_DESIGNS:
        files += [f for f in FLOW.glob("*") if f.suffix == ".tcl"]
    return orfs.inputs_hash(files, design)


def is_built(design) -> bool:
    stamp = work_home(design) / "inputs.sha256"
    return (final_odb(design).exists() and final_gds(design).exists() and stamp.exists()
            and stamp.read_text().strip() == _inputs_hash(design))


def orfs_run(design, cores: int) -> dict:
    wh = work_home(design)
    try:
        dt = orfs.run(flow_dir(design) / "config.mk", wh, cores, {"REF_DESIGN": design}, final=final_gds(design),
                      what=f"ORFS run of {design}")
    except orfs.OrfsError as e:
        raise ReferenceError(str(e)) from None
    area = design_area(design)
    (wh / "inputs.sha256").write_text(_inputs_hash(design))
    return {"seconds": dt, "cores": cores, "area": area}


FILL = ("sg13g2_fill_*", "sg13g2_decap_*")


def _openroad(script_text, run_dir: Path, name: str) -> str:
    return orfs.openroad(script_text, run_dir, name)


def design_area(design) -> dict:
    area = orfs.area(final_odb(design), work_home(design), FILL)
    area["masters"] = {m: n for m, n in area["masters"].items()
                       if not any(fnmatch.fnmatch(m, p) for p in FILL)}
    for k in ("core_w_um", "core_h_um"):
        area.pop(k)
    _save(f"area_{design}.json", area)
    return area


def build(designs=DESIGNS, force=False) -> dict:
    """ORFS runs of the designs, cached by their inputs (one build at a time: env.build_lock)."""
    with build_lock("reference"):
        return _build(designs, force)


def _build(designs, force):
    todo = [d for d in designs if force or not is_built(d)]
    for d in designs:
        if d not in todo:
            progress(f"[build {d}] up to date ({final_gds(d)})")
    if not todo:
        return {d: _load(f"area_{d}.json", None) or design_area(d) for d in designs}
    cores = max(1, ncores() // len(todo))
    out = {}
    with ThreadPoolExecutor(max_workers=len(todo)) as pool:
        futs = {}
        for d in todo:
            progress(f"[build {d}] ORFS start (NUM_CORES={cores}, {len(todo)} run(s) in parallel)")
            futs[d] = pool.submit(orfs_run, d, cores)
        for d, f in futs.items():
            res = f.result()
            progress(f"[build {d}] ORFS done in {res['seconds']:.1f} s: die {res['area']['die_um2']:.0f} um2, "
                     f"cells {res['area']['cell_um2']:.1f} um2")
            record_runtime(f"build {d}", res["seconds"], f"ORFS, NUM_CORES={cores}, {len(todo)} parallel")
            out[d] = res["area"]
    for d in designs:
        out.setdefault(d, _load(f"area_{d}.json", None) or design_area(d))
    return out


# ------------------------------------------------------------------------------ DRC / LVS
def drc(designs=DESIGNS) -> dict:
    def one(d):
        with Step(f"drc {d}", "kit run_drc.py --no_density") as st:
            res = checks.drc(final_gds(d), root() / "drc" / d, topcell=d, mp=1)
        return {"ok": res.ok, "detail": res.detail, "counts": res.counts, "seconds": round(st.seconds, 1)}
    with ThreadPoolExecutor(max_workers=len(designs)) as pool:
        out = dict(zip(designs, pool.map(one, designs)))
    for d, r in out.items():
        progress(f"[drc {d}] {'CLEAN' if r['ok'] else 'VIOLATIONS: ' + r['detail']}")
    saved = _load("drc.json", {})
    saved.update(out)
    _save("drc.json", saved)
    return out


def kit_cdl() -> Path:
    return pdk_root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def write_cdl(design) -> Path:
    return orfs.write_cdl(final_odb(design), [kit_cdl()], build_dir("reference", "lvs", design), design)


def lvs(designs=DESIGNS) -> dict:
    def one(d):
        with Step(f"lvs {d}", "write_cdl -include_fillers + kit run_lvs.py deep") as st:
            cdl = write_cdl(d)
            res = checks.lvs_klayout(final_gds(d), cdl, d, root() / "lvs" / d / "run")
        return {"ok": res.ok, "detail": res.detail, "seconds": round(st.seconds, 1)}
    with ThreadPoolExecutor(max_workers=len(designs)) as pool:
        out = dict(zip(designs, pool.map(one, designs)))
    for d, r in out.items():
        progress(f"[lvs {d}] {'PASS (netlists match)' if r['ok'] else 'FAIL: ' + r['detail']}")
    saved = _load("lvs.json", {})
    saved.update(out)
    _save("lvs.json", saved)
    return out


# ------------------------------------------------------------------------------ extraction
_DEV = re.compile(r"\ssg13_(lv|hv)_(n|p)mos\s", re.I)


def set_pre_layout0(text: str) -> tuple:
    """Append pre_layout=0 to every extracted MOS instance (statements may continue on '+' lines)."""
    lines, out, n = text.splitlines(), [], 0
    i = 0
    while i < len(lines):
        stmt = [lines[i]]
        while i + 1 < len(lines) and lines[i + 1].startswith("+"):
            i += 1
            stmt.append(lines[i])
        joined = " ".join(stmt)
        if stmt[0][:1] in ("X", "x") and _DEV.search(joined + " ") and "pre_layout" not in joined:
            stmt[-1] += " pre_layout=0"
            n += 1
        out.extend(stmt)
        i += 1
    return "\n".join(out) + "\n", n


def pex(designs=DESIGNS) -> dict:
    out = {}
    for d in designs:
        with Step(f"pex {d}", "Magic C extraction, pre_layout=0"):
            raw = checks.magic_extract(final_gds(d), d, root() / "pex" / d, style="pex")
            text, n = set_pre_layout0(raw.read_text())
            if n == 0:
                raise ReferenceError(f"no MOS device in Magic's netlist of {d} ({raw})")
            net = root() / "pex" / d / f"{d}_sim.spice"
            net.write_text(text)
        out[d] = {"netlist": str(net), "devices": n}
        progress(f"[pex {d}] {n} devices, pre_layout=0 set: {net}")
    return out


def sim_netlist(design) -> Path:
    p = root() / "pex" / design / f"{design}_sim.spice"
    if not p.exists() or p.stat().st_mtime < final_gds(design).stat().st_mtime:
        pex([design])
    return p


def subckt_ports(netlist: Path, name: str) -> list:
    """Port names of .subckt NAME, read from the netlist (Magic's port order is its own)."""
    from .sim import ports_in
    ports = ports_in(netlist.read_text(), name)
    if ports is None:
        raise ReferenceError(f"no .subckt {name} in {netlist}")
    return ports


# ------------------------------------------------------------------------------ ngspice
def spiceinit(run_dir: Path):
    """The kit's .spiceinit with $PDK_ROOT/$PDK resolved (generated, never committed)."""
    kit = pdk_root()
    src = (kit / "libs.tech/ngspice/.spiceinit").read_text()
    src = src.replace("$PDK_ROOT/$PDK", str(kit)).replace("$PDK_ROOT", str(kit.parent))
    text = src + "\nset num_threads=1\n"
    target = run_dir / ".spiceinit"
    if not target.exists() or target.read_text() != text:
        tmp = run_dir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        tmp.write_text(text)
        os.replace(tmp, target)           # atomic: a parallel ngspice never reads half a file


def _instance(design, netlist, conns: dict) -> str:
    ports = subckt_ports(netlist, design)
    missing = [p for p in ports if p not in conns]
    if missing:
        raise ReferenceError(f"{design}: extracted subckt has ports {ports}; no connection for {missing}")
    return f"Xdut {' '.join(conns[p] for p in ports)} {design}"


def _header(title, netlist, corner, temp, options):
    models = pdk_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    return [f"* {title}", f".lib {models} mos_{corner}", f".include {netlist}", f".temp {temp}",
            f".option {options} rshunt=1e12", f"VVDD vdd 0 {VDD}", "VVSS vss 0 0"]


_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", re.I | re.M)


def run_ngspice(deck: str, run_dir: Path, name: str, timeout=3600) -> dict:
    """One ngspice run in run_dir, emptied first (env.fresh_run_dir): the .meas values read are
    this run's own."""
    run_dir = fresh_run_dir(run_dir)
    spiceinit(run_dir)
    cir = run_dir / f"{name}.cir"
    cir.write_text(deck)
    t0 = time.monotonic()
    with open(run_dir / f"{name}.out", "w") as out, open(run_dir / f"{name}.err", "w") as err:
        r = subprocess.run([tool("ngspice"), "-b", cir.name], stdout=out, stderr=err, cwd=run_dir,
                           timeout=timeout)
    dt = time.monotonic() - t0
    text = (run_dir / f"{name}.out").read_text(errors="replace")
    vals = {k.lower(): float(v) for k, v in _MEAS.findall(text)}
    vals["_seconds"] = dt
    vals["_rc"] = r.returncode
    return vals


def ro_deck(corner, temp, tstop):
    net = sim_netlist("ring_osc")
    lines = _header(f"ring_osc {corner} {temp}C", net, corner, temp, RO_OPTIONS)
    lines += [
        "VEN en 0 PWL(0 0 0.5n 0 0.55n 1.2)",
        _instance("ring_osc", net, {"en": "en", "out": "out", "VDD": "vdd", "VSS": "vss"}),
        f"Cout out 0 {RO_LOAD_F}",
        f".tran 2p {tstop:.3e} 0 {RO_TMAX:.3e}",
        ".control",
        "run",
        "let pw = -v(vdd)*i(vvdd)",
        "meas tran pleak avg pw from=0.2n to=0.5n",
        f"meas tran tr1 when v(out)={VDD/2} rise=1",
        f"meas tran tr2 when v(out)={VDD/2} rise=2",
        "meas tran eper integ pw from=$&tr1 to=$&tr2",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sim_ro(corner, temp) -> dict:
    """Ring frequency = 16 / (out period); energy per ring oscillation = VDD energy over one
    out period (16 ring periods: divider back in the same state) / 16."""
    run = build_dir("reference", "sim", "ring_osc", f"{corner}_{temp}")
    tstop = 25e-9 if corner != "ss" else 40e-9
    for attempt in range(3):
        v = run_ngspice(ro_deck(corner, temp, tstop), run, "ro")
        if all(k in v for k in ("tr1", "tr2", "eper")) and v["tr2"] > v["tr1"] > 0:
            break
        tstop *= 2
    else:
        raise ReferenceError(f"ring_osc {corner} {temp}C: no out period measured; see {run}/ro.out")
    period = (v["tr2"] - v["tr1"]) / RO_DIVIDE
    res = {"corner": corner, "temp": temp, "f_ring_hz": 1 / period, "f_out_hz": 1 / (v["tr2"] - v["tr1"]),
           "e_osc_j": v["eper"] / RO_DIVIDE, "p_avg_w": v["eper"] / (v["tr2"] - v["tr1"]),
           "p_leak_en0_w": v.get("pleak"), "seconds": round(v["_seconds"], 1), "tstop": tstop}
    return res


def chain_deck(stream, corner, temp, rate, tmax=None):
    """Clock edge k (k = 0, 1, ...) at (k + 2) T; bit k is on d from edge k - T/2 to edge k + T/2.
    Bit k reaches q at edge k + 7 (8th flip-flop); q is sampled at edge k + 7 + T/2."""
    net = sim_netlist("reg_chain")
    T = 1 / rate
    n = len(stream)
    edge = lambda k: (k + 2) * T
    tstop = edge(n - 1 + CHAIN_STAGES - 1) + T
    # d: piecewise linear, transitions centred half a period before each edge
    pts, level = [(0.0, 0.0)], 0.0
    for k, b in enumerate(stream + [0]):
        t = edge(k) - T / 2
        lv = VDD * b
        if lv != level:
            pts += [(t - EDGE / 2, level), (t + EDGE / 2, lv)]
            level = lv
    pwl = " ".join(f"{t:.6e} {v}" for t, v in pts)
    lines = _header(f"reg_chain {corner} {temp}C, {n} bits at {rate/1e6:g} MHz", net, corner, temp,
                    CHAIN_OPTIONS)
    lines += [
        f"VCLK clk 0 PULSE(0 {VDD} {edge(0) - EDGE/2 - T:.6e} {EDGE} {EDGE} {T/2 - EDGE:.6e} {T:.6e})",
        f"VRST rst_n 0 PWL(0 0 {1.5*T - EDGE/2:.6e} 0 {1.5*T + EDGE/2:.6e} {VDD})",
        f"VD d 0 PWL({pwl})",
        _instance("reg_chain", net, {"clk": "clk", "rst_n": "rst_n", "d": "d", "q": "q", "VDD": "vdd", "VSS": "vss"}),
        f"Cq q 0 {CHAIN_LOAD_F}",
        f".tran 20p {tstop:.6e} 0 {tmax or chain_tmax(rate):.3e}",
    ]
    for k in range(n):
        lines.append(f".meas tran qs{k} FIND v(q) AT={edge(k + CHAIN_STAGES - 1) + T/2:.6e}")
    # energy over the cycles in which every stage carries a stream bit (edges 7 .. n-1); a stream
    # shorter than the chain: the cycles in which every stream bit is inside it (edges n-1 .. 7)
    first, last = sorted((CHAIN_STAGES - 1, n - 1))
    e0, e1 = edge(first) - T / 2, edge(last) + T / 2
    lines.append(f".meas tran efull INTEG par('-v(vdd)*i(VVDD)') FROM={e0:.6e} TO={e1:.6e}")
    lines += [".end"]
    return "\n".join(lines) + "\n", (e1 - e0) / T


def sim_chain(case: Path, corner, temp, rate=DEFAULT_RATE, tmax=None, tag="") -> dict:
    stream = bitstreams.read(case)
    name = case.name.rsplit(".bits", 1)[0]
    run = build_dir("reference", "sim", "reg_chain", f"{corner}_{temp}_{rate/1e6:g}MHz{tag}", name)
    deck, cycles = chain_deck(stream, corner, temp, rate, tmax)
    v = run_ngspice(deck, run, name)
    got = []
    for k in range(len(stream)):
        q = v.get(f"qs{k}")
        got.append(None if q is None else (1 if q > 0.8 * VDD else 0 if q < 0.2 * VDD else None))
    errors = [k for k, (a, b) in enumerate(zip(stream, got)) if a != b]
    e = v.get("efull")
    res = {"case": name, "corner": corner, "temp": temp, "rate_hz": rate, "bits": len(stream),
           "ok": not errors and v["_rc"] == 0, "errors": errors[:20], "n_errors": len(errors),
           "expected": "".join(map(str, stream)),
           "got": "".join("x" if g is None else str(g) for g in got),
           "e_cycle_j": None if e is None else e / cycles,
           "e_bit_stage_j": None if e is None else e / cycles / CHAIN_STAGES,
           "activity": sum(a != b for a, b in zip(stream, stream[1:])) / max(1, len(stream) - 1),
           "seconds": round(v["_seconds"], 1), "dir": str(run)}
    return res


def adder_deck(design, vectors, corner, temp, period_s, load_f=0.0):
    """The static adder over a sequence of adds (a, b, cin), one every period_s; inputs are ideal
    sources with EDGE edges at the start of each add; the outputs are sampled at the end of each
    add, each loaded with load_f; energy from VDD over every add but the first (eadds), and the
    inputs' charge as a static driver would draw it from VDD (einputs: VDD x the charge each input
    source drives into its pin)."""
    n = int(design[len("adder"):])
    net = sim_netlist(design)
    ports = subckt_ports(net, design)
    lines = _header(f"{design} {corner} {temp}C, {len(vectors)} adds every {period_s * 1e9:g} ns", net, corner,
                    temp, CHAIN_OPTIONS)
    conns = {"VDD": "vdd", "VSS": "vss"}
    srcs = {}
    for i in range(n):
        srcs[f"a[{i}]"] = [(a >> i) & 1 for a, b, c in vectors]
        srcs[f"b[{i}]"] = [(b >> i) & 1 for a, b, c in vectors]
    srcs["cin"] = [c for a, b, c in vectors]
    for k, (pin, vals) in enumerate(srcs.items()):
        node = f"in{k}"
        conns[pin] = node
        pts, level = [(0.0, vals[0] * VDD)], vals[0] * VDD
        for j, v in enumerate(vals[1:], 1):
            if v * VDD != level:
                pts += [(j * period_s, level), (j * period_s + EDGE, v * VDD)]
                level = v * VDD
        lines.append(f"V{node} {node} 0 PWL({' '.join(f'{t:.6e} {x}' for t, x in pts)})")
    outs = [f"s[{i}]" for i in range(n)] + ["cout"]
    for k, o in enumerate(outs):
        conns[o] = f"out{k}"
        if load_f:
            lines.append(f"Cload{k} out{k} 0 {load_f:.6e}")
    for p in ports:
        conns.setdefault(p, p)         # Magic's internal port names (none expected)
    lines.append(_instance(design, net, conns))
    tstop = len(vectors) * period_s
    lines.append(f".tran 20p {tstop:.6e} 0 {CHAIN_TMAX:.3e}")
    for j in range(len(vectors)):
        for k in range(len(outs)):
            lines.append(f".meas tran o{j}_{k} FIND v(out{k}) AT={(j + 1) * period_s - EDGE:.6e}")
    lines.append(f".meas tran eadds INTEG par('-v(vdd)*i(VVDD)') FROM={period_s:.6e} TO={tstop:.6e}")
    pin_power = " + ".join(f"max(-i(Vin{k}),0)" for k in range(len(srcs)))     # a static driver's charge from VDD
    lines.append(f".meas tran einputs INTEG par('{VDD}*({pin_power})') FROM={period_s:.6e} TO={tstop:.6e}")
    lines.append(".end")
    return "\n".join(lines) + "\n", outs


def _finished_adder(run_dir: Path, name: str, deck: str):
    """The .meas values of a finished run of this very deck in run_dir (the static adder does not
    change between the retractile adder's reruns), or None."""
    cir, out = run_dir / f"{name}.cir", run_dir / f"{name}.out"
    if not (cir.exists() and out.exists()) or cir.read_text() != deck:
        return None
    text = out.read_text(errors="replace")
    vals = {k.lower(): float(v) for k, v in _MEAS.findall(text)}
    if "eadds" not in vals or "einputs" not in vals:
        return None
    vals.update({"_seconds": 0.0, "_rc": 0})
    return vals


def sim_adder(design, vectors, corner="tt", temp=27, period_s=100e-9, load_f=0.0) -> dict:
    """The static reference adder over `vectors`: correctness of every add and energy per add
    (the first add left out: it starts from the operating point): from VDD (e_add_j) and from the
    input sources (e_inputs_j); each output loaded with load_f."""
    n = int(design[len("adder"):])
    run = build_dir("reference", "sim", design, f"{corner}_{temp}_{period_s * 1e9:g}ns"
                    + (f"_load{load_f * 1e15:g}f" if load_f else ""))
    deck, outs = adder_deck(design, vectors, corner, temp, period_s, load_f)
    v = _finished_adder(run, design, deck) or run_ngspice(deck, run, design)
    wrong = []
    for j, (a, b, c) in enumerate(vectors):
        tot = a + b + c
        for k in range(len(outs)):
            q = v.get(f"o{j}_{k}")
            bit = (tot >> k) & 1
            if q is None or not (q > 0.8 * VDD if bit else q < 0.2 * VDD):
                wrong.append(j)
                break
    e, ei = v.get("eadds"), v.get("einputs")
    return {"design": design, "bits": n, "corner": corner, "temp": temp, "period_s": period_s,
            "adds": len(vectors), "wrong": wrong, "ok": not wrong and v["_rc"] == 0, "load_f": load_f,
            "e_add_j": None if e is None else e / (len(vectors) - 1),
            "e_inputs_j": None if ei is None else ei / (len(vectors) - 1), "seconds": round(v["_seconds"], 1)}


def cases():
    return sorted(CASES.glob("*.bits"))


def sim(corners=("tt",), temps=(27,), chain_cases=None, rate=DEFAULT_RATE, sweep=False, jobs=None) -> dict:
    """CI: ring oscillator at tt/27 and every case through the chain at tt/27.
    Sweep: both at every corner and temperature (chain: every case everywhere)."""
    if sweep:
        corners, temps = CORNERS, TEMPS
    chain_cases = [Path(c) for c in chain_cases] if chain_cases else cases()
    if not chain_cases:
        raise ReferenceError(f"no bit-stream cases in {CASES}")
    sim_netlist("ring_osc")
    sim_netlist("reg_chain")
    jobs_list = []
    for c in corners:
        for t in temps:
            jobs_list.append(("ro", c, t, None))
            for case in chain_cases:
                jobs_list.append(("chain", c, t, case))
    jobs = jobs or ncores()
    progress(f"[sim] {len(jobs_list)} simulations on {jobs} worker(s)")

    def run(job):
        kind, c, t, case = job
        label = f"ring_osc {c} {t}C" if kind == "ro" else f"reg_chain {case.stem} {c} {t}C"
        progress(f"[sim] start {label}")
        r = sim_ro(c, t) if kind == "ro" else sim_chain(case, c, t, rate)
        if kind == "ro":
            progress(f"[sim] done  {label}: f = {r['f_ring_hz']/1e9:.3f} GHz, "
                     f"E/osc = {r['e_osc_j']*1e15:.1f} fJ ({r['seconds']:.0f} s)")
        else:
            progress(f"[sim] done  {label}: {'stream OK' if r['ok'] else 'STREAM WRONG at bits ' + str(r['errors'])}, "
                     f"E/bit/stage = {(r['e_bit_stage_j'] or float('nan'))*1e15:.2f} fJ ({r['seconds']:.0f} s)")
        return kind, r

    t0 = time.monotonic()
    out = {"ring_osc": [], "reg_chain": []}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for kind, r in pool.map(run, jobs_list):
            out["ring_osc" if kind == "ro" else "reg_chain"].append(r)
    dt = time.monotonic() - t0
    tag = "sim sweep" if sweep else "sim " + ",".join(f"{c}/{t}" for c in corners for t in temps)
    record_runtime(tag, dt, f"{len(jobs_list)} ngspice runs, {jobs} in parallel")
    saved = _load("sim.json", {"ring_osc": {}, "reg_chain": {}})
    for r in out["ring_osc"]:
        saved["ring_osc"][f"{r['corner']}_{r['temp']}"] = r
    for r in out["reg_chain"]:
        saved["reg_chain"][f"{r['case']}_{r['corner']}_{r['temp']}_{r['rate_hz']/1e6:g}MHz"] = r
    _save("sim.json", saved)
    return out


# ------------------------------------------------------------------------------ report
def _fmt(x, scale=1.0, nd=2):
    return "-" if x is None else f"{x * scale:.{nd}f}"


def report() -> Path:
    rt = _load("runtimes.json", {})
    simres = _load("sim.json", {"ring_osc": {}, "reg_chain": {}})
    drcr, lvsr = _load("drc.json", {}), _load("lvs.json", {})
    areas = {d: _load(f"area_{d}.json", None) for d in DESIGNS}
    L = ["# Reference: static ring oscillator and register chain from sg13g2_stdcell", "",
         "Generated by `python -m gilt_ramp.reference report` from the results in build/reference/ "
         "(measured on this machine; rerun `make reference` / `make reference-sweep` to refresh).", "",
         "## Designs", "",
         "- **ring_osc** (flow/reference/ring_osc.v): 13 inverting stages, one `sg13g2_nand2_1` (enable `en`) "
         "and 12 `sg13g2_inv_1`; tapped by `sg13g2_buf_1`, divided by 16 by four `sg13g2_dfrbpq_1` toggle "
         "flip-flops (held in reset while `en` = 0), output `out` driven by `sg13g2_buf_4` (a pad cell's input).",
         "- **reg_chain** (flow/reference/reg_chain.v): eight `sg13g2_dfrbpq_1` in series, clock buffered by one "
         "`sg13g2_buf_2`, asynchronous reset `rst_n`.",
         "- Kit cells are instantiated as they are. ORFS (ihp-sg13g2 platform) places and routes them; every "
         "instance and signal net is `dont_touch` (no resizing or buffering), TritonCTS is kept off the "
         "hand-built clock nets (the SDC clocks are set aside during the CTS step and restored as propagated "
         "clocks), fill cells (`sg13g2_fill_1/2`, no decaps) go in before detailed routing, and the power grid is "
         "the platform's core ring with Metal1 rails but without its TopMetal straps (flow/reference/pdn.tcl).",
         "", "## Area", "",
         "| design | die (um x um) | die um2 | core um2 | std cells | cell area um2 | cells |",
         "|---|---|---|---|---|---|---|"]
    for d in DESIGNS:
        a = areas[d]
        if not a:
            L.append(f"| {d} | not built | | | | | |")
            continue
        ms = ", ".join(f"{n} x {m}" for m, n in a["masters"].items())
        L.append(f"| {d} | {a['die_w_um']:.1f} x {a['die_h_um']:.1f} | {a['die_um2']:.0f} | {a['core_um2']:.0f} | "
                 f"{a['cells']} | {a['cell_um2']:.1f} | {ms} |")
    L += ["", "The die is set by the core ring (17.5 um margin) and a routable core, not by the cells.", "",
          "## Sign-off", "", "| design | kit DRC (run_drc.py --no_density) | kit KLayout LVS (deep) |", "|---|---|---|"]
    for d in DESIGNS:
        dr, lv = drcr.get(d), lvsr.get(d)
        L.append(f"| {d} | {'-' if not dr else ('clean (0 violations)' if dr['ok'] else dr['detail'])} | "
                 f"{'-' if not lv else ('PASS (netlists match)' if lv['ok'] else lv['detail'])} |")
    L += ["", "LVS netlist: `write_cdl -include_fillers` from 6_final.odb with the kit's "
          "sg13g2_stdcell.cdl prepended.", "",
          "## Simulation conventions", "",
          "- Magic extraction of the final GDS: C only (local extraction, coupling caps, no threshold, "
          "hierarchical netlist, no resistance). **pre_layout=0** is set on every extracted MOS device "
          "(the kit's default pre_layout=1 would add estimated parasitics on top of the extracted ones).",
          "- ngspice 45 with the kit's PSP models, `cornerMOSlv.lib mos_tt` / `mos_ss`, VDD = 1.2 V, "
          "`rshunt=1e12` (the fill cells' floating metal nodes otherwise leave the matrix "
          "singular).",
          "- Energy is what the VDD source delivers (inputs are ideal sources).",
          "- Integration: ring `method=trap`, max step 2 ps (a step study at tt/27 C: frequency within 0.1 % "
          "of gear at 0.5 ps; gear at 10 ps reads 2.5 % low); chain `method=gear reltol=1e-4`, max step "
          "100 ps (energy within 0.01 % of a 5 ps max step).",
          f"- Ring: frequency = 16 / (period of `out`), from the 1st to the 2nd rising edge of `out` after "
          f"`en` rises; energy per oscillation = VDD energy over that period / 16, so it includes the tap "
          f"buffer, the divider and the output buffer driving {RO_LOAD_F*1e15:g} fF.",
          f"- Register chain: bit k on `d` around clock edge k, `q` sampled half a period after edge k+7 and "
          f"compared with bit k (input delayed by the chain's 8 stages); `q` loaded with {CHAIN_LOAD_F*1e15:g} fF. "
          f"Energy per bit per stage = VDD energy over the cycles in which all 8 stages carry stream bits "
          f"(edges 7 .. n-1) / cycles / 8.", "",
          "## Ring oscillator", "",
          "| corner | T (C) | f ring (GHz) | f out (MHz) | E per oscillation (fJ) | P avg (uW) | P static, en=0 (nW) | sim (s) |",
          "|---|---|---|---|---|---|---|---|"]
    for key in sorted(simres["ring_osc"], key=lambda k: (k.split("_")[0], int(k.split("_")[1]))):
        r = simres["ring_osc"][key]
        L.append(f"| {r['corner']} | {r['temp']} | {r['f_ring_hz']/1e9:.3f} | {r['f_out_hz']/1e6:.1f} | "
                 f"{r['e_osc_j']*1e15:.1f} | {r['p_avg_w']*1e6:.1f} | {_fmt(r['p_leak_en0_w'], 1e9, 2)} | {r['seconds']:.0f} |")
    L += ["", "The energy per oscillation is the whole block's (13-stage ring, tap buffer, the divider's four "
          "flip-flops, the output buffer); it hardly moves with corner or temperature (switched C x V^2), "
          "while the frequency does.", "", "## Register chain", "",
          "| case | bits | corner | T (C) | bit rate (MHz) | stream | toggle rate | E per bit per stage (fJ) | sim (s) |",
          "|---|---|---|---|---|---|---|---|---|"]

    def ck(k):
        r = simres["reg_chain"][k]
        return (r["corner"], int(r["temp"]), r["rate_hz"], r["case"])
    for key in sorted(simres["reg_chain"], key=ck):
        r = simres["reg_chain"][key]
        L.append(f"| {r['case']} | {r['bits']} | {r['corner']} | {r['temp']} | {r['rate_hz']/1e6:g} | "
                 f"{'correct' if r['ok'] else 'WRONG (' + str(r['n_errors']) + ' bits)'} | {r['activity']:.2f} | "
                 f"{_fmt(r['e_bit_stage_j'], 1e15, 2)} | {r['seconds']:.0f} |")
    L += ["", f"The figure to compare with CRL stages is the `{ENERGY_CASE}` row (random data, toggle rate 0.44). "
          "Even a constant stream costs ~31 fJ per stage per cycle: the clock (buffer and each flip-flop's "
          "clock nodes) toggles every cycle whatever the data.",
          "", "## Runtime of each step (this machine)", "",
          "Wall-clock seconds, with the number of cores the run was allowed (`taskset -c 0,1` for the "
          "2-core rows, as on a small CI runner).", "",
          "| step | cores | seconds | detail |", "|---|---|---|---|"]
    for k in sorted(rt, key=lambda k: (rt[k]["cores"], k)):
        r = rt[k]
        L.append(f"| {r.get('step', k)} | {r['cores']} | {r['seconds']:.1f} | {r['detail']} |")
    L.append("")
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(L))
    progress(f"[report] wrote {REPORT}")
    return REPORT


# ------------------------------------------------------------------------------ CLI
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m gilt_ramp.reference", description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name in ("build", "drc", "lvs", "pex", "sim", "all"):
        p = sub.add_parser(name)
        p.add_argument("--design", choices=DESIGNS + ADDER_DESIGNS, action="append", help="default: ring_osc, reg_chain")
        if name in ("build", "all"):
            p.add_argument("--force", action="store_true", help="rerun ORFS even if up to date")
        if name in ("sim", "all"):
            p.add_argument("--sweep", action="store_true", help="tt and ss at -40, 27, 125 C")
            p.add_argument("--corners", nargs="+", default=["tt"], choices=CORNERS)
            p.add_argument("--temps", nargs="+", type=int, default=[27])
            p.add_argument("--rate", type=float, default=DEFAULT_RATE, help="register chain bit rate, Hz")
            p.add_argument("--cases", nargs="+", help="bit-stream files (default tests/cases/*.bits)")
            p.add_argument("--jobs", type=int, default=None)
    sub.add_parser("report")
    args = ap.parse_args(argv)
    designs = tuple(args.design) if getattr(args, "design", None) else DESIGNS
    ok = True
    try:
        if args.cmd in ("build", "all"):
            build(designs, force=args.force)
        if args.cmd in ("drc", "all"):
            build(designs)
            ok &= all(r["ok"] for r in drc(designs).values())
        if args.cmd in ("lvs", "all"):
            build(designs)
            ok &= all(r["ok"] for r in lvs(designs).values())
        if args.cmd == "pex":
            build(designs)
            pex(designs)
        if args.cmd in ("sim", "all"):
            build(DESIGNS)
            if args.cmd == "all":
                pex(DESIGNS)
            res = sim(args.corners, args.temps, args.cases, args.rate, args.sweep, args.jobs)
            ok &= all(r["ok"] for r in res["reg_chain"])
        if args.cmd in ("report", "all"):
            report()
    except (SetupError, orfs.OrfsError, bitstreams.BitStreamError) as e:
        print(f"reference: {e}", file=sys.stderr)
        return 2
    progress("all checks passed" if ok else "SOME CHECKS FAILED")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Energy of the CRL chain, measured inside ngspice on the Magic-extracted netlist, beside the
(RC/T)*C*V^2 estimate and the static register chain at the same bit rate.

Method (stated once here; reports/energy.md repeats it from `METHOD`):
* Power sensors: in every cell subcircuit of the extracted chain each device terminal gets a 0 V
  source (`instrument`); a B-source integrates the device's sum of v*i (all four terminals) into a
  1 fF accumulator per box and device class (SET, RESET, clamp; n, p), so an accumulator's voltage
  in volts is its energy in fJ. The same is done at the top for the four phase sources and the DC
  supply (source total), the ideal input sources of x0 (input), and per phase the energy it sends
  out and the energy it takes back (positive and negative part of its power, separately).
  The simulator integrates: nothing is integrated after the run from saved samples.
* Windows: the accumulators are read at whole period boundaries after the pipeline has filled;
  two windows of WINDOW periods each (an alternating stream repeats every two periods) give every
  number twice.
* Balance: device total = source total + input sources within BALANCE_TOL_J per period (the wire
  capacitors store the same energy at both ends of a window of whole periods).
* Per stage per bit: the mean of the mid-chain stages (F_j + I_j, j = MID_SKIP+1 .. N-MID_SKIP:
  both ends excluded) of the longest chain; one bit enters and one leaves each period. Beside it
  the fit E(N) = ends + N * per_stage of the device total over chain LENGTHS, with its residual.
* End cost per chain per period: device total of the longest chain minus N x the mid-chain
  energy per stage (what the chain's ends cost beyond ordinary stages; the end boxes are taken
  from chain.topology), beside the fit's intercept.
* Circulating energy: the energy the four phase sources send into the chain per period (sum over
  the phases of the integral of the positive part of their delivered power); they take back all
  but what the chain dissipates. Per stage: the slope of a fit over chain lengths; per flip-flop
  equivalent (FF_BOXES boxes = FF_BOXES / 2 stages) per bit.
* Wire C of a chain wire (`wire_capacitance`): every capacitor Magic extracted on the net, in the
  routing (chain top level) and inside each cell it touches (output bus of the driver, input
  buses of the receivers), plus the gates it drives and the diffusion (junction and overlap) of
  the devices whose drain or source sits on it, each from one ngspice run of that device.
Estimate (Younis-Knight section 5, Rao et al. eq. 1): per box per bit, one n and one p wire are
charged and discharged through a pass gate: 2 (R C / T) C V^2 each, R averaged over the rail,
C the measured wire C (mean of true and complement).
"""
import os
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import chain, figures as FIG, sim
from . import template as T
from .env import BUILD, REPO, build_dir, fresh_run_dir, log

RAMPS_FULL = [1e-9, 10e-9, 30e-9, 100e-9, 200e-9, 1e-6]
RAMPS_CI = [30e-9]
LENGTHS = (4, 8, 12)
LENGTHS_CI = (4, 8, 12)
N_BITS = 14
WINDOW = 4                    # periods a window (even: the alternating stream repeats every 2)
MID_SKIP = 2                  # stages excluded at each end for the mid-chain figure
FF_BOXES = 8                  # boxes in one flip-flop equivalent (issue 13)
BALANCE_TOL_J = 0.2e-15       # device total vs sources, per period
WINDOW_TOL = 0.05             # the two windows of one number agree within 5 % (or BALANCE_TOL_J)
CLASSES = ("set_n", "set_p", "reset_n", "reset_p", "clamp_n", "clamp_p")
PHASE_SRC = ("phi1", "phi2", "phi1b", "phi2b")
# The energy bench integrates with the trapezoidal rule at reltol 2e-6 (after the chain bench's gear
# options): gear's numerical damping takes energy out of the wire capacitors, which shows in the
# balance (first-generation gr_chain12, T = 300 ns: device total - sources = -0.21 fJ a period with
# gear at reltol 1e-4, -0.14 at 1e-5, -0.02 with trap); the sink's clears need the tighter reltol
# (gr_chain4 with sink, T = 200 ns: balance -0.33/-0.38 fJ and devices 19.16 fJ at 1e-4, -0.09/-0.12 and
# 19.41 at 1e-5, -0.03/-0.04 and 19.47 at 2e-6; 1.8x the run time of 1e-4).
ENERGY_OPTIONS = ".option method=trap reltol=2e-6"
FALLBACK_OPTIONS = ""         # if trap aborts (timestep too small; seen at T = 1 us), the chain bench's gear

# the first generation (issue 13 text, gr_chain8 of 77.4 um2 boxes), for the side-by-side table
GEN1 = {"wire_c": 21e-15, "end": 51e-15, "stage_bit": 0.84e-15, "vs_static": 17.0, "circulating": 490e-15}
# this module's figures in gilt_ramp/figures.py (ids), values as the report states them (4 significant digits)
FIGURE_IDS = {"wire_c": "13.chain_wire_c", "end": "13.end_cost", "stage_bit": "13.e_stage_bit",
              "vs_static": "13.ffe_vs_static", "circulating": "13.circulating"}
# CI bounds (tests/test_energy.py): a figure regressing past these fails; measured values in the report
CI_BOUNDS = {"stage_bit_ci_ramp": 1.0e-15, "wire_c": 16e-15}


# ----------------------------------------------------------------------------- netlist
def logical_lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def device_class(d, g, s, kind):
    """SET / RESET pass gates (drain or source on a phase; RESET gates on an R* input), clamps
    (everything else: drain/source on the DC rails or the outputs)."""
    phases = {p.upper() for p in T.PHASES}
    if phases & {d.upper(), s.upper()}:
        cls = "reset" if g.upper().startswith("R") else "set"
    else:
        cls = "clamp"
    return f"{cls}_{'n' if 'nmos' in kind else 'p'}"


def parse(text):
    """{subckt: {"ports": [...], "devices": [(name, (d, g, s, b), kind, params)], "caps": [(a, b, F)],
    "insts": [(name, [nets], cell)]}}"""
    subs, cur = {}, None
    for line in logical_lines(text):
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            cur = subs.setdefault(t[1], {"ports": t[2:], "devices": [], "caps": [], "insts": []})
        elif t[0].lower() == ".ends":
            cur = None
        elif cur is None:
            continue
        elif t[0][0] in "Xx" and len(t) > 5 and t[5].startswith("sg13_lv_"):
            cur["devices"].append((t[0], tuple(t[1:5]), t[5], " ".join(t[6:])))
        elif t[0][0] in "Xx":
            cur["insts"].append((t[0], t[1:-1], t[-1]))
        elif t[0][0] in "Cc" and len(t) >= 4:
            cur["caps"].append((t[1], t[2], _value(t[3])))
    return subs


def _value(v):
    units = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
    return float(v[:-1]) * units[v[-1]] if v[-1] in units else float(v)


def instrument(text, top):
    """The extracted netlist with a 0 V sensor on every device terminal of every cell subcircuit
    (not the top) and one integrator per device class: node acc_<class> in volts = energy in fJ."""
    out, cur, devs = [], None, []
    for line in logical_lines(text):
        t = line.split()
        if t and t[0].lower() == ".subckt":
            cur, devs = t[1], []
        elif t and t[0].lower() == ".ends":
            if cur != top and devs:
                by = {}
                for k, terms, kind in devs:
                    by.setdefault(device_class(terms[0], terms[1], terms[2], kind), []).append((k, terms))
                for c, ds in sorted(by.items()):
                    out += integrator(f"acc_{c}", [(n, f"vs_{k}_{j}") for k, terms in ds for j, n in zip("dgsb", terms)])
            cur = None
        elif cur and cur != top and t and t[0][0] in "Xx" and len(t) > 5 and t[5].startswith("sg13_lv_"):
            k = re.sub(r"\W", "_", t[0][1:])
            devs.append((k, t[1:5], t[5]))
            for j, n in zip("dgsb", t[1:5]):
                out.append(f"Vs_{k}_{j} {n} ns_{k}_{j} 0")
            out.append(" ".join([t[0]] + [f"ns_{k}_{j}" for j in "dgsb"] + t[5:]))
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def integrator(node, terms, sign=1, part=None):
    """B-source integrating sum(sign * v(net) * i(source)) into 1 fF (volts = fJ); part 'pos'/'neg'
    keeps only the positive/negative part. The bench holds every accumulator at 0 in the operating
    point (.ic); the 1e15 Ohm keeps a DC path (time constant 1 s)."""
    expr = "+".join(f"v({n})*i({s})" for n, s in terms)
    expr = f"{sign}*({expr})"
    if part == "pos":
        expr = f"max({expr},0)"
    elif part == "neg":
        expr = f"min({expr},0)"
    return [f"B{node} 0 {node} I={{{expr}}}", f"C{node} {node} 0 1f", f"R{node} {node} 0 1e15"]


def top_integrators():
    """Source total (phases + DC supply), input sources, and each phase's out/back energy."""
    lines = integrator("acc_src", [(p, f"v{p}") for p in PHASE_SRC] + [("vdd", "vvdd")], sign=-1)
    lines += integrator("acc_in", [(f"x0_{w}", f"vx0_{w}") for w in chain.WIRES], sign=-1)
    for p in PHASE_SRC:
        lines += integrator(f"acc_out_{p}", [(p, f"v{p}")], sign=-1, part="pos")
        lines += integrator(f"acc_back_{p}", [(p, f"v{p}")], sign=-1, part="neg")
    save = ["v(acc_src)", "v(acc_in)"] + [f"v(acc_{d}_{p})" for p in PHASE_SRC for d in ("out", "back")]
    return lines, save


def box_instances(subs, n):
    """{box name: (instance, cell)} of gr_chain<n>: each extracted instance matched to the
    topology box whose pins (chain.pin_map) it connects."""
    top = subs[f"gr_chain{n}"]
    found = {}
    box_cells = {b.cell for b in chain.topology(n)}
    for inst, nets, cell in top["insts"]:
        if cell not in box_cells:
            continue        # e.g. ties or fill: any device they hold is missed by the balance check
        m = dict(zip(subs[cell]["ports"], nets))
        for b in chain.topology(n):
            if b.cell == cell and all(m.get(p) == net for p, net in chain.pin_map(b).items()):
                found[b.name] = (inst, cell)
                break
        else:
            raise sim.SimError(f"gr_chain{n}: instance {inst} ({cell}) matches no box of chain.topology")
    missing = {b.name for b in chain.topology(n)} - set(found)
    if missing:
        raise sim.SimError(f"gr_chain{n}: no extracted instance for boxes {sorted(missing)}")
    return found


def stage_of(box):
    m = re.fullmatch(r"[FI](\d+)", box)
    return int(m.group(1)) if m else None


def mid_stages(n):
    return list(range(MID_SKIP + 1, n - MID_SKIP + 1))


# ----------------------------------------------------------------------------- chain runs
def chain_energy(t_ramp, stages=8, corner="tt", temp=27, netlist=None, bits=N_BITS, damage=None, tag="_energy"):
    """chain_energy_once with the trapezoidal rule, or with gear if trap aborts (res['method']).
    A result is kept under build/energy/runs, keyed by the netlist, this module's and chain.py's
    source and the arguments, so `make energy` after an interrupted run redoes only what is missing."""
    import hashlib
    import pickle
    netlist = Path(netlist or chain.extract(stages))
    key = hashlib.sha256("\0".join([netlist.read_text(), Path(__file__).read_text(), Path(chain.__file__).read_text(),
                                     repr((t_ramp, stages, corner, temp, bits, tag)),
                                     damage.__name__ if damage else ""]).encode()).hexdigest()[:24]
    cached = build_dir("energy", "runs") / f"{key}.pkl"
    if cached.exists():
        return pickle.loads(cached.read_bytes())
    res = _chain_energy(t_ramp, stages, corner, temp, netlist, bits, damage, tag)
    tmp = cached.with_suffix(f".{os.getpid()}.{threading.get_ident()}")
    tmp.write_bytes(pickle.dumps(res))
    os.replace(tmp, cached)
    return res


def _chain_energy(t_ramp, stages, corner, temp, netlist, bits, damage, tag):
    try:
        return chain_energy_once(t_ramp, stages, corner, temp, netlist, bits, damage, tag, ENERGY_OPTIONS)
    except sim.SimError as e:
        log(f"energy gr_chain{stages} ramp {t_ramp * 1e9:g} ns: trap aborted ({e}); again with gear")
        return chain_energy_once(t_ramp, stages, corner, temp, netlist, bits, damage, tag + "_gear", FALLBACK_OPTIONS)


def chain_energy_once(t_ramp, stages, corner, temp, netlist, bits, damage, tag, options):
    """One instrumented run; every number per period (J), from two windows of WINDOW periods.
    damage: a function applied to the instrumented netlist text (tests: gilt_ramp/mutate.py)."""
    import numpy as np
    netlist = Path(netlist or chain.extract(stages))
    text = netlist.read_text()
    subs = parse(text)
    boxes = box_instances(subs, stages)
    # one file a run (parallel runs never share one), written whole before ngspice reads it
    inst_path = build_dir("sim", "energy_nets") / f"gr_chain{stages}_{corner}_{temp:g}_{t_ramp * 1e9:g}ns{tag}.spice"
    itext = instrument(text, f"gr_chain{stages}")
    tmp = inst_path.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(damage(itext) if damage else itext)
    os.replace(tmp, inst_path)
    lines, save = top_integrators()
    box_keys = {}
    for b, (inst, cell) in boxes.items():
        cls = sorted({device_class(d[1][0], d[1][1], d[1][2], d[2]) for d in subs[cell]["devices"]})
        box_keys[b] = {c: f"v(xchain.{inst.lower()}.acc_{c})" for c in cls}
        save += list(box_keys[b].values())
    lines.append(".ic " + " ".join(f"{k}=0" for k in save))
    if options:
        lines.append(options)
    stream = [k % 2 for k in range(bits)]
    r = chain.simulate(stream, corner, temp, stages, t_ramp, netlist=inst_path, tag=tag,
                       extra_lines=lines, extra_save=save)
    w, t, P = r.wave, r.wave["time"], r.period
    fill = stages // 4 + 2
    if fill + 2 * WINDOW > bits:
        raise ValueError(f"{bits} bits are too few for {stages} stages")
    wins = [(P + (fill + k * WINDOW) * P, P + (fill + (k + 1) * WINDOW) * P) for k in range(2)]

    def e(key):
        return [float(np.interp(b, t, w[key]) - np.interp(a, t, w[key])) * 1e-15 / WINDOW for a, b in wins]

    res = {"t_ramp": t_ramp, "period": P, "stages": stages, "ok": r.ok, "method": "trap" if options else "gear",
           "hold": len(r.hold or []), "seconds": r.seconds, "src": e("v(acc_src)"), "in": e("v(acc_in)"),
           "out": [sum(x) for x in zip(*(e(f"v(acc_out_{p})") for p in PHASE_SRC))],
           "back": [sum(x) for x in zip(*(e(f"v(acc_back_{p})") for p in PHASE_SRC))],
           "boxes": {b: {c: e(k) for c, k in keys.items()} for b, keys in box_keys.items()}}
    res["box_total"] = {b: [sum(x) for x in zip(*d.values())] for b, d in res["boxes"].items()}
    res["dev"] = [sum(x) for x in zip(*res["box_total"].values())]
    res["balance"] = [d - s - i for d, s, i in zip(res["dev"], res["src"], res["in"])]
    mids = mid_stages(stages)
    res["mid_stage"] = ([sum(x) / len(mids) for x in zip(*(res["box_total"][b] for b in res["box_total"]
                                                           if stage_of(b) in mids))] if mids else None)
    return res


def mean(pair):
    return sum(pair) / len(pair)


def fit(ns, es):
    import numpy as np
    slope, icpt = np.polyfit(ns, es, 1)
    resid = [float(e - (icpt + slope * n)) for n, e in zip(ns, es)]
    return float(slope), float(icpt), resid


# ----------------------------------------------------------------------------- wire C
_TERM_C = {}


def terminal_capacitance(kind, params, term, corner="tt", temp=27):
    """Charge / VDD drawn by one device terminal ('g', 'd' or 's') ramped 0..VDD while the others
    rest (n device: 0 V, p device: VDD; a ramped drain or source sees its gate off)."""
    import numpy as np
    key = (kind, params, term, corner, temp)
    if key in _TERM_C:
        return _TERM_C[key]
    tag = re.sub(r"[^\w.]", "_", f"{kind}_{term}_{params}")[:120]
    folder = fresh_run_dir(BUILD / "sim" / "energy_cterm" / f"{tag}_{corner}_{temp:g}")
    rest = "0" if kind == "sg13_lv_nmos" else "w"
    nodes = {"d": rest, "g": rest, "s": rest}
    nodes[term] = "x"
    lines = ["* terminal capacitance", f".lib {sim.pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} "
             f"{sim.CORNERS[corner]}", f".temp {temp}", f"VW w 0 {T.VDD}",
             f"VX x 0 PWL(0 0 1n {T.VDD} 2n {T.VDD})",
             f"X1 {nodes['d']} {nodes['g']} {nodes['s']} {rest} {kind} {params}",
             ".tran 1p 1n", ".control", "run", f"wrdata {folder / 'q.txt'} i(vx)", "quit", ".endc", ".end"]
    deck = folder / "c.cir"
    deck.write_text("\n".join(lines) + "\n")
    sim.run_ngspice(deck)
    d = np.loadtxt(folder / "q.txt")
    integ = np.trapezoid if hasattr(np, "trapezoid") else np.trapz
    _TERM_C[key] = abs(float(integ(d[:, 1], d[:, 0]))) / T.VDD
    return _TERM_C[key]


def wire_capacitance(netlist, top, net, corner="tt", temp=27):
    """Every Magic capacitor on a chain net (top-level routing and inside every cell it touches),
    split by place and by what the other plate is, plus the gates and diffusion on it (F)."""
    subs = parse(Path(netlist).read_text()) if not isinstance(netlist, dict) else netlist
    rails = {"VSS", "VDD", "0", "GND"} | {p.upper() for p in T.PHASES}
    part = {"routing": 0.0, "driver bus": 0.0, "receiver buses": 0.0, "gates": 0.0, "diffusion": 0.0}
    other = {"signal nets": 0.0, "phases and rails": 0.0}

    def add_caps(caps, names, place, to_top):
        for a, b, c in caps:
            if a in names or b in names:
                o = b if a in names else a
                if o in names:
                    continue
                part[place] += c
                ot = to_top(o)
                other["phases and rails" if (ot or o).upper() in rails or (ot is None) else "signal nets"] += c

    add_caps(subs[top]["caps"], {net}, "routing", lambda o: o)
    for inst, nets, cell in subs[top]["insts"]:
        m = dict(zip(subs[cell]["ports"], nets))
        ports = {p for p, n in m.items() if n == net}
        if not ports:
            continue
        drives = any(p.startswith("Y") for p in ports)
        # an internal node of a cell is neither a port nor a rail: count it as a signal net
        add_caps(subs[cell]["caps"], ports, "driver bus" if drives else "receiver buses",
                 lambda o, m=m: m.get(o, o if o.upper() in rails else "internal"))
        for name, (d, g, s, b), kind, params in subs[cell]["devices"]:
            if g in ports:
                part["gates"] += terminal_capacitance(kind, params, "g", corner, temp)
            for term, tn in (("d", d), ("s", s)):
                if tn in ports:
                    part["diffusion"] += terminal_capacitance(kind, params, term, corner, temp)
    return {"total": sum(part.values()), "parts": part, "magic_to": other}


def pass_gate_resistance(corner="tt", temp=27):
    """Average and mid-rail on-resistance of the x1 pass gate (NMOS || PMOS of template widths)."""
    import numpy as np
    folder = fresh_run_dir(BUILD / "sim" / f"passgate_{corner}_{temp:g}")
    lines = ["* pass gate on-resistance", f".lib {sim.pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} "
             f"{sim.CORNERS[corner]}", f".temp {temp}", f"VG g 0 {T.VDD}", "VGB gb 0 0", f"VDDW w 0 {T.VDD}",
             "VS s 0 0", "ES d 0 s 0 1", "VM d dd 0.01",
             f"XN dd g s 0 sg13_lv_nmos w={T.NMOS_FINGER_W}u l={T.L}u",
             f"XP dd gb s w sg13_lv_pmos w={T.PMOS_FINGER_W}u l={T.L}u",
             f".dc VS 0 {T.VDD} 0.01", ".control", "run", f"wrdata {folder / 'r.txt'} i(vm)", "quit", ".endc", ".end"]
    deck = folder / "r.cir"
    deck.write_text("\n".join(lines) + "\n")
    sim.run_ngspice(deck)
    d = np.loadtxt(folder / "r.txt")
    v, i = d[:, 0], np.abs(d[:, 1])
    r = 0.01 / i
    return float(np.mean(r)), float(np.interp(T.VDD / 2, v, r))


def estimate(t_ramp, r_ohm, c_box_wires):
    """Per stage per bit: for each box, its n and p wire (mean of true and complement) charged and
    discharged once: 2 (R C / T) C V^2 each. c_box_wires: [(C_n, C_p)] a box of the stage."""
    return sum(2 * (r_ohm / t_ramp) * (cn ** 2 + cp ** 2) * T.VDD ** 2 for cn, cp in c_box_wires)


# ----------------------------------------------------------------------------- sweep
def sweep(ramps, lengths=LENGTHS, corner="tt", temp=27, jobs=None, cells_too=True, static_rates="best"):
    """Chains of every length at every ramp time; cells; the static chain at the CRL's bit rate
    of every ramp (static_rates='all'), of the best ramp only ('best') or none (None)."""
    jobs = jobs or int(os.environ.get("GILT_RAMP_JOBS", 0)) or os.cpu_count() or 2
    nets = {n: chain.extract(n) for n in lengths}
    cell_nets = {c: sim.pex_netlist(c) for c in ("gr_crlbuf_p1", "gr_crlnand2_p1")} if cells_too else {}
    log(f"energy: chains of {', '.join(map(str, lengths))} stages at {len(ramps)} ramp times, {corner} {temp} C, "
        f"{jobs} jobs")
    todo = [(("chain", n), t) for n in sorted(lengths, reverse=True) for t in ramps]
    todo += [(c, t) for c in cell_nets for t in ramps]

    def one(job):
        what, t = job
        if isinstance(what, tuple):
            res = chain_energy(t, what[1], corner, temp, nets[what[1]])
            log(f"energy gr_chain{what[1]} ramp {t * 1e9:g} ns: devices {mean(res['dev']) * 1e15:.2f} fJ/period, "
                f"balance {max(map(abs, res['balance'])) * 1e15:.3f} fJ ({res['seconds']:.0f} s)")
        else:
            r = sim.simulate_cell(what, corner, temp, tm=sim.Timing(t, t / 2), netlist=cell_nets[what], tag=f"_e{t:g}")
            res = {"t_ramp": t, "e_cycle": r.energy_j, "ok": r.ok}
            log(f"energy {what} ramp {t * 1e9:g} ns: {res['e_cycle'] * 1e15:.3f} fJ/cycle")
        return what, t, res

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        out = list(pool.map(one, todo))
    runs, cells = {}, {}
    for w, t, r in out:
        if isinstance(w, tuple):
            runs.setdefault(t, {})[w[1]] = r
        else:
            cells.setdefault(w, {})[t] = r
    res = {"corner": corner, "temp": temp, "lengths": sorted(lengths), "chain": {}, "cells": cells}
    nmax = max(lengths)
    # wire C of the middle stage of the longest chain
    subs = parse(Path(nets[nmax]).read_text())
    j = nmax // 2
    res["wires"] = {f"{x}{j}_{s}": wire_capacitance(subs, f"gr_chain{nmax}", f"{x}{j}_{s}", corner, temp)
                    for x in ("x", "y") for s in chain.WIRES}
    res["r_avg"], res["r_mid"] = pass_gate_resistance(corner, temp)
    cw = {k: v["total"] for k, v in res["wires"].items()}
    c_boxes = [((cw[f"{x}{j}_n"] + cw[f"{x}{j}_bn"]) / 2, (cw[f"{x}{j}_p"] + cw[f"{x}{j}_bp"]) / 2) for x in ("x", "y")]
    for t, d in sorted(runs.items()):
        ns = sorted(d)
        dev = {n: mean(d[n]["dev"]) for n in ns}
        slope, icpt, resid = fit(ns, [dev[n] for n in ns])
        c_slope, c_icpt, _ = fit(ns, [mean(d[n]["out"]) for n in ns])
        long = d[nmax]
        mid = mean(long["mid_stage"]) if long["mid_stage"] else slope
        res["chain"][t] = {
            "period": long["period"], "by_length": d, "dev": dev, "fit_stage": slope, "fit_ends": icpt,
            "fit_residual": resid, "mid_stage": mid, "mid_windows": long["mid_stage"],
            "end": dev[nmax] - nmax * mid,
            "end_boxes": {b: mean(v) for b, v in long["box_total"].items() if stage_of(b) not in mid_stages(nmax)},
            "circ_stage": c_slope, "circ_ends": c_icpt,
            "balance": max(abs(x) for n in ns for x in d[n]["balance"]),
            "ok": all(d[n]["ok"] for n in ns), "hold": sum(d[n]["hold"] for n in ns),
            "estimate": estimate(t, res["r_avg"], c_boxes)}
    ok_ramps = [t for t, r in res["chain"].items() if r["ok"]] or list(res["chain"])
    best = min(ok_ramps, key=lambda t: res["chain"][t]["mid_stage"])
    res["best_ramp"] = best
    rates = {"all": sorted(res["chain"]), "best": [best], None: []}[static_rates]
    res["static"] = {}
    if rates:
        from . import reference
        reference.build(("reg_chain",))
        reference.pex(("reg_chain",))

        def st(t):
            rate = 1 / res["chain"][t]["period"]          # one bit a CRL period
            r = reference.sim_chain(REPO / "tests" / "cases" / "alternating.bits", corner, int(temp), rate)
            e = r["e_bit_stage_j"]
            log(f"energy static register chain at {rate / 1e6:g} MHz: "
                + (f"{e * 1e15:.2f} fJ/flop/bit" if e is not None else f"FAILED (no energy; see {r['dir']})")
                + f" ({r['seconds']:.0f} s)")
            return t, {"rate_hz": rate, "e_flop_bit": e, "ok": r["ok"] and e is not None, "seconds": r["seconds"]}
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            res["static"] = dict(pool.map(st, rates))
    res["figures"] = figures(res)
    return res


def figures(res):
    """The issue-13 figures: {key: (label, measured, unit scale, unit)}."""
    b = res["best_ramp"]
    c = res["chain"][b]
    wires = [v["total"] for v in res["wires"].values()]
    stages_ff = FF_BOXES // 2
    f = {"wire_c": ("chain wire C (extracted, total incl. coupling; largest wire of the middle stage)",
                    max(wires), 1e15, "fF"),
         "end": ("end cost per chain per period (longest chain's devices - N x mid-chain stage)", c["end"], 1e15, "fJ"),
         "stage_bit": (f"energy per stage per bit, best ramp (T = {b * 1e9:g} ns), mid-chain", c["mid_stage"], 1e15, "fJ"),
         "circulating": ("phase-source circulating energy per flip-flop equivalent per bit",
                         stages_ff * c["circ_stage"], 1e15, "fJ")}
    st = res["static"].get(b)
    if st and st["ok"]:
        f["vs_static"] = (f"static chain / CRL per flip-flop equivalent at {st['rate_hz'] / 1e6:.3g} MHz",
                          st["e_flop_bit"] / (stages_ff * c["mid_stage"]), 1, "x lower")
    return f


def figure_values(res):
    """{figures.py id: value in the figure's unit, 4 significant digits} (None: not measured)."""
    out = {}
    for k, fid in FIGURE_IDS.items():
        f = res["figures"].get(k)
        out[fid] = None if f is None else float(f"{f[1] * f[2]:.4g}")
    return out


# ----------------------------------------------------------------------------- plot, report
def plot(res, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ts = sorted(res["chain"])
    x = [t * 1e9 for t in ts]
    fig, ax = plt.subplots(1, 2, figsize=(13, 5.5))
    a = ax[0]
    a.loglog(x, [res["chain"][t]["mid_stage"] * 1e15 for t in ts], "o-", label="CRL mid-chain stage, per bit")
    a.loglog(x, [max(res["chain"][t]["fit_stage"], 1e-18) * 1e15 for t in ts], "x:", label="fit slope E(N), per stage")
    a.loglog(x, [res["chain"][t]["estimate"] * 1e15 for t in ts], "s--", label="(RC/T)·C·V² estimate (extracted C)")
    a.loglog(x, [max(res["chain"][t]["end"], 1e-18) * 1e15 for t in ts], "d-.", label="end cost per chain per period")
    for c, d in res["cells"].items():
        tt = sorted(d)
        a.loglog([t * 1e9 for t in tt], [d[t]["e_cycle"] * 1e15 for t in tt], ".:", label=f"{c} cell, per cycle")
    st = res.get("static", {})
    if st:
        tt = sorted(t for t in st if st[t]["ok"])
        a.loglog([t * 1e9 for t in tt], [st[t]["e_flop_bit"] * 1e15 / (FF_BOXES // 2) for t in tt], "^",
                 markersize=9, label="static sg13g2 flop / 4, same bit rate")
    a.set_xlabel("phase ramp time T (ns)")
    a.set_ylabel("energy (fJ)")
    a.grid(True, which="both", alpha=0.3)
    a.legend(fontsize=7)
    a = ax[1]
    for t in ts:
        d = res["chain"][t]
        ns = sorted(d["dev"])
        a.plot(ns, [d["dev"][n] * 1e15 for n in ns], "o-", label=f"T {t * 1e9:g} ns")
    a.set_xlabel("chain length N (stages)")
    a.set_ylabel("chain energy per period (fJ)")
    a.grid(True, which="both", alpha=0.3)
    a.legend(fontsize=7)
    fig.suptitle(f"gilt-ramp energy, measured in ngspice on extracted chains ({res['corner']}, {res['temp']:g} C)")
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path


def fj(x, nd=2):
    return "-" if x is None else f"{x * 1e15:.{nd}f}"


REPORT = REPO / "reports" / "energy.md"


def report(res, path=None, runtime=None):
    path = path or REPORT
    path.write_text(report_text(res, runtime))
    return path


def report_problems(text, res) -> list:
    """reports/energy.md (`make energy`, every ramp of RAMPS_FULL) against a sweep CI made itself (RAMPS_CI,
    tests/test_energy.py): the rows of its ramps in the chain table and the static chain's table (but the
    ngspice seconds), every row of the wire table and the pass-gate line are the ones this sweep writes."""
    mine = report_text(res).splitlines()
    lines = text.splitlines()
    want = []
    for t in res["chain"]:
        want += [l for l in mine if l.startswith(f"| {t * 1e9:g} | {res['chain'][t]['period'] * 1e9:g} | ")]
    for w in res["wires"]:
        want += [l for l in mine if l.startswith(f"| {w} | ")]
    want += [l for l in mine if l.startswith("Pass gate R averaged")]
    statics = {f"| {t * 1e9:g} | {s['rate_hz'] / 1e6:.3g} | " for t, s in res["static"].items()}
    probs = []
    for l in want:
        if l not in lines:
            head = " | ".join(l.split(" | ")[:2])
            got = [x for x in lines if x.startswith(head + " | ") or (l.startswith("Pass") and x.startswith("Pass"))]
            probs.append(f"reports/energy.md: the report says {got[0] if got else 'nothing'!r}, this run {l!r}")
    for l in mine:
        pre = next((p for p in statics if l.startswith(p)), None)
        if pre:
            cut = l.rsplit("|", 2)[0]
            if not any(x.rsplit("|", 2)[0] == cut for x in lines if x.startswith(pre)):
                got = [x for x in lines if x.startswith(pre)]
                probs.append(f"reports/energy.md: the report says {got[0] if got else 'nothing'!r}, this run {l!r} "
                             "(seconds aside)")
    return probs


def report_text(res, runtime=None) -> str:
    nmax = max(res["lengths"])
    b = res["best_ramp"]
    L = ["# gilt-ramp energy", "",
         f"Chains gr_chain{{{','.join(map(str, res['lengths']))}}} and cells, Magic-extracted, {res['corner']} "
         f"{res['temp']:g} C, alternating stream; written by `make energy` (gilt_ramp/energy.py)"
         + (f" in {runtime / 60:.0f} min." if runtime else "."), "",
         "## Method", "",
         "- Power is integrated inside ngspice: a 0 V sensor on every terminal of every device in the extracted "
         "cell subcircuits, a B-source integrating each device's v·i into a 1 fF accumulator per box and device "
         "class (volts = fJ); the same at the top for the phase sources + DC supply (source total), the ideal "
         "sources driving x0 (input), and each phase's positive and negative power separately.",
         f"- Integration: `{ENERGY_OPTIONS}` in the energy bench; gear's numerical damping takes energy "
         "out of the wire capacitors and shows in the balance, and the sink's clears need the tight reltol (gr_chain4, "
         "200 ns: balance -0.38 fJ at reltol 1e-4, -0.04 at 2e-6; the device total moves 1.6 %; gilt_ramp/energy.py).",
         f"- Windows: accumulators read at whole period boundaries after the pipeline filled, two windows of "
         f"{WINDOW} periods; each number is their mean (both are kept).",
         f"- Balance check: device total = source total + input within {BALANCE_TOL_J * 1e15:g} fJ per period "
         "(every run, every window).",
         f"- Mid-chain stage: mean of stages {MID_SKIP + 1}..N-{MID_SKIP} (F_j + I_j) of gr_chain{nmax}, per bit "
         "(one bit a period). Fit: E(N) = ends + N x per_stage of the device total over the chain lengths.",
         f"- End cost: device total of gr_chain{nmax} - {nmax} x mid-chain stage (the chain's ends beyond ordinary "
         "stages; the end boxes come from chain.topology), beside the fit's intercept.",
         f"- Circulating energy: what the four phase sources send into the chain per period (integral of the positive "
         f"part of each source's delivered power, summed); they take back all of it but the dissipation. Per stage: "
         f"slope over chain lengths; per flip-flop equivalent ({FF_BOXES} boxes = {FF_BOXES // 2} stages) per bit.",
         "- Static reference: sg13g2 register chain (8 x sg13g2_dfrbpq_1, ORFS-routed, Magic-extracted, "
         "gilt_ramp/reference.py) on the alternating stream at the CRL chain's bit rate (one bit a period), energy "
         "per flop per bit; 1 flop = 1 flip-flop equivalent.", "",
         "## Figures (issue 13): second generation (this run) beside the first", "",
         "| figure | first generation | measured | goal | met |", "|---|---|---|---|---|"]
    vals = figure_values(res)
    for k, (label, val, scale, unit) in res["figures"].items():
        f = FIG.BY_ID[FIGURE_IDS[k]]
        L.append(f"| {label} | {GEN1[k] * scale:.3g} {unit} | {vals[FIGURE_IDS[k]]:g} {unit} | {f.goal_text()} | "
                 f"{'yes' if f.meets(vals[FIGURE_IDS[k]]) else 'NO'} |")
    L += ["", "Rows for gilt_ramp/figures.py (the unmet list):", "", FIG.table(vals)]
    L += ["", "## Chain energy per period against ramp time", "",
          "| T ns | period ns | " + " | ".join(f"E gr_chain{n} fJ" for n in res["lengths"]) +
          " | fit per stage fJ | fit ends fJ | fit residuals fJ | mid-chain stage/bit fJ (two windows) | end cost fJ | "
          "estimate fJ | mid / estimate | circulating per stage fJ | balance max fJ | integration | hold |",
          "|" + "---|" * (14 + len(res["lengths"]) - 1)]
    for t, r in sorted(res["chain"].items()):
        mw = r["mid_windows"]
        L.append(f"| {t * 1e9:g} | {r['period'] * 1e9:g} | " + " | ".join(fj(r["dev"][n]) for n in res["lengths"]) +
                 f" | {fj(r['fit_stage'], 3)} | {fj(r['fit_ends'])} | {' / '.join(fj(x) for x in r['fit_residual'])} | "
                 f"{fj(r['mid_stage'], 3)} ({fj(mw[0], 3)} / {fj(mw[1], 3)}) | {fj(r['end'])} | {fj(r['estimate'], 3)} | "
                 f"{r['mid_stage'] / r['estimate']:.2f} | {fj(r['circ_stage'])} | {fj(r['balance'], 3)} | "
                 f"{', '.join(sorted({x['method'] for x in r['by_length'].values()}))} | "
                 f"{'ok' if r['hold'] == 0 else str(r['hold']) + ' violations'} |")
    c = res["chain"][b]
    L += ["", f"Per box at the best ramp (T = {b * 1e9:g} ns), gr_chain{nmax}, fJ per period (ends: the boxes outside "
          "the mid-chain stages), in chain order:", "", "| box | " + " | ".join(CLASSES) + " | total |", "|" + "---|" * (len(CLASSES) + 2)]
    long = c["by_length"][nmax]
    order = [b.name for b in chain.topology(nmax)]
    for bx, d in sorted(long["boxes"].items(), key=lambda kv: order.index(kv[0])):
        L.append(f"| {bx}{'' if stage_of(bx) in mid_stages(nmax) else ' (outside mid)'} | " +
                 " | ".join(fj(mean(d[k]), 3) if k in d else "-" for k in CLASSES) + f" | {fj(mean(long['box_total'][bx]), 3)} |")
    L += ["", f"Sources of gr_chain{nmax} at T = {b * 1e9:g} ns per period: phases + DC {fj(mean(long['src']))} fJ, input "
          f"{fj(mean(long['in']))} fJ, devices {fj(mean(long['dev']))} fJ; phases send out {fj(mean(long['out']))} fJ and "
          f"take back {fj(-mean(long['back']))} fJ.", "",
          "## Wire capacitance (extracted)", "",
          f"Middle stage of gr_chain{nmax}: every Magic capacitor on the net (routing at the chain's top level, the "
          "driver's output bus and the receivers' input buses inside the cells), the gates it drives and the "
          "diffusion on it (one ngspice run per device kind and terminal).", "",
          "| wire | routing fF | driver bus fF | receiver buses fF | gates fF | diffusion fF | total fF | "
          "Magic C to signal nets fF | Magic C to phases, rails fF |", "|---|---|---|---|---|---|---|---|---|"]
    for w, v in res["wires"].items():
        p = v["parts"]
        L.append(f"| {w} | " + " | ".join(fj(p[k]) for k in ("routing", "driver bus", "receiver buses", "gates", "diffusion"))
                 + f" | {fj(v['total'])} | {fj(v['magic_to']['signal nets'])} | {fj(v['magic_to']['phases and rails'])} |")
    L += ["", f"Pass gate R averaged over the rail {res['r_avg'] / 1e3:.2f} kOhm (mid-rail {res['r_mid'] / 1e3:.2f} kOhm); "
          "the estimate uses these wires' C (mean of true and complement, n and p, for F and I).", ""]
    if res["cells"]:
        ts = sorted(next(iter(res["cells"].values())))
        L += ["| cell | " + " | ".join(f"T {t * 1e9:g} ns" for t in ts) + " |", "|---|" + "---|" * len(ts)]
        for cname, d in res["cells"].items():
            L.append(f"| {cname} fJ/cycle | " + " | ".join(fj(d[t]['e_cycle'], 3) for t in sorted(d)) + " |")
        L.append("")
    L += ["## Static register chain at the CRL bit rate", "",
          "| T ns | bit rate MHz | static fJ/flop/bit | CRL fJ per flip-flop equivalent per bit | static / CRL | ngspice s |",
          "|---|---|---|---|---|---|"]
    for t, s in sorted(res["static"].items()):
        crl = (FF_BOXES // 2) * res["chain"][t]["mid_stage"]
        if not s["ok"]:
            L.append(f"| {t * 1e9:g} | {s['rate_hz'] / 1e6:.3g} | FAILED | {fj(crl, 3)} | - | {s['seconds']:.0f} |")
            continue
        L.append(f"| {t * 1e9:g} | {s['rate_hz'] / 1e6:.3g} | {fj(s['e_flop_bit'])} | {fj(crl, 3)} | "
                 f"{s['e_flop_bit'] / crl:.1f} | {s['seconds']:.0f} |")
    L.append("")
    return "\n".join(L) + "\n"


def main(argv=None):
    import argparse
    import time
    ap = argparse.ArgumentParser(prog="gilt-ramp energy")
    ap.add_argument("--ramps", nargs="+", type=float, help="ramp times in ns")
    ap.add_argument("--coarse", action="store_true", help="the CI's ramp time")
    ap.add_argument("--lengths", nargs="+", type=int)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27)
    ap.add_argument("--static", choices=("all", "best", "none"), default="all")
    ap.add_argument("--report", action="store_true")
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--from-saved", action="store_true",
                    help="redraw the plot and report from the last sweep's results (build/energy/sweep.pkl)")
    a = ap.parse_args(argv)
    saved = build_dir("energy") / "sweep.pkl"
    if a.from_saved:
        import pickle
        if not saved.exists():
            ap.error(f"no saved sweep ({saved}): run without --from-saved first")
        res = pickle.loads(saved.read_bytes())
        print(f"plot: {plot(res, build_dir('pictures') / 'energy.png')}")
        if a.report:
            print(report(res, runtime=res.get("runtime")))
        return 0
    sim.check_corner_temp(a.corner, a.temp)
    if a.lengths and (len(set(a.lengths)) < 3 or min(a.lengths) < 1):
        ap.error("--lengths needs three or more distinct positive chain lengths (fit and residual)")
    if a.ramps and min(a.ramps) <= 0:
        ap.error("--ramps must be positive")
    ramps = [t * 1e-9 for t in a.ramps] if a.ramps else (RAMPS_CI if a.coarse else RAMPS_FULL)
    t0 = time.time()
    res = sweep(ramps, tuple(a.lengths or LENGTHS), corner=a.corner, temp=a.temp, jobs=a.jobs,
                static_rates=None if a.static == "none" else a.static)
    res["runtime"] = time.time() - t0
    import pickle
    tmp = saved.with_suffix(f".{os.getpid()}")
    tmp.write_bytes(pickle.dumps(res))
    os.replace(tmp, saved)
    png = plot(res, build_dir("pictures") / "energy.png")
    print(f"plot: {png}")
    for k, (label, val, scale, unit) in res["figures"].items():
        print(f"{label}: {val * scale:.4g} {unit}")
    if a.report:
        print(report(res, runtime=res["runtime"]))
    return 0

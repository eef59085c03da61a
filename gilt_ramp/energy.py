"""Energy per cycle against phase ramp time, beside the (RC/T)*C*V^2 estimate.

Measured (ngspice, Magic-extracted netlists, tt 27 C unless asked otherwise):
* chain: gr_chain<N> fed an alternating stream; energy = integral of v*i of the four phase
  sources and the DC supply (clamps, leakage) over whole settled periods. Counted: every box,
  the self-resetting end box I_N included (its 1/2 C V_T^2 loss is part of a real chain); not
  counted: the ideal sources driving the input x0 (the virtual stage 0). Per stage per bit =
  energy per period / N (one bit enters and one leaves each period). Two windows of whole periods
  after the pipeline has filled give the number twice; they must agree within 5 %.
* cells: gr_crlbuf and gr_crlnand2 through the cell bench (energy of one SET/RESET cycle,
  averaged over the input vectors).
Estimate (Younis-Knight section 5, Rao et al. eq. 1): per phase and per transition
E = (R*C_box/T) * C_phase * V^2, two transitions a period, summed over the four phases, with
* R: the pass gate's (NMOS 0.5 || PMOS 1.0) on-resistance averaged over the rail (DC ngspice,
  10 mV across, gates full on, source swept 0..VDD);
* C_phase: the charge a phase delivers on its rising ramp in the chain at T = 10 ns, over VDD;
  C_box = C_phase / (boxes on that phase).
"""
import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bits as B
from . import chain, sim
from . import template as T
from .env import REPO, build_dir, log

RAMPS_FULL = [0.2e-9, 1e-9, 10e-9, 100e-9, 1e-6, 10e-6]
RAMPS_CI = [1e-9, 10e-9, 100e-9]
N_BITS = 16


def chain_energy(t_ramp, stages=8, corner="tt", temp=27, netlist=None):
    import numpy as np
    stream = [k % 2 for k in range(N_BITS)]
    r = chain.simulate(stream, corner, temp, stages, t_ramp, netlist=netlist, tag="_energy")
    w, t, P = r.wave, r.wave["time"], r.period
    p = sum(-w[f"v({ph})"] * w[f"i(v{ph})"] for ph in ("phi1", "phi2", "phi1b", "phi2b")) - T.VDD * w["i(vvdd)"]
    def window(k0, m):
        a, b = P + k0 * P, P + (k0 + m) * P
        sel = (t >= a) & (t <= b)
        integ = np.trapezoid if hasattr(np, "trapezoid") else np.trapz
        return float(integ(p[sel], t[sel])) / m
    fill = stages // 4 + 2
    e1, e2 = window(fill, 4), window(fill + 4, 4)
    # charge of each phase on its rising ramp (one settled period)
    q = {}
    for k, ph in enumerate(("phi1", "phi2", "phi1b", "phi2b")):
        t0 = P + (fill + 1) * P + k * P / 4
        sel = (t >= t0) & (t <= t0 + t_ramp)
        integ = np.trapezoid if hasattr(np, "trapezoid") else np.trapz
        q[ph] = float(integ(-w[f"i(v{ph})"][sel], t[sel]))
    return {"t_ramp": t_ramp, "period": P, "e_cycle": (e1 + e2) / 2, "e_windows": (e1, e2),
            "e_stage_bit": (e1 + e2) / 2 / stages, "ok": r.ok, "hold": len(r.hold or []), "q": q}


def pass_gate_resistance(corner="tt", temp=27):
    """Average and mid-rail on-resistance of the pass gate (NMOS 0.5/0.13 || PMOS 1.0/0.13)."""
    import numpy as np
    folder = build_dir("sim", f"passgate_{corner}_{temp:g}")
    lines = ["* pass gate on-resistance", f".lib {sim.pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {sim.CORNERS[corner]}",
             f".temp {temp}", f"VG g 0 {T.VDD}", "VGB gb 0 0", "VDDW w 0 1.2", "VS s 0 0", "ES d 0 s 0 1", "VM d dd 0.01",
             "XN dd g s 0 sg13_lv_nmos w=0.5u l=0.13u", "XP dd gb s w sg13_lv_pmos w=1u l=0.13u",
             ".dc VS 0 1.2 0.01", ".control", "run", f"wrdata {folder / 'r.txt'} i(vm)", "quit", ".endc", ".end"]
    deck = folder / "r.cir"
    deck.write_text("\n".join(lines) + "\n")
    sim.run_ngspice(deck)
    d = np.loadtxt(folder / "r.txt")
    v, i = d[:, 0], np.abs(d[:, 1])
    r = 0.01 / i
    return float(np.mean(r)), float(np.interp(0.6, v, r))


def estimate(t_ramp, r_ohm, q, stages=8):
    """(R C_box / T) C_phase V^2 per transition, two transitions a period, four phases."""
    boxes_per_phase = 2 * stages / 4
    e = 0.0
    for ph, charge in q.items():
        c_phase = abs(charge) / T.VDD
        c_box = c_phase / boxes_per_phase
        e += 2 * (r_ohm * c_box / t_ramp) * c_phase * T.VDD ** 2
    return e


def sweep(ramps, stages=8, corner="tt", temp=27, jobs=None, cells_too=True):
    jobs = jobs or os.cpu_count() or 2
    net = chain.extract(stages)
    log(f"energy: chain {stages} stages at {len(ramps)} ramp times, {corner} {temp} C, {jobs} jobs")
    todo = [("chain", t) for t in ramps]
    if cells_too:
        todo += [(c, t) for c in ("gr_crlbuf_p1", "gr_crlnand2_p1") for t in ramps]
    if 10e-9 not in ramps:
        todo.append(("chain", 10e-9))

    def one(job):
        what, t = job
        if what == "chain":
            res = chain_energy(t, stages, corner, temp, net)
        else:
            r = sim.simulate_cell(what, corner, temp, tm=sim.Timing(t, t / 2), tag=f"_e{t:g}")
            res = {"t_ramp": t, "e_cycle": r.energy_j, "ok": r.ok}
        log(f"energy {what} ramp {t * 1e9:g} ns: {res['e_cycle'] * 1e15:.3f} fJ/cycle")
        return what, t, res

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        out = list(pool.map(one, todo))
    chain_pts = {t: r for w, t, r in out if w == "chain"}
    cells = {}
    for w, t, r in out:
        if w != "chain":
            cells.setdefault(w, {})[t] = r
    r_avg, r_mid = pass_gate_resistance(corner, temp)
    q = chain_pts[10e-9]["q"]
    for t, r in chain_pts.items():
        r["estimate_cycle"] = estimate(t, r_avg, q, stages)
        r["estimate_stage_bit"] = r["estimate_cycle"] / stages
    return {"stages": stages, "corner": corner, "temp": temp, "r_avg": r_avg, "r_mid": r_mid,
            "c_phase_fF": {k: abs(v) / T.VDD * 1e15 for k, v in q.items()},
            "chain": {t: chain_pts[t] for t in sorted(chain_pts) if t in ramps},
            "cells": {c: {t: v for t, v in sorted(d.items())} for c, d in cells.items()}}


def reference_energy():
    """The static register chain's energy per bit per stage, if the reference structures have
    been simulated (build/reference/energy.json, written by gilt_ramp.reference)."""
    p = build_dir("reference") / "energy.json"
    if p.exists():
        return json.loads(p.read_text())
    return None


def plot(res, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ts = sorted(res["chain"])
    x = [t * 1e9 for t in ts]
    fig, ax = plt.subplots(figsize=(8, 5.5))
    ax.loglog(x, [res["chain"][t]["e_stage_bit"] * 1e15 for t in ts], "o-", label="CRL chain, measured (per stage per bit)")
    ax.loglog(x, [res["chain"][t]["estimate_stage_bit"] * 1e15 for t in ts], "s--", label="(RC/T)·C·V² estimate")
    for c, d in res["cells"].items():
        tt = sorted(d)
        ax.loglog([t * 1e9 for t in tt], [d[t]["e_cycle"] * 1e15 for t in tt], ".:", label=f"{c} cell, per SET/RESET cycle")
    ref = reference_energy()           # {"by_ramp": {"<T seconds>": joules per bit per stage}}
    if ref and ref.get("by_ramp"):
        pts = sorted((float(k), v) for k, v in ref["by_ramp"].items())
        ax.loglog([t * 1e9 for t, _ in pts], [v * 1e15 for _, v in pts], "^-",
                  label="static sg13g2 register chain, same bit rate (per flop per bit)")
    ax.set_xlabel("phase ramp time T (ns)")
    ax.set_ylabel("energy (fJ)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title(f"gilt-ramp energy vs ramp time ({res['corner']}, {res['temp']:g} C, extracted)")
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path


def report(res, path=None):
    path = path or REPO / "reports" / "energy.md"
    lines = ["# gilt-ramp energy against ramp time", "",
             f"gr_chain{res['stages']}, Magic-extracted, {res['corner']} {res['temp']:g} C, alternating stream; "
             "method in gilt_ramp/energy.py (four phase sources + DC supply over whole settled periods, input "
             "sources not counted, the self-resetting end box counted).",
             f"Pass gate R averaged over the rail {res['r_avg'] / 1e3:.2f} kOhm (mid-rail {res['r_mid'] / 1e3:.2f} kOhm); "
             "C per phase from its rising-ramp charge at T = 10 ns: "
             + ", ".join(f"{k.upper()} {v:.1f} fF" for k, v in res["c_phase_fF"].items()) + ".", "",
             "| T ns | period ns | E/cycle fJ | E/stage/bit fJ | estimate fJ | measured/estimate | windows agree | hold |",
             "|---|---|---|---|---|---|---|---|"]
    for t, r in sorted(res["chain"].items()):
        e1, e2 = r["e_windows"]
        agree = abs(e1 - e2) / max(abs(e1), abs(e2), 1e-30)
        lines.append(f"| {t * 1e9:g} | {r['period'] * 1e9:g} | {r['e_cycle'] * 1e15:.3f} | {r['e_stage_bit'] * 1e15:.4f} | "
                     f"{r['estimate_stage_bit'] * 1e15:.4f} | {r['e_stage_bit'] / r['estimate_stage_bit']:.2f} | "
                     f"{agree * 100:.1f} % | {'ok' if r['hold'] == 0 else str(r['hold']) + ' violations'} |")
    lines += ["", "| cell | " + " | ".join(f"T {t * 1e9:g} ns" for t in sorted(next(iter(res['cells'].values())))) + " |",
              "|---|" + "---|" * len(next(iter(res["cells"].values())))]
    for c, d in res["cells"].items():
        lines.append(f"| {c} fJ/cycle | " + " | ".join(f"{d[t]['e_cycle'] * 1e15:.3f}" for t in sorted(d)) + " |")
    ref = reference_energy()
    lines += ["", "Static reference (sg13g2 register chain at the same bit rate): "
              + (json.dumps(ref) if ref else "not simulated in this run (see reports/reference.md)."), ""]
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="gilt-ramp energy")
    ap.add_argument("--ramps", nargs="+", type=float, help="ramp times in ns")
    ap.add_argument("--coarse", action="store_true", help="the CI's few ramp times")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27)
    ap.add_argument("--report", action="store_true")
    ap.add_argument("--jobs", type=int)
    a = ap.parse_args(argv)
    sim.check_corner_temp(a.corner, a.temp)
    ramps = [t * 1e-9 for t in a.ramps] if a.ramps else (RAMPS_CI if a.coarse else RAMPS_FULL)
    res = sweep(ramps, corner=a.corner, temp=a.temp, jobs=a.jobs)
    png = plot(res, build_dir("pictures") / "energy.png")
    print(f"plot: {png}")
    for t, r in sorted(res["chain"].items()):
        print(f"T {t * 1e9:8g} ns  E/stage/bit {r['e_stage_bit'] * 1e15:9.4f} fJ  estimate {r['estimate_stage_bit'] * 1e15:9.4f} fJ")
    if a.report:
        print(report(res))
    return 0

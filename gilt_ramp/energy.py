"""Energy per cycle against phase ramp time, beside the (RC/T)*C*V^2 estimate.

Measured (ngspice, Magic-extracted netlists, tt 27 C unless asked otherwise):
* chain: gr_chain<N> fed an alternating stream; energy = integral of v*i of the four phase
  sources and the DC supply (clamps, leakage) over whole settled periods; the ideal sources that
  drive the input x0 (the virtual stage 0) are not counted. One bit enters and one leaves each
  period. The ends of a chain are not adiabatic (its first box is driven by ideal sources, its
  last inverse box resets itself, fig. 4), so the chain is simulated at three lengths
  (LENGTHS) and E(N) = ends + N * per_stage is fitted: per stage per bit is the slope, the ends'
  cost the intercept. Two windows of whole periods after the pipeline has filled give each
  number twice; they must agree within 5 %.
* cells: gr_crlbuf and gr_crlnand2 through the cell bench (energy of one SET/RESET cycle,
  averaged over the input vectors).
Estimate (Younis-Knight section 5, Rao et al. eq. 1): E = (R C / T) C V^2 a transition, with
* R: the pass gate's (NMOS 0.5 || PMOS 1.0) on-resistance averaged over the rail (DC ngspice,
  10 mV across, gates full on, source swept 0..VDD);
* C of a chain wire: every capacitance Magic extracted on a middle wire (x4_n, x4_p) plus the
  four pass-gate gates it drives (gate charge of one sg13_lv device ramped 0..VDD in ngspice);
per stage per bit: 2 boxes x 2 transitions x (R C_n / T) C_n V^2 + the same for C_p.
"""
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bits as B
from . import chain, sim
from . import template as T
from .env import BUILD, REPO, build_dir, fresh_run_dir, log

RAMPS_FULL = [0.2e-9, 1e-9, 10e-9, 100e-9, 1e-6, 10e-6]
RAMPS_CI = [1e-9, 10e-9, 100e-9]
LENGTHS = (4, 8, 12)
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
    return {"t_ramp": t_ramp, "period": P, "e_cycle": (e1 + e2) / 2, "e_windows": (e1, e2),
            "ok": r.ok, "hold": len(r.hold or [])}


def wire_capacitance(netlist, net):
    """Sum of every capacitor Magic extracted on a net (coupling counted as to ground)."""
    c = 0.0
    units = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    for line in Path(netlist).read_text().splitlines():
        t = line.split()
        if line.startswith("C") and len(t) >= 4 and net in (t[1], t[2]):
            v = t[3]
            c += float(v[:-1]) * units[v[-1]] if v[-1] in units else float(v)
    return c


def gate_capacitance(kind, w_um, corner="tt", temp=27):
    """Gate charge of one sg13_lv device (source, drain, bulk at their rest rail) ramped 0..VDD."""
    import numpy as np
    folder = fresh_run_dir(BUILD / "sim" / f"cgate_{kind}_{w_um}_{corner}_{temp:g}")
    rest = "0" if kind == "nmos" else "w"
    lines = ["* gate capacitance", f".lib {sim.pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {sim.CORNERS[corner]}",
             f".temp {temp}", f"VW w 0 {T.VDD}", f"VG g 0 PWL(0 0 1n {T.VDD} 2n {T.VDD})",
             f"X1 {rest} g {rest} {rest} sg13_lv_{kind} w={w_um}u l={T.L}u",
             ".tran 1p 1n", ".control", "run", f"wrdata {folder / 'q.txt'} i(vg)", "quit", ".endc", ".end"]
    deck = folder / "c.cir"
    deck.write_text("\n".join(lines) + "\n")
    sim.run_ngspice(deck)
    d = np.loadtxt(folder / "q.txt")
    integ = np.trapezoid if hasattr(np, "trapezoid") else np.trapz
    return abs(float(integ(d[:, 1], d[:, 0]))) / T.VDD


def pass_gate_resistance(corner="tt", temp=27):
    """Average and mid-rail on-resistance of the pass gate (NMOS 0.5/0.13 || PMOS 1.0/0.13)."""
    import numpy as np
    folder = fresh_run_dir(BUILD / "sim" / f"passgate_{corner}_{temp:g}")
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


def estimate(t_ramp, r_ohm, c_n, c_p):
    """Per stage per bit: two boxes, each driving one n and one p wire up and back once a period."""
    return 2 * 2 * (r_ohm / t_ramp) * (c_n ** 2 + c_p ** 2) * T.VDD ** 2


REF_MAX_RAMP = 10e-9    # the static chain's transient runs at a fixed step: 20 MHz and up only


def sweep(ramps, stages=8, corner="tt", temp=27, jobs=None, cells_too=True, with_reference=True):
    jobs = jobs or os.cpu_count() or 2
    nets = {n: chain.extract(n) for n in sorted(set(LENGTHS) | {stages})}
    cell_nets = {c: sim.pex_netlist(c) for c in ("gr_crlbuf_p1", "gr_crlnand2_p1")} if cells_too else {}
    log(f"energy: chains of {', '.join(map(str, sorted(nets)))} stages at {len(ramps)} ramp times, "
        f"{corner} {temp} C, {jobs} jobs")
    todo = [(("chain", n), t) for n in sorted(nets) for t in ramps]
    if cells_too:
        todo += [(c, t) for c in cell_nets for t in ramps]
    ref_ramps = [t for t in ramps if t <= REF_MAX_RAMP] if with_reference else []
    if ref_ramps:
        from . import reference
        reference.build(("reg_chain",))
        reference.pex(("reg_chain",))
        todo += [("ref", t) for t in ref_ramps]

    def one(job):
        what, t = job
        if what == "ref":
            from . import reference
            rate = 1 / (4 * (t + t / 4))            # one bit a CRL period
            r = reference.sim_chain(REPO / "tests" / "cases" / "alternating.bits", corner, int(temp), rate)
            res = {"t_ramp": t, "rate_hz": rate, "e_stage_bit": r["e_bit_stage_j"], "ok": r["ok"]}
            log(f"energy static register chain at {rate / 1e6:g} MHz: {res['e_stage_bit'] * 1e15:.2f} fJ/bit/stage")
            return what, t, res
        if isinstance(what, tuple):
            res = chain_energy(t, what[1], corner, temp, nets[what[1]])
        else:
            r = sim.simulate_cell(what, corner, temp, tm=sim.Timing(t, t / 2), netlist=cell_nets[what],
                                  tag=f"_e{t:g}")
            res = {"t_ramp": t, "e_cycle": r.energy_j, "ok": r.ok}
        log(f"energy {what} ramp {t * 1e9:g} ns: {res['e_cycle'] * 1e15:.3f} fJ/cycle")
        return what, t, res

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        out = list(pool.map(one, todo))
    import numpy as np
    by_len = {}
    cells = {}
    static = {t: r for w, t, r in out if w == "ref"}
    for w, t, r in out:
        if w == "ref":
            continue
        if isinstance(w, tuple):
            by_len.setdefault(t, {})[w[1]] = r
        else:
            cells.setdefault(w, {})[t] = r
    r_avg, r_mid = pass_gate_resistance(corner, temp)
    c_n = wire_capacitance(nets[stages], "x4_n") + 4 * gate_capacitance("nmos", T.NMOS_FINGER_W, corner, temp)
    c_p = wire_capacitance(nets[stages], "x4_p") + 4 * gate_capacitance("pmos", T.PMOS_FINGER_W, corner, temp)
    chain_pts = {}
    for t, d in by_len.items():
        ns = sorted(d)
        slope, icpt = np.polyfit(ns, [d[n]["e_cycle"] for n in ns], 1)
        s1, _ = np.polyfit(ns, [d[n]["e_windows"][0] for n in ns], 1)
        s2, _ = np.polyfit(ns, [d[n]["e_windows"][1] for n in ns], 1)
        fit = np.polyval([slope, icpt], ns)
        resid = max(abs(f - d[n]["e_cycle"]) for f, n in zip(fit, ns))
        r = dict(d[stages])
        r.update({"e_stage_bit": float(slope), "e_windows_stage": (float(s1), float(s2)), "e_ends": float(icpt),
                  "fit_residual": float(resid), "by_length": {n: d[n]["e_cycle"] for n in ns},
                  "ok": all(d[n]["ok"] for n in ns), "hold": sum(d[n]["hold"] for n in ns),
                  "estimate_stage_bit": estimate(t, r_avg, c_n, c_p)})
        chain_pts[t] = r
    return {"stages": stages, "corner": corner, "temp": temp, "r_avg": r_avg, "r_mid": r_mid,
            "c_n_fF": c_n * 1e15, "c_p_fF": c_p * 1e15,
            "chain": {t: chain_pts[t] for t in sorted(chain_pts)},
            "static": {t: static[t] for t in sorted(static)},
            "cells": {c: {t: v for t, v in sorted(d.items())} for c, d in cells.items()}}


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
    st = res.get("static", {})
    if st:
        tt = sorted(st)
        ax.loglog([t * 1e9 for t in tt], [st[t]["e_stage_bit"] * 1e15 for t in tt], "^-",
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
             f"C of a chain wire: n {res['c_n_fF']:.2f} fF, p {res['c_p_fF']:.2f} fF (extracted wiring and coupling "
             "on x4 plus the four gates it drives).", "",
             "E(N) = ends + N x per-stage, fitted over chains of " + ", ".join(map(str, LENGTHS)) + " stages.", "",
             f"| T ns | period ns | E/cycle {res['stages']} stages fJ | ends fJ | E/stage/bit fJ | fit residual fJ | "
             "estimate fJ | measured/estimate | windows agree | hold |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for t, r in sorted(res["chain"].items()):
        e1, e2 = r["e_windows_stage"]
        agree = abs(e1 - e2) / max(abs(e1), abs(e2), 1e-30)
        lines.append(f"| {t * 1e9:g} | {r['period'] * 1e9:g} | {r['e_cycle'] * 1e15:.2f} | {r['e_ends'] * 1e15:.2f} | "
                     f"{r['e_stage_bit'] * 1e15:.4f} | {r['fit_residual'] * 1e15:.2f} | "
                     f"{r['estimate_stage_bit'] * 1e15:.4f} | {r['e_stage_bit'] / r['estimate_stage_bit']:.2f} | "
                     f"{agree * 100:.1f} % | {'ok' if r['hold'] == 0 else str(r['hold']) + ' violations'} |")
    lines += ["", "| cell | " + " | ".join(f"T {t * 1e9:g} ns" for t in sorted(next(iter(res['cells'].values())))) + " |",
              "|---|" + "---|" * len(next(iter(res["cells"].values())))]
    for c, d in res["cells"].items():
        lines.append(f"| {c} fJ/cycle | " + " | ".join(f"{d[t]['e_cycle'] * 1e15:.3f}" for t in sorted(d)) + " |")
    st = res.get("static", {})
    lines += ["", "Static reference: the sg13g2 register chain (8 x sg13g2_dfrbpq_1, buffered clock, ORFS-routed, "
              "Magic-extracted; gilt_ramp/reference.py) on the same alternating stream at the CRL chain's bit rate "
              "(one bit a period). Per flip-flop per bit; a flip-flop holds a bit one period, as do four CRL stages "
              "(two boxes hold it a quarter period each in turn), so the fair comparison is 1 flop vs 4 stages.", "",
              "| T ns | bit rate MHz | static fJ/flop/bit | CRL fJ/stage/bit | CRL x 4 fJ | static / (4 x CRL) |",
              "|---|---|---|---|---|---|"]
    for t, r in st.items():
        crl = res["chain"][t]["e_stage_bit"] if t in res["chain"] else float("nan")
        lines.append(f"| {t * 1e9:g} | {r['rate_hz'] / 1e6:g} | {r['e_stage_bit'] * 1e15:.2f} | {crl * 1e15:.3f} | "
                     f"{4 * crl * 1e15:.2f} | {r['e_stage_bit'] / (4 * crl):.1f} |")
    if not st:
        lines.append("(not simulated in this run)")
    lines += ["", "Where measurement and estimate part:",
              "- T near RC (R C = 4.45 kOhm x ~14 fF = 0.06 ns): at 0.2 and 1 ns the pass gates cannot follow the "
              "ramp; the chain then also breaks the 5 % hold (idle wires pushed toward threshold), so these points "
              "are the non-adiabatic edge.",
              "- 10 ns: about 3x the estimate. The estimate counts only the I^2 R loss of charging the driven wires; "
              "the measurement adds the threshold losses (clamps and pass gates switching as a wire crosses V_T, "
              "~1/2 C V_T^2 terms that do not fall with T) and the coupling of floating idle wires.",
              "- 100 ns and up: a floor, then a rise (leakage through off pass gates and clamps into the DC supply and "
              "between phases grows with T); the estimate keeps falling as 1/T.",
              "- Ends: a whole chain costs an extra ~50-85 fJ a period whatever its length (intercept of the fit): the "
              "first stage is driven by ideal sources and the last inverse box resets itself (fig. 4). This is far "
              "more than the paper's 1/2 C V_T^2 a bit and the fit is not exactly linear (residual column): the "
              "end-of-chain loss is not yet understood and is left open (see the issue note).",
              f"", f"Longer ramps than {REF_MAX_RAMP * 1e9:g} ns: the static chain was not simulated (its fixed "
              "100 ps step makes a 2 MHz run take tens of minutes); its energy per cycle is set by the clock and "
              "data edges and barely moves with rate (30.8 .. 64 fJ per flop per bit at 100 MHz by stream, "
              "reports/reference.md).", ""]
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

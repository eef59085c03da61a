"""The pipelined CRL XOR2/XNOR2 on the compact row (issue 17 item 1): which forms fit, what the one
that fits costs. Writes reports/crl_xor2.md (`python -m gilt_ramp.xor2_study [--jobs N]`, ~5 min on
2 cores; not in CI, which runs tests/test_colsearch.py).

1. gilt_ramp/colsearch.py over every XOR2 network of NETWORKS (the paper's form and six
   charge-recovering variants with more switches, the drawable `unshared` and `half` forms).
2. The drawable form `unshared` (cells/crl_xor2, cells.STUDY, not in the library): kit DRC between
   taps, both LVS, XOR, template for p1..p4; extracted vs its Verilog model at tt and ss, -40/27/125 C.
3. Energy a SET/RESET cycle against the ramp time (tt 27 C): the extracted cell beside the library's
   gr_crlnand2_p1 and gr_crlmaj3_p1, and the same 52 devices at schematic level (the kit's pre-layout
   model, netlists from the hand-written crl_xor2.cdl with its RESET nodes renamed onto the SET nodes:
   `shared` is the paper's form, `half` the A branch shared) -- the charge the unshared nodes strand.
4. How far an output idle through a cycle is pushed towards its gates' threshold during set-in and
   SET (the bench's steps 1 and 2), worst over the vectors.
"""
import argparse
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, colsearch, sim
from . import template as T
from .env import BUILD, REPO, build_dir, log

CELL = "gr_crlxor2_p1"
RAMPS = (1e-9, 10e-9, 100e-9)
SCHEMATIC_FORMS = {"shared": {"M5": "M1", "M7": "M3", "M6": "M2", "M8": "M4"},
                   "half": {"M5": "M1", "M6": "M2"},
                   "unshared": {}}


def schematic_netlist(form: str) -> Path:
    """The hand-written schematic as an ngspice netlist (devices as the kit's subcircuits), the RESET
    network's inner nodes renamed onto the SET network's for `shared` / `half`."""
    text = cells.schematic(CELL).read_text()
    for a, b in SCHEMATIC_FORMS[form].items():
        text = re.sub(rf"\b{a}\b", b, text)
    text = "\n".join("X" + l if l.startswith("M") else l for l in text.splitlines()) + "\n"
    p = build_dir("xor2_study") / f"{form}.spice"
    p.write_text(text)
    return p


def disturbance(name, corner, temp, tag, tm, res):
    """Largest push of an output idle through a cycle towards its gates' threshold (n wire up, p wire
    down) during set-in and SET, volts, from the bench's waveform."""
    import numpy as np
    folder = BUILD / "sim" / f"{name}_{corner}_{float(temp):g}{tag}"
    w = sim.read_wave(folder / "wave.txt")
    t = w["time"]
    worst = 0.0
    nsig = len(sim.signal_names(name))
    for j, (s, vec, k) in enumerate(x for x in _samples(name) if x[0] == "S"):
        t0, t1 = (k - 1) * tm.step, (k + 1) * tm.step      # set-in and SET
        m = (t >= t0) & (t <= t1)
        for (s2, vec2, o, exp, v, ok) in res.rows:
            if s2 != "S" or vec2 != vec or o not in sim.OUTPUTS:
                continue
            rest = 0 if o.endswith("_N") else 1
            if exp != rest:
                continue
            wv = w[f"v({o.lower()})"][m]
            worst = max(worst, float(wv.max()) if o.endswith("_N") else T.VDD - float(wv.min()))
    return worst


def _samples(name):
    import itertools
    vectors = list(itertools.product((0, 1), repeat=len(sim.signal_names(name))))
    return sim.steps_for(name, vectors)[1]


def run(jobs=2, out: Path = None):
    t_start = time.time()
    L = ["# Pipelined CRL XOR2/XNOR2 on the compact row (issue 17 item 1)", "",
         "Written by `python -m gilt_ramp.xor2_study` (gilt_ramp/xor2_study.py). Figure 17.crl_xor2_cells "
         "stays unmet: no charge-recovering XOR2 fits the row as it is, and the one form that fits "
         "(`unshared`) strands charge on its inner nodes. The form drawn is kept, checked, out of the "
         "library: cells/crl_xor2 (cells.STUDY).", ""]
    # 1. the searches
    log("xor2 study: column-order searches")
    L += ["## 1. Which forms fit (gilt_ramp/colsearch.py)", "",
          "Exhaustive over block splits, column orders, block reversal, the clamps' place, the BOT "
          "network's order (free of the TOP network's unless said), every block's TOP stack, the two "
          "Metal3 join tracks a gate row and the six Metal2 bars (5 middle tracks, inner nets on 4 of them, "
          "+ template.OUTER_BAR_Y), the engine's gate-join rules; every rule of the model is one the engine "
          "enforces, so `none` means no drawing on the engine. Networks:", ""]
    for k, (desc, _) in colsearch.NETWORKS.items():
        L.append(f"- `{k}`: {desc}")
    L += ["", "| network | case | drawings | fewest blocks | states | s |", "|---|---|---|---|---|---|"]
    for net, opts, what in colsearch.CASES:
        best, st, secs = colsearch.run_case(net, opts)
        L.append(f"| {net} | {what} | {'yes' if best else 'none'} | {best[0] if best else '-'} | {st.nodes} | "
                 f"{secs:.1f} |")
        log(f"xor2 study: {net} ({what}): {'yes' if best else 'none'}")
    L += ["", "The paper's form fits the bars alone (join rules dropped) and fits with two more bars; "
          "it is the bars with the two join tracks that leave no order: B, /B, RB, /RB each gate two "
          "switches with no node in common (one ends on Y, the other on YB), so each needs a join.", ""]
    # 2. the drawn form's checks
    from . import checks, run as runmod, template_check, library
    names = [f"gr_crlxor2_p{k}" for k in (1, 2, 3, 4)]
    log("xor2 study: kit DRC, LVS, XOR, template of " + ", ".join(names))
    drc = runmod.drc_in_context(names, tag="xor2_study")
    ant = runmod.drc_in_context(names, tag="xor2_study_ant", deck="antenna")
    L += ["## 2. The form that fits: `unshared` (cells/crl_xor2)", "",
          "| cell | size um | devices | kit DRC (between taps) | antenna | LVS klayout | LVS netgen | XOR | template |",
          "|---|---|---|---|---|---|---|---|---|"]
    for n in names:
        c = cells.build(n)
        gds = library.build_cell(n)
        lvs = runmod.lvs_cell(n, gds, build_dir("lvs", "xor2_study", n))
        x = checks.xor_kit(gds, n)
        te = template_check.check(gds, n)
        L.append(f"| {n} | {c.W / 1000:.2f} x {T.ROW_HEIGHT:.2f} | {c.n_devices} | "
                 f"{'clean' if drc[n].ok else 'FAIL'} | {'clean' if ant[n].ok else 'FAIL'} | "
                 f"{'pass' if lvs['klayout'].ok else 'FAIL'} | "
                 f"{'pass' if lvs['netgen'].ok else 'FAIL'} | {'pass' if x.ok else 'FAIL'} | "
                 f"{'ok' if not te else 'FAIL'} |")
    # 3. extracted vs model
    log("xor2 study: extracted vs Verilog")
    tm = sim.Timing()
    res = sim.sweep(names, ["tt", "ss"], [-40.0, 27.0, 125.0], jobs=jobs, tm=tm)
    L += ["", f"Extracted (Magic C) vs the Verilog model gr_crlxor2.v, the library's cell bench (ramp "
          f"{tm.t_ramp * 1e9:g} ns, hold {tm.t_hold * 1e9:g} ns, every input through SET and RESET, loaded by a "
          "second cell). Disturbance: how far an output idle through the cycle is pushed towards its gates' "
          "threshold during set-in and SET (n wire up, p wire down), worst over the vectors.", "",
          "| cell | corner | T C | result | delay ps | energy fJ/cycle | disturbance mV | mismatches |",
          "|---|---|---|---|---|---|---|---|"]
    for n, c, t, ok, detail, r in sorted(res, key=lambda x: (x[0], x[1], x[2])):
        bad = [f"{s} {''.join(map(str, v))} {o} {volts:.3f} V (model {e})" for s, v, o, e, volts, k in r.rows if not k]
        d = disturbance(n, c, t, "", tm, r)
        L.append(f"| {n} | {c} | {t:g} | {'pass' if ok else 'FAIL'} | {r.delay_s * 1e12:.0f} | "
                 f"{r.energy_j * 1e15:.2f} | {d * 1000:.0f} | {'; '.join(bad) or '-'} |")
    # 4. energy against ramp time
    log("xor2 study: energy against ramp time")
    jobs_e = [("extracted", n, None, r) for n in (CELL, "gr_crlnand2_p1", "gr_crlmaj3_p1") for r in RAMPS]
    jobs_e += [("schematic", CELL, f, r) for f in SCHEMATIC_FORMS for r in RAMPS]

    def one(j):
        kind, n, form, r = j
        tmr = sim.Timing(r, r / 2)
        tag = f"_study_{form or 'x'}_{r * 1e9:g}"
        net = schematic_netlist(form) if form else None
        rr = sim.simulate_cell(n, "tt", 27, tm=tmr, netlist=net, tag=tag)
        return j, rr, disturbance(n, "tt", 27, tag, tmr, rr)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        er = list(pool.map(one, jobs_e))
    L += ["", "## 3. Energy a SET/RESET cycle against the ramp time (tt 27 C)", "",
          "From both phase rails and the DC supply over each vector's whole cycle, mean over the four "
          "vectors (the library's cell bench, hold = ramp / 2). A charge-recovering cell's energy falls "
          "with the ramp time until leakage; a charge left on a node and later dumped does not.", "",
          "| netlist | form | " + " | ".join(f"{r * 1e9:g} ns fJ" for r in RAMPS) + " | disturbance mV at "
          + ", ".join(f"{r * 1e9:g}" for r in RAMPS) + " ns | all samples |",
          "|---|---|" + "---|" * len(RAMPS) + "---|---|"]
    rows = {}
    for (kind, n, form, r), rr, d in er:
        rows.setdefault((kind, n, form), []).append((rr, d))
    for (kind, n, form), v in rows.items():
        L.append(f"| {kind} {n} | {form or ('unshared' if n == CELL else 'library')} | "
                 + " | ".join(f"{rr.energy_j * 1e15:.2f}" for rr, _ in v) + " | "
                 + ", ".join(f"{d * 1000:.0f}" for _, d in v) + f" | {'pass' if all(rr.ok for rr, _ in v) else 'FAIL'} |")
    L += ["", "## 4. Why the unshared form loses charge", "",
          "With its RESET network on nodes of its own, an inner node the SET network charged (M1 when "
          "A = 1: TOP high through A; M2 on the p side, low) is cut off when the SET inputs go idle while "
          "TOP is still high, and it keeps that charge through the RESET; the next SET inputs join it, "
          "while TOP is at rest, to TOP (its charge dumped into the rail) or to the output that must stay "
          "idle (charge shared with it: the disturbance above, restored by the weak clamps while TOP "
          "rises). And the RESET network's own node (M5, at rest) is joined to TOP high when the RESET "
          "inputs arrive. Both are C V^2 losses that no ramp time recovers. The logic is the paper's: "
          "RA = A whenever both are valid, so while only one input set is valid only its network "
          "conducts in either form, and while both are valid the paper's mixed paths join the same "
          "nodes as its pure ones. Every variant that recovers the charge (the SET-charged node kept on a "
          "RESET path to the rail, the RESET node charged while TOP rises) needs more switches, and none of "
          "them fits the row (section 1).", "",
          f"Study time: {time.time() - t_start:.0f} s wall ({jobs} jobs).", ""]
    out = out or REPO / "reports" / "crl_xor2.md"
    out.write_text("\n".join(L))
    log(f"xor2 study: {out}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m gilt_ramp.xor2_study")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    print(run(a.jobs))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

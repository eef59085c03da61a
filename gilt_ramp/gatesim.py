"""Gate-level simulation of a CRL netlist with the cells' Verilog models (Icarus), and the same
streams through an extracted layout in ngspice, sampled alike.

Timing (the chain's, gilt_ramp/chain.py): ramp T, hold T/4, period P = 4 (T + T/4); PHI1 rises at
P, PHI2 a quarter period later, PHI1B and PHI2B are their complements. A block input is a virtual
stage 0 on PHI2B: bit k is valid from P + kP - P/4 for half a period. A signal at pipeline stage s
holds bit k over the top-high window of its rail, from P + kP + (s-1) P/4 for half a period: the
extracted output is sampled at the end of that window (as the chain's sampler), the models' at
its middle. In Icarus the phases and inputs are digital: each edge at the middle of its ramp.
"""
import subprocess
from pathlib import Path

from . import cells
from . import template as T
from .env import build_dir, tool
from .netlist import WIRES, Netlist


class GateSimError(RuntimeError):
    pass


def period(t_ramp):
    return 4 * (t_ramp + t_ramp / 4)


def decode(n, p, bn, bp):
    if (n, p, bn, bp) == (1, 0, 0, 1):
        return "1"
    if (n, p, bn, bp) == (0, 1, 1, 0):
        return "0"
    return "X"


STATIC_EDGE = 0.1e-9     # edge of a held or static input in ngspice (CMOS levels, not ramped)


def all_inputs(nl: Netlist) -> list:
    """Every input signal a stream is needed for: the pipeline's (stage 0), the held ones (four
    wires at a static level), the static ones (one wire)."""
    return list(nl.inputs) + list(nl.held) + list(nl.static_inputs)


def reader_stage(nl: Netlist, sig: str) -> int:
    """The earliest stage that reads a held or static input: its rails (gr_rin, a retractile gate),
    or, for a switch's enable, the stage after the one the switch passes on. The input changes an
    eighth of a period before that stage's rails start to rise, while they are at rest."""
    st = []
    for b in nl.readers(sig):
        if b.kind == "switch":
            st.append(nl.stages.get(b.static["A"], nl.stages.get(b.static["B"], 0)) + 1)
        else:
            st.append(b.stage)
    return min(st) if st else 1


def t_change(nl, sig, k, P):
    return P + k * P + (reader_stage(nl, sig) - 1) * P / 4 - P / 8


def t_static_sample(nl, sig, k, P):
    """A static output (a gr_rout, maybe through a switch) holds bit k of the stage-s signal it
    latches from the writers' edge until the next bit's writers rise: sampled three quarters of a
    period after the writers started to rise."""
    return P + k * P + (nl.stages[sig] - 1) * P / 4 + 3 * P / 4


def t_stop(nl: Netlist, nbits, t_ramp):
    P = period(t_ramp)
    return P + nbits * P + max(nl.stages.values()) * P / 4 + P


def model_files():
    """Every cell family's Verilog model (cells/<family>/gr_*.v)."""
    out = set()
    for c in cells.CELLS:
        try:
            out.add(cells.model(c))
        except FileNotFoundError:
            pass
    return sorted(out)


def verilog_streams(verilog: Path, nl: Netlist, inputs: dict, t_ramp: float, folder: Path = None) -> dict:
    """{output signal: '0'/'1'/'X' a bit} from Icarus on `verilog` (top nl.name) with the models."""
    nbits = {len(v) for v in inputs.values()}
    if len(nbits) != 1 or set(inputs) != set(all_inputs(nl)):
        raise GateSimError(f"give one stream of equal length for each input {all_inputs(nl)}")
    nbits = nbits.pop()
    folder = folder or build_dir("gatesim", nl.name)
    P, tr = period(t_ramp), t_ramp
    ps = lambda t: int(round(t * 1e12))
    ev = []                                     # (time ps, order, statement)
    half = P / 2
    for k, ph in enumerate(("PHI1", "PHI2")):
        d = P + k * P / 4 + tr / 2
        cyc = 0
        while d + cyc * P < t_stop(nl, nbits, t_ramp):
            t = d + cyc * P
            ev.append((ps(t), 0, f"{ph} = 1'b1; {ph}B = 1'b0;"))
            ev.append((ps(t + half), 0, f"{ph} = 1'b0; {ph}B = 1'b1;"))
            cyc += 1
    for s, bits in ((s, inputs[s]) for s in nl.inputs):
        for k, b in enumerate(int(c) for c in bits):
            t0 = P + k * P - P / 4 + tr / 2
            on = (f"{s}_n = 1'b1; {s}_p = 1'b0;") if b else (f"{s}_bn = 1'b1; {s}_bp = 1'b0;")
            off = (f"{s}_n = 1'b0; {s}_p = 1'b1;") if b else (f"{s}_bn = 1'b0; {s}_bp = 1'b1;")
            ev.append((ps(t0), 0, on))
            ev.append((ps(t0 + half), 0, off))
    for s in nl.held:                            # a static level on four wires
        for k, b in enumerate(int(c) for c in inputs[s]):
            ev.append((ps(t_change(nl, s, k, P)), 0,
                       f"{s}_n = 1'b{b}; {s}_p = 1'b{1 - b}; {s}_bn = 1'b{1 - b}; {s}_bp = 1'b{b};"))
    for s in nl.static_inputs:
        for k, b in enumerate(int(c) for c in inputs[s]):
            ev.append((ps(t_change(nl, s, k, P)), 0, f"{s} = 1'b{b};"))
    for s in nl.outputs:
        st = nl.stages[s]
        for k in range(nbits):
            ts = P + k * P + (st - 1) * P / 4 + tr / 2 + P / 4
            ev.append((ps(ts), 1, f'$display("{s} {k} %b%b%b%b", {s}_n, {s}_p, {s}_bn, {s}_bp);'))
    for s in nl.static_outputs:
        for k in range(nbits):
            ev.append((ps(t_static_sample(nl, s, k, P)), 1, f'$display("{s} {k} %b", {s});'))
    ev.sort(key=lambda e: (e[0], e[1]))
    regs = (list(T.PHASES) + [f"{s}_{w}" for s in nl.inputs + nl.held for w in WIRES] + list(nl.static_inputs))
    outs = [f"{s}_{w}" for s in nl.outputs for w in WIRES] + list(nl.static_outputs)
    L = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(regs)};", f"  wire {', '.join(outs)};",
         f"  {nl.name} dut ({', '.join(f'.{p}({p})' for p in regs + outs)});", "  initial begin",
         "    PHI1 = 1'b0; PHI2 = 1'b0; PHI1B = 1'b1; PHI2B = 1'b1;",
         "    " + " ".join(f"{s}_n = 1'b0; {s}_p = 1'b1; {s}_bn = 1'b0; {s}_bp = 1'b1;" for s in nl.inputs),
         "    " + " ".join(f"{s}_n = 1'b0; {s}_p = 1'b1; {s}_bn = 1'b1; {s}_bp = 1'b0;" for s in nl.held),
         "    " + " ".join(f"{s} = 1'b0;" for s in nl.static_inputs)]
    now = 0
    for t, _, stmt in ev:
        if t > now:
            L.append(f"    #{(t - now) / 1000:.3f};")
            now = t
        L.append("    " + stmt)
    L += ["    #1 $finish;", "  end", "endmodule"]
    tb = folder / "tb.v"
    tb.write_text("\n".join(L) + "\n")
    vvp = folder / "tb.vvp"
    r = subprocess.run([tool("iverilog"), "-g2012", "-I", str(cells.MODEL_INCLUDE), "-o", str(vvp), str(tb),
                        str(verilog)] + [str(m) for m in model_files()], capture_output=True, text=True)
    if r.returncode:
        raise GateSimError(f"iverilog failed on {verilog}: {r.stderr.strip()[:400]}")
    r = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True, timeout=600)
    (folder / "vvp.log").write_text(r.stdout + r.stderr)
    got = {s: ["?"] * nbits for s in nl.outputs}
    for line in r.stdout.splitlines():
        t = line.split()
        if len(t) == 3 and t[0] in got:
            v = t[2]
            got[t[0]][int(t[1])] = decode(*(int(c) if c in "01" else None for c in v)) if len(v) == 4 else "X"
    for s in nl.static_outputs:
        got[s] = ["?"] * nbits
    for line in r.stdout.splitlines():
        t = line.split()
        if len(t) == 3 and t[0] in nl.static_outputs:
            got[t[0]][int(t[1])] = t[2] if t[2] in ("0", "1") else "X"
    return {s: "".join(v) for s, v in got.items()}


def expected(nl: Netlist, inputs: dict) -> dict:
    """The streams the netlist's logic gives (Python, from the boxes' functions): a third opinion."""
    from .netlist import FUNCTIONS as fn
    nbits = len(next(iter(inputs.values())))
    out = {}
    for k in range(nbits):
        val = {s: int(inputs[s][k]) for s in all_inputs(nl)}
        todo = list(nl.boxes)
        while todo:
            rest = []
            for b in todo:
                st = b.static or {}
                need = [c.sig for c in b.set_in] + [n for p, n in st.items() if p in ("IN", "A", "EN_N", "EN_P")]
                if any(n not in val for n in need):
                    rest.append(b)
                    continue
                if b.kind == "switch":      # an open switch leaves its output undriven: X
                    on = val[st["EN_N"]] == 1 and val[st["EN_P"]] == 0
                    val[st["B"]] = val[st["A"]] if on else "X"
                elif b.kind == "rin":
                    val[b.out] = val[st["IN"]]
                else:
                    args = [val[c.sig] ^ c.inverted if val[c.sig] != "X" else "X" for c in b.set_in]
                    val[b.out] = "X" if "X" in args else fn[b.kind](*args)
            if len(rest) == len(todo):
                raise GateSimError(f"{nl.name}: boxes {[b.inst for b in rest][:3]} read signals nothing drives")
            todo = rest
        for s in nl.outputs + nl.static_outputs:
            out.setdefault(s, []).append(str(val[s]))
    return {s: "".join(v) for s, v in out.items()}


def level_pwl(bits, tr, P, vdd, times, invert=False):
    """A held or static input wire: bit k's level from times[k] on (edge STATIC_EDGE)."""
    lv = lambda b: vdd if (b ^ invert) else 0.0
    pts = [(0.0, lv(0))]
    for k, b in enumerate(bits):
        if lv(b) != pts[-1][1]:
            pts += [(times[k], pts[-1][1]), (times[k] + STATIC_EDGE, lv(b))]
    return "PWL(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in pts) + ")"


def pwl_input(bits, tr, P, vdd, active_high):
    """One input wire: follows a virtual stage 0 on PHI2B in each bit window where it is active."""
    rest, act = (0.0, vdd) if active_high else (vdd, 0.0)
    pts = [(0.0, rest)]
    for k, on in enumerate(bits):
        if not on:
            continue
        t0 = P + k * P - P / 4
        pts += [(t0, rest), (t0 + tr, act), (t0 + P / 2, act), (t0 + P / 2 + tr, rest)]
    return "PWL(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in pts) + ")"


def spice_streams(netlist: Path, nl: Netlist, inputs: dict, corner="tt", temp=27.0, t_ramp=10e-9,
                  folder: Path = None, load=None) -> dict:
    """{output signal: stream} from ngspice on an extracted netlist (subckt nl.name), sampled at the
    end of each output's window (within 5 % of VDD: 1/0, else X). Returns (streams, seconds)."""
    import numpy as np
    from . import sim
    temp = sim.check_corner_temp(corner, temp)
    nbits = len(next(iter(inputs.values())))
    folder = folder or build_dir("gatesim", f"{nl.name}_spice_{corner}_{temp:g}")
    pins = sim.subckt_pins(netlist, nl.name)
    P, tr, vdd = period(t_ramp), t_ramp, T.VDD
    th = tr / 4
    L = [f"* gilt-ramp block bench: {nl.name}, {corner}, {temp} C, ramp {t_ramp}",
         f".lib {sim.pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {sim.CORNERS[corner]}",
         f".include {netlist}", f".temp {temp}", ".option method=gear reltol=1e-4",
         f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    pw = P / 2 - tr
    for k, ph in enumerate(("PHI1", "PHI2")):
        d = P + k * P / 4
        L.append(f"V{ph} {ph} 0 PULSE(0 {vdd} {d:.5e} {tr:.5e} {tr:.5e} {pw:.5e} {P:.5e})")
        L.append(f"V{ph}B {ph}B 0 PULSE({vdd} 0 {d:.5e} {tr:.5e} {tr:.5e} {pw:.5e} {P:.5e})")
    for s in nl.inputs:
        b = [int(c) for c in inputs[s]]
        nb = [1 - x for x in b]
        for w, hi, src in (("n", True, b), ("p", False, b), ("bn", True, nb), ("bp", False, nb)):
            L.append(f"V{s}_{w} {s}_{w} 0 {pwl_input(src, tr, P, vdd, hi)}")
    for s in nl.held + nl.static_inputs:
        b = [int(c) for c in inputs[s]]
        times = [t_change(nl, s, k, P) for k in range(nbits)]
        wires = (("n", False), ("p", True), ("bn", True), ("bp", False)) if s in nl.held else ((None, False),)
        for w, inv in wires:
            n = f"{s}_{w}" if w else s
            L.append(f"V{n} {n} 0 {level_pwl(b, tr, P, vdd, times, inv)}")
    known = (set(T.PHASES) | {"VDD", "VSS"} | {f"{s}_{w}" for s in nl.inputs + nl.held + nl.outputs for w in WIRES}
             | set(nl.static_inputs) | set(nl.static_outputs))
    unknown = [p for p in pins if p not in known]
    if unknown:
        raise GateSimError(f"{netlist}: subckt {nl.name} has ports that are no block port: {unknown[:5]}")
    in_ports = set(nl.ports()[0])
    missing = [p for p in known if p not in pins and p not in in_ports]
    if missing:
        raise GateSimError(f"{netlist}: subckt {nl.name} lacks ports {sorted(missing)[:5]}")
    L.append(f"Xblk {' '.join(pins)} {nl.name}")
    if load:
        L += load
    stop = t_stop(nl, nbits, t_ramp)
    out = folder / "wave.txt"
    save = [f"v({s}_{w})" for s in nl.outputs for w in WIRES] + [f"v({s})" for s in nl.static_outputs]
    L += [f".tran {tr / 25:.4e} {stop:.5e}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
          f"wrdata {out} {' '.join(save)}", "quit", ".endc", ".end"]
    deck = folder / "block.cir"
    deck.write_text("\n".join(L) + "\n")
    secs = sim.run_ngspice(deck)
    w = sim.read_wave(out)
    t = w["time"]
    band = sim.SWING * vdd
    res = {}
    for s in nl.outputs:
        st = nl.stages[s]
        bits = []
        for k in range(nbits):
            ts = P + k * P + (st - 1) * P / 4 + P / 2 - th * 0.1
            i = min(int(np.searchsorted(t, ts)), len(t) - 1)
            n, p, bn, bp = (float(w[f"v({s}_{x})"][i]) for x in WIRES)
            lv = lambda v: 1 if v >= vdd - band else 0 if v <= band else None
            bits.append(decode(lv(n), lv(p), lv(bn), lv(bp)))
        res[s] = "".join(bits)
    for s in nl.static_outputs:
        bits = []
        for k in range(nbits):
            i = min(int(np.searchsorted(t, t_static_sample(nl, s, k, P))), len(t) - 1)
            v = float(w[f"v({s})"][i])
            bits.append("1" if v >= vdd - band else "0" if v <= band else "X")
        res[s] = "".join(bits)
    return res, secs

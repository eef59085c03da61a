"""Pipelined CRL shift register (Younis-Knight section 3, fig. 3 and 4) on the template.

Topology (one description, used by both the layout router and the schematic writer):
  stage j = 1..N holds a forward identity box F_j and its inverse I_j (= F_j^-1);
  rails R = (PHI1, PHI2, PHI1B, PHI2B); F_j is tied to top R[(j-1)%4] / bottom R[(j+1)%4],
  I_j to top R[j%4] / bottom R[(j+2)%4] (the cell variants p1..p4 are exactly these pairs);
  x_j = output of F_j, y_j = output of I_j, x_0 = the chain input;
  F_j: SET <- x_{j-1}, RESET <- y_j;   I_j: SET <- x_j, RESET <- y_{j+1};
  the end of the pipeline (fig. 4): I_N resets itself from its own output y_N.
A signal is four wires: <net>_n, <net>_p (true) and <net>_bn, <net>_bp (complement).

Layout: one row of library cells F_1 I_1 F_2 I_2 ... placed by abutment; every n wire is routed
in a channel below the row and every p wire in a channel above it (Metal4 trunks on tracks given
by the left-edge algorithm, Metal3 columns from the cells' pin access points, Via3 where they meet).
"""
import re
from dataclasses import dataclass

import klayout.db as db

from . import cells, figures, library, sim
from . import template as T
from .env import BUILD, REPO, build_dir, fresh_run_dir
from .compact import u

WIRES = {"n": ("Y_N", "A_N", "RA_N"), "p": ("Y_P", "A_P", "RA_P"),
         "bn": ("YB_N", "AB_N", "RAB_N"), "bp": ("YB_P", "AB_P", "RAB_P")}
TRACK = u(0.42)
TRUNK_W = u(0.20)
LAND = u(0.145)
HV = u(0.095)
FIRST_TRACK = u(0.135)     # first channel track centre, measured outwards from the row edge


def variant_f(j):
    return (j - 1) % 4 + 1


def variant_i(j):
    return j % 4 + 1


@dataclass
class Box:
    name: str
    cell: str
    set_in: str
    reset_in: str
    out: str
    pins: dict = None        # {cell pin: chain net wire}


END = "sink"     # the end of the pipeline: "sink" (gr_crlsink, issue 13) or "self" (paper fig. 4)


def variant_s(n):
    """The sink after stage n: one phase pair later than I_n."""
    return (n + 1) % 4 + 1


def pipeline(n: int, end: str = None):
    """The chain as a signal-level description (gilt_ramp/netlist.py): x_j = buf(x_{j-1}) on
    F_j; the helper adds each inverse I_j (output y_j) and the end of the pipeline: end="sink":
    I_N resets from a sink box S (gr_crlsink, SET network and clears, no RESET inputs) whose SET
    input is y_N and whose output is z; end="self": I_N resets itself from y_N (fig. 4)."""
    from . import netlist
    end = end or END
    if n < 1:
        raise ValueError("a chain needs at least one stage")
    ends = {"sink": netlist.SinkEnd(inst=lambda b: "S", out=lambda b: "z"), "self": netlist.SelfResetEnd()}
    if end not in ends:
        raise ValueError(f"unknown chain end '{end}' (sink or self)")
    p = netlist.Pipeline(f"gr_chain{n}", end=ends[end], shadow_name=lambda out: "y" + out[1:],
                         inverse_name=lambda inst: "I" + inst[1:])
    x = p.input("x0")
    for j in range(1, n + 1):
        x = p.buf(x, f"x{j}", inst=f"F{j}")
    p.output(x)
    return p


def topology(n: int, end: str = None):
    """The chain's boxes in row order (F1 I1 F2 I2 .. FN IN, then the sink S if any)."""
    boxes = []
    for b in pipeline(n, end).expand().boxes:
        boxes.append(Box(b.inst, b.cell, b.set_in[0].sig, b.reset_in[0].sig if b.reset_in else None, b.out,
                         b.pin_map()))
    return boxes


def pin_map(box: Box):
    """{cell pin: chain net wire} for one box."""
    return dict(box.pins)


def ports(n):
    return [f"x0_{w}" for w in WIRES] + [f"x{n}_{w}" for w in WIRES]


# ----------------------------------------------------------------------------- schematic
def schematic(n: int, path=None):
    """The chain's netlist, written from the topology (never from the layout): the cells'
    hand-written schematics and one X instance a box."""
    name = f"gr_chain{n}"
    path = path or build_dir("chain") / f"{name}.cdl"
    fams = sorted({cells.family(b.cell): b.cell for b in topology(n)}.values())
    lines = [f"* {name}: CRL shift register, {n} stages (gilt_ramp/chain.py topology)"]
    for f in fams:      # inlined: KLayout's reader splits an .INCLUDE path at a '-' (e.g. /work/wt-h15b)
        lines += [f"* ---- {cells.schematic(f).name} (hand-written)", cells.schematic(f).read_text().rstrip()]
    pins = ports(n) + list(T.PHASES) + ["VDD", "VSS"]
    lines.append(f".SUBCKT {name} {' '.join(pins)}")
    from .sim import ports_in
    for b in topology(n):
        m = pin_map(b)
        cell_pins = ports_in(cells.schematic(b.cell).read_text(), b.cell)
        lines.append(f"X{b.name} {' '.join(m.get(p, p) for p in cell_pins)} {b.cell}")
    lines.append(".ENDS")
    path.write_text("\n".join(lines) + "\n")
    return path


def verilog(n: int, path=None, gate_level=False):
    """The chain as a structural Verilog netlist for STA, written from the same topology (no VDD/VSS:
    the Liberty cells have no power pins). gate_level: the helper's netlist (phases first), for the
    gate-level simulation with the cells' models."""
    name = f"gr_chain{n}"
    path = path or build_dir("chain") / f"{name}.v"
    if gate_level:
        pipeline(n).expand().verilog(path)
        return path
    io = ports(n) + list(T.PHASES)
    nets = sorted({w for b in topology(n) for w in pin_map(b).values()} - set(io))
    lines = [f"// {name}: CRL shift register, {n} stages (gilt_ramp/chain.py topology)",
             f"module {name} ({', '.join(io)});",
             f"  input {', '.join(io[:4] + list(T.PHASES))};", f"  output {', '.join(io[4:8])};"]
    lines += [f"  wire {w};" for w in nets]
    for b in topology(n):
        m = pin_map(b)
        conns = [f".{p}({m[p]})" for p in sorted(m)] + [f".{ph}({ph})" for ph in T.PHASES]
        lines.append(f"  {b.cell} {b.name} ({', '.join(conns)});")
    lines.append("endmodule")
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------- layout
def build(n: int = 8):
    """Place and route the chain; returns (gds path, top cell name, info).

    Every pin is reached where the cell says (`access`: a Via2 on the pin's Metal2, then a Metal3
    column to the row edge, down for n wires and up for p wires); the columns meet Metal4 trunks in
    a channel below (n wires) and above (p wires) the row, tracks by the left-edge algorithm with
    the complement of a signal kept off the neighbouring track where their spans overlap."""
    name = f"gr_chain{n}"
    boxes = topology(n)
    ly = db.Layout()
    ly.dbu = 0.001
    for c in sorted({b.cell for b in boxes}):
        ly.read(str(library.build_cell(c)))
    top = ly.create_cell(name)
    built = {c: cells.build(c) for c in {b.cell for b in boxes}}
    H = u(T.ROW_HEIGHT)
    x = 0
    drops = {"n": {}, "p": {}}        # channel -> net -> [(x, y of the pin's Via2)]
    for b in boxes:
        cell = ly.cell(b.cell)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
        m = pin_map(b)
        for pin, px, py in built[b.cell].access:
            side = "n" if pin.endswith("_N") else "p"
            drops[side].setdefault(m[pin], []).append((x + px, py))
        x += built[b.cell].W
    width = x
    L = lambda name: ly.layer(*T.LAYERS[name])
    pins_at = {}
    info = {"width_um": width / 1000, "tracks": {}}
    for side, nets in drops.items():
        sign = -1 if side == "n" else 1
        edge = 0 if side == "n" else H
        # chain ports leave at the row ends: input x0 on the left, output xN on the right
        ext = {}
        for net in nets:
            if net.startswith("x0_"):
                ext[net] = -u(1.0)
            elif net.startswith(f"x{n}_"):
                ext[net] = width + u(1.0)
        spans = {}
        for net, pts in nets.items():
            xs = [p[0] for p in pts] + ([ext[net]] if net in ext else [])
            spans[net] = (min(xs) - LAND, max(xs) + LAND)
        twin = lambda net: net.replace("_b", "_") if "_b" in net else net.replace("_", "_b", 1)
        tracks = []
        assign = {}
        def overlaps(s, used):
            lo, hi = s
            return any(not (hi + u(0.21) <= a or lo >= b_ + u(0.21)) for a, b_ in used)
        for net in sorted(spans, key=lambda k: spans[k][0]):
            k = 0
            while True:
                if k == len(tracks):
                    tracks.append([])
                neighbours = [o for o, j in assign.items() if abs(j - k) == 1 and o == twin(net)]
                if not overlaps(spans[net], tracks[k]) and not any(overlaps(spans[net], [spans[o]]) for o in neighbours):
                    tracks[k].append(spans[net])
                    assign[net] = k
                    break
                k += 1
        info["tracks"][side] = len(tracks)
        for net, k in assign.items():
            ty = edge + sign * (FIRST_TRACK + k * TRACK)
            lo, hi = spans[net]
            trunk = db.Box(lo, ty - TRUNK_W // 2, hi, ty + TRUNK_W // 2)
            top.shapes(L("Metal4")).insert(trunk)
            top.shapes(L("Metal4.text")).insert(db.Text(net, db.Trans(lo + LAND, ty)))
            for px, py in nets[net]:
                y1, y2 = sorted((py - sign * LAND, ty + sign * LAND))
                top.shapes(L("Metal3")).insert(db.Box(px - TRUNK_W // 2, y1, px + TRUNK_W // 2, y2))   # on the cell's pin pad
                top.shapes(L("Via3")).insert(db.Box(px - HV, ty - HV, px + HV, ty + HV))
            if net in ext:
                # the port: a Via3 at the trunk's outer end onto a Metal3 pin (0.72 um, inwards),
                # where a block-level router (the die's) continues on Metal3
                xe = ext[net]
                x1, x2 = (xe - LAND, xe - LAND + u(0.72)) if xe < 0 else (xe + LAND - u(0.72), xe + LAND)
                pin = db.Box(x1, ty - TRUNK_W // 2, x2, ty + TRUNK_W // 2)
                top.shapes(L("Via3")).insert(db.Box(xe - HV, ty - HV, xe + HV, ty + HV))
                top.shapes(L("Metal3")).insert(pin)
                top.shapes(L("Metal3.pin")).insert(pin)
                top.shapes(L("Metal3.text")).insert(db.Text(net, db.Trans(xe, ty)))
                pins_at[net] = pin
    # top-level labels for the rails and the phases (at the row's left end)
    hw = u(T.PHASE_TRACK_WIDTH) // 2
    for ph, y in T.PHASE_TRACK_Y.items():
        top.shapes(L(T.PHASE_TRACK_LAYER + ".text")).insert(db.Text(ph, db.Trans(u(0.3), u(y))))
        top.shapes(L(T.PHASE_TRACK_LAYER + ".pin")).insert(db.Box(0, u(y) - hw, u(0.6), u(y) + hw))
    rw = u(T.RAIL_WIDTH) // 2
    for net, y in (("VSS", 0), ("VDD", H)):
        top.shapes(L("Metal1.text")).insert(db.Text(net, db.Trans(u(0.3), y)))
        top.shapes(L("Metal1.pin")).insert(db.Box(0, y - rw, u(0.6), y + rw))
    path = build_dir("chain") / f"{name}.gds"
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    opts.gds2_write_timestamps = False   # byte-reproducible GDS
    ly.write(str(path), opts)
    bb = top.bbox()
    info.update({"height_um": bb.height() / 1000, "area_um2": round(bb.width() * bb.height() / 1e6, 1),
                 "boxes": len(boxes), "devices": sum(built[b.cell].n_devices for b in boxes), "stages": n,
                 "ffe": 2 * n / 8})
    return path, name, info


# ----------------------------------------------------------------------------- simulation
@dataclass
class ChainRun:
    bits: list
    out: list                 # decoded output bits ('0', '1' or 'X')
    volts: list               # (n, p, bn, bp) at each sample
    corner: str
    temp: float
    stages: int
    t_ramp: float
    period: float
    seconds: float
    wave: object = None

    hold: list = None         # (box, bit index, wire, volts) of every swing/hold violation
    offset: float = 0.0       # lead periods before the data (the stepwise driver's start), s

    @property
    def ok(self):
        return "".join(map(str, self.bits)) == "".join(self.out) and not self.hold

    def table(self):
        a, b = "".join(map(str, self.bits)), "".join(self.out)
        lat = (self.stages - 1) / 4
        lines = [f"chain {self.stages} stages, {self.corner} {self.temp:g} C, ramp {self.t_ramp * 1e9:g} ns, "
                 f"period {self.period * 1e9:g} ns; latency: bit k leaves F{self.stages} {lat:g} periods after F1 "
                 f"captured it",
                 f"in : {a}", f"out: {b}",
                 "     " + "".join(" " if x == y else "^" for x, y in zip(a, b)),
                 f"swing/hold: {len(self.hold or [])} violations in {2 * self.stages} boxes"
                 + "".join(f"\n  {bx} bit {k}: {wire} at {v:.3f} V" for bx, k, wire, v in (self.hold or [])[:8]),
                 f"{'PASS' if self.ok else 'FAIL'}: {sum(x != y for x, y in zip(a, b))} of {len(a)} bits differ"
                 f" ({self.seconds:.0f} s of ngspice)"]
        return "\n".join(lines)


def extract(n: int, gds=None):
    from . import sim
    name = f"gr_chain{n}"
    if gds is None:
        gds, name, _ = build(n)
    return sim.pex_netlist(name, gds)


def _x0_pwl(bits, tr, P, vdd, active_high, offset=0.0):
    """One input wire: follows the phase pair of a virtual stage 0 (top rail R[3] = PHI2B) in each
    bit window where it is active, and rests otherwise (n wires at 0, p wires at VDD)."""
    rest, act = (0.0, vdd) if active_high else (vdd, 0.0)
    pts = [(0.0, rest)]
    for k, on in enumerate(bits):
        if not on:
            continue
        t0 = offset + P + k * P - P / 4
        pts += [(t0, rest), (t0 + tr, act), (t0 + P / 2, act), (t0 + P / 2 + tr, rest)]
    return "PWL(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in pts) + ")"


DEFAULT_RAMP = 10e-9   # the chain holds every idle wire within 5 % from here up (see reports/chain.md)


def bench(bits, stages, t_ramp, netlist, model_lines, temp, phases=None, lead=0, tail=1, options=""):
    """The chain bench without analysis: (deck lines, vectors to save, t_stop, step, period).
    model_lines: the .lib/.include lines of the device models (a corner, or a Monte Carlo section).
    phases: None for ideal ramp sources, or a callable (P, t_ramp, t_stop) -> (deck lines that drive
    PHI1..PHI2B, vectors to save) such as the stepwise driver's (gilt_ramp/driver.py); lead: whole
    periods before the first bit (the driver's tanks settle); tail: periods after the last bit
    leaves; options: added to the .option line."""
    name = f"gr_chain{stages}"
    pins = sim.subckt_pins(netlist, name)
    th = t_ramp / 4
    P = 4 * (t_ramp + th)
    vdd = T.VDD
    lines = [f"* gilt-ramp chain bench: {stages} stages, {temp} C, ramp {t_ramp}", *model_lines,
             f".include {netlist}", f".temp {temp}", f".option method=gear reltol=1e-4 {options}".strip(),
             f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    pw = P / 2 - t_ramp
    off = lead * P
    t_stop = off + P + len(bits) * P + (stages - 1) * P / 4 + tail * P
    phase_save = []
    if phases is None:
        for k, ph in enumerate(("PHI1", "PHI2")):
            d = P + k * P / 4
            lines.append(f"V{ph} {ph} 0 PULSE(0 {vdd} {d:.5e} {t_ramp:.5e} {t_ramp:.5e} {pw:.5e} {P:.5e})")
            lines.append(f"V{ph}B {ph}B 0 PULSE({vdd} 0 {d:.5e} {t_ramp:.5e} {t_ramp:.5e} {pw:.5e} {P:.5e})")
    else:
        plines, phase_save = phases(P, t_ramp, t_stop)
        lines += plines
    for w, hi, src in (("n", True, bits), ("p", False, bits), ("bn", True, [1 - b for b in bits]),
                       ("bp", False, [1 - b for b in bits])):
        lines.append(f"Vx0_{w} x0_{w} 0 {_x0_pwl(src, t_ramp, P, vdd, hi, off)}")
    lines.append(f"Xchain {' '.join(pins)} {name}")
    # start-up: every box output at its idle level
    ic = []
    for j in range(1, stages + 1):
        for net in (f"x{j}", f"y{j}") + (("z",) if j == stages and _has_sink(stages) else ()):
            pre = "" if net == f"x{stages}" else "xchain."      # inner nets live inside the subckt
            ic += [f"v({pre}{net}_n)=0", f"v({pre}{net}_bn)=0", f"v({pre}{net}_p)={vdd}", f"v({pre}{net}_bp)={vdd}"]
    lines.append(".ic " + " ".join(ic))
    xo = f"x{stages}"
    inner = [f"v(xchain.{net}_{w})" for j in range(1, stages + 1) for net in (f"x{j}", f"y{j}") for w in WIRES
             if net != xo] + ([f"v(xchain.z_{w})" for w in WIRES] if _has_sink(stages) else [])
    save = [f"v({xo}_{w})" for w in WIRES] + ["v(phi1)", "v(phi2)", "v(phi1b)", "v(phi2b)", "v(x0_n)", "v(x0_bn)"] + \
           [f"i(v{p})" for p in (("phi1", "phi2", "phi1b", "phi2b", "vdd") if phases is None else ("vdd",))] + \
           inner + list(phase_save)
    return lines, save, t_stop, t_ramp / 25, P


def simulate(bits, corner="tt", temp=27, stages=8, t_ramp=DEFAULT_RAMP, netlist=None, tag="", plot=False,
             extra_lines=(), extra_save=(), phases=None, lead=0, tail=1, options=""):
    """extra_lines go into the deck before .tran, extra_save are written with the waveform
    (gilt_ramp/energy.py: power sensors and their integrators); phases, lead, tail, options: see bench()
    (the stepwise driver, gilt_ramp/driver.py)."""
    temp = sim.check_corner_temp(corner, temp)
    netlist = netlist or extract(stages)
    folder = fresh_run_dir(BUILD / "sim" / f"chain{stages}_{corner}_{temp:g}_{t_ramp * 1e9:g}ns{tag}")
    models = [f".lib {sim.pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {sim.CORNERS[corner]}"]
    lines, save, t_stop, step, P = bench(bits, stages, t_ramp, netlist, models, temp, phases, lead, tail, options)
    off = lead * P
    save = save + list(extra_save)
    out = folder / "wave.txt"
    lines += list(extra_lines)
    lines += [f".tran {step:.4e} {t_stop:.5e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {out} {' '.join(save)}",
              "quit", ".endc", ".end"]
    deck = folder / "chain.cir"
    deck.write_text("\n".join(lines) + "\n")
    secs = sim.run_ngspice(deck)
    run = evaluate(bits, sim.read_wave(out), corner, temp, stages, t_ramp, secs, offset=off)
    if plot:
        run.png = plot_run(run, folder / "chain.png")
    return run


def evaluate(bits, w, corner, temp, stages, t_ramp, secs=0.0, offset=0.0):
    """Judge one waveform of the bench: the output stream and the swing/hold rule (offset: the time
    the data starts late, lead periods of the stepwise driver)."""
    import numpy as np
    t = w["time"]
    th = t_ramp / 4
    P = 4 * (t_ramp + th)
    vdd = T.VDD
    xo = f"x{stages}"
    outs, volts = [], []
    band = sim.SWING * vdd
    for k in range(len(bits)):
        ts = offset + P + k * P + (stages - 1) * P / 4 + P / 2 - th * 0.1
        i = min(int(np.searchsorted(t, ts)), len(t) - 1)
        v = tuple(float(w[f"v({xo}_{x})"][i]) for x in ("n", "p", "bn", "bp"))
        n, p, bn, bp = v
        one = n >= vdd - band and p <= band and bn <= band and bp >= vdd - band
        zero = bn >= vdd - band and bp <= band and n <= band and p >= vdd - band
        outs.append("1" if one else "0" if zero else "X")
        volts.append(v)
    run = ChainRun(list(bits), outs, volts, corner, temp, stages, t_ramp, P, secs, w, offset=offset)
    run.hold = hold_violations(run, w, t, th)
    return run


def _has_sink(stages):
    return any(b.name == "S" for b in topology(stages))


def hold_violations(run, w, t, th):
    """Every box, every bit: over its SET window (top rail up, until it starts down) the two wires
    it does not drive must stay within 5 % of VDD of rest on the side of their gates' threshold
    (n wire <= 5 %, p wire >= 95 %: an idle gate stays off), and the two it drives must end within
    5 % of their rail. The chain output x_N is judged the same way by the sampler."""
    return [(box, k, wire, v) for box, k, wire, v, margin in hold_margins(run, w, t, th) if margin < 0]


def hold_margins(run, w, t, th):
    """The rule of hold_violations() as margins: (box, bit index, wire, volts, margin in V) for every
    wire judged; margin = distance from the 5 % limit (negative: broken)."""
    vdd, band, P, tr = T.VDD, sim.SWING * T.VDD, run.period, run.t_ramp
    out = []
    boxes = [((f"F{j}", f"x{j}", j - 1), (f"I{j}", f"y{j}", j)) for j in range(1, run.stages + 1)]
    if _has_sink(run.stages) and "v(xchain.z_n)" in w:      # a wave of a chain built without the sink: none
        boxes.append((("S", "z", run.stages + 1),))
    for group in boxes:
        for box, net, lag in group:
            key = (lambda x: f"v({net}_{x})") if net == f"x{run.stages}" else (lambda x: f"v(xchain.{net}_{x})")
            for k, b in enumerate(run.bits):
                t0 = run.offset + P + k * P + lag * P / 4
                if t0 + P / 2 > t[-1]:
                    break
                m = (t >= t0 + tr) & (t <= t0 + P / 2 - th * 0.1)
                if not m.any():
                    continue
                idle_n, idle_p, drv_n, drv_p = (("bn", "bp", "n", "p") if b else ("n", "p", "bn", "bp"))
                vn, vp = float(w[key(idle_n)][m].max()), float(w[key(idle_p)][m].min())
                out.append((box, k, f"{net}_{idle_n} (idle)", vn, band - vn))
                out.append((box, k, f"{net}_{idle_p} (idle)", vp, vp - (vdd - band)))
                en, ep = float(w[key(drv_n)][m][-1]), float(w[key(drv_p)][m][-1])
                out.append((box, k, f"{net}_{drv_n} (driven)", en, en - (vdd - band)))
                out.append((box, k, f"{net}_{drv_p} (driven)", ep, band - ep))
    return out


def plot_run(run: ChainRun, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    w, xo = run.wave, f"x{run.stages}"
    t = w["time"] * 1e9
    fig, ax = plt.subplots(3, 1, figsize=(12, 7), sharex=True)
    for ph in ("phi1", "phi2", "phi1b", "phi2b"):
        ax[0].plot(t, w[f"v({ph})"], label=ph.upper())
    ax[0].set_ylabel("phases (V)")
    ax[1].plot(t, w["v(x0_n)"], label="x0_n (in, true)")
    ax[1].plot(t, w["v(x0_bn)"], label="x0_bn (in, complement)")
    ax[1].set_ylabel("input (V)")
    for x in ("n", "bn", "p", "bp"):
        ax[2].plot(t, w[f"v({xo}_{x})"], label=f"{xo}_{x}")
    ax[2].set_ylabel("output (V)")
    ax[2].set_xlabel("time (ns)")
    for a in ax:
        a.legend(loc="upper right", fontsize=7, ncol=4)
        a.grid(alpha=0.3)
    fig.suptitle(f"gr_chain{run.stages}: {run.corner} {run.temp:g} C, ramp {run.t_ramp * 1e9:g} ns  in {''.join(map(str, run.bits))}  out {''.join(run.out)}",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def check_layout(n: int = 8):
    """Kit DRC, the kit's antenna deck and both LVS of the chain against its topology netlist; returns (gds, {check: Result})."""
    from . import checks
    gds, name, info = build(n)
    cdl = schematic(n)
    res = {"drc": checks.drc(gds, build_dir("chain", f"drc{n}"), name, mp=2),
           "antenna": checks.antenna(gds, build_dir("chain") / f"antenna{n}", name),
           "lvs_klayout": checks.lvs_klayout(gds, cdl, name, build_dir("chain", f"lvs_kl{n}")),
           "lvs_netgen": checks.lvs_netgen(gds, cdl, name, build_dir("chain", f"lvs_ng{n}"))}
    return gds, res, info


def picture(n: int = 8):
    gds, name, info = build(n)
    return library.layout_png(gds, name, 2400)


# reports/chain.md: written by `make chain` (every stream of tests/cases at REPORT_TEMPS, tt, 8 stages);
# tests/test_chain.py compares its rows at the points CI simulates, and its layout lines, with CI's own.
REPORT = REPO / "reports" / "chain.md"
REPORT_TEMPS = (-40.0, 27.0, 125.0)
REPORT_COMMAND = ("make chain", "python -m gilt_ramp.chainrun --temps -40 27 125 --report")


def report_head(layout, info):
    """The report's lines above its table of runs (the layout's figures and checks)."""
    return ["# gilt-ramp CRL shift register (gr_chain)", "",
            f"Generated by `{REPORT_COMMAND[0]}` (`{REPORT_COMMAND[1]}`): the layout's checks and every stream of "
            f"tests/cases at tt {', '.join(f'{t:g}' for t in REPORT_TEMPS)} C.", "",
            f"Younis-Knight pipeline, {info['stages']} stages (F_j and F_j^-1 a stage), ended by the sink box "
            f"gr_crlsink (I_N resets from the sink's output; the sink clears itself between its RESET and next "
            f"SET), {info['boxes']} boxes, {info['devices']} devices, one row of abutted compact cells with "
            f"Metal4 channels above (p wires) and below (n wires), reached through the cells' Metal3 pin pads.", "",
            f"- area: {info['width_um']:.2f} x {info['height_um']:.2f} um = {info['area_um2']} um2 "
            f"({info['tracks']['n']} + {info['tracks']['p']} channel tracks); {info['area_um2'] / info['ffe']:.1f} um2 "
            f"per flip-flop equivalent (8 boxes; {info['ffe']:g} in this chain, the sink included in the area)",
            f"- latency: bit k leaves F_N (N-1)/4 periods after F1 captured it ({(info['stages'] - 1) / 4:g} "
            "periods for N = 8); the input is a virtual stage 0 on PHI2B/PHI2",
            "- layout: " + ", ".join(f"{k} {'pass' if r.ok else 'FAIL'} ({r.detail})" for k, r in layout.items())]


def report_row(tag, r):
    """A run's row; the last column (ngspice seconds) changes from run to run."""
    return (f"| {tag} | {len(r.bits)} | {r.corner} | {r.temp:g} | {r.t_ramp * 1e9:g} | "
            f"{'pass' if r.ok else 'FAIL'} | {len(r.hold or [])} | {r.seconds:.0f} |")


def report_problems(text, layout, info, runs) -> list:
    """reports/chain.md against CI's own results: its lines above the table are report_head()'s for
    the layout CI checked; its table holds one row for every stream of tests/cases at every REPORT_TEMPS
    point; each row of a run CI made (runs: [(stream, ChainSim)]) is that run's, but for the ngspice
    seconds."""
    probs = []
    head = report_head(layout, info)
    lines = text.splitlines()
    if lines[:len(head)] != head:
        k = next(i for i, (a, b) in enumerate(zip(lines + [""] * len(head), head)) if a != b)
        probs.append(f"reports/chain.md line {k + 1}: the report says {lines[k] if k < len(lines) else ''!r}, "
                     f"this layout {head[k]!r}")
    rows = {}
    for line in lines:
        m = re.match(r"^\| (\w+) \| \d+ \| (\w+) \| (-?[\d.]+) \|", line)
        if m and m.group(2) in ("tt", "ss", "ff", "sf", "fs"):
            key = (m.group(1), float(m.group(3)))
            if key in rows:
                probs.append(f"reports/chain.md: two rows {key[0]} {key[1]:g} C")
            rows[key] = line
    streams = sorted(p.stem for p in (REPO / "tests" / "cases").glob("*.bits"))
    want = {(s_, t) for s_ in streams for t in REPORT_TEMPS}
    for s_, t in sorted(want - set(rows)):
        probs.append(f"reports/chain.md: no row {s_} {t:g} C")
    for s_, t in sorted(set(rows) - want):
        probs.append(f"reports/chain.md: a row {s_} {t:g} C that `{REPORT_COMMAND[0]}` does not run")
    for name, r in runs:
        got = rows.get((name, float(r.temp)))
        want_row = report_row(name, r)
        if got is not None and got.rsplit("|", 2)[0] != want_row.rsplit("|", 2)[0]:
            probs.append(f"reports/chain.md: the report says {got!r}, this run {want_row!r} (seconds aside)")
    return probs


def report(runs, layout, info, path=None):
    path = path or REPORT
    lines = report_head(layout, info)
    lines += ["", "Simulated on the Magic-extracted chain (coupling C, pre_layout=0) in ngspice. A run passes when "
              "the output stream equals the input and no box breaks the swing/hold rule (idle wires within 5 % of "
              "rest towards their gates' threshold over each SET window, driven wires within 5 % of the rail).", "",
              "| stream | bits | corner | T C | ramp ns | result | hold violations | ngspice s |",
              "|---|---|---|---|---|---|---|---|"]
    for tag, r in runs:
        lines.append(report_row(tag, r))
    lines += ["", "Ramp time: the default is 10 ns (at 1 ns the first generation kept its bits but broke the "
              "5 % hold on every box; the table above is the measurement for these cells).",
              "", "Damaged copies (tests/test_chain.py, alternating stream, tt 27 C, 10 ns): (a) F4's input x3 with "
              "its true and complement n wires exchanged: the output bits must differ; (b) F3's NMOS clamp on YB_N "
              "with its gate cut from Y_N: the run must fail (bits or hold rule).",
              "", figures.table({"13.chain_area_ffe": round(info["area_um2"] / info["ffe"], 1)}),
              "", "Picture of the layout: build/pictures/gr_chain8.png; waveforms of the prbs64 run: "
              "build/sim/chain8_tt_27_10ns_prbs64/chain.png (made by `make chain`)."]
    path.write_text("\n".join(lines) + "\n")
    return path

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
from dataclasses import dataclass

import klayout.db as db

from . import cells, library
from . import template as T
from .env import REPO, build_dir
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


END = "sink"     # the end of the pipeline: "sink" (gr_crlsink, issue 13) or "self" (paper fig. 4)


def variant_s(n):
    """The sink after stage n: one phase pair later than I_n."""
    return (n + 1) % 4 + 1


def topology(n: int, end: str = None):
    """The chain's boxes in row order. end="sink": I_N resets from a sink box S (gr_crlsink, SET
    network and clears, no RESET inputs) whose SET input is y_N and whose output is z; end="self":
    I_N resets itself from y_N (fig. 4)."""
    end = end or END
    if n < 1:
        raise ValueError("a chain needs at least one stage")
    if end not in ("sink", "self"):
        raise ValueError(f"unknown chain end '{end}' (sink or self)")
    boxes = []
    for j in range(1, n + 1):
        boxes.append(Box(f"F{j}", f"gr_crlbuf_p{variant_f(j)}", f"x{j - 1}", f"y{j}", f"x{j}"))
        last = f"z" if end == "sink" else f"y{n}"
        boxes.append(Box(f"I{j}", f"gr_crlbuf_p{variant_i(j)}", f"x{j}", f"y{j + 1}" if j < n else last, f"y{j}"))
    if end == "sink":
        boxes.append(Box("S", f"gr_crlsink_p{variant_s(n)}", f"y{n}", None, "z"))
    return boxes


def pin_map(box: Box):
    """{cell pin: chain net wire} for one box."""
    m = {}
    for w, (yo, a, ra) in WIRES.items():
        m[yo] = f"{box.out}_{w}"
        m[a] = f"{box.set_in}_{w}"
        if box.reset_in is not None:
            m[ra] = f"{box.reset_in}_{w}"
    return m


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
    for f in fams:
        lines.append(f".INCLUDE {cells.schematic(f)}")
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


def verilog(n: int, path=None):
    """The chain as a structural Verilog netlist for STA, written from the same topology (no VDD/VSS:
    the Liberty cells have no power pins)."""
    name = f"gr_chain{n}"
    path = path or build_dir("chain") / f"{name}.v"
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
    ly.write(str(path), opts)
    bb = top.bbox()
    info.update({"height_um": bb.height() / 1000, "area_um2": round(bb.width() * bb.height() / 1e6, 1),
                 "boxes": len(boxes), "devices": sum(cells.build(b.cell).n_devices for b in boxes)})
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


def _x0_pwl(bits, tr, P, vdd, active_high):
    """One input wire: follows the phase pair of a virtual stage 0 (top rail R[3] = PHI2B) in each
    bit window where it is active, and rests otherwise (n wires at 0, p wires at VDD)."""
    rest, act = (0.0, vdd) if active_high else (vdd, 0.0)
    pts = [(0.0, rest)]
    for k, on in enumerate(bits):
        if not on:
            continue
        t0 = P + k * P - P / 4
        pts += [(t0, rest), (t0 + tr, act), (t0 + P / 2, act), (t0 + P / 2 + tr, rest)]
    return "PWL(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in pts) + ")"


DEFAULT_RAMP = 10e-9   # the chain holds every idle wire within 5 % from here up (see reports/chain.md)


def simulate(bits, corner="tt", temp=27, stages=8, t_ramp=DEFAULT_RAMP, netlist=None, tag="", plot=False):
    import numpy as np
    from . import sim
    temp = sim.check_corner_temp(corner, temp)
    netlist = netlist or extract(stages)
    name = f"gr_chain{stages}"
    pins = sim.subckt_pins(netlist, name)
    th = t_ramp / 4
    P = 4 * (t_ramp + th)
    vdd = T.VDD
    folder = build_dir("sim", f"chain{stages}_{corner}_{temp:g}_{t_ramp * 1e9:g}ns{tag}")
    lines = [f"* gilt-ramp chain bench: {stages} stages, {corner}, {temp} C, ramp {t_ramp}",
             f".lib {sim.pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {sim.CORNERS[corner]}",
             f".include {netlist}", f".temp {temp}", ".option method=gear reltol=1e-4",
             f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    pw = P / 2 - t_ramp
    for k, ph in enumerate(("PHI1", "PHI2")):
        d = P + k * P / 4
        lines.append(f"V{ph} {ph} 0 PULSE(0 {vdd} {d:.5e} {t_ramp:.5e} {t_ramp:.5e} {pw:.5e} {P:.5e})")
        lines.append(f"V{ph}B {ph}B 0 PULSE({vdd} 0 {d:.5e} {t_ramp:.5e} {t_ramp:.5e} {pw:.5e} {P:.5e})")
    for w, hi, src in (("n", True, bits), ("p", False, bits), ("bn", True, [1 - b for b in bits]),
                       ("bp", False, [1 - b for b in bits])):
        lines.append(f"Vx0_{w} x0_{w} 0 {_x0_pwl(src, t_ramp, P, vdd, hi)}")
    lines.append(f"Xchain {' '.join(pins)} {name}")
    # start-up: every box output at its idle level
    ic = []
    for j in range(1, stages + 1):
        for net in (f"x{j}", f"y{j}") + (("z",) if j == stages and _has_sink(stages) else ()):
            pre = "" if net == f"x{stages}" else "xchain."      # inner nets live inside the subckt
            ic += [f"v({pre}{net}_n)=0", f"v({pre}{net}_bn)=0", f"v({pre}{net}_p)={vdd}", f"v({pre}{net}_bp)={vdd}"]
    lines.append(".ic " + " ".join(ic))
    t_stop = P + len(bits) * P + (stages - 1) * P / 4 + P
    out = folder / "wave.txt"
    xo = f"x{stages}"
    inner = [f"v(xchain.{net}_{w})" for j in range(1, stages + 1) for net in (f"x{j}", f"y{j}") for w in WIRES
             if net != xo] + ([f"v(xchain.z_{w})" for w in WIRES] if _has_sink(stages) else [])
    save = [f"v({xo}_{w})" for w in WIRES] + ["v(phi1)", "v(phi2)", "v(phi1b)", "v(phi2b)", "v(x0_n)", "v(x0_bn)"] + \
           [f"i(v{p})" for p in ("phi1", "phi2", "phi1b", "phi2b", "vdd")] + inner
    lines += [f".tran {t_ramp / 25:.4e} {t_stop:.5e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {out} {' '.join(save)}",
              "quit", ".endc", ".end"]
    deck = folder / "chain.cir"
    deck.write_text("\n".join(lines) + "\n")
    secs = sim.run_ngspice(deck)
    w = sim.read_wave(out)
    t = w["time"]
    outs, volts = [], []
    th = t_ramp / 4
    band = sim.SWING * vdd
    for k in range(len(bits)):
        ts = P + k * P + (stages - 1) * P / 4 + P / 2 - th * 0.1
        i = min(int(np.searchsorted(t, ts)), len(t) - 1)
        v = tuple(float(w[f"v({xo}_{x})"][i]) for x in ("n", "p", "bn", "bp"))
        n, p, bn, bp = v
        one = n >= vdd - band and p <= band and bn <= band and bp >= vdd - band
        zero = bn >= vdd - band and bp <= band and n <= band and p >= vdd - band
        outs.append("1" if one else "0" if zero else "X")
        volts.append(v)
    run = ChainRun(list(bits), outs, volts, corner, temp, stages, t_ramp, P, secs, w)
    run.hold = hold_violations(run, w, t, th)
    if plot:
        run.png = plot_run(run, folder / "chain.png")
    return run


def _has_sink(stages):
    return any(b.name == "S" for b in topology(stages))


def hold_violations(run, w, t, th):
    """Every box, every bit: over its SET window (top rail up, until it starts down) the two wires
    it does not drive must stay within 5 % of VDD of rest on the side of their gates' threshold
    (n wire <= 5 %, p wire >= 95 %: an idle gate stays off), and the two it drives must end within
    5 % of their rail. The chain output x_N is judged the same way by the sampler."""
    import numpy as np
    vdd, band, P, tr = T.VDD, 0.05 * T.VDD, run.period, run.t_ramp
    bad = []
    boxes = [((f"F{j}", f"x{j}", j - 1), (f"I{j}", f"y{j}", j)) for j in range(1, run.stages + 1)]
    if _has_sink(run.stages):
        boxes.append((("S", "z", run.stages + 1),))
    for group in boxes:
        for box, net, lag in group:
            key = (lambda x: f"v({net}_{x})") if net == f"x{run.stages}" else (lambda x: f"v(xchain.{net}_{x})")
            for k, b in enumerate(run.bits):
                t0 = P + k * P + lag * P / 4
                if t0 + P / 2 > t[-1]:
                    break
                m = (t >= t0 + tr) & (t <= t0 + P / 2 - th * 0.1)
                if not m.any():
                    continue
                idle_n, idle_p, drv_n, drv_p = (("bn", "bp", "n", "p") if b else ("n", "p", "bn", "bp"))
                vn, vp = w[key(idle_n)][m], w[key(idle_p)][m]
                if vn.max() > band:
                    bad.append((box, k, f"{net}_{idle_n} (idle)", float(vn.max())))
                if vp.min() < vdd - band:
                    bad.append((box, k, f"{net}_{idle_p} (idle)", float(vp.min())))
                en, ep = w[key(drv_n)][m][-1], w[key(drv_p)][m][-1]
                if en < vdd - band:
                    bad.append((box, k, f"{net}_{drv_n} (driven)", float(en)))
                if ep > band:
                    bad.append((box, k, f"{net}_{drv_p} (driven)", float(ep)))
    return bad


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
    """Kit DRC and both LVS of the chain against its topology netlist; returns (gds, {check: Result})."""
    from . import checks
    gds, name, info = build(n)
    cdl = schematic(n)
    res = {"drc": checks.drc(gds, build_dir("chain", f"drc{n}"), name, mp=2),
           "lvs_klayout": checks.lvs_klayout(gds, cdl, name, build_dir("chain", f"lvs_kl{n}")),
           "lvs_netgen": checks.lvs_netgen(gds, cdl, name, build_dir("chain", f"lvs_ng{n}"))}
    return gds, res, info


def picture(n: int = 8):
    gds, name, info = build(n)
    return library.layout_png(gds, name, 2400)


def report(runs, layout, info, path=None):
    path = path or REPO / "reports" / "chain.md"
    lines = ["# gilt-ramp CRL shift register (gr_chain)", "",
             f"Younis-Knight pipeline, {info['boxes'] // 2} stages (F_j and F_j^-1 a stage, the last inverse box "
             f"resetting itself, fig. 4), {info['boxes']} gr_crlbuf boxes, {info['devices']} devices, one row of "
             f"abutted cells with Metal3/Metal4 channels above (p wires) and below (n wires).", "",
             f"- area: {info['width_um']:.2f} x {info['height_um']:.2f} um = {info['area_um2']} um2 "
             f"({info['tracks']['n']} + {info['tracks']['p']} channel tracks)",
             f"- latency: bit k leaves F_N (N-1)/4 periods after F1 captured it ({(info['boxes'] // 2 - 1) / 4:g} "
             "periods for N = 8); the input is a virtual stage 0 on PHI2B/PHI2",
             "- layout: " + ", ".join(f"{k} {'pass' if r.ok else 'FAIL'} ({r.detail})" for k, r in layout.items()),
             "", "Simulated on the Magic-extracted chain (coupling C, pre_layout=0) in ngspice. A run passes when "
             "the output stream equals the input and no box breaks the swing/hold rule (idle wires within 5 % of "
             "rest towards their gates' threshold over each SET window, driven wires within 5 % of the rail).", "",
             "| stream | bits | corner | T C | ramp ns | result | hold violations | ngspice s |",
             "|---|---|---|---|---|---|---|---|"]
    for tag, r in runs:
        lines.append(f"| {tag} | {len(r.bits)} | {r.corner} | {r.temp:g} | {r.t_ramp * 1e9:g} | "
                     f"{'pass' if r.ok else 'FAIL'} | {len(r.hold or [])} | {r.seconds:.0f} |")
    lines += ["", "Ramp time: the default is 10 ns. At T = 1 ns the bits still come out intact (all streams, "
              "-40/27/125 C were run), but the idle wires of every box are pushed towards threshold during SET "
              "(n wires to ~0.08 V, p wires down to ~0.99 V: 140 hold violations in 16 boxes, alternating, tt 27 C): "
              "1 ns is the non-adiabatic edge of this chain, below the stated 5 % hold.",
              "", "Damaged copies (tests/test_chain.py, alternating stream, tt 27 C, 10 ns): (a) F4's input x3 with "
              "its true and complement n wires exchanged: every output bit X; (b) F3's NMOS clamp on YB_N with its "
              "gate cut from Y_N: bits intact but 8 hold violations (x3_bn idle at 0.18 V), so the run fails.",
              "", "Picture of the layout: build/pictures/gr_chain8.png; waveforms of the prbs64 run: "
              "build/sim/chain8_tt_27_10ns_prbs64/chain.png (made by `make chain`)."]
    path.write_text("\n".join(lines) + "\n")
    return path

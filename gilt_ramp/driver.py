"""The stepwise power-clock driver in ngspice: Magic-extracted switch cells, the kit's cmim tanks,
the Magic-extracted chain (gilt_ramp/chain.py) as the load. Numbers: gilt_ramp/driver_spec.py.

The bench: each line (PHI1, PHI2, PHI1B, PHI2B) has n + 1 extracted switches (driver_spec.SWITCH_CELL)
to VSS, the tanks T1 .. T{n-1} (cap_cmim, driver_spec.TANK_SIDE square, the kit's model) and VDD_DRV;
the start-up string (n equal rppd resistors from VSS to VDD_DRV, its taps switched onto the tanks,
driver_spec "start-up") is on for the first driver_spec.START_CYCLES periods of a run from empty
tanks, while the lines run the normal sequence. The switch enables are the sequencer's outputs as
ideal sources with EDGE rise/fall (the sequencer's own energy is counted apart): the rule of
driver_spec (in each slot the switches of the pair whose quarter it is are off for the non-overlap
time, the other pair's are not touched).

Energy per cycle, one steady-state window of whole periods:
  supply   from VDD_DRV (the only source that pays for the lines);
  gate     of the enables, counted as CMOS drivers would pay it: VDD x the charge each enable
           source sends out (a source taking charge back is not credited);
  chain    the chain's DC supply (wells, clamps);
  leakage  the driver's static draw from VDD_DRV with every line parked (tanks at their levels);
  step     what is left of the driver's loss: supply + chain - (the chain with ideal sources) - leakage.
"""
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import chain, sim
from . import driver_spec as S
from . import template as T
from .env import REPO, build_dir, log, pdk_root

EDGE = 0.1e-9                 # rise/fall of an enable (a sequencer output)
# ngspice options (found on this machine to be what runs through): chgtol=1e-16, a charge tolerance
# 100x tighter than ngspice's default, for every driver run and its ideal-source twin: without it
# ngspice stalls ("timestep too small ... tk1") on a tank node, from preset tanks too; it costs about
# 2x the run time. The one-step driver adds rshunt=1e12 (1 TOhm a node to ground, a few pA): without
# it ngspice stalls on a line switched at once to a rail. KLU (ngspice's KLU sparse solver, as the
# adder's benches use): the same energies to 0.1 % (tt 27 C, transitions stream: supply 182.60 vs 182.61
# fJ, gate drive 378.1 vs 377.9 fJ a cycle), 1.1x faster.
OPTIONS = "chgtol=1e-16 klu"
ONE_STEP_OPTIONS = "chgtol=1e-16 rshunt=1e12"
START_OPTIONS = OPTIONS
WINDOW = 2                    # periods in the energy window


class DriverError(sim.SimError):
    pass


def parse_args(steps, ramp_ns):
    """Command-line strings -> (steps, t_ramp in s); a bad value is one DriverError."""
    try:
        n = int(steps)
    except (TypeError, ValueError):
        raise DriverError(f"--steps '{steps}' is not a whole number")
    try:
        t = float(ramp_ns) * 1e-9
    except (TypeError, ValueError):
        raise DriverError(f"--ramp '{ramp_ns}' is not a number (ns)")
    check_args(n, t)
    return n, t


def check_args(steps, t_ramp):
    if not isinstance(steps, int) or steps < 1:
        raise DriverError(f"--steps {steps}: a whole number >= 1")
    if steps > 1 and steps % 4:
        raise DriverError(f"--steps {steps}: 1 (one-step driver) or a multiple of 4 (whole hold slots)")
    if steps > 64:
        raise DriverError(f"--steps {steps}: at most 64")
    if not (isinstance(t_ramp, (int, float)) and math.isfinite(t_ramp) and 1e-9 <= t_ramp <= 10e-6):
        raise DriverError(f"--ramp {t_ramp * 1e9:g} ns: between 1 ns and 10000 ns")


# ------------------------------------------------------------------------------ schedule
def schedule(n, t_ramp, t_stop):
    """{line: [(t_start, t_end, level, active)]} up to t_stop: from t = 0 each quarter period one pair
    ramps in n steps of t_ramp / n and holds for HOLD_FRACTION x t_ramp (PHI1 up at the start of a
    period), one segment a slot. active: the slot lies in the quarter of the line's pair, whose
    counter the sequencer clocks at the slot's start and whose switches it holds off while CLK is
    low (driver_spec.active_pair). n = 1 (the one-step driver): the step and the hold, one segment each."""
    q = t_ramp * (1 + S.HOLD_FRACTION)
    ts = t_ramp / n
    hold = int(n * S.HOLD_FRACTION) if n >= 4 else 0
    out = {ph: [] for ph in T.PHASES}
    k = 0
    while k * q < t_stop:
        quarter = k % 4
        t0 = k * q
        for ph, q_up in (("PHI1", 0), ("PHI2", 1)):
            rel = (quarter - q_up) % 4
            if rel in (0, 2):               # ramps up (0) or down (2), then holds
                lv = [i + 1 for i in range(n)] if rel == 0 else [n - 1 - i for i in range(n)]
                segs = [(t0 + i * ts, t0 + (i + 1) * ts, lv[i], True) for i in range(n)]
                if hold:
                    segs += [(t0 + t_ramp + i * ts, t0 + t_ramp + (i + 1) * ts, lv[-1], True) for i in range(hold)]
                else:
                    segs += [(t0 + t_ramp, t0 + q, lv[-1], False)]
            else:
                segs = [(t0, t0 + q, n if rel == 1 else 0, False)]
            out[ph] += segs
            out[ph + "B"] += [(a, b, n - lv, act) for a, b, lv, act in segs]
        k += 1
    return out


def enables(n, t_ramp, t_stop, t_no=None):
    """{(line, level): [(t_on, t_off)]}: a switch turns on t_no after its slot begins and off when
    the slot ends, unless the slot is not its pair's (the level is then the one before, and the
    switch stays on through the boundary)."""
    t_no = S.non_overlap() if t_no is None else t_no
    sch = schedule(n, t_ramp, t_stop)
    en = {(ph, j): [] for ph in T.PHASES for j in range(n + 1)}
    for ph, segs in sch.items():
        cur = None
        for a, b, lv, act in segs:
            if cur and cur[2] == lv and not act and abs(cur[1] - a) < 1e-15:
                cur = (cur[0], b, lv)
                continue
            if cur:
                en[(ph, cur[2])].append((cur[0], cur[1]))
            cur = (a + t_no, b, lv)
        en[(ph, cur[2])].append((cur[0], cur[1]))
    return en


def pwl(intervals, t_stop, on_v, off_v):
    """A source at on_v over each interval (rising/falling in EDGE after the interval's ends), off_v elsewhere."""
    pts = [(0.0, off_v)]
    for a, b in sorted(intervals):
        if a <= 0:
            pts = [(0.0, on_v)]
        elif a < t_stop:
            pts += [(a, off_v), (a + EDGE, on_v)]
        else:
            break
        if b < t_stop:
            pts += [(b, on_v), (b + EDGE, off_v)]
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")"


# ------------------------------------------------------------------------------ deck
@dataclass
class Damage:
    """A damaged copy: a tank left out (its node only the switches' diffusion), or two enable
    pairs exchanged (crossed control wires)."""
    no_tank: int = None
    swap: tuple = None            # ((line, level), (line, level))
    no_resistor: int = None       # a resistor of the start-up string left out (its taps float apart)


def node(level, n):
    return "0" if level == 0 else ("VDRV" if level == n else f"TK{level}")


RES_CORNERS = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs", "sf": "res_typ", "fs": "res_typ"}


def divider_lines(netlist: Path, n, t_stop, start_periods, t_ramp, corner="tt", damage: Damage = None):
    """The start-up string (cells/drv_divider): n equal resistors (the kit's rppd model at the drawn
    driver_spec.DIV_W x DIV_L, the corner's sheet resistance) from node D0 to Dn, and n + 1 switches
    (the extracted DIV_SWITCH) joining D0 to VSS, Dk to tank k and Dn to VDD_DRV while the
    sequencer's `start` is high (EN_N = START, EN_P = START_B): the first start_periods periods."""
    pins = sim.subckt_pins(netlist, S.DIV_SWITCH)
    vdd = T.VDD
    t_off = start_periods * S.period(t_ramp)
    on = [(0.0, t_off)] if start_periods else []
    lines = [f".lib {pdk_root() / 'libs.tech/ngspice/models/cornerRES.lib'} {RES_CORNERS[corner]}",
             f"VSTART START 0 {pwl(on, t_stop, vdd, 0.0)}", f"VSTARTB STARTB 0 {pwl(on, t_stop, 0.0, vdd)}"]
    for k in range(n):
        if damage and damage.no_resistor == k + 1:
            continue
        lines.append(f"XRD{k + 1} D{k} D{k + 1} VSS {S.DIV_DEVICE} w={S.DIV_W:g}e-6 l={S.DIV_L:g}e-6")
    for k in range(n + 1):
        conn = {"A": f"D{k}", "B": node(k, n), "EN_N": "START", "EN_P": "STARTB", "VDD": "VDD", "VSS": "VSS"}
        lines.append(f"XSD{k} {' '.join(conn.get(p, 'VSS') for p in pins)} {S.DIV_SWITCH}")
    return lines


def driver_lines(netlist: Path, n, t_ramp, t_stop, start_periods=0, tanks_preset=False, damage: Damage = None,
                 park=None, corner="tt"):
    """Deck lines of the driver: supply, tanks, start-up string, switches, enable sources.
    start_periods: periods from t = 0 with the start-up string on (the sequencer's `start`; the
    lines run the normal sequence throughout); park: {line: level} to hold every line on one level
    (the leakage run)."""
    cell = S.SWITCH_CELL
    pins = sim.subckt_pins(netlist, cell)
    vdd = T.VDD
    lines = [f".include {netlist}",
             f".lib {pdk_root() / 'libs.tech/ngspice/models/cornerCAP.lib'} cap_typ",
             f"VVDRV VDRV 0 {vdd}"]
    ic = []
    for k in range(1, n):
        if damage and damage.no_tank == k:
            continue
        # the kit's cmim model (cmim_core: area and perimeter terms, corner parameter cap_carea) with
        # 1 Ohm in series instead of the subcircuit's 55 mOhm: the 55 mOhm's 0.3 fs time constant
        # with a 5 pF tank stalls ngspice's step control ("timestep too small ... tk1"); 1 Ohm (5 ps)
        # does not, and dissipates < 1e-3 fJ a cycle at the switches' currents
        lines.append(f"RT{k} TK{k} TKC{k} 1")
        lines.append(f"CT{k} TKC{k} 0 cmim_core l={S.TANK_SIDE:g} w={S.TANK_SIDE:g} scale=1")
        ic += [f"v(TK{k})={S.tank_level(k, n) if tanks_preset else 0.0:.4g}",
               f"v(TKC{k})={S.tank_level(k, n) if tanks_preset else 0.0:.4g}"]
    if damage and damage.no_tank:
        # the node stays (switch diffusions), a small cap to ground keeps it defined
        lines.append(f"CTK{damage.no_tank} TK{damage.no_tank} 0 1f")
    if n > 1:
        lines += divider_lines(netlist, n, t_stop, start_periods, t_ramp, corner, damage)
    en = enables(n, t_ramp, t_stop)
    if park is not None:
        en = {key: ([(0.0, t_stop + 1)] if park.get(key[0]) == key[1] else []) for key in en}
    if damage and damage.swap:
        a, b = damage.swap
        en[a], en[b] = en[b], en[a]

    def inst(name, a, b, en_n, en_p):
        conn = {"A": a, "B": b, "EN_N": en_n, "EN_P": en_p, "VDD": "VDD", "VSS": "VSS"}
        return f"X{name} {' '.join(conn.get(p, 'VSS') for p in pins)} {cell}"
    gate_srcs = []
    for (ph, j), iv in sorted(en.items()):
        tag = f"{ph}_{j}"
        lines.append(f"VEN{tag} EN{tag} 0 {pwl(iv, t_stop, vdd, 0.0)}")
        lines.append(f"VENB{tag} ENB{tag} 0 {pwl(iv, t_stop, 0.0, vdd)}")
        lines.append(inst(f"S{tag}", ph, node(j, n), f"EN{tag}", f"ENB{tag}"))
        gate_srcs += [f"ven{tag}".lower(), f"venb{tag}".lower()]
    if ic:
        lines.append(".ic " + " ".join(ic))
    save = ["i(vvdrv)"] + [f"i({s})" for s in gate_srcs] + [f"v(tk{k})" for k in range(1, n)]
    return lines, save, gate_srcs


# ------------------------------------------------------------------------------ runs
@dataclass
class DriverRun:
    steps: int
    t_ramp: float
    corner: str
    temp: float
    chain: object                 # chain.ChainRun
    energy: dict = field(default_factory=dict)
    tanks: dict = field(default_factory=dict)     # level -> volts at the end of each period
    damage: Damage = None

    @property
    def ok(self):
        return self.chain.ok


def switch_netlist():
    return sim.pex_netlist(S.SWITCH_CELL)


def run(bits, steps=S.N_STEPS, t_ramp=S.T_RAMP, corner="tt", temp=27, stages=8, lead=1, tanks_preset=True,
        start=None, damage: Damage = None, tag="", chain_net=None, sw_net=None, plot=False):
    """The chain driven by the stepwise driver on a bit stream."""
    check_args(steps, t_ramp)
    temp = sim.check_corner_temp(corner, temp)
    sw_net = sw_net or switch_netlist()
    chain_net = chain_net or chain.extract(stages)
    start = (not tanks_preset) if start is None else start
    if start and steps > 1 and lead < S.START_CYCLES:
        raise DriverError(f"a run from empty tanks needs lead >= START_CYCLES ({S.START_CYCLES}) periods before the data")
    saved = {}

    def phases(P, tr, t_stop):
        lines, save, gates = driver_lines(sw_net, steps, tr, t_stop, start_periods=S.START_CYCLES if start and steps > 1
                                          else 0, tanks_preset=tanks_preset, damage=damage, corner=corner)
        saved["gates"] = gates
        return lines, save
    dtag = f"_drv{steps}{tag}"
    opts = START_OPTIONS if start and steps > 1 else ONE_STEP_OPTIONS if steps == 1 else OPTIONS
    try:
        r = chain.simulate(bits, corner, temp, stages, t_ramp, netlist=chain_net, tag=dtag, phases=phases, lead=lead,
                           plot=plot, options=opts)
    except sim.SimError as e:
        if "aborted" not in str(e) or "klu" not in opts.split():
            raise
        # ngspice gave up on a tank node ("timestep too small"): the same run once more on its default
        # sparse solver, which takes other steps (seen once: the 400 ns ramp at tt 27 C)
        log(f"driver: {dtag} {corner} {temp:g} C aborted with KLU; again on the default solver")
        r = chain.simulate(bits, corner, temp, stages, t_ramp, netlist=chain_net, tag=dtag, phases=phases, lead=lead,
                           plot=plot, options=" ".join(o for o in opts.split() if o != "klu"))
    out = DriverRun(steps, t_ramp, corner, temp, r, damage=damage)
    out.energy = _energy(r, saved["gates"])
    w, t, P = r.wave, r.wave["time"], r.period
    for k in range(1, steps):
        key = f"v(tk{k})"
        out.tanks[k] = [float(w[key][min(int(_np().searchsorted(t, m * P)), len(t) - 1)])
                        for m in range(1, int(t[-1] / P) + 1)]
    return out


def _np():
    import numpy as np
    return np


def _integ(y, x):
    np = _np()
    return float(np.trapezoid(y, x) if hasattr(np, "trapezoid") else np.trapz(y, x))


def _energy(r, gates):
    """Energy of one window of WINDOW whole periods ending one period before the run ends."""
    np = _np()
    w, t, P = r.wave, r.wave["time"], r.period
    m_end = int(t[-1] / P) - 1
    a, b = (m_end - WINDOW) * P, m_end * P
    sel = (t >= a) & (t <= b)
    vdd = T.VDD
    supply = _integ(-vdd * w["i(vvdrv)"][sel], t[sel]) / WINDOW
    gate = sum(_integ(vdd * np.maximum(-w[f"i({g})"][sel], 0.0), t[sel]) for g in gates) / WINDOW
    chain_dc = _integ(-vdd * w["i(vvdd)"][sel], t[sel]) / WINDOW
    # energy the tanks stored (+) or gave up (-) over the window: a ladder still settling (a damaged
    # copy) pays part of its loss from the tanks; "net" is what VDD_DRV would pay in steady state
    ia, ib = int(np.searchsorted(t, a)), min(int(np.searchsorted(t, b)), len(t) - 1)
    keys = [k for k in w if k.startswith("v(tk")]
    tanks = sum(0.5 * S.tank_c() * (w[k][ib] ** 2 - w[k][ia] ** 2) for k in keys) / WINDOW
    return {"supply": supply, "gate": gate, "chain_dc": chain_dc, "tanks": float(tanks),
            "net": supply - float(tanks), "window": (a, b)}


def ideal_energy(t_ramp, corner="tt", temp=27, stages=8, chain_net=None, bits=None):
    """The chain with ideal ramp sources, same window rule: sources' net energy + DC supply."""
    bits = bits or [k % 2 for k in range(8)]
    r = chain.simulate(bits, corner, temp, stages, t_ramp, netlist=chain_net, tag="_ideal", options=OPTIONS)
    w, t, P = r.wave, r.wave["time"], r.period
    m_end = int(t[-1] / P) - 1
    a, b = (m_end - WINDOW) * P, m_end * P
    sel = (t >= a) & (t <= b)
    p = sum(-w[f"v({ph})"] * w[f"i(v{ph})"] for ph in ("phi1", "phi2", "phi1b", "phi2b")) - T.VDD * w["i(vvdd)"]
    return _integ(p[sel], t[sel]) / WINDOW, r


def leakage(steps, t_ramp, corner="tt", temp=27, sw_net=None):
    """The driver alone, every line parked on VSS or VDD_DRV as at the start of a period, tanks at
    their levels: its static draw from VDD_DRV over one period (after 1 us to settle)."""
    temp = sim.check_corner_temp(corner, temp)
    sw_net = sw_net or switch_netlist()
    folder = build_dir("sim", f"driver_leak_{steps}_{corner}_{temp:g}")
    park = {"PHI1": 0, "PHI2": 0, "PHI1B": steps, "PHI2B": steps}
    t_stop = 2e-6
    lines, save, gates = driver_lines(sw_net, steps, t_ramp, t_stop, tanks_preset=True, park=park, corner=corner)
    deck = [f"* driver leakage {steps} {corner} {temp}",
            f".lib {pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {sim.CORNERS[corner]}",
            f".temp {temp}", "VVDD VDD 0 " + str(T.VDD), "VVSS VSS 0 0"] + lines
    for ph in T.PHASES:
        deck.append(f"CL{ph} {ph} 0 {S.C_LINE}")
    out = folder / "leak.txt"
    deck += [f".tran 1n {t_stop:.3e}", ".control", "set wr_singlescale", "run", f"wrdata {out} i(vvdrv) i(vvdd)",
             "quit", ".endc", ".end"]
    p = folder / "leak.cir"
    p.write_text("\n".join(deck) + "\n")
    sim.run_ngspice(p)
    np = _np()
    d = np.loadtxt(out)
    i_drv = -float(d[-1, 1])
    i_dd = -float(d[-1, 2])
    return (i_drv + i_dd) * T.VDD * S.period(t_ramp)


def settle_cycles(tanks, n, tol=S.SETTLE_TOL):
    """First period after which every tank stays within tol x VDD / N of k VDD / N (None if never)."""
    band = tol * T.VDD / n
    per = len(next(iter(tanks.values())))
    for m in range(per):
        if all(abs(v[i] - S.tank_level(k, n)) <= band for k, v in tanks.items() for i in range(m, per)):
            return m + 1
    return None


# ------------------------------------------------------------------------------ the energy table
STREAM = [k % 2 for k in range(8)]     # alternating: every box switches every period


def ff_per_cycle(stages):
    """Flip-flop equivalents of a chain: a flop holds a bit one period, four CRL stages do (energy.py)."""
    return stages / 4


def table(steps=S.N_STEPS, t_ramp=S.T_RAMP, corner="tt", temp=27, stages=8, jobs=2, seq_energy=None,
          static=None):
    """One run, side by side: ideal ramp sources, this driver, the one-step driver; the driver's
    loss split. Returns a dict (see format_table)."""
    from concurrent.futures import ThreadPoolExecutor
    check_args(steps, t_ramp)
    temp = sim.check_corner_temp(corner, temp)
    sw = switch_netlist()
    cn = chain.extract(stages)
    log(f"driver: N = {steps}, ramp {t_ramp * 1e9:g} ns, {corner} {temp:g} C: ideal, stepwise, one-step, leakage")
    jobs_ = {
        "ideal": lambda: ideal_energy(t_ramp, corner, temp, stages, cn, STREAM),
        "step": lambda: run(STREAM, steps, t_ramp, corner, temp, stages, chain_net=cn, sw_net=sw),
        "one": lambda: run(STREAM, 1, t_ramp, corner, temp, stages, chain_net=cn, sw_net=sw),
        "leak": lambda: leakage(steps, t_ramp, corner, temp, sw),
    }
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {k: pool.submit(f) for k, f in jobs_.items()}
        res = {k: f.result() for k, f in futs.items()}
    e_ideal, ideal_run = res["ideal"]
    out = {"steps": steps, "t_ramp": t_ramp, "corner": corner, "temp": temp, "stages": stages,
           "period": S.period(t_ramp), "ideal": e_ideal, "ideal_ok": ideal_run.ok,
           "c_line": line_load(ideal_run)}
    for k in ("step", "one"):
        r = res[k]
        e = r.energy
        total = e["net"] + e["gate"] + e["chain_dc"]
        out[k] = {"ok": r.ok, "supply": e["supply"], "gate": e["gate"], "chain_dc": e["chain_dc"], "total": total,
                  "n": r.steps, "hold": len(r.chain.hold or []), "out": "".join(r.chain.out)}
    st = out["step"]
    st["leak"] = res["leak"]
    st["seq"] = seq_energy
    st["loss"] = st["total"] - e_ideal + (seq_energy or 0.0)
    st["step_loss"] = st["total"] - st["gate"] - e_ideal - st["leak"]
    one = out["one"]
    one["loss"] = one["total"] - e_ideal
    out["cv2"] = sum(out["c_line"].values()) * T.VDD ** 2
    out["static"] = static
    return out


def line_load(ideal_run):
    """Charge each ideal phase source sends out per cycle / VDD (the measured C_load of each line)."""
    np = _np()
    w, t, P = ideal_run.wave, ideal_run.wave["time"], ideal_run.period
    m_end = int(t[-1] / P) - 1
    sel = (t >= (m_end - WINDOW) * P) & (t <= m_end * P)
    out = {}
    for ph in T.PHASES:
        i = -w[f"i(v{ph.lower()})"][sel]
        out[ph] = _integ(np.maximum(i, 0.0), t[sel]) / WINDOW / T.VDD
    return out


def format_table(d):
    f = lambda x: "n/a" if x is None else f"{x * 1e15:.1f}"
    ff = ff_per_cycle(d["stages"])
    st, one = d["step"], d["one"]
    rows = [
        ("ideal ramp sources", d["ideal"], None, "pass" if d["ideal_ok"] else "FAIL"),
        (f"stepwise driver N = {d['steps']}, with sequencer" if st["seq"] is not None
         else f"stepwise driver N = {d['steps']} (sequencer not counted)", st["total"] + (st["seq"] or 0.0), st["loss"],
         "pass" if st["ok"] else f"FAIL ({st['hold']} hold violations, out {st['out']})"),
        ("one-step driver (same switches, VSS/VDD only)", one["total"], one["loss"],
         "pass" if one["ok"] else f"FAIL ({one['hold']} hold violations, out {one['out']})"),
    ]
    if d.get("static") is not None:
        rows.append(("static register chain (sg13g2 dfrbpq_1), same bit rate", d["static"] * d["stages"] / 4 * 1.0, None, ""))
    lines = [f"gr_chain{d['stages']} at {1e-6 / d['period']:.3g} MHz (ramp {d['t_ramp'] * 1e9:g} ns, period "
             f"{d['period'] * 1e9:g} ns), {d['corner']} {d['temp']:g} C; C_load of the 4 lines "
             f"{sum(d['c_line'].values()) * 1e12:.3f} pF, C_load VDD^2 = {d['cv2'] * 1e15:.0f} fJ",
             f"{'source':58s} {'fJ/cycle':>9s} {'fJ/ff/bit':>9s} {'loss fJ':>8s}  streams"]
    for name, e, loss, ok in rows:
        lines.append(f"{name:58s} {f(e):>9s} {f(e / ff):>9s} {f(loss):>8s}  {ok}")
    lines += [f"driver loss split (N = {d['steps']}): steps {f(st['step_loss'])} fJ, switch gate drive {f(st['gate'])} fJ, "
              f"sequencer {f(st['seq'])} fJ, leakage {f(st['leak'])} fJ; total {f(st['loss'])} fJ = "
              f"{st['loss'] / d['cv2']:.3f} x C_load VDD^2 (figure <= {S.LOSS_FIGURE:.2f})"]
    if d.get("static") is not None:
        lines.append(f"energy per flip-flop equivalent per bit: static {f(d['static'])} fJ, CRL with the driver "
                     f"{f((st['total'] + (st['seq'] or 0)) / ff)} fJ: ratio "
                     f"{d['static'] / ((st['total'] + (st['seq'] or 0)) / ff):.2f} (figure >= {S.FF_RATIO_FIGURE:g})")
    return "\n".join(lines)


# ------------------------------------------------------------------------------ make driver: sweep, plot, report
REPORT = REPO / "reports" / "driver.md"
SWEEP_N = (1, 4, 8, 16)
SWEEP_RAMP = (50e-9, 100e-9, 200e-9, 400e-9)
SWEEP_N_QUICK = (4, 8, 16)
SWEEP_RAMP_QUICK = (50e-9, 100e-9, 200e-9)
TEMPS = (-40.0, 27.0, 125.0)
STREAMS = ("zeros", "ones", "alternating", "walking_one", "prbs64")


def sweep(jobs=2, temps=TEMPS, streams=STREAMS, with_static=True, with_seq=True, extras=True, quick=False,
          previous=None):
    """Everything `make driver` reports: the energy table at tt and each temperature, energy vs N
    and vs ramp time (tt 27 C), the settling run from empty tanks, every stream at each temperature.
    previous: a finished sweep's results: only its runs that did not finish are made again."""
    from concurrent.futures import ThreadPoolExecutor
    from . import bits as B
    cn, sw = chain.extract(8), switch_netlist()
    res = {"seq": None, "seq_spice": None, "static": None}
    seq_spice = with_seq
    if previous is not None:
        res = migrate(dict(previous))
        seq_spice = with_seq and not _done(res, "seq_spice")
        with_seq = with_seq and res.get("seq") is None
        with_static = with_static and res.get("static") is None
    if with_seq or seq_spice:
        from . import drvseq
        drvseq.build(cores=jobs)
    if with_seq:
        res["seq"] = drvseq.power("typ")["e_period"]
        log(f"driver: sequencer {res['seq'] * 1e15:.1f} fJ a period (routed, OpenSTA report_power, typ)")
    todo = [("table", t) for t in temps]
    if seq_spice:
        todo += [("seqspice", None)]
    if with_static:
        from . import reference
        reference.build(("reg_chain",))
        reference.pex(("reg_chain",))
        todo += [("static", None)]
    if extras:        # vs N, vs ramp, settling: at tt 27 C only
        todo += [("n", n) for n in (SWEEP_N_QUICK if quick else SWEEP_N) if n not in (1, S.N_STEPS)]
        todo += [("ramp", t) for t in (SWEEP_RAMP_QUICK if quick else SWEEP_RAMP) if t != S.T_RAMP]
    todo += [("settle", t) for t in temps]   # from empty tanks, at each temperature
    todo += [("stream", (s, t)) for s in streams for t in temps]
    if previous is not None:
        todo = [j for j in todo if j in (("static", None), ("seqspice", None)) or
                (isinstance(res.get(j), dict) and "error" in res[j]) or j not in res]
        log(f"driver: {len(todo)} runs to make again: {todo}")
    # longest first (prbs64's 70 periods, then the tables of 4 runs), so that the pool ends together
    cost = {"stream": lambda a: 70 if a[0] == "prbs64" else 21, "table": lambda a: 40, "ramp": lambda a: 40 * a / S.T_RAMP,
            "n": lambda a: 13 * a / S.N_STEPS, "settle": lambda a: 25, "static": lambda a: 60, "seqspice": lambda a: 60}
    todo.sort(key=lambda j: -cost[j[0]](j[1]))
    inner = max(1, jobs // max(1, len(todo)))       # a table's 4 runs side by side when cores are spare

    def one(job):
        try:
            return _one(job)
        except Exception as e:          # one run that fails (ngspice aborted, over its time) is reported, not fatal
            log(f"driver: {job} failed: {type(e).__name__}: {e}")
            return job, {"error": f"{type(e).__name__}: {e}", "ok": False}

    def _one(job):
        kind, arg = job
        if kind == "static":
            from . import reference
            r = reference.sim_chain(REPO / "tests" / "cases" / "alternating.bits", "tt", 27, 1 / S.period())
            log(f"driver: static register chain {r['e_bit_stage_j'] * 1e15:.2f} fJ a flop a bit at {1e-6 / S.period():g} MHz")
            return job, r["e_bit_stage_j"]
        if kind == "seqspice":
            from . import drvseq
            r = drvseq.spice_energy()
            log(f"driver: sequencer {r['e_period'] * 1e15:.1f} fJ a period (routed, transistor level, ngspice); "
                f"overlaps {r['overlaps'] or 'none'}")
            return job, r
        if kind == "table":
            return job, table(S.N_STEPS, S.T_RAMP, "tt", arg, seq_energy=res["seq"], jobs=inner)
        if kind == "n":
            r = run(STREAM, arg, S.T_RAMP, chain_net=cn, sw_net=sw)
            return job, dict(r.energy, ok=r.ok)
        if kind == "ramp":
            d = table(S.N_STEPS, arg, "tt", 27, jobs=inner)
            return job, d
        if kind == "settle":
            r = run([1, 0, 1, 1, 0, 0, 1, 0], temp=arg, tanks_preset=False, lead=S.START_CYCLES + 4, chain_net=cn,
                    sw_net=sw, tag="_settle")
            log(f"driver: from empty tanks tt {arg:g} C: settled from period {settle_cycles(r.tanks, S.N_STEPS)}, "
                f"stream {'pass' if r.ok else 'FAIL'}")
            return job, {"tanks": r.tanks, "ok": r.ok, "cycles": settle_cycles(r.tanks, S.N_STEPS), "period": r.chain.period}
        s, t = arg
        r = run(B.read(REPO / "tests" / "cases" / f"{s}.bits"), temp=t, chain_net=cn, sw_net=sw, tag=f"_{s}")
        log(f"driver: stream {s} tt {t:g} C: {'pass' if r.ok else 'FAIL'}")
        return job, {"ok": r.ok, "hold": len(r.chain.hold or []), "bits": len(r.chain.bits), "secs": r.chain.seconds}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for job, val in pool.map(one, todo):
            res[job] = val
    if ("static", None) in res:
        static = res.pop(("static", None))
        res["static"] = static if isinstance(static, float) else None
    if ("seqspice", None) in res:
        res["seq_spice"] = res.pop(("seqspice", None))
    for t in temps:               # the static chain at the same bit rate, beside every table
        if _done(res, ("table", t)):
            res[("table", t)]["static"] = res["static"]
    return res


def migrate(res):
    """A saved sweep from before the settling ran at every temperature: its one run was at tt 27 C."""
    if ("settle", None) in res:
        res[("settle", 27.0)] = res.pop(("settle", None))
    return res


def settle_runs(res):
    """{temperature: settling run} of a sweep that finished."""
    keys = sorted(k[1] for k in res if isinstance(k, tuple) and k[0] == "settle" and _done(res, k))
    return {tk: res[("settle", tk)] for tk in keys}


def sequencer_energy(res):
    """(energy a period, how) of the sequencer a sweep counts: the routed netlist at transistor level
    (drvseq.spice_energy) when that run finished, else OpenSTA's report_power (drvseq.power), which
    counts a flop's clock energy about three times over with the kit's Liberty (reports/driver.md)."""
    if _done(res, "seq_spice"):
        return res["seq_spice"]["e_period"], "transistor level (ngspice)"
    if res.get("seq") is not None:
        return res["seq"], "OpenSTA report_power"
    return None, None


def apply_sequencer(res):
    """Put the sequencer's energy (sequencer_energy) into every energy table of a sweep (loss and total)."""
    e, _ = sequencer_energy(res)
    for k, d in res.items():
        if isinstance(k, tuple) and k[0] == "table" and _done(res, k):
            st = d["step"]
            st["seq"] = e
            st["loss"] = st["total"] - d["ideal"] + (e or 0.0)
    return res


def _done(res, key):
    """The sweep holds a finished result for this run (not one that failed)."""
    return isinstance(res.get(key), dict) and "error" not in res[key]


def _periods(settle):
    """Periods a settling run recorded (the tanks' voltages at the end of each)."""
    return len(next(iter(settle["tanks"].values())))


def plot(res, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 3, figsize=(15, 4.2))
    st = res[("settle", 27.0)]
    P = st["period"]
    for k, v in st["tanks"].items():
        ax[0].plot(range(1, len(v) + 1), v, "o-", ms=3, label=f"T{k}")
        ax[0].axhline(S.tank_level(k), color="grey", lw=0.5, ls=":")
    ax[0].axvline(S.START_CYCLES, color="k", lw=0.8, ls="--", label="start-up string off")
    ax[0].set_xlabel("period (end of)")
    ax[0].set_ylabel("tank voltage (V)")
    when = (f"settled after {st['cycles']} periods" if st["cycles"] is not None
            else f"not settled in {_periods(st)} periods")
    ax[0].set_title(f"tanks from empty, extracted chain ({when}, P = {P * 1e9:g} ns)", fontsize=9)
    ax[0].legend(fontsize=6, ncol=2)
    base = res[("table", 27.0)]
    pts = {S.N_STEPS: base["step"]["total"], 1: base["one"]["total"]}
    for n in SWEEP_N:
        if _done(res, ("n", n)):
            e = res[("n", n)]
            pts[n] = e["net"] + e["gate"] + e["chain_dc"]
    ns = sorted(pts)
    ax[1].plot(ns, [pts[n] * 1e15 for n in ns], "o-", label="driver + chain (sequencer not incl.)")
    ax[1].axhline(base["ideal"] * 1e15, color="g", ls="--", label="ideal ramp sources")
    ax[1].set_xlabel("steps N")
    ax[1].set_ylabel("fJ per cycle")
    ax[1].set_title(f"energy vs N, ramp {S.T_RAMP * 1e9:g} ns, tt 27 C", fontsize=9)
    ax[1].legend(fontsize=7)
    rt = {S.T_RAMP: base}
    for t in SWEEP_RAMP:
        if _done(res, ("ramp", t)):
            rt[t] = res[("ramp", t)]
    ts = sorted(rt)
    ax[2].plot([t * 1e9 for t in ts], [rt[t]["step"]["total"] * 1e15 for t in ts], "o-", label=f"stepwise N = {S.N_STEPS}")
    ax[2].plot([t * 1e9 for t in ts], [rt[t]["one"]["total"] * 1e15 for t in ts], "s-", label="one-step")
    ax[2].plot([t * 1e9 for t in ts], [rt[t]["ideal"] * 1e15 for t in ts], "^--", label="ideal sources")
    ax[2].set_xscale("log")
    ax[2].set_yscale("log")
    ax[2].set_xlabel("ramp time (ns)")
    ax[2].set_title("energy per cycle vs ramp time, tt 27 C", fontsize=9)
    ax[2].legend(fontsize=7)
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


HAND_BEGIN = "<!-- written by hand; make driver keeps this part -->"
HAND_END = "<!-- end of the part written by hand -->"


def figure_values(res) -> dict:
    """Issue 16's figures from a finished sweep (the 27 C table with the sequencer counted)."""
    from . import figures as F
    base = res[("table", 27.0)]
    runs = settle_runs(res)
    worst = [r["cycles"] if r.get("cycles") is not None else _periods(r) + 1 for r in runs.values()]
    step = base["step"]
    ff = ff_per_cycle(base["stages"])
    per_ff = (step["total"] + (step["seq"] or 0.0)) / ff
    out = {"16.driver_loss": round(step["loss"] / base["cv2"], 4) if step["seq"] is not None else None,
           "16.ffe_vs_static_driver": (float(f"{base['static'] / per_ff:.3g}")
                                       if base.get("static") and step["seq"] is not None else None),
           # not settled within the run: the run's length + 1 is a lower bound (the report says so)
           # the worst temperature; not settled within a run: its length + 1 is a lower bound
           "16.tank_settle": max(worst) if worst else None,
           "16.mim_area": round(100 * S.mim_area() / S.DIE_CORE_UM2, 1)}
    assert set(out) <= set(F.BY_ID)
    return out


def report(res, path=None):
    """reports/driver.md from a finished sweep: the generated tables first, then the part written by
    hand (between HAND_BEGIN and HAND_END in the file as it stands: layout, die, CI cost, sequencer),
    then the Figures rows."""
    from . import figures as F
    path = path or REPORT
    old = path.read_text() if path.exists() else ""
    hand = old[old.index(HAND_BEGIN):old.index(HAND_END) + len(HAND_END)] if HAND_BEGIN in old and HAND_END in old else ""
    apply_sequencer(res)
    png = plot(res, build_dir("pictures") / "driver.png")
    base = res[("table", 27.0)]
    st = res[("settle", 27.0)]
    lines = ["# gilt-ramp stepwise power-clock driver (issue 16)", "",
             "Numbers: docs/driver.md (generated from gilt_ramp/driver_spec.py). Benches: gilt_ramp/driver.py: "
             f"the Magic-extracted gr_chain8 on the Magic-extracted switch cell {S.SWITCH_CELL} (4 x {S.N_STEPS + 1} "
             f"line switches), tanks the kit's cmim model "
             f"({S.N_TANKS} x {S.tank_c() * 1e12:.2f} pF), enables as ideal sources following the sequencer's rule "
             f"(rise/fall {EDGE * 1e12:g} ps); the sequencer's own energy (its routed netlist at transistor level, "
             "gilt_ramp/drvseq.py spice_energy(), tt 25 C; OpenSTA's report_power beside it) is added where stated. Energies per cycle over a steady-state window of "
             f"{WINDOW} periods (alternating data). ngspice options: see driver.py (KLU and chgtol; rshunt for the "
             "one-step driver). Generated by `make driver` (the tables, streams and figures); the sections between "
             "the markers below are written by hand and kept.",
             "", f"Plot: build/pictures/driver.png (tanks from empty; energy vs N; energy vs ramp time).", ""]
    failed = sorted((str(k), v["error"]) for k, v in res.items() if isinstance(v, dict) and "error" in v)
    if failed:
        lines += ["**Runs that did not finish:** " + "; ".join(f"{k}: {e}" for k, e in failed), ""]
    e_seq, how = sequencer_energy(res)
    if e_seq is not None:
        sp = res.get("seq_spice") if _done(res, "seq_spice") else None
        lines += [f"Sequencer (routed gr_drvseq, typ / tt 25 C), energy a period counted in the tables: {e_seq * 1e15:.1f} fJ "
                  f"({how})" + (f"; OpenSTA report_power on the same netlist: {res['seq'] * 1e15:.1f} fJ" if sp and
                                res.get("seq") is not None else "") +
                  (f". Transistor-level run: {sp['cells']} cells, {sp['seconds']:.0f} s, enables of a line overlapping "
                   f"(two en_n above 0.3 V at once): {'none' if not sp['overlaps'] else sp['overlaps']}" if sp else "") + ".", ""]
    if res.get("static") is not None:
        lines += [f"Static register chain (extracted reg_chain, sg13g2_dfrbpq_1, tt 27 C) at the same bit rate "
                  f"({1e-6 / S.period():g} MHz): {res['static'] * 1e15:.2f} fJ a flop a bit.", ""]
    for t in sorted(k[1] for k in res if isinstance(k, tuple) and k[0] == "table" and _done(res, k)):
        lines += ["```", format_table(res[("table", t)]), "```", ""]
    per = _periods(st)
    settled = (f"every tank within {S.SETTLE_TOL:g} x VDD/N of k VDD/N from period {st['cycles']} on"
               if st["cycles"] is not None else
               f"**not settled** within the {per} periods simulated (no period after which every tank stays within "
               f"{S.SETTLE_TOL:g} x VDD/N of k VDD/N; figure 16.tank_settle takes {per + 1} as its lower bound)")
    lines += [f"Tanks from empty on the extracted chain (the start-up string on for the first {S.START_CYCLES} periods "
              f"while the lines run the normal sequence, then 8 bits), tt 27 C: {settled} (figure: {S.SETTLE_CYCLES}); "
              f"the stream {'passes' if st['ok'] else 'FAILS'}. (CI runs the same start-up on the extracted chain at "
              "tt 27 C and ss 125 C before the transitions stream: tests/test_driver.py test_tanks_settle_from_empty.)",
              "", "| from empty, tt | settled from period | stream | worst tank off its level at the end |", "|---|---|---|---|"]
    for temp, r in settle_runs(res).items():
        off = max(abs(v[-1] - S.tank_level(k)) for k, v in r["tanks"].items())
        lines.append(f"| {temp:g} C | {r['cycles'] if r['cycles'] is not None else 'not settled'} | "
                     f"{'pass' if r['ok'] else 'FAIL'} | {off * 1e3:.1f} mV |")
    lines += ["", "Tanks at the end of each period, tt 27 C:", "",
              "| tank | " + " | ".join(f"P{m + 1}" for m in range(per)) + " |", "|---|" + "---|" * per]
    for k, v in st["tanks"].items():
        lines.append(f"| T{k} ({S.tank_level(k):.2f} V) | " + " | ".join(f"{x:.3f}" for x in v) + " |")
    lines += ["", f"Energy vs N (ramp {S.T_RAMP * 1e9:g} ns, tt 27 C; sequencer not included):", "",
              "| N | supply fJ | gate fJ | chain DC fJ | total fJ | stream |", "|---|---|---|---|---|---|"]
    rows = {S.N_STEPS: dict(base["step"], ok=base["step"]["ok"]), 1: dict(base["one"])}
    for n in SWEEP_N:
        if _done(res, ("n", n)):
            e = res[("n", n)]
            rows[n] = dict(e, total=e["net"] + e["gate"] + e["chain_dc"])
    for n in sorted(rows):
        e = rows[n]
        lines.append(f"| {n} | {e['supply'] * 1e15:.1f} | {e['gate'] * 1e15:.1f} | {e['chain_dc'] * 1e15:.1f} | "
                     f"{e['total'] * 1e15:.1f} | {'pass' if e['ok'] else 'FAIL'} |")
    lines += ["", "Energy vs ramp time (N = 8, tt 27 C):", "",
              "| ramp ns | ideal fJ | stepwise fJ | loss / C V^2 | one-step fJ | streams (step / one) |",
              "|---|---|---|---|---|---|"]
    rt = {S.T_RAMP: base}
    for t in SWEEP_RAMP:
        if _done(res, ("ramp", t)):
            rt[t] = res[("ramp", t)]
    for t in sorted(rt):
        d = rt[t]
        lines.append(f"| {t * 1e9:g} | {d['ideal'] * 1e15:.1f} | {d['step']['total'] * 1e15:.1f} | "
                     f"{(d['step']['total'] - d['ideal']) / d['cv2']:.3f} | {d['one']['total'] * 1e15:.1f} | "
                     f"{'pass' if d['step']['ok'] else 'FAIL'} / {'pass' if d['one']['ok'] else 'FAIL'} |")
    sts = sorted((k[1], v) for k, v in res.items() if isinstance(k, tuple) and k[0] == "stream")
    if sts:
        lines += ["", f"Every stream of tests/cases through the driven chain (N = {S.N_STEPS}, ramp {S.T_RAMP * 1e9:g} ns, tt):",
                  "", "| stream | T C | bits | result | hold violations | ngspice s |", "|---|---|---|---|---|---|"]
        for (s, t), v in sts:
            if "error" in v:
                lines.append(f"| {s} | {t:g} | - | did not finish: {v['error']} | - | - |")
                continue
            lines.append(f"| {s} | {t:g} | {v['bits']} | {'pass' if v['ok'] else 'FAIL'} | {v['hold']} | {v['secs']:.0f} |")
    if hand:
        lines += ["", hand]
    lines += ["", F.table(figure_values(res)).rstrip("\n")]
    path.write_text("\n".join(lines) + "\n")
    return path, png


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python -m gilt_ramp.driver")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--temps", nargs="*", type=float, default=list(TEMPS))
    ap.add_argument("--streams", nargs="*", default=list(STREAMS))
    ap.add_argument("--no-static", action="store_true", help="leave out the static register chain (slow at 2 MHz)")
    ap.add_argument("--no-seq", action="store_true", help="leave out the sequencer (ORFS run)")
    ap.add_argument("--quick", action="store_true", help="fewer points vs N and ramp (N 4, 8, 16; 50, 100, 200 ns)")
    ap.add_argument("--report-from", metavar="PKL", help="write the report from a finished sweep's saved results")
    ap.add_argument("--retry-failed", metavar="PKL", help="make again only the runs of a saved sweep that did not finish")
    a = ap.parse_args(argv)
    for t in a.temps:
        sim.check_corner_temp("tt", t)
    full = 27.0 in a.temps
    saved = build_dir("driver") / "sweep.pkl"
    import pickle
    if a.report_from:
        res = migrate(pickle.loads(Path(a.report_from).read_bytes()))
    else:
        prev = pickle.loads(Path(a.retry_failed).read_bytes()) if a.retry_failed else None
        res = sweep(a.jobs, a.temps, a.streams, not a.no_static, not a.no_seq, extras=full, quick=a.quick, previous=prev)
        saved.write_bytes(pickle.dumps(res))
        log(f"driver: results saved to {saved} (--report-from {saved} writes the report again)")
    bad = [k for k, v in res.items() if isinstance(k, tuple) and k[0] == "stream" and not v["ok"]]
    if full:          # reports/driver.md is written from a run that includes 27 C
        for p in report(res):
            print(p)
    else:
        apply_sequencer(res)
        for t in a.temps:
            print(format_table(res[("table", t)]))
        for k, v in sorted((k, v) for k, v in res.items() if isinstance(k, tuple) and k[0] == "stream"):
            print(f"stream {k[1][0]} {k[1][1]:g} C: {'pass' if v['ok'] else 'FAIL'} ({v['hold']} hold violations)")
    return 0 if not bad else 1



def settle(periods=S.SETTLE_CYCLES + 4, corner="tt", temp=27, steps=S.N_STEPS, t_ramp=S.T_RAMP, c_line=None,
           sw_net=None, tag="", damage: Damage = None):
    """From power-up with empty tanks: the driver on four lumped line loads (c_line each, the chain's
    measured C_load, driver_spec.C_LINE by default), the start-up string on for START_CYCLES periods
    (a quick look without the chain; CI and `make driver` run the start-up on the extracted chain).
    Returns {tank: [volts at the end of each period]}."""
    np = _np()
    temp = sim.check_corner_temp(corner, temp)
    sw_net = sw_net or switch_netlist()
    c_line = c_line or S.C_LINE
    P = S.period(t_ramp)
    t_stop = periods * P
    folder = build_dir("sim", f"driver_settle_{steps}_{corner}_{temp:g}{tag}")
    lines, save, gates = driver_lines(sw_net, steps, t_ramp, t_stop, start_periods=S.START_CYCLES, tanks_preset=False,
                                      damage=damage, corner=corner)
    deck = [f"* driver settling from empty tanks, N = {steps}, {corner} {temp} C",
            f".lib {pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {sim.CORNERS[corner]}",
            f".temp {temp}", f".option method=gear reltol=1e-4 {START_OPTIONS}", f"VVDD VDD 0 {T.VDD}", "VVSS VSS 0 0"]
    deck += lines
    for ph in T.PHASES:
        deck.append(f"CL{ph} {ph} 0 {c_line:.4g}")
    out = folder / "tanks.txt"
    deck += [f".tran {t_ramp / 25:.4e} {t_stop:.5e}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata {out} " + " ".join(f"v(tk{k})" for k in range(1, steps)) + " v(phi1) v(phi1b)",
             "quit", ".endc", ".end"]
    p = folder / "settle.cir"
    p.write_text("\n".join(deck) + "\n")
    sim.run_ngspice(p)
    w = sim.read_wave(out)
    t = w["time"]
    tanks = {k: [float(w[f"v(tk{k})"][min(int(np.searchsorted(t, m * P)), len(t) - 1)]) for m in range(1, periods + 1)]
             for k in range(1, steps)}
    return tanks


if __name__ == "__main__":
    import sys
    sys.exit(main())

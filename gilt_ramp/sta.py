"""OpenSTA on the CRL shift register with the four phases as clocks.

    python -m gilt_ramp.sta [--stages N] [--ramp NS] [--spacing NS] [--corner typ|slow|fast] [--report]

The chain's netlist comes from gilt_ramp.chain.verilog (the same topology as its layout and
schematic), the cells' timing from views/lib (gilt_ramp/liberty.py). The phases are clocks of
period P = 4 S (S: the phase spacing, T_ramp + T_hold in the chain's simulation), each a quarter
period after the one before; a clock edge is the phase ramp's 50 % point (as in the Liberty tables), its slew the ramp's 20-80 % slew:

    phi1  {0     P/2}      phi2  {P/4   3P/4}
    phi1b {P/2   P  }      phi2b {3P/4  5P/4}     (the complements: phi1b falls as phi1 rises)

A box clocked by TOP = phi_k launches its n wires at phi_k's rising edge and its p wires at the
falling edge of BOT (the complement phase); the next box captures a quarter period later. The
chain input x0 comes from a virtual box F0 (TOP = phi2b, BOT = phi2); its output is captured by a
virtual F(N+1) at the next edge (output delay 0). Exit status 0 only when every check has slack >= 0.
"""
import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import chain, liberty
from .env import BUILD, REPO, SetupError, build_dir, fresh_run_dir, log, tool
from .sim import SimError

CLOCKS = {"phi1": ("PHI1", 0.0), "phi2": ("PHI2", 0.25), "phi1b": ("PHI1B", 0.5), "phi2b": ("PHI2B", 0.75)}
REPORT = REPO / "reports" / "sta.md"


def sdc(stages, t_ramp, spacing):
    P = 4 * spacing * 1e9
    slew = liberty.slew_of_ramp(t_ramp) * 1e9
    L = [f"# gilt-ramp CRL chain: ramp {t_ramp * 1e9:g} ns, phase spacing {spacing * 1e9:g} ns, period {P:g} ns"]
    for name, (port, frac) in CLOCKS.items():
        r = frac * P
        L.append(f"create_clock -name {name} -period {P:.4f} -waveform {{{r:.4f} {r + P / 2:.4f}}} [get_ports {port}]")
    L.append(f"set_clock_transition {slew:.4f} [all_clocks]")
    n_in = "[get_ports {x0_n x0_bn}]"
    p_in = "[get_ports {x0_p x0_bp}]"
    # F0: n wires valid at phi2b rising, idle at its fall; p wires valid at phi2 falling, idle at its rise
    L += [f"set_input_delay 0 -clock phi2b -rise {n_in}",
          f"set_input_delay 0 -clock phi2b -clock_fall -fall -add_delay {n_in}",
          f"set_input_delay 0 -clock phi2 -clock_fall -fall {p_in}",
          f"set_input_delay 0 -clock phi2 -rise -add_delay {p_in}",
          f"set_input_transition {slew:.4f} [get_ports {{x0_n x0_bn x0_p x0_bp}}]"]
    # F(N+1): TOP = R[N mod 4]
    nxt = list(CLOCKS)[stages % 4]
    nxt_b = list(CLOCKS)[(stages + 2) % 4]
    L += [f"set_output_delay 0 -clock {nxt} [get_ports {{x{stages}_n x{stages}_bn}}]",
          f"set_output_delay 0 -clock {nxt_b} -clock_fall [get_ports {{x{stages}_p x{stages}_bp}}]",
          f"set_load {liberty.LOADS[1] * 1e12:.4f} [all_outputs]"]
    return "\n".join(L) + "\n"


def tcl(lib: Path, netlist: Path, top: str, sdc_path: Path, last: str = None):
    """last: the box that resets itself from its own output (a chain ending as in Younis-Knight
    fig. 4), or None (a chain ending in the sink box: every RESET input is a phase-to-phase path)."""
    L = [f"read_liberty {lib}", f"read_verilog {netlist}", f"link_design {top}", f"read_sdc {sdc_path}",
         "puts \"== checks\"", "check_setup -verbose"]
    if last:
        # the last inverse box resets itself from its own output. That loop is no phase-to-phase
        # path; it is reported on its own, then excluded.
        L += ['puts "== selfreset setup"',
              f"report_checks -from [get_cells {last}] -to [get_pins {last}/R*] -path_delay max -format end",
              'puts "== selfreset hold"',
              f"report_checks -from [get_cells {last}] -to [get_pins {last}/R*] -path_delay min -format end",
              f"set_false_path -from [get_cells {last}] -to [get_pins {last}/R*]"]
    for a in CLOCKS:
        for b in CLOCKS:
            for kind in ("max", "min"):
                L += [f'puts "== {a} {b} {kind}"',
                      f"report_checks -from [get_clocks {a}] -to [get_clocks {b}] -path_delay {kind} "
                      "-group_path_count 1000 -format end"]
    L += ['puts "== worst setup path"', "report_checks -path_delay max -fields {slew cap} -digits 3",
          'puts "== worst hold path"', "report_checks -path_delay min -fields {slew cap} -digits 3"]
    return "\n".join(L) + "\n"


@dataclass
class Pair:
    launch: str
    capture: str
    kind: str          # setup | hold
    paths: int
    slack_ns: float


def parse(text):
    pairs, selfreset, warnings = [], [], []
    sections = re.split(r"^== ", text, flags=re.M)
    for sec in sections:
        head, _, body = sec.partition("\n")
        m = re.match(r"(\w+) (\w+) (max|min)$", head.strip()) or re.match(r"(selfreset)()\s*(setup|hold)$", head.strip())
        if not m:
            if head.strip() == "checks":
                warnings += [l for l in body.splitlines() if l.strip()]
            continue
        slacks = [float(x) for x in re.findall(r"(-?[0-9.]+) \((?:MET|VIOLATED)\)", body)]
        if slacks and m.group(1) == "selfreset":
            selfreset.append(Pair(m.group(1), m.group(1), m.group(3), len(slacks), min(slacks)))
        elif slacks:
            pairs.append(Pair(m.group(1), m.group(2), "setup" if m.group(3) in ("max", "setup") else "hold",
                              len(slacks), min(slacks)))
    return pairs, selfreset, warnings


def run(stages=8, t_ramp=chain.DEFAULT_RAMP, spacing=None, corner="typ", lib: Path = None, tag=""):
    """Time the chain; returns (phase-to-phase pairs, the last box's self-reset checks, warnings, folder)."""
    spacing = 1.25 * t_ramp if spacing is None else spacing
    if t_ramp <= 0 or spacing <= 0:
        raise SimError("ramp and phase spacing must be > 0")
    c = liberty.check_corner(corner)
    lib = Path(lib or c.path).resolve()
    if not lib.exists():
        raise SetupError(f"no Liberty file {lib} (run `make views`)")
    folder = fresh_run_dir(BUILD / "sta" / f"chain{stages}_{corner}_{t_ramp * 1e9:g}_{spacing * 1e9:g}{tag}")
    top = f"gr_chain{stages}"
    netlist = chain.verilog(stages, folder / f"{top}.v")
    s = folder / "chain.sdc"
    s.write_text(sdc(stages, t_ramp, spacing))
    script = folder / "sta.tcl"
    boxes = chain.topology(stages)
    selfreset_box = next((b.name for b in boxes if b.reset_in is not None and b.reset_in == b.out), None)
    script.write_text(tcl(lib, netlist, top, s, selfreset_box))
    r = subprocess.run([tool("sta"), "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                       cwd=folder, timeout=600)
    out = r.stdout + r.stderr
    (folder / "sta.log").write_text(out)
    # a Liberty file OpenSTA could not read whole (a value that is not a number, a row of the wrong
    # length, a syntax error) times the chain on tables it made up or dropped: no result
    unread = [l.strip() for l in out.splitlines() if re.match(r"^(Warning|Error)", l) and lib.name in l]
    if unread:
        raise SimError(f"OpenSTA did not read {lib.name} cleanly ({len(unread)} warnings/errors; first: "
                       f"{unread[0]}); see {folder}/sta.log")
    if r.returncode != 0:
        raise SimError(f"sta failed (exit {r.returncode}); see {folder}/sta.log")
    warnings = [l for l in out.splitlines() if re.match(r"^(Warning|Error)", l)]
    pairs, selfreset, checks = parse(out)
    if not pairs:
        raise SimError(f"sta reported no timed path; see {folder}/sta.log")
    return pairs, selfreset, warnings + checks, folder


def table(pairs):
    lines = ["| launch | capture | check | paths | worst slack ns |", "|---|---|---|---|---|"]
    for p in sorted(pairs, key=lambda p: (list(CLOCKS).index(p.launch), list(CLOCKS).index(p.capture), p.kind)):
        lines.append(f"| {p.launch} | {p.capture} | {p.kind} | {p.paths} | {p.slack_ns:.3f}"
                     f"{' VIOLATED' if p.slack_ns < 0 else ''} |")
    return "\n".join(lines)


def report(results, path=REPORT):
    """results: [(label, stages, t_ramp, spacing, corner, pairs, selfreset, warnings)]"""
    lines = ["# OpenSTA on the CRL shift register", "",
             "Generated by `make sta` (gilt_ramp/sta.py): OpenSTA reads views/lib and the chain's netlist "
             "(written from gilt_ramp/chain.py's topology) with the four phases as clocks of period "
             "P = 4 S (S = phase spacing = T_ramp + T_hold), each a quarter period after the one before; a clock edge is the "
             "phase ramp's 50 % point. Setup: a SET input must be valid (50 %) the table's setup before the "
             "capturing phase's edge; hold: it may leave only the table's hold after it (docs/liberty.md).", ""]
    for label, stages, t_ramp, spacing, corner, pairs, selfreset, warnings in results:
        P = 4 * spacing
        worst = min((p.slack_ns for p in pairs), default=float("nan"))
        lines += [f"## {label}", "",
                  f"{stages} stages, {corner}, ramp {t_ramp * 1e9:g} ns, phase spacing {spacing * 1e9:g} ns, "
                  f"period {P * 1e9:g} ns. Worst slack {worst:.3f} ns: "
                  f"{'every check met' if worst >= 0 else 'VIOLATED'}. OpenSTA warnings: {len(warnings)}.", "",
                  table(pairs), ""]
        if selfreset:
            lines += [f"The end of the pipeline: I{stages} resets itself from its own output (Younis-Knight fig. 4), "
                      "so its RESET inputs fall with the phase that resets them; reported here and excluded from the "
                      "phase-to-phase verdict: " + ", ".join(f"{p.kind} slack {p.slack_ns:.3f} ns" for p in selfreset)
                      + ".", ""]
        else:
            lines += [f"The end of the pipeline: I{stages} resets from the sink box S (gr_crlsink), so every "
                      "RESET input is a phase-to-phase path and is in the table above.", ""]
    path.write_text("\n".join(lines))
    return path


# the cases `make sta` and CI run: the chain's default timing (ramp 10 ns, spacing 12.5 ns, as its
# simulation) at every Liberty corner, and phases spaced too closely: each ramp starts before the
# one before it has ended (spacing 0.6 ramp < setup + delay)
TR = chain.DEFAULT_RAMP
CASES = [(f"default timing, {c.tag}", 8, TR, 1.25 * TR, c.name) for c in liberty.CORNERS.values()] + \
        [(f"phases too close (spacing 0.6 ramp), {liberty.CORNERS['typ'].tag}", 8, TR, 0.6 * TR, "typ")]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m gilt_ramp.sta")
    ap.add_argument("--stages", type=int, default=8)
    ap.add_argument("--ramp", type=float, default=None, help="phase ramp time, ns")
    ap.add_argument("--spacing", type=float, default=None, help="phase-to-phase offset (a quarter period), ns; default 1.25 ramp")
    ap.add_argument("--corner", default="typ", help="typ | slow | fast (liberty.CORNERS)")
    ap.add_argument("--report", action="store_true", help="run the standard cases, write reports/sta.md")
    a = ap.parse_args(argv)
    try:
        if a.report:
            res = []
            for label, n, tr, sp, corner in CASES:
                pairs, selfreset, warnings, folder = run(n, tr, sp, corner, tag="_case")
                log(f"sta {label}: worst slack {min(p.slack_ns for p in pairs):.3f} ns ({folder}/sta.log)")
                res.append((label, n, tr, sp, corner, pairs, selfreset, warnings))
            print(report(res))
            return 0
        tr = (a.ramp or chain.DEFAULT_RAMP * 1e9) * 1e-9
        sp = a.spacing * 1e-9 if a.spacing is not None else None
        pairs, selfreset, warnings, folder = run(a.stages, tr, sp, a.corner)
        print(table(pairs))
        for p in selfreset:
            print(f"last box resets itself (excluded): {p.kind} slack {p.slack_ns:.3f} ns")
        for w in warnings:
            print(w)
        worst = min(p.slack_ns for p in pairs)
        print(f"worst slack {worst:.3f} ns; {len(warnings)} warnings; log {folder}/sta.log")
        return 0 if worst >= 0 and not warnings else 1
    except (SimError, SetupError) as e:
        print(f"gilt-ramp sta: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

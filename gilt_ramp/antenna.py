"""`make antenna`: the kit's antenna deck (run_drc.py --antenna_only, rules Ant.a .. Ant.i of
rule_decks/antenna.drc) on every layout the project checks for DRC, and reports/antenna.md.

  cells   : every library cell between two tap cells (run.drc_in_context) and the abutment array
  chain   : gr_chain8 (chain.check_layout runs it too)
  block   : the routed gr_block (block.antenna(), with what ORFS's own antenna repair saw)
  antgate : the die's antenna gate load gr_antgate (cells/die_antgate) alone
  die     : read from build/die/results.json (`make die-drc` runs it on the whole die, and on the phase
            pads' nets alone, die.phase_net_clip, which CI runs too: tests/test_die.py); the adder die
            gr_die2 likewise from build/die2/results.json (`make die2-drc`, tests/test_die2.py)
Each run gets a fresh run folder (checks.antenna). Exit 0 only when every run is clean.
"""
import json
import sys
import time

from . import block, cells, chain, checks, library, run
from . import template as T
from .env import REPO, SetupError, build_dir, log

REPORT = REPO / "reports" / "antenna.md"


def table_row(name, count, ok, detail, seconds=None) -> str:
    """One row of the report's table; without seconds (they change from run to run) the row's first
    three columns."""
    head = f"| {name} | {count} | {'clean' if ok else 'FAIL: ' + detail} |"
    return head if seconds is None else head + f" {seconds:.0f} |"


def cells_rows(summary) -> list:
    """The rows of the cells between taps and of the abutment array (without seconds) that a check run
    (run.check_library's summary: CI's own, tests/test_library.py) gives."""
    per = summary["cells"]
    bad = {n: c["antenna"]["detail"] for n, c in sorted(per.items()) if not c["antenna"]["ok"]}
    ab = summary["abutment_antenna"]
    return [table_row("cells between taps", len(per), not bad, "; ".join(f"{n}: {d}" for n, d in bad.items())),
            table_row("abutment array", 1, ab["ok"], ab["detail"])]


def report_problems(text, summary) -> list:
    """reports/antenna.md against a check run: its rows of the cells between taps and of the abutment
    array are the ones that run gives (count of cells, result)."""
    probs = []
    lines = text.splitlines()
    for want in cells_rows(summary):
        name = want.split(" | ")[0]
        got = [l for l in lines if l.startswith(name + " | ")]
        if len(got) != 1:
            probs.append(f"reports/antenna.md: {len(got)} rows '{name[2:]}' (one wanted)")
        elif not got[0].startswith(want + " "):
            probs.append(f"reports/antenna.md: the report says {got[0]!r}, this run {want!r}")
    return probs


def main(argv=None) -> int:
    rows = []
    try:
        names = sorted(cells.CELLS)
        library.build_all(names)
        t = time.time()
        per = run.drc_in_context(names, deck="antenna")
        bad = {n: r.detail for n, r in per.items() if not r.ok}
        rows.append(("cells between taps", len(names), not bad,
                     "clean" if not bad else "; ".join(f"{n}: {d}" for n, d in bad.items()), time.time() - t))
        abut = library.abutment_array(names)
        r = checks.antenna(abut, build_dir("antenna") / "abut", "gr_abut")
        rows.append(("abutment array", 1, r.ok, r.detail, r.seconds))
        gds, name, _ = chain.build(8)
        r = checks.antenna(gds, build_dir("chain") / "antenna8", name)
        rows.append((name, 1, r.ok, r.detail, r.seconds))
        from .cells import die_antgate
        r = checks.antenna(die_antgate.write(), build_dir("antenna") / "antgate", die_antgate.NAME)
        rows.append((f"{die_antgate.NAME} (the die's antenna gate load)", 1, r.ok, r.detail, r.seconds))
        b = None
        try:
            block.build()
        except block.orfs.OrfsError as e:
            import re
            err = re.search(r"\[ERROR [^\]]+\][^\n]*", str(e))
            first = str(e).strip().splitlines()[0] + (f" {err.group(0)}" if err else "")
            last = block.root() / "antenna.json"
            prev = ""
            if last.exists():
                d = json.loads(last.read_text())
                o = d.get("orfs", {})
                prev = (f"; the last routed gr_block ({time.strftime('%Y-%m-%d %H:%M', time.gmtime(last.stat().st_mtime))}"
                        f" UTC, cells of that day) was {d['detail']}, OpenROAD final-database violations "
                        f"{o.get('final_net_violations')}, highest cumulative ratio "
                        f"{(o.get('worst_cumulative') or {}).get('ratio')} of {(o.get('worst_cumulative') or {}).get('allowed')}")
            rows.append(("gr_block (routed)", 1, False, f"not routed today: {first}{prev}", 0.0))
            b = False
        if b is None:
            b = block.antenna()
            o = b["orfs"]
            w = o.get("worst_cumulative") or {}
            rows.append(("gr_block (routed)", 1, b["ok"], b["detail"] + f"; OpenROAD check_antennas: violations after "
                         f"global route {o['grt_violations']}, after detailed route {o['drt_violations']}, on the final "
                         f"database {o['final_net_violations']} (highest cumulative ratio {w.get('ratio')} of "
                         f"{w.get('allowed')} allowed: {w.get('net')} at {w.get('pin')}, {w.get('layer')}); "
                         f"diodes inserted {o['diodes']}", b["seconds"]))
    except SetupError as e:
        print(f"antenna: {e}", file=sys.stderr)
        return 2
    die = json.loads((build_dir("die") / "results.json").read_text()).get("antenna") \
        if (build_dir("die") / "results.json").exists() else None
    die2 = json.loads((build_dir("die2") / "results.json").read_text()).get("antenna") \
        if (build_dir("die2") / "results.json").exists() else None
    for row in rows:
        log(f"antenna {row[0]}: {'clean' if row[2] else 'FAIL'} ({row[3]}, {row[4]:.0f} s)")
    lines = ["# Antenna (kit deck)", "",
             "Generated by `make antenna` (gilt_ramp/antenna.py): the kit's run_drc.py --antenna_only "
             "(rule_decks/antenna.drc: Ant.a/c poly and contact, Ant.b/e cumulative metal, Ant.d/f cumulative "
             "via, Ant.g diode size, Ant.h/i diode wells) on every layout the project checks for DRC. The die is "
             "run by `make die-drc` (not in CI: time budget).", "",
             "| layout | layouts | result | seconds |", "|---|---|---|---|"]
    lines += [table_row(*r) for r in rows]
    if die:
        lines.append(f"| gr_die (whole die, `make die-drc`, {die['when']}, the die built from the layouts of that time) | 1 | "
                     f"{'clean' if die['ok'] else 'FAIL: ' + die['detail']} | {die['seconds']:.0f} |")
        pn = die.get("phase_nets")
        if pn:
            lines.append(f"| gr_die, the phase pads' nets alone (die.phase_net_clip, same run; in CI: tests/test_die.py) | "
                         f"{len(pn.get('nets', {}))} nets | {'clean' if pn['ok'] else 'FAIL: ' + pn['detail']} | "
                         f"{pn['seconds']:.0f} |")
    else:
        lines.append("| gr_die | - | not in this run: `make die` and `make die-drc` write build/die/results.json "
                     "(the last whole-die run: reports/die.md, DRC) | - |")
    if die2:
        lines.append(f"| gr_die2 (the adder die, whole, `make die2-drc`, {die2['when']}) | 1 | "
                     f"{'clean' if die2['ok'] else 'FAIL: ' + die2['detail']} | {die2['seconds']:.0f} |")
        pn = die2.get("phase_nets")
        if pn:
            lines.append(f"| gr_die2, the clock pads' nets alone (die.phase_net_clip, same run; in CI: tests/test_die2.py) | "
                         f"{len(pn.get('nets', {}))} nets | {'clean' if pn['ok'] else 'FAIL: ' + pn['detail']} | "
                         f"{pn['seconds']:.0f} |")
    else:
        lines.append("| gr_die2 | - | not in this run: `make die2` and `make die2-drc` write build/die2/results.json "
                     "(the last whole-die run: reports/die2.md, DRC) | - |")
    lines += ["", "ORFS antenna repair is on for gr_block (flow/block/config.mk: repair after global and detailed "
              "routing); the router reads ANTENNAGATEAREA/ANTENNADIFFAREA from views/lef/gilt_ramp.lef "
              "(gilt_ramp/lef.py). The reference designs (flow/reference) keep ORFS's default, "
              "repair on, with the kit's own cells. Not exercised yet: the diode ORFS would insert in gr_block is the "
              f"kit's sg13g2_antennanp (CoreSite, 3.78 um high), which does not fit the library's {T.ROW_HEIGHT:g} um "
              f"{T.SITE_NAME} rows; while the router finds 0 violations no diode is needed, and a first violation "
              "calls for a library diode cell (the kit's CDL and GDS already cover sg13g2_antennanp for LVS/DRC).", "",
              "Damaged copies (CI): a 4 x 100 um plate on the metal of a gate input (gilt_ramp/mutate.py "
              "antenna_plate) fails Ant.b on gr_crlbuf_p1, gr_crlinv_p3, gr_crlnand2_p2 "
              "(tests/test_damaged.py) and on an input port of gr_block (tests/test_block.py); the die without "
              "its antenna gate loads fails Ant.e_TopMetal2 on the phase pads' nets (tests/test_die.py).", "",
              "The die's phase pads: a phase net that reaches a pad carries the bond pad's TopMetal2; the deck "
              "counts such a net as diode-protected (it holds source/drain diffusion) and then allows a fixed "
              "metal/gate ratio, Ant.e 20000, whatever the diode. Each phase pad's net therefore has an antenna "
              "gate load gr_antgate (cells/die_antgate, 4 um2 of gate) beside its stub; figures in reports/die.md."]
    REPORT.write_text("\n".join(lines) + "\n")
    print(REPORT)
    return 0 if all(r[2] for r in rows) and (die is None or die["ok"]) and (die2 is None or die2["ok"]) else 1


if __name__ == "__main__":
    sys.exit(main())

"""`make chain` / `make chain-150`: layout checks, every stream of tests/cases at the given
temperatures (tt), side by side, a PNG of one run, and reports/chain.md."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from . import bits, chain
from .env import REPO, log


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m gilt_ramp.chainrun")
    ap.add_argument("--temps", nargs="+", type=float, default=[27.0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--stages", type=int, default=8)
    ap.add_argument("--report", action="store_true")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args(argv)
    if a.report and (sorted(a.temps) != sorted(chain.REPORT_TEMPS) or a.corner != "tt" or a.stages != 8):
        print(f"chainrun: --report writes reports/chain.md from the whole run only: `{chain.REPORT_COMMAND[1]}` "
              f"(tt, 8 stages), as `{chain.REPORT_COMMAND[0]}` runs it", file=sys.stderr)
        return 2
    gds, layout, info = chain.check_layout(a.stages)
    for k, r in layout.items():
        log(f"chain layout {k}: {'pass' if r.ok else 'FAIL'} ({r.detail})")
    log(f"chain picture: {chain.picture(a.stages)}")
    net = chain.extract(a.stages, gds)
    streams = sorted(p for p in (REPO / "tests" / "cases").glob("*.bits"))
    jobs = [(p, t) for t in a.temps for p in streams]
    log(f"chain: {len(jobs)} runs ({len(streams)} streams x {len(a.temps)} temperatures), {a.jobs} jobs")

    def one(j):
        p, t = j
        r = chain.simulate(bits.read(p), a.corner, t, a.stages, netlist=net, tag="_" + p.stem,
                           plot=(p.stem == "prbs64"))
        log(f"chain {p.stem} {a.corner} {t:g} C: {'pass' if r.ok else 'FAIL'} ({r.seconds:.0f} s)")
        return p.stem, r

    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        runs = list(pool.map(one, jobs))
    for name, r in runs:
        print(f"-- {name}\n{r.table()}")
    if a.report:
        print(chain.report(runs, layout, info))
    bad = sum(not r.ok for _, r in runs) + sum(not r.ok for r in layout.values())
    print(f"chain: {len(runs) + len(layout) - bad} passed, {bad} failed")
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())

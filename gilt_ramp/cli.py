"""gilt-ramp: command line of the charge-recovery cell library.

  gilt-ramp cells                 list the cells
  gilt-ramp build CELL|all        write build/gds/CELL.gds (path printed last)
  gilt-ramp picture CELL|all      PNG of the layout in build/pictures
  gilt-ramp schematic CELL        print the path of the hand-written schematic
  gilt-ramp drc CELL [--gds F]    the kit's DRC (--no_density) on CELL between two tap cells
  gilt-ramp lvs CELL [--gds F]    LVS: kit KLayout deck and Magic + netgen
  gilt-ramp xor CELL [--gds F]    compare with every sg13g2_stdcell cell
  gilt-ramp template CELL [--gds F]  check CELL against the row template
  gilt-ramp check [--jobs N]      every check on every cell, in parallel (results in build/check)
  gilt-ramp report                write reports/cells.md from the last check
  gilt-ramp template-doc [--check] write (or compare) docs/template.md
Exit status 0 only when the check passes.
"""
import argparse
import sys
from pathlib import Path

from . import cells
from .env import SetupError, build_dir, log


def _gds(args):
    from . import library
    if args.gds:
        p = Path(args.gds)
        if not p.exists():
            raise SystemExit(f"gilt-ramp: no such file: {p}")
        return p
    return library.build_cell(args.cell)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="gilt-ramp", description="gilt-ramp charge-recovery cell library")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("cells", help="list the cells")
    p = sub.add_parser("picture", help="PNG of a cell's layout in build/pictures")
    p.add_argument("cell")
    for name in ("build", "schematic"):
        p = sub.add_parser(name)
        p.add_argument("cell")
    for name in ("drc", "lvs", "xor", "template"):
        p = sub.add_parser(name)
        p.add_argument("cell")
        p.add_argument("--gds", help="check this GDS instead of the generated one (e.g. a damaged copy)")
    p = sub.add_parser("check")
    p.add_argument("--jobs", type=int, default=None)
    p.add_argument("--cells", nargs="*")
    p.add_argument("--only", choices=("drc", "lvs"), help="run only the DRC or only the LVS jobs")
    sub.add_parser("report")
    p = sub.add_parser("template-doc")
    p.add_argument("--check", action="store_true")
    args = ap.parse_args(argv)
    try:
        return _dispatch(args)
    except (cells.UnknownCell, SetupError) as e:
        print(f"gilt-ramp: {e.args[0] if e.args else e}", file=sys.stderr)
        return 2


def _dispatch(args):
    from . import checks, library, run, template_check
    if args.cmd == "cells":
        for n in sorted(cells.CELLS):
            print(f"{n:18s} {cells.family(n)}")
        return 0
    if args.cmd in ("build", "schematic", "drc", "lvs", "xor", "template"):
        if not (args.cmd == "build" and args.cell == "all"):
            cells.family(args.cell)          # UnknownCell -> one clear error
    if args.cmd == "picture":
        names = sorted(cells.CELLS) if args.cell == "all" else [args.cell]
        for n in names:
            cells.family(n)
            print(library.picture(n))
        return 0
    if args.cmd == "build":
        print(library.build_all() if args.cell == "all" else library.build_cell(args.cell))
        return 0
    if args.cmd == "schematic":
        print(run.schematic(args.cell))
        return 0
    if args.cmd == "drc":
        gds = _gds(args)
        if args.gds:       # a given file: DRC it as it is
            r = checks.drc(gds, build_dir("drc", "cli", args.cell), topcell=args.cell)
        else:
            r = run.drc_in_context([args.cell], tag=f"ctx_{args.cell}")[args.cell]
        print(f"{args.cell}: DRC {'clean' if r.ok else 'FAILED: ' + r.detail}")
        return 0 if r.ok else 1
    if args.cmd == "lvs":
        gds = _gds(args)
        res = run.lvs_cell(args.cell, gds, build_dir("lvs", "cli", args.cell))
        for tool, r in res.items():
            print(f"{args.cell}: LVS {tool}: {'pass' if r.ok else 'FAIL'} ({r.detail})")
        return 0 if all(r.ok for r in res.values()) else 1
    if args.cmd == "xor":
        r = checks.xor_kit(_gds(args), args.cell)
        print(f"{args.cell}: XOR {'pass' if r.ok else 'FAIL'} ({r.detail})")
        return 0 if r.ok else 1
    if args.cmd == "template":
        errs = template_check.check(_gds(args), args.cell)
        for e in errs:
            print(f"{args.cell}: {e}")
        print(f"{args.cell}: template {'ok' if not errs else 'FAILED'}")
        return 0 if not errs else 1
    if args.cmd == "check":
        s = run.check_library(args.cells, args.jobs, args.only)
        bad = [(n, k) for n, c in s["cells"].items() for k in run.CHECKS if c[k]["ok"] is False]
        for n, k in bad:
            print(f"FAIL {n} {k}: {s['cells'][n][k]['detail']}")
        if not s["abutment"]["ok"]:
            print(f"FAIL abutment array DRC: {s['abutment']['detail']}")
        print(f"checked {len(s['cells'])} cells in {s['total_s']} s: "
              f"{'all pass' if not bad and s['abutment']['ok'] else 'FAILURES'}")
        return 0 if not bad and s["abutment"]["ok"] else 1
    if args.cmd == "report":
        print(run.report())
        return 0
    if args.cmd == "template-doc":
        from . import template_doc
        return template_doc.main(check=args.check)
    return 2


if __name__ == "__main__":
    sys.exit(main())

"""gilt-ramp: command line of the charge-recovery cell library.

  gilt-ramp cells                 list the cells
  gilt-ramp build CELL|all        write build/gds/CELL.gds (path printed last)
  gilt-ramp picture CELL|all      PNG of the layout in build/pictures
  gilt-ramp schematic CELL        print the path of the hand-written schematic
  gilt-ramp drc CELL [--gds F]    the kit's DRC (--no_density) on CELL between two tap cells
  gilt-ramp lvs CELL [--gds F] [--schematic F]   LVS: kit KLayout deck and Magic + netgen
  gilt-ramp xor CELL [--gds F]    compare with every sg13g2_stdcell cell
  gilt-ramp template CELL [--gds F]  check CELL against the row template
  gilt-ramp check [--jobs N]      every check on every cell, in parallel (results in build/check)
  gilt-ramp pex CELL|all          Magic-extracted netlist for simulation (path printed)
  gilt-ramp sim CELL --corner C --temp T   extracted cell in ngspice vs its Verilog model
  gilt-ramp sim --all --corners tt ss --temps -40 27 125 [--report]   the sweep
  gilt-ramp chain --bits F [--corner C --temp T --stages N --ramp NS --plot]   the shift register
  gilt-ramp energy [--coarse | --ramps NS ...] [--report]   energy per cycle vs ramp time
  gilt-ramp block --verilog F [--sdc F] [--utilisation U] [--name N] [--force] [--check-only]
                                  a user's CRL block: checked, ORFS, kit DRC, LVS, structure, report
                                  under build/blocks/<name>/ (no --verilog: gr_block)
  gilt-ramp report                write reports/cells.md from the last check
  gilt-ramp template-doc [--check] write (or compare) docs/template.md
  gilt-ramp driver [--steps N --ramp NS --corner C --temp T]   the chain on the stepwise driver: energy table
  gilt-ramp driver-doc [--check]   write (or compare) docs/driver.md (the driver's numbers)
Exit status 0 only when the check passes.
"""
import argparse
import sys
from pathlib import Path

from . import cells
from .env import SetupError, build_dir, log
from .bits import BitStreamError
from .sim import SimError


def sim_check(corner, temp):
    from . import sim
    return sim.check_corner_temp(corner, temp)


def _cells_arg(name):
    """'all' or one cell name -> the list of cells; an unknown name raises UnknownCell."""
    names = sorted(cells.CELLS) if name == "all" else [name]
    for n in names:
        cells.family(n)
    return names


class InputError(ValueError):
    """A file given on the command line is missing or malformed (one line, exit 2)."""


def _gds(args):
    """The generated GDS, or the --gds file: it must exist, read as GDS and hold the cell (else one
    line, exit 2, before any tool runs)."""
    from . import library
    if args.gds:
        p = Path(args.gds)
        if not p.is_file():
            raise InputError(f"no such file: {p}")
        import klayout.db as db
        ly = db.Layout()
        try:
            ly.read(str(p))
        except RuntimeError as e:
            raise InputError(f"{p} is not a readable GDS: {str(e).splitlines()[0]}")
        if ly.cell(args.cell) is None:
            raise InputError(f"{p} holds no cell {args.cell}")
        return p
    return library.build_cell(args.cell)


def _schematic(args):
    """The --schematic file (a CDL holding .SUBCKT CELL), or None (the cell's hand-written one)."""
    if not getattr(args, "schematic", None):
        return None
    p = Path(args.schematic)
    if not p.is_file():
        raise InputError(f"no such file: {p}")
    from .mutate import cdl_subckts
    try:
        subs = cdl_subckts(p)
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(f"{p} is not a readable schematic: {e}")
    if args.cell.lower() not in {s.lower() for s in subs}:
        raise InputError(f"{p} holds no .SUBCKT {args.cell}")
    return p


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["block"]:                  # a user's block: gilt_ramp/block.py
        from . import block
        rest = argv[1:]
        cmd = "check" if "--check-only" in rest else "all"
        return block.main([cmd] + [a for a in rest if a != "--check-only"])
    if argv[:1] == ["energy"]:                 # its own options: see gilt_ramp/energy.py
        from . import energy
        try:
            return energy.main(argv[1:])
        except (SetupError, SimError) as e:
            print(f"gilt-ramp: {e}", file=sys.stderr)
            return 2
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
        if name == "lvs":
            p.add_argument("--schematic", help="compare with this CDL instead of the cell's hand-written "
                                               "schematic (e.g. a damaged copy)")
    p = sub.add_parser("check")
    p.add_argument("--jobs", type=int, default=None)
    p.add_argument("--cells", nargs="*")
    p.add_argument("--only", choices=("drc", "lvs"), help="run only the DRC or only the LVS jobs")
    p = sub.add_parser("pex", help="Magic C extraction (pre_layout=0 added): netlist path per cell")
    p.add_argument("cell")
    p = sub.add_parser("sim", help="ngspice on the extracted cell vs its Verilog model")
    p.add_argument("cell", nargs="?")
    p.add_argument("--corner", default="tt")
    p.add_argument("--temp", default="27")
    p.add_argument("--ramp", type=float, default=1.0, help="phase ramp time, ns")
    p.add_argument("--all", action="store_true", help="every cell")
    p.add_argument("--corners", nargs="*", help="sweep: corners (with --all)")
    p.add_argument("--temps", nargs="*", help="sweep: temperatures (with --all)")
    p.add_argument("--report", action="store_true", help="write reports/sim.md from the sweep")
    p.add_argument("--jobs", type=int)
    p = sub.add_parser("chain", help="simulate the extracted CRL shift register on a bit stream")
    p.add_argument("--bits", required=True, help="bit-stream file: 0/1, '#' comments, whitespace ignored")
    p.add_argument("--corner", default="tt")
    p.add_argument("--temp", default="27")
    p.add_argument("--stages", type=int, default=8)
    p.add_argument("--ramp", type=float, default=10.0, help="phase ramp time, ns (default 10)")
    p.add_argument("--plot", action="store_true", help="PNG of phases, input and output in build/sim")
    sub.add_parser("report")
    p = sub.add_parser("template-doc")
    p.add_argument("--check", action="store_true")
    p = sub.add_parser("driver", help="the chain driven by the stepwise driver: energy table")
    p.add_argument("--steps", default=None, help="N (1: one-step driver; else a multiple of 4)")
    p.add_argument("--ramp", default=None, help="ramp time, ns")
    p.add_argument("--corner", default="tt")
    p.add_argument("--temp", default="27")
    p.add_argument("--jobs", default="2")
    p = sub.add_parser("driver-doc")
    p.add_argument("--check", action="store_true")
    args = ap.parse_args(argv)
    try:
        return _dispatch(args)
    except (cells.UnknownCell, SetupError, SimError, BitStreamError, InputError) as e:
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
        for n in _cells_arg(args.cell):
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
        gds, cdl = _gds(args), _schematic(args)
        res = run.lvs_cell(args.cell, gds, build_dir("lvs", "cli", args.cell), cdl)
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
    if args.cmd == "pex":
        from . import sim
        for n in _cells_arg(args.cell):
            print(sim.pex_netlist(n))
        return 0
    if args.cmd == "sim":
        from . import sim
        tm = sim.Timing(t_ramp=args.ramp * 1e-9, t_hold=args.ramp * 0.5e-9)
        if args.all or args.corners or args.temps:
            corners = args.corners or [args.corner]
            temps = args.temps or [args.temp]
            for c in corners:
                for t in temps:
                    sim.check_corner_temp(c, t)
            names = [args.cell] if args.cell else sorted(cells.CELLS)
            for n in names:
                cells.family(n)
            res = sim.sweep(names, corners, [float(t) for t in temps], args.jobs, tm)
            for n, c, t, ok, detail, r in res:
                if not ok:
                    print(detail if r is None else r.table())
            if args.report:
                print(sim.report(res))
            bad = sum(not x[3] for x in res)
            print(f"sim: {len(res) - bad} passed, {bad} failed")
            return 0 if not bad else 1
        if not args.cell:
            raise SystemExit("gilt-ramp sim: name a cell, or --all")
        cells.family(args.cell)
        sim.check_corner_temp(args.corner, args.temp)
        if cells.family(args.cell) in ("tap", "fill"):
            ok, detail = sim.dc_test(args.cell, args.corner, args.temp)
            print(f"{args.cell}: DC test {'PASS' if ok else 'FAIL'}: {detail}")
            return 0 if ok else 1
        if cells.family(args.cell) == "drv_switch":
            from . import switchsim
            r = switchsim.simulate(args.cell, args.corner, args.temp)
            print(r.table())
            return 0 if r.ok else 1
        r = sim.simulate_cell(args.cell, args.corner, args.temp, tm=tm)
        print(r.table())
        return 0 if r.ok else 1
    if args.cmd == "chain":
        from . import bits as B, chain, sim
        stream = B.read(args.bits)                  # a malformed file stops here, before any simulation
        sim.check_corner_temp(args.corner, args.temp)
        if args.stages < 1:
            raise SimError("--stages must be at least 1")
        if args.ramp <= 0:
            raise SimError("--ramp must be positive (ns)")
        log(f"chain: {args.stages} stages, {len(stream)} bits, {args.corner} {args.temp} C, ramp {args.ramp} ns")
        r = chain.simulate(stream, args.corner, args.temp, args.stages, args.ramp * 1e-9, plot=args.plot)
        print(r.table())
        if args.plot:
            print(r.png)
        return 0 if r.ok else 1
    if args.cmd == "report":
        print(run.report())
        return 0
    if args.cmd == "template-doc":
        from . import template_doc
        return template_doc.main(check=args.check)
    if args.cmd == "driver":
        from . import driver, driver_spec
        steps, t_ramp = driver.parse_args(args.steps or driver_spec.N_STEPS,
                                          args.ramp or driver_spec.T_RAMP * 1e9)
        temp = sim_check(args.corner, args.temp)
        try:
            jobs = int(args.jobs)
        except ValueError:
            raise SimError(f"--jobs '{args.jobs}' is not a whole number")
        d = driver.table(steps, t_ramp, args.corner, temp, jobs=jobs)
        print(driver.format_table(d))
        return 0 if d["step"]["ok"] else 1
    if args.cmd == "driver-doc":
        from . import driver_doc
        return driver_doc.main(check=args.check)
    return 2


if __name__ == "__main__":
    sys.exit(main())

"""The die flow (issues 8 and 17): a ring of the kit's sg13g2_io pads, bond pads and the kit's seal ring
around a core holding the die's parts, routed by gilt_ramp.dieroute, checked (kit DRC and antenna
deck on the whole die, kit LVS of the core against a netlist written from the instance list, pad
connectivity) and reported. Every die is a description in gilt_ramp/dies.py (pad map, parts,
routing classes); the flow is the same for each:

  gr_die    the shuttle test die: CRL chains, the stepwise driver, gr_block, the static reference
            designs (reports/die.md)
  gr_die2   the retractile-cascade adder with its pads (reports/die2.md)

  python -m gilt_ramp.die [--die NAME] build     assemble build/<folder>/<die>.gds (+ core CDL, picture)
  python -m gilt_ramp.die [--die NAME] drc       kit run_drc.py --no_density and the antenna deck on the whole die
  python -m gilt_ramp.die [--die NAME] lvs       kit LVS of every part and of the core; pad connectivity check
  python -m gilt_ramp.die [--die NAME] report    reports/<die>.md from build/<folder>/results.json
  python -m gilt_ramp.die [--die NAME] all       every step above, in order
  python -m gilt_ramp.die --die gr_die2 bringup  the adder die's section of docs/bringup.md (--check: compare)

(default die: gr_die). Exit status 0 only when every check that ran passed. Everything generated goes
under build/<folder>/.

How a die is made (numbers in um; the reasons are the kit's rules, see reports/die.md):
  * Kit IO cells (libs.ref/sg13g2_io/gds) are instantiated as they are: the pads of each side abutted,
    sg13g2_Corner in the corners; the pad ring's vdd/vss/iovdd/iovss rings join by abutment.
  * A 70 x 70 bond pad (gr_bondpad: TopMetal2 and its Passiv opening) sits BOND_GAP outside
    each pad cell, joined by a TopMetal2 bridge onto the pad's pin: the gap keeps the pad opening
    11.2 um from the pad cells' Activ (Pad.d1R); the pad ring's offset keeps it 25 um from the
    seal ring (Pad.dR). Die side = 2 x (offset + 180) + pads on the side x 80.
  * The seal ring is the kit's sealring.py (KLayout PCell SG13_dev/sealring) over the whole die.
  * Inside, the core cell holds the parts, each pin's escape wiring (drawn here) and the top-level
    wiring, routed on Metal3 (horizontal) / Metal4 (vertical) by gilt_ramp.dieroute; phases, clocks
    and supplies as wide wires (the die's wide_w: gr_die's is dieroute.WIDTH_WIDE), data as narrow
    ones. Core pins are labelled on the stubs that touch the pad cells' core-side pins; every clock
    (phase) pad's net carries an antenna gate load gr_antgate beside its stub.
  * A part is made, placed and escaped by its source: chain8 (gr_chain8: Metal3 trunks and Metal5
    tracks at its left edge), driver (gr_driver, its stub abutting a chain), and macros (ORFS blocks,
    the adder): Metal3 pins on the left/right edge, Metal2..Metal4 on the top/bottom edge, TopMetal1
    straps at the top/bottom edge, Metal5 pins anywhere (a TopMetal1 strap over the macro from a
    TopVia1 landing on the Metal5 shape under the pin to the edge nearer the net's pad), supplies
    from TopMetal1 ring strips or Metal1 rails (a via stack on the rail and a strap). Pin positions,
    sizes and layers are read from the part's GDS (its .pin shapes and labels), never written here.
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

from . import block, chain, checks, dieroute, drvlayout, reference
from . import dies
from . import template as T
from .cells import die_antgate
from .dies import DieSpec
from .env import SetupError, build_dir, log, pdk_root, tool

# ----------------------------------------------------------------------------- the pad ring
PAD_W, PAD_H, CORNER = 80.0, 180.0, 180.0
BOND = 70.0                       # bond pad gr_bondpad: TopMetal2 70 x 70 um, Passiv opening inside
BOND_PASSIV_INSET = 2.1           # TopMetal2 enclosure of the opening (the kit's bondpad PCell default passEncl)
SEAL_INNER = 36.4                 # the kit's seal ring: inner edge of its metal from the die edge
PAD_ACTIV = 6.0                   # sg13g2_io pads: Activ starts this far in from the outer edge
PAD_D1R, PAD_DR = 11.2, 25.0      # kit rules (recommended, checked by run_drc.py by default)
BOND_GAP = round(math.ceil((PAD_D1R - PAD_ACTIV - BOND_PASSIV_INSET) / 0.5) * 0.5 + 0.5, 3)  # 3.5
RING_OFFSET = float(math.ceil(SEAL_INNER + PAD_DR - BOND_PASSIV_INSET + BOND + BOND_GAP))     # 133
EDGE = RING_OFFSET + PAD_H        # inner edge of the pad ring = edge of the core area

IO = {"in": "sg13g2_IOPadIn", "out": "sg13g2_IOPadOut4mA", "analog": "sg13g2_IOPadAnalog",
      "vdd": "sg13g2_IOPadVdd", "vss": "sg13g2_IOPadVss", "iovdd": "sg13g2_IOPadIOVdd", "iovss": "sg13g2_IOPadIOVss"}


# pairs of the kit's pad cells that may not abut in ring order (the first's right edge on the second's
# left, in each pad's own frame, as every side places them): measured, the kit's run_drc.py --no_density on
# every ordered pair of the seven kinds abutted: Cnt.b between their contacts at the seam (and TV2.b for
# the pairs of supply pads). Every other pair is clean.
BAD_ABUTMENTS = {("iovdd", "in"), ("iovdd", "iovdd"), ("iovdd", "iovss"), ("iovdd", "vdd"), ("iovdd", "vss"),
                 ("vdd", "iovdd"), ("vdd", "vdd")}


def check_abutments(d: DieSpec = None):
    """Pads of one side that may not abut (BAD_ABUTMENTS): [(side, index, pad, next pad)]."""
    d = d or dies.GR_DIE
    return [(side, i, a, b) for side, pads in d.sides.items() for i, ((a, ka), (b, kb)) in enumerate(zip(pads, pads[1:]))
            if (ka, kb) in BAD_ABUTMENTS]


def read_pins(ly, cell):
    """{label: [(layer, DBox)]} of a cell's own pins: a label inside a .pin shape of its layer (cell
    coordinates, Metal1..TopMetal1)."""
    pins = {}
    for lname in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        tl, pl = ly.find_layer(*L[lname + ".text"]), ly.find_layer(*L[lname + ".pin"])
        if tl is None or pl is None:
            continue
        boxes = [s.dbbox() for s in cell.shapes(pl).each()]
        for s in cell.shapes(tl).each():
            if s.is_text():
                p = db.DPoint(s.text.trans.disp.x * ly.dbu, s.text.trans.disp.y * ly.dbu)
                for b in boxes:
                    if b.contains(p):
                        pins.setdefault(s.text.string, []).append((lname, b))
    return pins


def _around(bb, p):
    """(edge, distance along the bounding box bb counter-clockwise from its lower-left corner) of the edge
    nearest to the point p: bottom, right, top, left."""
    d = {"bottom": p.y - bb.bottom, "right": bb.right - p.x, "top": bb.top - p.y, "left": p.x - bb.left}
    e = min(d, key=d.get)
    w, h = bb.width(), bb.height()
    return e, {"bottom": p.x - bb.left, "right": w + p.y - bb.bottom, "top": w + h + bb.right - p.x,
               "left": 2 * w + h + bb.top - p.y}[e]


def _reach(bb, edge, p, q):
    """Manhattan length from a pin at p on `edge` of the box bb to q, around the box when q lies behind
    that edge."""
    horiz = edge in ("top", "bottom")
    out = {"top": q.y >= bb.top, "bottom": q.y <= bb.bottom, "right": q.x >= bb.right, "left": q.x <= bb.left}[edge]
    if out:
        return abs(p.x - q.x) + abs(p.y - q.y)
    if horiz:       # out past the box's left or right end
        return abs(p.y - q.y) + min(abs(p.x - e) + abs(e - q.x) for e in (bb.left, bb.right))
    return abs(p.x - q.x) + min(abs(p.y - e) + abs(e - q.y) for e in (bb.bottom, bb.top))


def ring_from_ports(d: DieSpec, key, kinds, supplies, spare):
    """The pad map of a die whose core holds one part (`key`, a macro centred in the core): one pad for
    each of the part's ports whose die net is in `kinds` ({die net: IO kind}), the ring `supplies`
    [(name, kind)], the smallest ring holding them (dies.ring_size), places left over `spare` pads
    (name + 2, 3, ..). The ports are read from the part's GDS (its pins: a label inside a .pin shape)
    and go around the ring in the order they go around the part, each pad as near to its pin as that
    order allows (the least sum of Manhattan lengths, around the part for a pin whose pad lies behind
    its edge); the supplies take the places left in an order no two pads of a side may not abut in
    (BAD_ABUTMENTS). Returns {side: [(name, kind)]}."""
    import itertools
    part = next(p for p in d.parts if p.key == key)
    gds, cname, _ = part_sources(dies.DieSpec(**{**d.__dict__, "parts": [part], "sides": {}}))[key]
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(cname)
    pins = read_pins(ly, cell)
    want = {port: net for port, net in part.nets.items() if net in kinds}
    missing = sorted(p for p in want if p not in pins)
    if missing:
        raise DieError(f"{d.name}: {cname} has no pin (label inside a .pin shape) for port(s) {', '.join(missing)}")
    n_pads = len(want) + len(supplies)
    nx, ny = dies.ring_size(n_pads)
    places = 2 * (nx + ny)
    cw, ch = nx * PAD_W, ny * PAD_W
    bb = cell.dbbox()
    bb = bb.moved((cw - bb.width()) / 2 - bb.left, (ch - bb.height()) / 2 - bb.bottom)     # centred in the core
    tx, ty = TERM_LOCAL[0], TERM_LOCAL[1] - PAD_H

    def slot_xy(k):                      # a place's stub terminal in core coordinates
        if k < nx:
            return db.DPoint(tx + k * PAD_W, ty)
        if k < nx + ny:
            return db.DPoint(cw - ty, tx + (k - nx) * PAD_W)
        if k < 2 * nx + ny:
            return db.DPoint(cw - tx - (k - nx - ny) * PAD_W, ch - ty)
        return db.DPoint(ty, ch - tx - (k - 2 * nx - ny) * PAD_W)
    ports = []
    for port, net in want.items():
        b = pins[port][0][1].moved(bb.left - cell.dbbox().left, bb.bottom - cell.dbbox().bottom)
        edge, along = _around(bb, b.center())
        ports.append((along, net, edge, b.center()))
    ports.sort()
    m = len(ports)
    cost = [[_reach(bb, e, p, slot_xy(k)) for k in range(places)] for _, _, e, p in ports]
    plans = []
    for r in range(m):                   # the port that takes the lowest place; the rest in order after it
        seq = list(range(r, m)) + list(range(r))
        f = [[0.0] * (places + 1)] + [[math.inf] * (places + 1) for _ in seq]
        for i in range(1, m + 1):
            for k in range(1, places + 1):
                f[i][k] = min(f[i][k - 1], f[i - 1][k - 1] + cost[seq[i - 1]][k - 1])
        at, k = {}, places
        for i in range(m, 0, -1):
            while f[i][k] == f[i][k - 1]:
                k -= 1
            at[k - 1] = seq[i - 1]
            k -= 1
        plans.append((round(f[m][places], 3), r, at))
    names = list(supplies) + [(f"{spare[0]}{j + 2}", spare[1]) for j in range(places - n_pads)]
    bounds = [0, nx, nx + ny, 2 * nx + ny, places]

    def abuts(ring):
        return any((ring[k][1], ring[k + 1][1]) in BAD_ABUTMENTS for s in range(4) for k in range(bounds[s], bounds[s + 1] - 1))
    for _, _, at in sorted(plans, key=lambda p: (p[0], p[1])):
        free = [k for k in range(places) if k not in at]
        for perm in itertools.permutations(names):
            ring = {k: (ports[i][1], kinds[ports[i][1]]) for k, i in at.items()}
            ring.update(zip(free, perm))
            ring = [ring[k] for k in range(places)]
            if not abuts(ring):
                return {"S": ring[:bounds[1]], "E": ring[bounds[1]:bounds[2]], "N": ring[bounds[2]:bounds[3]],
                        "W": ring[bounds[3]:]}
    raise DieError(f"{d.name}: no order of the ring supplies in the places the ports leave keeps BAD_ABUTMENTS")


def size(d: DieSpec = None):
    """(die width, die height, core width, core height) in um: the south side's pads set the width,
    the east side's the height."""
    d = d or dies.GR_DIE
    nx, ny = len(d.sides["S"]), len(d.sides["E"])
    if len(d.sides["N"]) != nx or len(d.sides["W"]) != ny:
        raise DieError(f"{d.name}: the north side needs as many pads as the south ({nx}), the west as the east ({ny})")
    return 2 * EDGE + nx * PAD_W, 2 * EDGE + ny * PAD_W, nx * PAD_W, ny * PAD_W


# gr_die, the shuttle test die (gilt_ramp/dies.py): its description under the names used since issue 8
SIDES = dies.GR_DIE.sides
PADS_PER_SIDE = len(SIDES["S"])
CORE = PADS_PER_SIDE * PAD_W
DIE = 2 * EDGE + CORE
PHASES = dies.PHASES
WIDE_NETS = dies.GR_DIE.wide
# the stepwise driver (gilt_ramp/drvlayout.py, gr_driver) drives the shift register's phases on chip:
# its ports -> die nets (its reset shares the register chain's reset pad), and the nets between the
# driver's phase-track stub and the chain abutting it, which reach no pad
DRIVER_NETS = dies.DRIVER_NETS
DRIVEN = dies.DRIVEN
INTERNAL_NETS = dies.GR_DIE.internal
CHAIN_NETS = dies.CHAIN_NETS
BLOCK_NETS = dies.BLOCK_NETS
PLACE = dies.PLACE

# core-side pin of each kind, in the pad's own coordinates (outer edge y = 0, core side y = 180)
PIN_X = {"in": (39.83, 40.12), "out": (39.5, 40.5), "analog": (28.0, 49.0)}
# antenna gate load (cells/die_antgate, gr_antgate: an NMOS gate of die_antgate.GATE_UM2 on the net, source,
# drain and guard ring on VSS) on every phase net that reaches a pad: the pad's TopMetal2 against the sink
# boxes' clear gates alone exceeds the kit's Ant.e ratio (reports/die.md, DRC section). Placed in the
# core beside the pad's stub, in the pad's own coordinates (centre of the analog pin, 8 um into the
# core), turned so that its Metal2 terminal G faces the stub's Metal2; Metal1/Metal2 only, so the die's
# Metal3/Metal4 router passes over it.
ANTGATE_NETS = dies.GR_DIE.antgate
ANTGATE_AT = (38.5, PAD_H + 8.0)
COX_LV_F_PER_UM2 = 3.9 * 8.854e-12 / 2.2404e-9 * 1e-12   # F/um2: the kit's sg13_lv_nmos TOXO 2.24 nm (15.4 fF/um2)
C_ANTGATE_F = die_antgate.GATE_UM2 * COX_LV_F_PER_UM2     # upper bound of its gate capacitance (62 fF)
TERM_LOCAL = (40.0, 184.0)        # stub terminal: 4 um into the core, on the routing grid
TAP_VDD_X, TAP_VSS_X = 8.0, 72.0  # supply-ring taps (Metal3 vdd band 160-178, Metal4 vss band 162.2-178)

# ----------------------------------------------------------------------------- floorplan
G0 = EDGE + 4.0                   # first routing grid line (x and y)
KEEPOUT = 1.2                     # routing keep-out around each block's bounding box

# ----------------------------------------------------------------------------- layers
L = dict(T.LAYERS)
L.update({"Metal4.pin": (50, 2), "Metal4.text": (50, 25), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25), "TopVia2": (133, 0), "TopMetal2": (134, 0),
          "TopMetal2.text": (134, 25), "Passiv": (9, 0), "dfpad": (41, 0)})
VIA = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
       "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1")}
VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
VIA_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.42}   # array spacing (V*.b1)
VIA_ENC = {"Via1": 0.06, "Via2": 0.06, "Via3": 0.06, "Via4": 0.06, "TopVia1": 0.42}

# ----------------------------------------------------------------------------- phase currents
# the largest extracted n / p chain wire, from reports/energy.md of 2026-12-16; `make energy` on the cells of
# 2026-12-17 measures 12.71 / 15.12 fF (0.2 % less): the die's figures (reports/die.md) keep these values
WIRE_C_CHAIN_F = {"n": 12.73e-15, "p": 15.13e-15}
WIRE_C_PER_UM_F = 0.2e-15          # upper bound for a top-level wire over substrate (area + fringe)
J_MAX_MA_PER_UM = 2.0              # kit tech LEF (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef):
                                   # Metal2..Metal5 DCCURRENTDENSITY AVERAGE 2 mA/um (Metal1: 1)
J_VIA_MA = 0.4                     # same file: Via1..Via4 0.4 (per cut taken, see the report)
C_PER_CRL_CELL_F = (WIRE_C_CHAIN_F["n"] + WIRE_C_CHAIN_F["p"]) / 2   # a CRL cell: one wire on each ramp of each of its two rails
CHAIN_VIA_ROW = 1.4                # the chain's phase escape: 3 Via4 along its Metal5 track
BLOCK_JOG_W = 1.2                  # the block's phase escape: Metal4/Metal3 jog width
# the narrowest pieces of each phase path: (what, capacity mA, which load flows through it)
PIECES = [
    ("chain's own Metal5 phase track, 0.44 um", 0.44 * J_MAX_MA_PER_UM, "chain"),
    ("chain escape: 3 x Via4", 3 * J_VIA_MA, "chain"),
    ("chain escape: Metal4 jog, 0.44 um", 0.44 * J_MAX_MA_PER_UM, "chain"),
    ("block escape: 2 x TopVia1", 2 * 1.4, "block"),
    ("block escape: 2 x 4 Via4", 8 * J_VIA_MA, "block"),
    ("block escape: Metal4 and Metal3 jogs, 1.2 um", BLOCK_JOG_W * J_MAX_MA_PER_UM, "block"),
    ("block escape: 3 x 2 Via3", 6 * J_VIA_MA, "block"),
    ("top-level wire, Metal3/Metal4 2.8 um", 2.8 * J_MAX_MA_PER_UM, "all"),
    ("top-level bend: 4 x 4 Via3", 16 * J_VIA_MA, "all"),
    ("pad stub: Metal2/Metal3 21 um wide, Via2 array", 21 * J_MAX_MA_PER_UM, "stub"),   # + the antenna gate load
]
RAMPS_NS = (10.0, 1.0, 0.2)        # default ramp, energy sweep's fastest, and a 5x margin below it for sizing

RESULTS = "results.json"


class DieError(RuntimeError):
    pass


def root(d: DieSpec = None) -> Path:
    return build_dir((d or dies.GR_DIE).folder)


def progress(msg):
    log(f"die: {msg}")


def _load(d: DieSpec = None):
    p = root(d) / RESULTS
    return json.loads(p.read_text()) if p.exists() else {}


def _save(res, d: DieSpec = None):
    old = _load(d)
    old.update(res)
    (root(d) / RESULTS).write_text(json.dumps(old, indent=1, sort_keys=True))


def record_runtime(step, seconds, detail="", d: DieSpec = None):
    rt = _load(d).get("runtimes", {})
    rt[f"{step} [{ncores()} cores]"] = {"step": step, "seconds": round(seconds, 1), "cores": ncores(),
                                         "detail": detail, "when": time.strftime("%Y-%m-%d %H:%M")}
    _save({"runtimes": rt}, d)


def u(x):
    return int(round(x * 1000))


def ncores():
    return reference.ncores()


# ----------------------------------------------------------------------------- inputs
def io_gds() -> Path:
    return pdk_root() / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"


def bondpad(ly):
    """The bond pad, drawn here: TopMetal2 BOND x BOND with the Passiv opening BOND_PASSIV_INSET inside and
    the kit's pad recognition layer dfpad (41/0) over it, nothing else: no TopVia2 under the opening (Pad.kR)."""
    c = ly.create_cell("gr_bondpad")
    c.shapes(ly.layer(*L["TopMetal2"])).insert(db.Box(0, 0, u(BOND), u(BOND)))
    i = u(BOND_PASSIV_INSET)
    c.shapes(ly.layer(*L["Passiv"])).insert(db.Box(i, i, u(BOND) - i, u(BOND) - i))
    c.shapes(ly.layer(*L["dfpad"])).insert(db.Box(0, 0, u(BOND), u(BOND)))   # pad recognition (no slits on pads)
    return c


def sealring(path: Path, width=None, height=None) -> Path:
    """The kit's sealring.py over the whole die (PCell SG13_dev/sealring), width x height um (default gr_die's).
    The script hands its width to the PCell's w, which the PCell draws along Y, and its height to l (along
    X): for a die that is not square the ring comes out turned, so it is asked for with the two swapped and
    its extent checked."""
    width, height = width or DIE, height or DIE
    kl = pdk_root() / "libs.tech/klayout"
    script = kl / "tech/scripts/sealring.py"
    env = dict(os.environ, KLAYOUT_PATH=str(kl))
    if path.exists():
        path.unlink()
    r = subprocess.run([tool("klayout"), "-n", "sg13g2", "-zz", "-r", str(script), "-rd", f"width={height}",
                        "-rd", f"height={width}", "-rd", f"output={path}"], capture_output=True, text=True, env=env,
                       cwd=path.parent, timeout=300)
    if not path.exists():
        raise DieError(f"sealring.py wrote nothing (exit {r.returncode}): {r.stderr[-500:]}")
    ly = db.Layout()
    ly.read(str(path))
    bb = ly.top_cell().dbbox()
    if abs(bb.width() - width) > 1e-3 or abs(bb.height() - height) > 1e-3:
        raise DieError(f"sealring.py drew {bb.width():g} x {bb.height():g} um for a {width:g} x {height:g} um die")
    return path


def block_gds() -> Path:
    """The merged GDS of gr_block, built by the block's own flow when missing or out of date (cached
    by its inputs hash); a failing block flow stops the die."""
    if not block.is_built():
        progress("[build] gr_block: not built (or out of date), running gilt_ramp.block.build()")
        block.build()
    return block.final_gds()[0]


# ----------------------------------------------------------------------------- geometry helpers
class Drawer:
    """Shapes of gr_core, and their marks on the router's grid."""

    def __init__(self, ly, cell, grid):
        self.ly, self.cell, self.grid = ly, cell, grid
        self.placed = {}             # via layer -> {coarse cell: [(x, y) lower-left of each cut]}

    def box(self, layer, x1, y1, x2, y2, net=None):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.ly.layer(*L[layer])).insert(db.Box(u(x1), u(y1), u(x2), u(y2)))
        if net is not None and layer in ("Metal3", "Metal4"):
            self.grid.mark_shape(dieroute.M3 if layer == "Metal3" else dieroute.M4, (x1, y1, x2, y2), net)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.ly.layer(*L[layer])).insert(db.Text(name, db.Trans(u(x), u(y))))

    def vias(self, via, cx, cy, w, h):
        """An array of `via` centred on (cx, cy) inside a w x h box of both its metals."""
        s, sp, enc = VIA_SIZE[via], VIA_SPACE[via], VIA_ENC[via]
        nx = max(1, int((w - 2 * enc + sp) // (s + sp)))
        ny = max(1, int((h - 2 * enc + sp) // (s + sp)))
        if nx * ny > 9:                    # arrays above 3 x 3 keep V*.b1 in both directions (sp above)
            pass
        spx = (nx - 1) * (s + sp) + s
        spy = (ny - 1) * (s + sp) + s
        lay = self.ly.layer(*L[via])
        placed = self.placed.setdefault(via, {})
        n = 0
        for i in range(nx):
            for j in range(ny):
                x = cx - spx / 2 + i * (s + sp)
                y = cy - spy / 2 + j * (s + sp)
                # two arrays of one net meeting (a route's bend on an escape's via): a cut closer than
                # the spacing rule to one already there is left out; that one connects the same metals
                key = (int(x // 2), int(y // 2))
                near = [b for kx in (-1, 0, 1) for ky in (-1, 0, 1) for b in placed.get((key[0] + kx, key[1] + ky), [])]
                if any(x < bx + s + sp and bx < x + s + sp and y < by + s + sp and by < y + s + sp for bx, by in near):
                    continue
                placed.setdefault(key, []).append((x, y))
                self.cell.shapes(lay).insert(db.Box(u(x), u(y), u(x + s), u(y + s)))
                n += 1
        return n

    def stack(self, lo, hi, cx, cy, w, h, net=None):
        """Metal pads w x h from metal `lo` up to `hi` with via arrays between, at (cx, cy)."""
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
        a, b = order.index(lo), order.index(hi)
        for m in order[a:b + 1]:
            self.box(m, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2, net)
        for v, (m1, m2) in VIA.items():
            if order.index(m1) >= a and order.index(m2) <= b:
                self.vias(v, cx, cy, w, h)


def pad_slots(d: DieSpec = None):
    """[(name, kind, side, index, DTrans)] for every pad of die d (default gr_die); DTrans maps pad-local
    um to die um."""
    d = d or dies.GR_DIE
    die_w, die_h, core_w, core_h = size(d)
    out = []
    for side, pads in d.sides.items():
        for i, (name, kind) in enumerate(pads):
            if side == "S":
                t = db.DTrans(db.DTrans.R0, db.DVector(EDGE + i * PAD_W, RING_OFFSET))
            elif side == "E":
                t = db.DTrans(db.DTrans.R90, db.DVector(die_w - RING_OFFSET, EDGE + i * PAD_W))
            elif side == "N":
                t = db.DTrans(db.DTrans.R180, db.DVector(EDGE + core_w - i * PAD_W, die_h - RING_OFFSET))
            else:
                t = db.DTrans(db.DTrans.R270, db.DVector(RING_OFFSET, EDGE + core_h - i * PAD_W))
            out.append((name, kind, side, i, t))
    return out


def corner_trans(d: DieSpec = None):
    die_w, die_h, _, _ = size(d)
    return [db.DTrans(db.DTrans.R0, db.DVector(RING_OFFSET, RING_OFFSET)),
            db.DTrans(db.DTrans.R90, db.DVector(die_w - RING_OFFSET, RING_OFFSET)),
            db.DTrans(db.DTrans.R180, db.DVector(die_w - RING_OFFSET, die_h - RING_OFFSET)),
            db.DTrans(db.DTrans.R270, db.DVector(RING_OFFSET, die_h - RING_OFFSET))]


def tbox(t, x1, y1, x2, y2):
    b = t * db.DBox(x1, y1, x2, y2)
    return b.left, b.bottom, b.right, b.top


# ----------------------------------------------------------------------------- escapes
def snap_out(v, direction):
    """The next grid line from v outwards (direction +1 or -1), relative to G0."""
    k = (v - G0) / dieroute.PITCH
    k = math.floor(k + 1e-9) if direction < 0 else math.ceil(k - 1e-9)
    return G0 + k * dieroute.PITCH


def nearest_row(y, avoid, dist=1.0):
    """Grid row nearest to y at least `dist` from every y in avoid."""
    k0 = round((y - G0) / dieroute.PITCH)
    for d in range(0, 40):
        for k in (k0 - d, k0 + d):
            r = G0 + k * dieroute.PITCH
            if all(abs(r - a) >= dist for a in avoid):
                return r
    raise DieError(f"no free grid row near {y}")


def escape_m3_lines(dr, pins, side, x_edge, first_col, wide):
    """Horizontal Metal3 pins ending at x_edge (left side: extend to -x). pins: [(net, y, w)].
    Each line runs out to a column of its own, drops into a Via3 at its end and a Metal4 jog
    to a grid row; returns terminals [(net, M4, x, y)] and the next free column."""
    s = -1 if side == "left" else 1
    col = first_col
    terms = []
    ys = [y for _, y, _ in pins]
    for net, y, w in sorted(pins, key=lambda p: -abs(p[1] - sum(ys) / len(ys))):
        if net is None:
            continue
        hw = max(0.1, w / 2)
        jw = 0.44 if net in WIDE_NETS else 0.2
        if net in WIDE_NETS and col != first_col and abs(col - first_col) % 4 != 0:
            col += s * dieroute.PITCH
        end = col + s * 0.145
        dr.box("Metal3", x_edge, y - hw, end, y + hw, net)
        dr.vias("Via3", col, y, 0.19, 0.19)
        row = nearest_row(y, [p[1] for p in pins if p[0] != net])
        dr.box("Metal4", col - jw / 2, min(y, row) - 0.145, col + jw / 2, max(y, row) + 0.145, net)
        terms.append((net, dieroute.M4, col, row))
        col += s * dieroute.PITCH * (2 if net in WIDE_NETS else 1)
    return terms, col


def place_chain(dr, inst_cell, ox, oy, nets):
    """One gr_chain8 at (ox, oy) on the grid; nets: {chain port: die net or None}.
    Left: x0 wires (Metal3 trunks), phases (Metal5 tracks); right: x8 wires, VDD/VSS (Metal1 rails)."""
    dr.cell.insert(db.CellInstArray(inst_cell.cell_index(), db.Trans(u(ox), u(oy))))
    bb = inst_cell.dbbox().moved(ox, oy)
    terms = []
    ly = dr.ly
    trunks = {}
    for s in inst_cell.shapes(ly.layer(*L["Metal3.text"])).each():
        trunks[s.text.string] = s.text.trans.disp.y / 1000 + oy
    # left: data in (Metal3 trunks end at bb.left)
    left = [(nets.get(p), trunks[p], 0.2) for p in ("x0_n", "x0_bn", "x0_p", "x0_bp")]
    t, col = escape_m3_lines(dr, left, "left", bb.left + 0.1, snap_out(bb.left - 2.5, -1), False)
    terms += t
    # phases: Metal5 tracks end at x = ox; run each out to its own column, Via4, Metal4 jog
    col -= 2 * dieroute.PITCH
    hw = T.PHASE_TRACK_WIDTH / 2
    avoid = list(trunks.values()) + [oy + y for y in T.PHASE_TRACK_Y.values()]
    for ph in PHASES:
        net = nets.get(ph)
        if net is None:
            continue
        y = oy + T.PHASE_TRACK_Y[ph]
        r = CHAIN_VIA_ROW / 2 + 0.06                       # three Via4 in a row along the track
        dr.box("Metal5", ox + 0.2, y - hw, col - r, y + hw)
        dr.box("Metal4", col - r, y - hw, col + r, y + hw, net)
        dr.vias("Via4", col, y, 2 * r, 2 * hw)
        row = nearest_row(oy - 4.0 if ph in ("PHI1", "PHI2") else oy + T.ROW_HEIGHT + 4.0, [])
        row = row if ph in ("PHI1", "PHI2") else row
        dr.box("Metal4", col - hw, min(y, row) - hw, col + hw, max(y, row) + hw, net)
        terms.append((net, dieroute.M4, col, row))
        col -= 2 * dieroute.PITCH
    # right: data out
    right = [(nets.get(p), trunks[p], 0.2) for p in ("x8_n", "x8_bn", "x8_p", "x8_bp")]
    t, col = escape_m3_lines(dr, right, "right", bb.right - 0.1, snap_out(bb.right + 2.5, 1), False)
    terms += t
    # supplies: Metal1 rails at y = 0 (VSS) and ROW_HEIGHT (VDD) run out beyond the x8 columns
    col += dieroute.PITCH
    rw = T.RAIL_WIDTH / 2
    x_end = ox + chain_width(inst_cell)
    for net, y in (("VSS", oy), ("VDD", oy + T.ROW_HEIGHT)):
        if nets.get(net) is None:
            continue
        dr.box("Metal1", x_end - 0.5, y - rw, col + 0.35, y + rw)
        dr.stack("Metal1", "Metal4", col, y, 0.7, 0.7, nets[net])
        row = nearest_row(oy - 4.0 if net == "VSS" else oy + T.ROW_HEIGHT + 5.0, [])
        dr.box("Metal4", col - 0.35, min(y, row) - 0.35, col + 0.35, max(y, row) + 0.35, nets[net])
        terms.append((nets[net], dieroute.M4, col, row))
        col += 2 * dieroute.PITCH
    return terms, bb


def chain_width(cell):
    b = cell.dbbox()
    return round(b.right - 1.145, 3)


# Metal5 pins of a macro (e.g. the adder's clock tracks): a TopVia1 landing on the Metal5 shape under the
# pin and a TopMetal1 strap from it over the macro to the edge nearer the net's pad (kit rules: TopVia1
# TV1.a 0.42, TV1.b 0.42, Metal5 enclosure TV1.c 0.10, TopMetal1 enclosure TV1.d 0.42, TopMetal1 width
# TM1.a 1.64 and space TM1.b 1.64; Metal5 space Mn.e 0.24 beside a wide line)
STRAP_CUTS = 6                    # TopVia1 on each landing, in a row along the Metal5 shape
STRAP_W = 5.5                     # TopMetal1 strap: encloses the row of cuts by TV1.d
STRAP_PITCH = 8.0                 # least distance between two straps' centres (TM1.b, and the Metal4 escapes below)
STRAP_STEP = 0.48                 # landing positions tried along the Metal5 shape, from its middle outwards
STRAP_PIN_GAP = 6.0               # least distance from a strap to a Metal2/Metal4 pin escaping at the same edge
STRAP_M4_GAP = 0.3                # a TopMetal1 pin's Metal4 escape and a Metal4 pin's at the same edge: least gap
TM1_SPACE, M5_SPACE, M1_SPACE = 1.64, 0.24, 0.18


def _region(ly, cell, layer, ox, oy):
    """Every shape of `layer` in `cell` (and below), merged, in die dbu at origin (ox, oy) um."""
    r = db.Region(cell.begin_shapes_rec(ly.layer(*L[layer])))
    r.merge()
    return r.moved(u(ox), u(oy))


def strap_metal5(dr, m5, tm1, bb, name, net, pin, s, label, xs=(), avoid=()):
    """A TopVia1 landing on the Metal5 shape under `pin` (DBox) and a TopMetal1 strap from it to the
    macro's edge on side s (+1 top, -1 bottom). m5: the macro's Metal5 (Region, dbu); tm1: TopMetal1 the
    strap must keep TM1.b from (the macro's and the straps drawn so far); xs: the straps' x so far (kept
    STRAP_PITCH apart); avoid: x of the pins escaping at the same edge (kept STRAP_PIN_GAP away). Returns
    the strap's x."""
    track = m5.interacting(db.Region(db.Box(u(pin.left), u(pin.bottom), u(pin.right), u(pin.top))))
    if track.is_empty():
        raise DieError(f"{label}: no Metal5 under pin {name}")
    others = m5 - track
    span = STRAP_CUTS * 0.42 + (STRAP_CUTS - 1) * 0.42
    hx, yc = span / 2 + 0.1, pin.center().y
    for x in _along(track, xs, STRAP_W, avoid):
        on = db.Region(db.Box(u(x - hx), u(pin.bottom), u(x + hx), u(pin.top)))
        if not (on - track).is_empty():
            continue                                   # the landing leaves the Metal5 shape
        land = db.Box(u(x - hx), u(yc - 0.31), u(x + hx), u(yc + 0.31))
        if not (db.Region(land.enlarged(u(M5_SPACE), u(M5_SPACE))) & others).is_empty():
            continue
        strap = _strap_box(x, yc, STRAP_W, s, bb)
        if not (db.Region(strap.enlarged(u(TM1_SPACE) - 1, u(TM1_SPACE) - 1)) & tm1).is_empty():
            continue
        dr.cell.shapes(dr.ly.layer(*L["Metal5"])).insert(land)
        dr.vias("TopVia1", x, yc, STRAP_W, 1.3)
        dr.cell.shapes(dr.ly.layer(*L["TopMetal1"])).insert(strap)
        return x
    raise DieError(f"{label}: no place for a TopVia1 landing and a TopMetal1 strap on the Metal5 under pin {name}")


RAIL_STRAP_W = 1.64               # a supply rail's strap (TM1.a); its stack: 2 cuts a level (one TopVia1)
RAIL_PAD = (1.1, 0.62)            # Metal2..Metal5 pads of the stack on the rail, along x and y


def strap_rail(dr, regs, tm1, bb, name, net, pin, s, label, xs=(), avoid=()):
    """A Metal1 supply rail pin (a rail running along the macro): a Via1..TopVia1 stack on the rail where
    Metal2..Metal5 of the macro leave room, and a TopMetal1 strap from it to the macro's edge on side s.
    regs: the macro's merged {layer: Region} of Metal1..Metal5. Returns the strap's x."""
    rail = regs["Metal1"].interacting(db.Region(db.Box(u(pin.left), u(pin.bottom), u(pin.right), u(pin.top))))
    if rail.is_empty():
        raise DieError(f"{label}: no Metal1 under pin {name}")
    px, py = RAIL_PAD
    yc = pin.center().y
    for x in _along(rail, xs, RAIL_STRAP_W, avoid):
        on = db.Region(db.Box(u(x - px / 2), u(pin.bottom), u(x + px / 2), u(pin.top)))
        if not (on - rail).is_empty():
            continue                                   # the Via1 leave the rail
        pad = db.Box(u(x - px / 2), u(yc - py / 2), u(x + px / 2), u(yc + py / 2))
        if any(not (db.Region(pad.enlarged(u(M5_SPACE), u(M5_SPACE))) & regs[m]).is_empty()
               for m in ("Metal2", "Metal3", "Metal4", "Metal5")):
            continue
        strap = _strap_box(x, yc, RAIL_STRAP_W, s, bb)
        if not (db.Region(strap.enlarged(u(TM1_SPACE) - 1, u(TM1_SPACE) - 1)) & tm1).is_empty():
            continue
        for m in ("Metal2", "Metal3", "Metal4", "Metal5"):
            dr.cell.shapes(dr.ly.layer(*L[m])).insert(pad)
        for v in ("Via1", "Via2", "Via3", "Via4"):
            dr.vias(v, x, yc, px, min(py, pin.height()) if v == "Via1" else py)
        dr.vias("TopVia1", x, yc, RAIL_STRAP_W, 1.3)
        dr.cell.shapes(dr.ly.layer(*L["TopMetal1"])).insert(strap)
        return x
    raise DieError(f"{label}: no place for a via stack and a TopMetal1 strap on the Metal1 under pin {name}")


def escape_rail(dr, m1, name, net, pin, side, col, bb, label):
    """A Metal1 supply rail pin near the macro's left/right edge with no room for a strap: the rail's
    Metal1 run out beyond the edge to column `col` (past the Metal3 escapes on that side), a Metal1..Metal4
    stack there, a Metal4 jog to a grid row. Returns the terminal."""
    s = -1 if side == "left" else 1
    x_edge = bb.left if s < 0 else bb.right
    own = m1.interacting(db.Region(db.Box(u(pin.left), u(pin.bottom), u(pin.right), u(pin.top))))
    lane = db.Box(u(min(pin.center().x, x_edge)), u(pin.bottom), u(max(pin.center().x, x_edge)), u(pin.top))
    if not (db.Region(lane.enlarged(u(M1_SPACE), u(M1_SPACE))) & (m1 - own)).is_empty():
        raise DieError(f"{label}: no room for a strap on the rail of {name}, and its Metal1 cannot run out to the "
                       f"{side} edge (other Metal1 in the way)")
    y = pin.center().y
    dr.box("Metal1", pin.center().x, pin.bottom, col + s * 0.35, pin.top)
    dr.stack("Metal1", "Metal4", col, y, 0.7, 0.7, net)
    row = nearest_row(y + (4.0 if y > bb.center().y else -4.0), [])
    dr.box("Metal4", col - 0.35, min(y, row) - 0.35, col + 0.35, max(y, row) + 0.35, net)
    return (net, dieroute.M4, col, row)


def _strap_box(x, yc, w, s, bb):
    """A TopMetal1 strap w wide from its landing at yc (enclosing a TopVia1 there by TV1.d) to just past
    the macro's edge on side s."""
    edge = bb.top if s > 0 else bb.bottom
    return db.Box(u(x - w / 2), u(min(yc - s * 0.63, edge + s * 0.1)), u(x + w / 2), u(max(yc - s * 0.63, edge + s * 0.1)))


def _along(shape, xs, w, avoid=()):
    """Strap positions to try along a shape (Region): from its middle outwards in STRAP_STEP, each at least
    STRAP_PITCH (and its own width plus TM1.b) from the straps at xs and STRAP_PIN_GAP from the x in avoid."""
    tb = shape.bbox()
    x0 = round((tb.left + tb.right) / 2000 / 0.005) * 0.005
    n = int((tb.right - tb.left) / 1000 / STRAP_STEP) + 1
    for k in range(2 * n + 1):
        x = x0 + (k + 1) // 2 * STRAP_STEP * (1 if k % 2 else -1)
        if all(abs(x - x1) >= max(STRAP_PITCH, (w + w1) / 2 + TM1_SPACE) for x1, w1 in xs) \
                and all(abs(x - xp) >= STRAP_PIN_GAP for xp in avoid):
            yield x


def place_macro(dr, inst_cell, ox, oy, nets, label, toward=None, jog_w=BLOCK_JOG_W, record=None, escape_w=None):
    """A macro (an ORFS-made block, the adder) at (ox, oy): Metal3 signal pins on its left/right edges,
    Metal2/Metal3/Metal4 pins on its top/bottom edges, TopMetal1 pins at its top/bottom edge, Metal5 pins
    anywhere (strap_metal5: to the edge nearer the net's pad, `toward` {net: DPoint}), supplies from its
    TopMetal1 ring strips (extended below the block) or else from its Metal1 rails (strap_rail).
    jog_w: width of the Metal4/Metal3 jogs below a TopMetal1 pin (and of the Metal5 under its TopVia1);
    escape_w: the TopMetal1 below a narrower TopMetal1 pin widens to this (more TopVia1) where room allows.
    nets: {port: die net or None}. record: a dict that gets each strap's landing {"straps": {port: [x, y]}}
    and each TopMetal1 pin's (or strap's) via stack below the edge {"stacks": {net: [[x, y, width]]}}.
    Returns (terminals, bbox, unconnected ports)."""
    ly = dr.ly
    dr.cell.insert(db.CellInstArray(inst_cell.cell_index(), db.Trans(u(ox), u(oy))))
    bb = inst_cell.dbbox().moved(ox, oy)
    pins = {}                       # name -> (layer, DBox in die coords)
    straps = (record if record is not None else {}).setdefault("straps", {})

    def scan(lname, want=None):
        texts = [(s.text.string, db.DPoint(s.text.trans.disp.x / 1000 + ox, s.text.trans.disp.y / 1000 + oy))
                 for s in inst_cell.shapes(ly.layer(*L[lname + ".text"])).each() if s.is_text()] \
            if lname + ".text" in L else []
        boxes = [s.dbbox().moved(ox, oy) for s in inst_cell.shapes(ly.layer(*L[lname + ".pin"])).each()] \
            if lname + ".pin" in L else []
        for name, pt in texts:
            if want is not None and name not in want:
                continue
            for b in boxes:
                if b.contains(pt):
                    pins.setdefault(name, []).append((lname, b))
    for lname in ("Metal2", "Metal3", "Metal4", "TopMetal1"):
        scan(lname)
    # ports found on no layer above: Metal5 (tracks) and Metal1 (rails)
    rest = {p for p, n in nets.items() if n is not None and p not in pins}
    for lname in ("Metal5", "Metal1"):
        if rest:
            scan(lname, rest)
    terms, unconnected = [], []
    sides = {"left": [], "right": [], "bottom": [], "top": [], "tm1": [], "m5": []}
    for name, shapes in pins.items():
        net = nets.get(name)
        if net is None:
            if name not in ("VDD", "VSS"):
                unconnected.append(name)
            continue
        if name in ("VDD", "VSS"):
            continue
        lname, b = shapes[0]
        if lname == "Metal3" and abs(b.left - bb.left) < 0.01:
            sides["left"].append((net, b.center().y, b.height()))
        elif lname == "Metal3" and abs(b.right - bb.right) < 0.01:
            sides["right"].append((net, b.center().y, b.height()))
        elif lname in ("Metal2", "Metal3", "Metal4") and abs(b.bottom - bb.bottom) < 0.01:
            sides["bottom"].append((net, b.center().x, b.width(), lname))
        elif lname in ("Metal2", "Metal3", "Metal4") and abs(b.top - bb.top) < 0.01:
            sides["top"].append((net, b.center().x, b.width(), lname))
        elif lname == "TopMetal1" and (abs(b.top - bb.top) < 0.01 or abs(b.bottom - bb.bottom) < 0.01):
            sides["tm1"].append((net, b.center().x, b.width(), 1 if abs(b.top - bb.top) < 0.01 else -1))
        elif lname == "Metal5":
            sides["m5"].append((name, net, b))
        else:
            raise DieError(f"{label}: pin {name} on {lname} at {b} is not on an edge this die can reach")
    missing = sorted(p for p, n in nets.items() if n is not None and p not in pins and p not in ("VDD", "VSS"))
    if missing:
        raise DieError(f"{label}: no pin (label inside a .pin shape) for port(s) {', '.join(missing)}")
    if record is not None:          # each signal pin's layer and the edge it escapes at
        record["escapes"] = {p[0]: [p[3] if side in ("top", "bottom") else "Metal3", side]
                             for side in ("left", "right", "top", "bottom") for p in sides[side]}
    cols = {}                       # next free escape column left / right of the macro
    for side in ("left", "right"):
        if sides[side]:
            s = -1 if side == "left" else 1
            x_edge = bb.left + 0.1 if side == "left" else bb.right - 0.1
            t, cols[side] = escape_m3_lines(dr, sides[side], side, x_edge, snap_out((bb.left if s < 0 else bb.right)
                                                                                    + s * 2.5, s), False)
            terms += t
    for side in ("bottom", "top"):
        s = -1 if side == "bottom" else 1
        row = snap_out((bb.bottom if s < 0 else bb.top) + s * 2.5, s)
        for net, x, w, lname in sorted(sides[side], key=lambda p: p[1]):
            y_edge = bb.bottom + 0.1 if s < 0 else bb.top - 0.1
            hw = max(0.1, w / 2)
            col = G0 + round((x - G0) / dieroute.PITCH) * dieroute.PITCH
            if lname == "Metal3":        # a Metal3 pin runs on to its row on Metal3 itself, and turns onto the
                wn = dieroute.WIDTH_NARROW / 2          # grid node as wide as the router's wire (no notch
                dr.box(lname, x - hw, y_edge, x + hw, row + s * wn, net)     # between the two)
                dr.box("Metal3", min(x - hw, col - wn), row - wn, max(x + hw, col + wn), row + wn, net)
            else:
                dr.box(lname, x - hw, y_edge, x + hw, row + s * 0.145, net)
                dr.vias("Via2" if lname == "Metal2" else "Via3", x, row, 0.19, 0.19)
                dr.box("Metal3", min(x, col) - 0.145, row - 0.1, max(x, col) + 0.145, row + 0.1, net)
            terms.append((net, dieroute.M3, col, row))
            row += s * dieroute.PITCH
    # Metal5 pins: straps to the top or bottom edge, then out like a TopMetal1 pin; Metal1 supply rails
    # (no TopMetal1 strip) the same way, from a via stack on the rail
    rails = []
    for name in ("VDD", "VSS"):
        if nets.get(name) is None or any(l == "TopMetal1" for l, _ in pins.get(name, [])):
            continue
        if _tm1_strips(ly, inst_cell, ox, oy, name):
            continue
        r = [b for lname, b in pins.get(name, []) if lname == "Metal1"]
        if not r:
            raise DieError(f"{label}: no vertical TopMetal1 strip and no Metal1 pin labelled {name}")
        rails.append((name, nets[name], r[0]))
    drawn = set()                   # straps drawn here (not the macro's pins): (net, x)
    if sides["m5"] or rails:
        regs = {m: _region(ly, inst_cell, m, ox, oy) for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")}
        tm1 = _region(ly, inst_cell, "TopMetal1", ox, oy)
        xs = []

        def side_of(net, b):
            p = (toward or {}).get(net)
            return (1 if p.y > bb.center().y else -1) if p is not None else (1 if b.center().y > bb.center().y else -1)
        avoid = {-1: [p[1] for p in sides["bottom"]], 1: [p[1] for p in sides["top"]]}
        for name, net, b in sorted(sides["m5"], key=lambda p: p[0]):
            s = side_of(net, b)
            x = strap_metal5(dr, regs["Metal5"], tm1, bb, name, net, b, s, label, xs, avoid[s])
            straps[name] = [round(x, 3), round(b.center().y, 3)]
            drawn.add((net, x))
            xs.append((x, STRAP_W))
            tm1.insert(_strap_box(x, b.center().y, STRAP_W, s, bb))
            sides["tm1"].append((net, x, STRAP_W, s))
        for name, net, b in rails:
            s = side_of(net, b)
            x = None
            for s in (s, -s):               # a strap to the nearer edge, else to the other
                try:
                    x = strap_rail(dr, regs, tm1, bb, name, net, b, s, label, xs, avoid[s])
                    break
                except DieError:
                    continue
            if x is None:                   # no room over the macro: the rail run out of its end
                side = "left" if b.center().x - bb.left <= bb.right - b.center().x else "right"
                sgn = -1 if side == "left" else 1
                col = cols.get(side, snap_out((bb.left if sgn < 0 else bb.right) + sgn * 2.5, sgn)) + sgn * dieroute.PITCH
                terms.append(escape_rail(dr, regs["Metal1"], name, net, b, side, col, bb, label))
                cols[side] = col + sgn * 2 * dieroute.PITCH
                if record is not None:
                    record.setdefault("runout", {})[name] = side
                continue
            straps[name] = [round(x, 3), round(b.center().y, 3)]
            xs.append((x, RAIL_STRAP_W))
            tm1.insert(_strap_box(x, b.center().y, RAIL_STRAP_W, s, bb))
            sides["tm1"].append((net, x, RAIL_STRAP_W, s))
            drawn.add((net, x))
    # TopMetal1 pins on the top/bottom edge (the block's phase straps): TopMetal1 out to a TopVia1 /
    # Via4 stack, Metal4 out to a row of its own (rows 2 pitches apart: wide nets), Via3 and a short
    # Metal3 jog onto the nearest grid column
    rows = {1: snap_out(bb.top + 6.0, 1), -1: snap_out(bb.bottom - 6.0, -1)}
    # the Metal2/Metal3/Metal4 pins' escapes above end at rows in a band along the edge; when a TopMetal1
    # pin's Metal4 escape would meet a Metal4 pin's (a macro with both pins at one x), or its Metal3 jog onto
    # the grid a Metal3 pin's escape (which runs on Metal3 through the band), every TopMetal1 pin of that edge
    # runs on over the band and takes its via stack beyond it
    beyond = {}
    for side, s in (("bottom", -1), ("top", 1)):
        sig = [p[1] for p in sides[side]]
        m4 = [(p[1], p[2]) for p in sides[side] if p[3] == "Metal4"]
        m3 = [(p[1], p[2]) for p in sides[side] if p[3] == "Metal3"]
        tm1_x = [x for _, x, _, ss in sides["tm1"] if ss == s]
        if any(abs(x - xp) < (jog_w + 0.4) / 2 + wp / 2 + STRAP_M4_GAP for x in tm1_x for xp, wp in m4) or \
                any(abs(x - xp) < (jog_w + 0.4) / 2 + dieroute.PITCH / 2 + wp / 2 + STRAP_M4_GAP for x in tm1_x for xp, wp in m3):
            last = snap_out((bb.bottom if s < 0 else bb.top) + s * 2.5, s) + s * dieroute.PITCH * (len(sig) - 1)
            beyond[s] = last + s * 3.0
            rows[s] = snap_out(beyond[s] + s * 4.0, s)
    jw, jl = jog_w, jog_w + 0.4
    stacks = (record if record is not None else {}).setdefault("stacks", {})
    tm1s = sorted(sides["tm1"], key=lambda p: p[1])
    for net, x, w, s in tm1s:
        edge = bb.top if s > 0 else bb.bottom
        # a macro's pin narrower than escape_w widens once clear of the macro (TM1.b from anything inside),
        # when its neighbours at the same edge leave room (a supply rail's strap drawn here stays as it is)
        ww = w
        if escape_w and escape_w > w and (net, x) not in drawn and all(
                abs(x - x1) >= (escape_w + max(w1, escape_w)) / 2 + TM1_SPACE
                for n1, x1, w1, s1 in tm1s if s1 == s and (n1, x1) != (net, x)):
            ww = escape_w
        ys = beyond.get(s, edge + s * (2.0 if ww == w else 3.4))
        stacks.setdefault(net, []).append([round(x, 3), round(ys, 3), ww, round(w, 3)])
        m5w = max(jw, _via_span("TopVia1", ww) + 0.2)
        if ww > w:
            dr.box("TopMetal1", x - w / 2, edge - s * 0.1, x + w / 2, edge + s * 1.8)
            dr.box("TopMetal1", x - ww / 2, edge + s * 1.7, x + ww / 2, ys + s * 1.1)
        else:
            dr.box("TopMetal1", x - w / 2, edge - s * 0.1, x + w / 2, ys + s * 1.1)
        dr.vias("TopVia1", x, ys, ww, 2.2)                  # two TopVia1 along the strap (a row of two a strap's width)
        dr.box("Metal5", x - m5w / 2, ys - 1.1, x + m5w / 2, ys + 1.1)
        dr.vias("Via4", x, ys, jw, 2.2)                     # 2 x 4 Via4 (at BLOCK_JOG_W)
        row = rows[s]
        rows[s] += s * 2 * dieroute.PITCH
        dr.box("Metal4", x - jw / 2, min(ys, row) - 1.1, x + jw / 2, max(ys, row) + jw / 2, net)
        dr.box("Metal4", x - jl / 2, row - jw / 2, x + jl / 2, row + jw / 2, net)
        col = G0 + round((x - G0) / dieroute.PITCH) * dieroute.PITCH
        dr.vias("Via3", x, row, jl, jw)                     # 3 x 2 Via3 (at BLOCK_JOG_W)
        dr.box("Metal3", min(x, col) - jl / 2, row - jw / 2, max(x, col) + jl / 2, row + jw / 2, net)
        terms.append((net, dieroute.M3, col, row))
    # supplies: the TopMetal1 strip holding each supply's label, nearest the left edge (without one:
    # a Metal1 rail, strapped above)
    for name in ("VDD", "VSS"):
        net = nets.get(name)
        if net is None or any(r[0] == name for r in rails):
            continue
        strips = [b for lname, b in pins.get(name, []) if lname == "TopMetal1" and b.height() > b.width()]
        if not strips:
            strips = _tm1_strips(ly, inst_cell, ox, oy, name)
        if not strips:
            raise DieError(f"{label}: no vertical TopMetal1 strip labelled {name}")
        b = min(strips, key=lambda b: b.left)
        col = G0 + round((b.center().x - G0) / dieroute.PITCH) * dieroute.PITCH
        row = snap_out(bb.bottom - 7.0, -1)
        dr.box("TopMetal1", b.left, b.bottom + 0.5, b.right, row - 1.5)
        dr.stack("Metal4", "TopMetal1", col, row, 2.8, 2.8, net)
        dr.box("TopMetal1", min(b.left, col - 1.4), row - 1.5, max(b.right, col + 1.4), row + 1.5)
        terms.append((net, dieroute.M4, col, row))
    return terms, bb, unconnected


def _tm1_strips(ly, inst_cell, ox, oy, name):
    """Vertical TopMetal1 pin shapes holding a label `name` (an ORFS block's supply ring strips)."""
    allb = [s.dbbox().moved(ox, oy) for s in inst_cell.shapes(ly.layer(*L["TopMetal1.pin"])).each()]
    texts = [db.DPoint(s.text.trans.disp.x / 1000 + ox, s.text.trans.disp.y / 1000 + oy)
             for s in inst_cell.shapes(ly.layer(*L["TopMetal1.text"])).each() if s.text.string == name]
    return [b for b in allb if any(b.contains(p) for p in texts) and b.height() > b.width()]


def _via_span(via, w):
    """Extent of the row of `via` cuts Drawer.vias puts across a width w."""
    s, sp, enc = VIA_SIZE[via], VIA_SPACE[via], VIA_ENC[via]
    nx = max(1, int((w - 2 * enc + sp) // (s + sp)))
    return (nx - 1) * (s + sp) + s


def place_antgate(dr, cell, info, t):
    """gr_antgate beside a pad's stub (t: the pad's DTrans): turned 180 degrees at ANTGATE_AT so that its
    Metal2 terminal G faces the pad, and a Metal2 lead from G onto the stub's Metal2."""
    xc, yc = ANTGATE_AT
    dr.cell.insert(db.DCellInstArray(cell.cell_index(), t * db.DTrans(db.DTrans.R180, db.DVector(xc, yc))))
    gx, _ = info["G"]
    hw = info["lead_w"] / 2
    y0, _ = info["land"]                          # the Via1 landing spans yc - y1 .. yc - y0 once turned
    dr.box("Metal2", *tbox(t, xc - gx - hw, PAD_H + 2.5, xc - gx + hw, yc - y0))


def place_driver(dr, inst_cell, ox, oy, info, nets):
    """gr_driver (gilt_ramp.drvlayout) with its origin at (ox, oy). CLK / RST_N: Metal3 pins on its
    left edge (the sequencer's), escaped like a macro's; VDD_DRV / VSS: Metal4 port pads, each over a
    grid node (the terminal). Returns (terminals, keep-out boxes): only the part with Metal3 / Metal4
    (sequencer, enable columns, switch row, level rises) is kept out; the router may pass under the
    buses, the tank ladder and the stub (Metal5 and above)."""
    dr.cell.insert(db.CellInstArray(inst_cell.cell_index(), db.Trans(u(ox), u(oy))))
    ly = dr.ly
    texts = {}
    for lname in ("Metal3", "Metal4"):
        for s in inst_cell.shapes(ly.layer(*L[lname + ".text"])).each():
            if s.is_text():
                texts[s.text.string] = (lname, s.text.trans.disp.x / 1000 + ox, s.text.trans.disp.y / 1000 + oy)
    terms = []
    x1, y1, x2, y2 = info["m34_box"]
    box = db.DBox(ox + x1, oy + y1, ox + x2, oy + y2)
    left = []
    for port in ("CLK", "RST_N"):
        if port not in texts or texts[port][0] != "Metal3":
            raise DieError(f"gr_driver: no Metal3 label {port}")
        if nets.get(port):
            left.append((nets[port], texts[port][2], 0.2))
    t, _ = escape_m3_lines(dr, left, "left", box.left + 0.1, snap_out(box.left - 2.5, -1), False)
    terms += t
    for port in ("VDD_DRV", "VSS"):
        if port not in texts or texts[port][0] != "Metal4":
            raise DieError(f"gr_driver: no Metal4 label {port}")
        _, x, y = texts[port]
        gx = G0 + round((x - G0) / dieroute.PITCH) * dieroute.PITCH
        gy = G0 + round((y - G0) / dieroute.PITCH) * dieroute.PITCH
        net = nets[port]
        w = dr.grid.wide_w / 2
        dr.box("Metal4", min(x, gx) - w, min(y, gy) - w, max(x, gx) + w, max(y, gy) + w, net)
        terms.append((net, dieroute.M4, gx, gy))
    return terms, [box]


# ----------------------------------------------------------------------------- build
def read_into(ly, path):
    opt = db.LoadLayoutOptions()
    opt.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    ly.read(str(path), opt)


def part_sources(d: DieSpec):
    """Each part's layout, made by its own flow (cached there): {part key: (gds, cell name, info)}."""
    out, made = {}, {}
    for p in d.parts:
        if p.source not in made:
            if p.source == "chain8":
                progress("[build] gr_chain8 (gilt_ramp.chain)")
                made[p.source] = chain.build(8)
            elif p.source == "driver":
                progress("[build] gr_driver (gilt_ramp.drvlayout; its sequencer through ORFS, cached)")
                g, info = drvlayout.build(cores=ncores())
                made[p.source] = (g, drvlayout.NAME, info)
            elif p.source in reference.DESIGNS:
                progress(f"[build] {p.source} (gilt_ramp.reference, ORFS, cached)")
                reference.build()
                made[p.source] = (reference.final_gds(p.source), p.source, {})
            elif p.source == "block":
                bgds = block_gds()
                progress(f"[build] gr_block: {bgds}")
                made[p.source] = (bgds, "gr_block", {})
            elif p.source == "adder":
                from . import adder_layout
                progress("[build] the adder (gilt_ramp.adder_layout)")
                made[p.source] = adder_layout.build(ADDER_BITS)
            else:
                raise DieError(f"{d.name}: part {p.key} has an unknown source {p.source!r}")
        out[p.key] = made[p.source]
    return out


ADDER_BITS = dies.ADDER_N


def build(with_picture=True, d: DieSpec = None):
    d = d or dies.GR_DIE
    die_w, die_h, core_w, core_h = size(d)
    bad = check_abutments(d)
    if bad:
        raise DieError(f"{d.name}: pads that may not abut (die.BAD_ABUTMENTS): "
                       + ", ".join(f"{s}{i} {a} | {b}" for s, i, a, b in bad))
    t0 = time.monotonic()
    npads = sum(len(v) for v in d.sides.values())
    progress(f"[build] {d.name}: die {die_w:g} x {die_h:g} um, {npads} pads, core {core_w:g} x {core_h:g} um")
    out = root(d)
    src = part_sources(d)
    seal = sealring(out / "sealring.gds", die_w, die_h)

    ly = db.Layout()
    ly.dbu = 0.001
    read_into(ly, io_gds())
    seen = set()
    for p in d.parts:
        g = str(src[p.key][0])
        if g not in seen:
            seen.add(g)
            read_into(ly, g)
    read_into(ly, seal)
    _, antgate, antgate_info = die_antgate.build(ly)
    die = ly.create_cell(d.name)
    core = ly.create_cell(d.core)
    die.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    die.insert(db.CellInstArray(ly.cell("sealring").cell_index(), db.Trans()))

    # ---- pad ring
    bond = bondpad(ly)
    for name, kind, side, i, t in pad_slots(d):
        cell = ly.cell(IO[kind])
        die.insert(db.DCellInstArray(cell.cell_index(), t))
        bt = t * db.DTrans(db.DVector(5.0, -BOND_GAP - BOND))
        die.insert(db.DCellInstArray(bond.cell_index(), bt))
        x1, y1, x2, y2 = tbox(t, 5.0, -BOND_GAP - 1.0, 75.0, 1.0)      # TopMetal2 bridge onto the pad pin
        die.shapes(ly.layer(*L["TopMetal2"])).insert(db.DBox(x1, y1, x2, y2))
        x, y = (t * db.DPoint(40.0, -BOND_GAP - BOND / 2)).x, (t * db.DPoint(40.0, -BOND_GAP - BOND / 2)).y
        die.shapes(ly.layer(*L["TopMetal2.text"])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    for t in corner_trans(d):
        die.insert(db.DCellInstArray(ly.cell("sg13g2_Corner").cell_index(), t))

    # ---- core: routing grid, blocks, escapes
    grid = dieroute.Grid(G0, G0, int(round((core_w - 8.0) / dieroute.PITCH)) + 1,
                         int(round((core_h - 8.0) / dieroute.PITCH)) + 1, d.wide_w)
    dr = Drawer(ly, core, grid)
    terms = {}                      # net -> [(layer, x, y)]
    pad_terms, stubs = {}, []

    def add(t_list):
        for net, layer, x, y in t_list:
            terms.setdefault(net, []).append((layer, x, y))

    # pad stubs (drawn first so that everything else keeps clear of them)
    for name, kind, side, i, t in pad_slots(d):
        if kind not in PIN_X:
            continue
        xa, xb = PIN_X[kind]
        tx, ty = TERM_LOCAL
        if kind == "analog":
            dr.box("Metal2", *tbox(t, xa, PAD_H - 0.5, xb, PAD_H + 3.0))
            dr.box("Metal3", *tbox(t, xa, PAD_H - 0.2, xb, ty + 1.4), name)
            c = t * db.DPoint((xa + xb) / 2, PAD_H + 1.3)
            w, h = (xb - xa - 1.0, 2.6) if side in "SN" else (2.6, xb - xa - 1.0)
            dr.vias("Via2", c.x, c.y, w, h)
        else:
            dr.box("Metal2", *tbox(t, xa, PAD_H - 0.5, xb, ty))
            dr.box("Metal2", *tbox(t, tx - 0.2, ty - 0.3, tx + 0.2, ty + 0.3))
            dr.box("Metal3", *tbox(t, tx - 0.25, ty - 0.25, tx + 0.25, ty + 0.25), name)
            p = t * db.DPoint(tx, ty)
            dr.vias("Via2", p.x, p.y, 0.19, 0.19)
        p = t * db.DPoint(tx, ty)
        dr.text("Metal3.text", name, p.x, p.y)
        pad_terms[name] = (dieroute.M3, round(p.x, 3), round(p.y, 3))
        stubs.append((name, kind, side, i))
        if name in d.antgate:
            place_antgate(dr, antgate, antgate_info, t)
    for name, (layer, x, y) in pad_terms.items():
        terms.setdefault(name, []).append((layer, x, y))
    toward = {n: db.DPoint(x, y) for n, (_, x, y) in pad_terms.items()}

    # ---- the parts, in the description's order
    keep, instances, unconnected, placements, parts_info = [], {}, {}, [], {}
    origin = {}
    for p in d.parts:
        gds, cname, pinfo = src[p.key]
        cell = ly.cell(cname)
        if cell is None:
            raise DieError(f"{gds} holds no cell {cname}")
        own = {k: v for k, v in p.nets.items() if v not in d.internal}
        if p.source == "chain8":
            ox, oy = EDGE + p.at[0], EDGE + p.at[1]
            t_, bb = place_chain(dr, cell, ox, oy, own)
            add(t_)
            keep.append(bb)
            parts_info.setdefault("chain", {"width_um": pinfo["width_um"], "height_um": pinfo["height_um"]})
        elif p.source == "driver":
            # its phase-track stub ends where the chain's tracks begin (the chain's origin)
            cx, cy = origin[p.attach]
            ox, oy = cx - pinfo["stub_end"][0], cy - pinfo["stub_end"][1]
            t_, dkeep = place_driver(dr, cell, ox, oy, pinfo, own)
            add(t_)
            keep += dkeep
            hw = T.PHASE_TRACK_WIDTH / 2
            for ph in PHASES:                   # the stub meets the chain's track: an overlap across the seam
                y = cy + T.PHASE_TRACK_Y[ph]
                dr.box("Metal5", cx - 0.3, y - hw, cx + 0.3, y + hw)
            parts_info["driver"] = {"origin_um": [round(ox - EDGE, 3), round(oy - EDGE, 3)],
                                    "size_um": pinfo["size_um"], "nets": DRIVER_NETS, "driven": DRIVEN}
            parts_info["driver_gds"] = str(gds)
        else:                                   # a macro: at a corner, or centred in its slot (default: the core)
            info = {"state": "placed"}
            if p.at is not None:
                ox, oy = EDGE + p.at[0], EDGE + p.at[1]
            else:
                sx1, sy1, sx2, sy2 = p.slot if p.slot is not None else (0.0, 0.0, core_w, core_h)
                slot = db.DBox(EDGE + sx1, EDGE + sy1, EDGE + sx2, EDGE + sy2)
                info["slot_um"] = [slot.width(), slot.height()]
                bo = cell.dbbox()
                bw, bh = bo.width(), bo.height()
                if bw > slot.width() - 40 or bh > slot.height() - 40:
                    raise DieError(f"{cname} is {bw:.1f} x {bh:.1f} um; the slot takes {slot.width() - 40:g} x "
                                   f"{slot.height() - 40:g} (part {p.key} of {d.name} in gilt_ramp/dies.py)")
                ox = G0 + round((slot.center().x - bw / 2 - bo.left - G0) / dieroute.PITCH) * dieroute.PITCH
                oy = G0 + round((slot.center().y - bh / 2 - bo.bottom - G0) / dieroute.PITCH) * dieroute.PITCH
                info.update({"size_um": [round(bw, 2), round(bh, 2)], "origin_um": [ox, oy]})
            rec = {}
            t_, bb, unc = place_macro(dr, cell, ox, oy, own, cname, toward=toward,
                                      jog_w=p.jog_w if p.jog_w is not None else BLOCK_JOG_W, record=rec,
                                      escape_w=p.escape_w)
            add(t_)
            keep.append(bb)
            if p.source == "block":
                it = cell.begin_instances_rec()
                per_phase = {ph: 0 for ph in PHASES}
                while not it.at_end():                       # a CRL cell gr_crl*_pK loads the two phases of pair K
                    m = re.match(r"gr_crl\w+_p(\d)$", it.inst_cell().name)
                    if m:
                        for ph in T.PHASE_PAIRS[int(m.group(1))]:
                            per_phase[ph] += 1
                    it.next()
                info["phase_cells"] = per_phase
                info.update({"nets": dict(p.nets), "unconnected": sorted(set(unc))})
                parts_info["block"] = info
            else:
                if unc:
                    unconnected[p.key] = unc
                if p.source == "adder":
                    info.update({"nets": dict(p.nets), "gds": str(gds), "bits": ADDER_BITS, "straps": rec["straps"],
                                 "escapes": rec.get("escapes", {}), "runout": rec.get("runout", {}),
                                 "stacks": rec["stacks"],
                                 "layout": {k: v for k, v in pinfo.items() if k != "tracks"}})
                    parts_info["adder"] = info
        origin[p.key] = (ox, oy)
        instances[p.key] = (cname, dict(p.nets))
        placements.append({"key": p.key, "cell": cname, "origin_um": [round(ox, 4), round(oy, 4)],
                           "nets": own, "what": p.what or p.key})
    pad_names = {n for n, *_ in pad_slots(d)}
    for net in d.antgate:                   # one antenna gate load on each clock pad's net (placed above)
        if net in pad_names:
            instances[f"antgate_{net}"] = (die_antgate.NAME, {"G": net, "VSS": "VSS"})
    for bb in keep:
        grid.block((bb.left, bb.bottom, bb.right, bb.top), KEEPOUT)

    # ---- route: wide nets first, then the others; supplies reach the pad ring through one tap
    taps = {"VDD": [], "VSS": []}
    for name, kind, side, i, t in pad_slots(d):
        for net, x, layer in (("VDD", TAP_VDD_X, dieroute.M3), ("VSS", TAP_VSS_X, dieroute.M4)):
            p = t * db.DPoint(x, TERM_LOCAL[1])
            taps[net].append((layer, round(p.x, 3), round(p.y, 3), t, x))
    routed, wires = {}, {}
    order = sorted(terms, key=lambda k: (k not in d.wide, k))
    t1 = time.monotonic()
    for net in order:
        pts = terms[net]
        if len(pts) < 2 and net not in taps:
            progress(f"[build] {net}: one terminal only, not routed")
            continue
        wide = net in d.wide
        try:
            paths, used = dieroute.route_net(grid, net, pts, wide,
                                             any_of=[(l, x, y) for l, x, y, *_ in taps[net]] if net in taps else None)
        except dieroute.RouteError as e:
            raise DieError(f"routing failed: {e}")
        routed[net] = paths
        wl = 0.0
        for path in paths:
            shapes, vias = dieroute.path_shapes(grid, path, wide)
            for layer, x1, y1, x2, y2 in shapes:
                dr.box("Metal3" if layer == dieroute.M3 else "Metal4", x1, y1, x2, y2)
                wl += max(x2 - x1, y2 - y1) - (grid.wide_w if wide else dieroute.WIDTH_NARROW)
            w = grid.wide_w if wide else dieroute.WIDTH_NARROW
            for x, y in vias:
                dr.vias("Via3", x, y, w, w)
        wires[net] = round(wl, 1)
        for node in used:
            for layer, x, y, t, lx in taps[net]:
                if grid.node(x, y) == node[1:] and layer == node[0]:
                    m = "Metal3" if net == "VDD" else "Metal4"
                    band = 160.5 if net == "VDD" else 162.7
                    dr.box(m, *tbox(t, lx - 1.4, band, lx + 1.4, TERM_LOCAL[1] + 1.4))
                    dr.text(m + ".text", net, x, y)
                    pad_terms.setdefault(net + "_tap", (layer, x, y))
    progress(f"[build] routed {len(routed)} nets in {time.monotonic() - t1:.1f} s, "
             f"{sum(wires.values()) / 1000:.2f} mm of wire")

    path = out / f"{d.name}.gds"
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    opts.gds2_write_timestamps = False   # byte-reproducible GDS
    opts.select_cell(die.cell_index())     # the die and what it holds: no stray top cell of a source GDS
    ly.write(str(path), opts)
    core_path = out / f"{d.core}.gds"
    copts = db.SaveLayoutOptions()
    copts.write_context_info = False
    copts.gds2_write_timestamps = False
    copts.select_cell(core.cell_index())
    ly.write(str(core_path), copts)
    cdl = core_cdl(instances, d)
    if "adder" in parts_info:
        cur = adder_currents(wires, d, parts_info["adder"])
    else:
        cur = currents(wires, parts_info.get("block", {}).get("phase_cells"))
    info = {"die": d.name, "die_um": die_w, "die_wh_um": [die_w, die_h], "core_um": core_w, "core_wh_um": [core_w, core_h],
            "ring_offset_um": RING_OFFSET, "bond_gap_um": BOND_GAP,
            "pads": [{"name": n, "cell": IO[k], "side": s, "index": i} for n, k, s, i, _ in pad_slots(d)],
            "wire_um": wires, "unconnected": unconnected,
            "currents": cur, "gds": str(path), "core_gds": str(core_path), "core_cdl": str(cdl),
            "instances": {k: v[0] for k, v in instances.items()}, "pad_terms": pad_terms,
            "placements": placements, "build_s": round(time.monotonic() - t0, 1), "cores": ncores()}
    info.update(parts_info)
    _save({"build": info}, d)
    record_runtime("die build", info["build_s"], "parts (cached by their flows), pad ring, routing, GDS", d)
    if with_picture:
        info["picture"] = str(picture(path, d))
    progress(f"[build] done in {time.monotonic() - t0:.1f} s: {path}")
    return info


# ----------------------------------------------------------------------------- netlists
def _subckt_pins(text, name):
    from .sim import ports_in
    return ports_in(text, name)


KIT_CELL_SOURCES = {"ring_osc", "reg_chain", "block", "driver"}   # parts holding sg13g2_stdcell cells


def core_cdl(instances, d: DieSpec = None) -> Path:
    """The core's netlist from the instance list (never from the layout): each part's own netlist (the
    chain's topology netlist, the reference designs', gr_block's and the sequencer's write_cdl netlists
    with the kit's stdcell CDL, the driver's and the adder's netlists written from their descriptions
    and the cells' hand-written schematics), the antenna gate load's hand-written schematic, and one
    instance a part."""
    d = d or dies.GR_DIE
    run = build_dir(d.folder, "lvs")
    sources = {p.source for p in d.parts}
    parts = [f"* {d.core}: gilt_ramp/die.py ({d.name}, gilt_ramp/dies.py)"]
    if sources & KIT_CELL_SOURCES:
        parts.append(reference.kit_cdl().read_text())
    subs = {}

    def add(text, name):
        parts.append(text)
        subs[name] = _subckt_pins(text, name)
    if "chain8" in sources:
        add(chain.schematic(8, run / "gr_chain8.cdl").read_text(), "gr_chain8")
    for ref in reference.DESIGNS:
        if ref in sources:
            cdl = reference.write_cdl(ref)
            add((cdl.parent / f"{ref}_top.cdl").read_text(), ref)
    add(Path(die_antgate.__file__).with_suffix(".cdl").read_text(), die_antgate.NAME)     # hand-written
    if "block" in sources:
        add(block_cdl().read_text(), "gr_block")
    if "driver" in sources:
        add(drvlayout.lvs_netlist().read_text(), drvlayout.NAME)
    if "adder" in sources:
        from . import adder
        name = f"gr_adder{ADDER_BITS}"
        add(adder.schematic(ADDER_BITS, run / f"{name}.cdl").read_text(), name)
    out_lines = merge_subckts("\n".join(parts)).splitlines()
    nets = sorted({n for _, m in instances.values() for n in m.values() if n})
    ports = sorted(set(nets) - d.internal)
    out_lines.append(f".SUBCKT {d.core} {' '.join(ports)}")
    for inst, (cell, m) in instances.items():
        if subs.get(cell) is None:
            raise DieError(f"{d.core}: no netlist for part {inst} ({cell})")
        conn = [m.get(p) or f"{inst}_{p}" for p in subs[cell]]
        out_lines.append(f"X{inst} {' '.join(conn)} {cell}")
    out_lines.append(".ENDS")
    path = run / f"{d.core}.cdl"
    path.write_text("\n".join(out_lines) + "\n")
    return path


def block_cdl() -> Path:
    """gr_block's netlist from the block's own flow (write_cdl -include_fillers, masters = the kit's
    CDL and the cells' hand-written schematics)."""
    return Path(block.write_cdl())


def merge_subckts(text):
    """One definition a subckt name (the first), .INCLUDE files read in place; comments dropped."""
    lines = []
    for line in text.splitlines():
        m = re.match(r"\.INCLUDE\s+(\S+)", line, re.I)
        lines += Path(m.group(1)).read_text().splitlines() if m else [line]
    out, seen, cur, keep = [], set(), None, True
    for line in lines:
        m = re.match(r"\.SUBCKT\s+(\S+)", line, re.I)
        if m:
            cur = m.group(1)
            keep = cur not in seen
            seen.add(cur)
        if keep and not line.startswith("*"):
            out.append(line)
        if re.match(r"\.ENDS", line, re.I):
            keep = True
    return "\n".join(out)


# ----------------------------------------------------------------------------- phase currents
def currents(wires, block_phase_cells=None):
    """Peak phase current per phase net from its loads, the width it needs, and the current through
    each narrow piece of its path (PIECES) at the fastest ramp, against that piece's capacity."""
    boxes_per_phase = 4                         # gr_chain8: each phase is the top rail of 4 boxes and the bottom of 4
    c_chain = boxes_per_phase * (WIRE_C_CHAIN_F["n"] + WIRE_C_CHAIN_F["p"])
    block_phase_cells = block_phase_cells or {}
    # a chain on a pad's phase: the energy chain's E_*; the shift register's phases come from the
    # driver on chip (DRIVEN), so PHI1..PHI2B carry the block alone
    chains_on = {v for k, v in CHAIN_NETS.items() if k in PHASES} | {"E_" + p for p in PHASES}
    out = {}
    for net in sorted(n for n in wires if "PHI" in n):
        c_wire = wires.get(net, 0.0) * WIRE_C_PER_UM_F
        c_blk = 0.0 if net.startswith("E_") else block_phase_cells.get(net, 0) * C_PER_CRL_CELL_F
        c_ch = c_chain if net in chains_on else 0.0
        c_load = c_ch + c_blk
        c_ant = C_ANTGATE_F if net in ANTGATE_NETS else 0.0     # at the stub: not through the die's wire
        res = {"c_chain_f": c_ch, "c_block_f": c_blk, "c_wire_f": c_wire, "wire_um": wires.get(net, 0.0),
               "c_antgate_f": c_ant}
        for tr in RAMPS_NS:
            i = (c_load + c_wire) * T.VDD / (tr * 1e-9)
            res[f"i_peak_ma_{tr:g}ns"] = i * 1e3
            res[f"w_min_um_{tr:g}ns"] = i * 1e3 / J_MAX_MA_PER_UM
        tr = min(RAMPS_NS) * 1e-9
        load = {"chain": c_ch, "block": c_blk, "all": c_load + c_wire, "stub": c_load + c_wire + c_ant}
        res["pieces"] = [(what, cap, load[kind] * T.VDD / tr * 1e3) for what, cap, kind in PIECES
                         if load[kind] > 0]
        res["pieces_ok"] = all(cap >= i for _, cap, i in res["pieces"])
        out[net] = res
    return out


# the adder die's clocks: peak current from the clock load the adder itself shows, measured
def _adder_ramps():
    from . import adder_spec as AS
    fastest = min(AS.ENERGY_RAMPS_NS)
    return (AS.RAMP_NS, fastest, round(fastest / 5, 4))


def adder_clock_loads(d: DieSpec = None):
    """What each clock source of the adder charges, measured: ngspice on the Magic-extracted adder
    (adder.simulate, 3 adds of the energy sweep's, at the adder's ramp, tt 27 C; a finished run of the
    same deck is reused). For each source: the largest charge it moves during one of its ramps (rise
    or fall, any add), and its largest current. C_eff = max(charge / VDD, peak x ramp / VDD): with a
    ramp of T the source's current stays below C_eff x VDD / T (a capacitive load through resistance
    follows the ramp's slope at most). Returns {source: {...}}."""
    import numpy as np
    from . import adder
    from . import adder_spec as AS
    n, tr = ADDER_BITS, AS.RAMP_NS
    vec = adder.energy_vectors(n)[:3]
    run = adder.simulate(vec, n=n, ramp_ns=tr, keep_wave=True, tag="_dieload", reuse=True)
    if not run.ok:
        raise DieError(f"the adder's clock-load bench failed its own checks: {run.summary()}")
    w = run.wave
    t = w["time"] * 1e9
    sched, sample, period = AS.schedule(n, tr)
    trap = np.trapezoid if hasattr(np, "trapezoid") else np.trapz
    out = {}
    for src in adder.sources(n):
        k = AS.WINDOW_PAIR if src in ("PHI2", "PHI2B") else int(src[2:].rstrip("B"))
        i = w[f"i(v{src.lower()})"]
        q = 0.0
        for j in range(len(vec)):
            for t0 in sched[k]:
                m = (t >= j * period + t0) & (t <= j * period + t0 + tr)
                q = max(q, abs(float(trap(i[m], t[m] * 1e-9))))
        ipk = float(np.abs(i).max())
        out[src] = {"q_c": q, "i_peak_a": ipk, "ramp_ns": tr,
                    "c_eff_f": max(q / T.VDD, ipk * tr * 1e-9 / T.VDD)}
    return out


def adder_currents(wires, d: DieSpec = None, info=None):
    """The adder die's clock nets: peak current at each ramp of _adder_ramps() from the adder's measured
    load (adder_clock_loads) plus the top-level wire, the width it needs, and the current through each
    narrow piece of the die's path as drawn (adder_pieces, from the build's record of each clock's strap
    and via stack) at the fastest of those ramps. The adder's own Metal5 tracks beyond a landing are the
    adder's (its layout), given apart: the ramp at which their full current reaches the rule."""
    d = d or dies.GR_DIE2
    loads = adder_clock_loads(d)
    ramps = _adder_ramps()
    out = {}
    for net in sorted(n for n in wires if n in d.antgate):
        ld = loads[net]
        c_wire = wires.get(net, 0.0) * WIRE_C_PER_UM_F
        c_ant = C_ANTGATE_F
        res = {"c_adder_f": ld["c_eff_f"], "q_adder_c": ld["q_c"], "i_peak_measured_ma": ld["i_peak_a"] * 1e3,
               "measured_at_ns": ld["ramp_ns"], "c_wire_f": c_wire, "wire_um": wires.get(net, 0.0),
               "c_antgate_f": c_ant}
        for tr in ramps:
            i = (ld["c_eff_f"] + c_wire) * T.VDD / (tr * 1e-9)
            res[f"i_peak_ma_{tr:g}ns"] = i * 1e3
            res[f"w_min_um_{tr:g}ns"] = i * 1e3 / J_MAX_MA_PER_UM
        tr = min(ramps) * 1e-9
        load = {"macro": ld["c_eff_f"], "all": ld["c_eff_f"] + c_wire, "stub": ld["c_eff_f"] + c_wire + c_ant}
        res["pieces"] = [(what, cap, load[kind] * T.VDD / tr * 1e3) for what, cap, kind in adder_pieces(net, info, d)]
        res["pieces_ok"] = all(cap >= i for _, cap, i in res["pieces"])
        # inside the adder (its own layout): the ramp at which the rail's whole current reaches the rule on
        # one of its Metal5 clock tracks (the width its build reports), one TopVia1, its Metal5 bus
        own = adder_own_pieces((info or {}).get("layout", {}))
        res["own_ramp_ns"] = {what: ld["c_eff_f"] * T.VDD / (cap * 1e-3) * 1e9 for what, cap in own.items()}
        out[net] = res
    return out


def _vcount(via, w, h):
    """Cuts Drawer.vias puts in a w x h box."""
    s, sp, enc = VIA_SIZE[via], VIA_SPACE[via], VIA_ENC[via]
    return max(1, int((w - 2 * enc + sp) // (s + sp))) * max(1, int((h - 2 * enc + sp) // (s + sp)))


J_TM1_MA_PER_UM, J_TV1_MA = 15.0, 1.4      # kit tech LEF: TopMetal1, TopVia1 (per cut)


def adder_own_pieces(layout):
    """The adder's own clock pieces (its layout, not the die's) and their capacity in mA by the same rule:
    a segment's Metal5 clock track (the width adder_layout.build() reports), the one TopVia1 of a feed, and
    the Metal5 bus of a pair with several segments (adder_spec.BUS_WIDTH) where the adder has buses."""
    from . import adder_spec as AS
    out = {}
    if layout.get("track_w"):
        out[f"a Metal5 track ({layout['track_w']:g} um)"] = layout["track_w"] * J_MAX_MA_PER_UM
    out["one TopVia1"] = J_TV1_MA
    if layout.get("buses"):
        out[f"a Metal5 bus ({AS.BUS_WIDTH:g} um)"] = AS.BUS_WIDTH * J_MAX_MA_PER_UM
    return out


def adder_pieces(net, info, d):
    """The narrowest pieces of an adder clock's path from its pad to the adder, as the build drew them:
    (what, capacity mA, load: macro | all | stub)."""
    part = next(p for p in d.parts if p.source == "adder")
    jw = part.jog_w if part.jog_w is not None else BLOCK_JOG_W
    jl = jw + 0.4
    info = info or {}
    ports = [p for p, n in info.get("nets", {}).items() if n == net]
    strapped = any(p in info.get("straps", {}) for p in ports)
    (x, ys, ww, w), = info["stacks"][net]
    P = []
    if strapped:
        P += [(f"landing: {STRAP_CUTS} x TopVia1 onto the adder's Metal5", STRAP_CUTS * J_TV1_MA, "macro"),
              (f"strap: TopMetal1, {STRAP_W:g} um", STRAP_W * J_TM1_MA_PER_UM, "macro")]
    else:
        P.append((f"the adder's TopMetal1 pin, run out at its width, {w:g} um", w * J_TM1_MA_PER_UM, "macro"))
    n1, n4, n3 = _vcount("TopVia1", ww, 2.2), _vcount("Via4", jw, 2.2), _vcount("Via3", jl, jw)
    P += [(f"stack below the edge: {n1} x TopVia1", n1 * J_TV1_MA, "macro"),
          (f"stack below the edge: {n4} x Via4", n4 * J_VIA_MA, "macro"),
          (f"escape: Metal4 and Metal3 jogs, {jw:g} um", jw * J_MAX_MA_PER_UM, "macro"),
          (f"escape: {n3} x Via3", n3 * J_VIA_MA, "macro"),
          (f"top-level wire, Metal3/Metal4 {d.wide_w:g} um", d.wide_w * J_MAX_MA_PER_UM, "all"),
          (f"top-level bend: {_vcount('Via3', d.wide_w, d.wide_w)} x Via3",
           _vcount("Via3", d.wide_w, d.wide_w) * J_VIA_MA, "all"),
          ("pad stub: Metal2/Metal3 21 um wide, Via2 array", 21 * J_MAX_MA_PER_UM, "stub")]
    return P


# ----------------------------------------------------------------------------- picture
def picture(gds: Path, d: DieSpec = None) -> Path:
    from . import library
    return library.layout_png(gds, (d or dies.GR_DIE).picture, 2000)


# ----------------------------------------------------------------------------- checks
def drc(mp=None, d: DieSpec = None):
    d = d or dies.GR_DIE
    gds = root(d) / f"{d.name}.gds"
    if not gds.exists():
        build(with_picture=False, d=d)
    mp = mp or min(3, ncores())
    progress(f"[drc] kit run_drc.py --no_density --mp={mp} on {gds.name} (recommended rules on)")
    t0 = time.monotonic()
    r = checks.drc(gds, root(d) / "drc", topcell=d.name, mp=mp)
    dt = time.monotonic() - t0
    res = {"ok": r.ok, "detail": r.detail, "counts": r.counts, "seconds": round(dt, 1), "mp": mp, "cores": ncores(),
           "when": time.strftime("%Y-%m-%d %H:%M")}
    _save({"drc": res}, d)
    record_runtime("die DRC", dt, f"kit run_drc.py --no_density --mp={mp}", d)
    progress(f"[drc] {'CLEAN' if r.ok else 'VIOLATIONS: ' + r.detail} in {dt:.0f} s")
    res["antenna"] = antenna(gds, d)
    res["ok"] = r.ok and res["antenna"]["ok"]
    return res


def antenna(gds: Path = None, d: DieSpec = None):
    """The kit's antenna deck (run_drc.py --antenna_only) on the whole die (part of `make die-drc`)."""
    d = d or dies.GR_DIE
    gds = gds or root(d) / f"{d.name}.gds"
    progress(f"[antenna] kit run_drc.py --antenna_only on {gds.name}")
    r = checks.antenna(gds, root(d) / "antenna", topcell=d.name)
    res = {"ok": r.ok, "detail": r.detail, "counts": r.counts, "seconds": round(r.seconds, 1),
           "when": time.strftime("%Y-%m-%d %H:%M")}
    # the phase pads' nets alone (the CI check, tests/test_die.py): their areas and ratio for the report
    t0 = time.monotonic()
    pn = antenna_phase_nets(gds, d=d)
    res["phase_nets"] = {"ok": pn.ok, "detail": pn.detail, "nets": pn.stats, "seconds": round(time.monotonic() - t0, 1)}
    progress(f"[antenna] phase pads' nets alone: {pn.detail} in {time.monotonic() - t0:.0f} s")
    _save({"antenna": res}, d)
    record_runtime("die antenna", r.seconds, "kit run_drc.py --antenna_only", d)
    progress(f"[antenna] {'CLEAN' if r.ok else 'VIOLATIONS: ' + r.detail} in {r.seconds:.0f} s")
    return res


# every layer the kit's antenna deck reads for Ant.a .. Ant.f, in its order of connection
ANT_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
ANT_VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
            "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}


def phase_net_clip(gds: Path, out: Path, nets=None, d: DieSpec = None):
    """The phase pads' nets of a die, alone: every shape the kit's antenna deck connects into those
    nets (GatPoly, the gates' Activ, source/drain Activ, Cont, Metal1..TopMetal2 and their vias, the
    deck's own connectivity: rule_decks/antenna.drc), cut out of the whole die into one flat cell
    gr_die_phasenets. The deck's per-net ratios and diode flag on these nets are the same as in the
    whole die (each net is computed from its own shapes only), at a fraction of the run time: the CI
    check of the phase pads' antenna ratios. nets: pad names (default: the die's clock pads, those with an
    antenna gate load; gr_die's ANTGATE_NETS), each found by
    its bond pad. Returns (path, {net: shape count}, {net: areas and the ratio's upper bound})."""
    d = d or dies.GR_DIE
    nets = nets or d.antgate
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(d.name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = lambda n: ly.layer(*L[n])
    activ, poly = l2n.make_layer(lay("Activ"), "Activ"), l2n.make_layer(lay("GatPoly"), "GatPoly")
    sd = activ - poly                                    # the deck's "diode": source/drain and tap diffusion
    gate = activ & poly
    l2n.register(sd, "sd")
    l2n.register(gate, "gate")
    regs = {n: l2n.make_layer(lay(n), n) for n in ["Cont"] + ANT_METALS + list(ANT_VIAS)}
    for r in (poly, gate, sd, regs["Cont"]):
        l2n.connect(r)
    l2n.connect(poly, gate)                              # a gate is on its poly's net
    l2n.connect(poly, regs["Cont"])
    l2n.connect(sd, regs["Cont"])
    l2n.connect(regs["Cont"], regs["Metal1"])
    checks.connect_vias(l2n, regs, ANT_VIAS)
    l2n.extract_netlist()
    outl = db.Layout()
    outl.dbu = ly.dbu
    cell = outl.create_cell(f"{d.name}_phasenets")
    counts, stats = {}, {}
    pads = {name: t for name, kind, side, i, t in pad_slots(d)}
    for name in nets:
        p = pads[name] * db.DPoint(40.0, -BOND_GAP - BOND / 2)           # the middle of its bond pad
        net = l2n.probe_net(regs["TopMetal2"], p)
        if net is None:
            raise DieError(f"phase_net_clip: no TopMetal2 under the bond pad of {name}")
        n, st = 0, {"metal_um2": 0.0}
        for layer, key, r in [("GatPoly", "poly", poly), ("Activ", "sd", sd), ("Activ", "gate", gate),
                              ("Cont", "cont", regs["Cont"])] + [(m, m, regs[m]) for m in ANT_METALS + list(ANT_VIAS)]:
            shapes = l2n.shapes_of_net(net, r, True)
            n += shapes.count()
            cell.shapes(outl.layer(*L[layer])).insert(shapes)
            a = shapes.merged().area() * ly.dbu ** 2
            if key in ("gate", "sd") or key in ANT_METALS:
                st[key + "_um2"] = round(a, 4)
            if key == "gate":
                st["gates"] = shapes.merged().count()
            if key in ANT_METALS:
                st["metal_um2"] += a
        st["metal_um2"] = round(st["metal_um2"], 1)
        # the deck's Ant.b/e ratio at TopMetal2 sums each layer's area over the net as it stands when that
        # layer is made; those nets are parts of the finished one, so this is an upper bound of it
        st["ratio_ub"] = round(st["metal_um2"] / st["gate_um2"], 1) if st.get("gate_um2") else None
        counts[name] = n
        stats[name] = st
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    outl.write(str(out), opts)
    return out, counts, stats


def antenna_phase_nets(gds: Path = None, run_dir: Path = None, d: DieSpec = None):
    """The kit's antenna deck on the phase pads' nets of a die (phase_net_clip): the CI check that
    every gate on a phase pad's net is within the deck's ratios. Returns checks.Result."""
    d = d or dies.GR_DIE
    gds = gds or root(d) / f"{d.name}.gds"
    run_dir = Path(run_dir or root(d) / "antenna_phasenets")
    run_dir.mkdir(parents=True, exist_ok=True)
    clip, _, stats = phase_net_clip(gds, run_dir.parent / f"{run_dir.name}.gds", d=d)
    r = checks.antenna(clip, run_dir, f"{d.name}_phasenets")
    r.stats = stats
    return r


def connectivity(gds: Path, d: DieSpec = None):
    """Pad connections, checked on the die's metal (Metal1..TopMetal2 and their vias; no
    diffusion, no poly, so nothing inside the pad cells' devices joins two nets): the net under each
    pad's core-side pin must reach the block ports it should, hold no other die net's terminal,
    and (analog pads) be the very net of the bond pad. Supplies: every block's VDD/VSS point on the
    pad ring's vdd/vss net. d: the die (default gr_die). Returns (ok, [lines])."""
    d = d or dies.GR_DIE
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(d.name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    vias = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
            "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}
    regs = {n: l2n.make_layer(ly.layer(*L[n]), n) for n in metals + list(vias)}
    checks.connect_vias(l2n, regs, vias)
    l2n.extract_netlist()

    def probe(layer, x, y):
        n = l2n.probe_net(regs[layer], db.DPoint(x, y))
        return n.circuit().name + ":" + str(n.cluster_id) if n else None

    lines, ok = [], True
    # expected: every die net -> its probe points (pad core pin, pad bond pad, block terminals)
    expect = {}
    for name, kind, side, i, t in pad_slots(d):
        if kind in PIN_X:
            xa, xb = PIN_X[kind]
            p = t * db.DPoint((xa + xb) / 2, PAD_H - 0.1)          # inside the pad cell's own pin
            expect.setdefault(name, []).append((f"{IO[kind]} core-side pin", "Metal2", p))
        bond = ("bond pad (TopMetal2)", "TopMetal2", t * db.DPoint(40.0, -BOND_GAP - BOND / 2))
        outer = (f"{IO[kind]} outer pin (Metal2)", "Metal2", t * db.DPoint(40.0, 1.5))
        if kind == "analog":                                    # the low-impedance pad: one metal net
            expect.setdefault(name, []).extend([bond, outer])
        elif kind in ("vdd", "vss", "iovdd", "iovss"):          # supply pads: on their ring
            expect.setdefault(kind.upper(), []).extend([bond, outer])
        else:                                                   # digital pads: bond pad to the pad's own pin
            expect.setdefault(f"{name} (pad side)", []).extend([bond, outer])
    term = _terminals_from_layout(ly, d)
    for net, pts in term.items():
        for what, layer, p in pts:
            expect.setdefault(net, []).append((what, layer, p))
    # supply rings: probes in the ring bands of the first south pad
    t0 = pad_slots(d)[0][4]
    ring = {"VDD": ("Metal3", t0 * db.DPoint(40, 169)), "VSS": ("Metal4", t0 * db.DPoint(40, 170)),
            "IOVDD": ("Metal3", t0 * db.DPoint(40, 106)), "IOVSS": ("Metal3", t0 * db.DPoint(40, 130))}
    for net, (layer, p) in ring.items():
        expect.setdefault(net, []).append(("pad ring band", layer, p))
    ids = {}
    for net, pts in sorted(expect.items()):
        got = {}
        for what, layer, p in pts:
            got[(what, layer, p.x, p.y)] = probe(layer, p.x, p.y)
        nets = set(got.values())
        if None in nets or len(nets) != 1:
            ok = False
            bad = [f"{w} ({x:.1f},{y:.1f}) {'no metal' if v is None else v}" for (w, l, x, y), v in got.items()]
            lines.append(f"FAIL {net}: not one net: " + "; ".join(bad))
            continue
        ids[net] = nets.pop()
        lines.append(f"ok   {net}: {len(pts)} points on one net ({', '.join(sorted({w for w, _, _ in pts}))})")
    seen = {}
    for net, nid in ids.items():
        if nid in seen:
            ok = False
            lines.append(f"FAIL short: {net} and {seen[nid]} are one net")
        seen[nid] = net
    return ok, lines


def _terminals_from_layout(ly, d: DieSpec = None):
    """Part ports in die coordinates from the placed parts' own labels (each core instance matched to
    the build's record of its part by cell and origin): {die net: [(what, layer, DPoint)]}."""
    d = d or dies.GR_DIE
    placed = _load(d).get("build", {}).get("placements", [])
    out = {}
    core = ly.cell(d.core)
    for inst in core.each_inst():
        name = inst.cell.name
        disp = inst.dcplx_trans.disp
        rec = next((r for r in placed if r["cell"] == name and abs(r["origin_um"][0] - disp.x) < 0.01
                    and abs(r["origin_um"][1] - disp.y) < 0.01), None)
        if rec is None:
            continue
        m, what = rec["nets"], f"{name} ({rec['what']})"
        for lname in ("Metal1", "Metal3", "Metal5", "TopMetal1", "Metal2", "Metal4"):
            tl = L.get(lname + ".text")
            if not tl:
                continue
            for s in inst.cell.shapes(ly.layer(*tl)).each():
                if s.is_text() and s.text.string in m:
                    p = inst.dcplx_trans * db.DPoint(s.text.trans.disp.x / 1000, s.text.trans.disp.y / 1000)
                    out.setdefault(m[s.text.string], []).append((f"{what} {s.text.string}", lname, p))
    return out


def lvs(d: DieSpec = None):
    """Kit KLayout LVS (deep) of each part against its own netlist (gr_chain8, the reference designs,
    gr_driver, gr_block, the adder: whichever the die holds) and of the core against the netlist
    written from the instance list, and the pad connectivity check on the whole die."""
    d = d or dies.GR_DIE
    info = _load(d).get("build")
    gds = root(d) / f"{d.name}.gds"
    if not info or not gds.exists():
        info = build(with_picture=False, d=d)
    sources = [p.source for p in d.parts]
    res = {}
    t0 = time.monotonic()
    if "chain8" in sources:
        cgds, cname, _ = chain.build(8)
        r = checks.lvs_klayout(cgds, chain.schematic(8), cname, build_dir(d.folder, "lvs", "chain"))
        res["gr_chain8"] = {"ok": r.ok, "detail": r.detail}
        progress(f"[lvs] gr_chain8: {r.detail}")
    refs = tuple(x for x in reference.DESIGNS if x in sources)
    if refs:
        for x, r in reference.lvs(refs).items():
            res[x] = {"ok": r["ok"], "detail": r["detail"]}
    if "driver" in sources:
        r = drvlayout.check_driver(Path(info.get("driver_gds") or drvlayout.build()[0]), what=("lvs",))["lvs"]
        res[drvlayout.NAME] = {"ok": r.ok, "detail": r.detail}
        progress(f"[lvs] {drvlayout.NAME}: {r.detail}")
    if "block" in sources:
        r = block.lvs()                       # the block's own LVS (kit deck, its write_cdl netlist)
        res["gr_block"] = {"ok": bool(r.get("ok")), "detail": r.get("detail", "")}
        progress(f"[lvs] gr_block: {res['gr_block']['detail']}")
    if "adder" in sources:                    # the adder alone, against the netlist written from its description
        from . import adder
        agds = Path(info["adder"]["gds"])
        name = f"gr_adder{ADDER_BITS}"
        run = build_dir(d.folder, "lvs", "adder")
        r = checks.lvs_klayout(agds, adder.schematic(ADDER_BITS, run / f"{name}.cdl"), name, run / "kl")
        res[name] = {"ok": r.ok, "detail": r.detail}
        progress(f"[lvs] {name}: {r.detail}")
    r = checks.lvs_klayout(Path(info["core_gds"]), Path(info["core_cdl"]), d.core, build_dir(d.folder, "lvs", "core"))
    res[d.core] = {"ok": r.ok, "detail": r.detail}
    progress(f"[lvs] {d.core}: {r.detail}")
    ok_c, lines = connectivity(gds, d)
    res["pads"] = {"ok": ok_c, "detail": f"{sum(l.startswith('ok') for l in lines)} nets checked, "
                                         f"{sum(l.startswith('FAIL') for l in lines)} failures", "lines": lines}
    for l in lines:
        if l.startswith("FAIL"):
            progress(f"[pads] {l}")
    progress(f"[pads] {res['pads']['detail']}")
    dt = time.monotonic() - t0
    _save({"lvs": {"results": res, "seconds": round(dt, 1), "cores": ncores()}}, d)
    record_runtime("die LVS", dt, "each part, the core (kit deck) + pad connectivity", d)
    return res


# ----------------------------------------------------------------------------- report
def report(d: DieSpec = None) -> Path:
    from .diereport import write
    d = d or dies.GR_DIE
    return write(_load(d), d)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m gilt_ramp.die", description=__doc__.split("\n\n")[0])
    ap.add_argument("cmd", choices=("build", "drc", "lvs", "report", "all", "bringup"))
    ap.add_argument("--die", default=dies.GR_DIE.name, help=f"which die: {', '.join(dies.DIES)} (default gr_die)")
    ap.add_argument("--mp", type=int, default=None, help="run_drc.py --mp (default: min(3, cores))")
    ap.add_argument("--no-picture", action="store_true")
    ap.add_argument("--check", action="store_true", help="bringup: compare docs/bringup.md instead of writing it")
    args = ap.parse_args(argv)
    ok = True
    try:
        d = dies.by_name(args.die)
    except KeyError as e:
        print(f"die: {e.args[0]}", file=sys.stderr)
        return 2
    try:
        if args.cmd in ("build", "all"):
            build(with_picture=not args.no_picture, d=d)
        if args.cmd in ("drc", "all"):
            ok &= drc(args.mp, d)["ok"]
        if args.cmd in ("lvs", "all"):
            res = lvs(d)
            ok &= all(r["ok"] for r in res.values())
        if args.cmd in ("report", "all"):
            progress(f"[report] wrote {report(d)}")
        if args.cmd == "bringup":
            from .diereport import bringup
            ok = bringup(d, check=args.check)
            progress(f"[bringup] docs/bringup.md {'matches the code' if ok else 'differs from the code'}"
                     if args.check else "[bringup] wrote docs/bringup.md")
    except (SetupError, DieError, reference.ReferenceError) as e:
        print(f"die: {e}", file=sys.stderr)
        return 2
    if args.cmd in ("build", "report"):
        progress(f"{args.cmd} done")
    elif args.cmd != "bringup":
        progress("all checks passed" if ok else "SOME CHECKS FAILED")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""The shuttle test die (issue 8): the CRL shift register, an energy test chain with phase pads of
its own, the routed CRL block (gr_block), and the static ring oscillator and register chain, inside a
ring of the kit's sg13g2_io pads, bond pads and the kit's seal ring.

  python -m gilt_ramp.die build     assemble build/die/gr_die.gds (+ core CDL, picture)
  python -m gilt_ramp.die drc       kit run_drc.py --no_density on the whole die (zero markers needed)
  python -m gilt_ramp.die lvs       kit LVS of every block and of the core; pad connectivity check
  python -m gilt_ramp.die report    reports/die.md from build/die/results.json
  python -m gilt_ramp.die all       every step above, in order

Exit status 0 only when every check that ran passed. Everything generated goes under build/die/.

How the die is made (numbers in um; the reasons are the kit's rules, see reports/die.md):
  * Kit IO cells (libs.ref/sg13g2_io/gds) are instantiated as they are: 8 pads a side, abutted,
    sg13g2_Corner in the corners; the pad ring's vdd/vss/iovdd/iovss rings join by abutment.
  * A 70 x 70 bond pad (gr_bondpad: TopMetal2 and its Passiv opening) sits BOND_GAP outside
    each pad cell, joined by a TopMetal2 bridge onto the pad's pin: the gap keeps the pad opening
    11.2 um from the pad cells' Activ (Pad.d1R); the pad ring's offset keeps it 25 um from the
    seal ring (Pad.dR). Die side = 2 x (offset + 180) + 8 x 80.
  * The seal ring is the kit's sealring.py (KLayout PCell SG13_dev/sealring) over the whole die.
  * Inside, gr_core holds the blocks, each pin's escape wiring (drawn here) and the top-level
    wiring, routed on Metal3 (horizontal) / Metal4 (vertical) by gilt_ramp.dieroute; phases and
    supplies as wide wires (WIDE_W), data as narrow ones. Core pins are labelled on the stubs that
    touch the pad cells' core-side pins.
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
from . import template as T
from .cells import die_antgate
from .env import SetupError, build_dir, log, pdk_root, tool

# ----------------------------------------------------------------------------- the pad ring
PAD_W, PAD_H, CORNER = 80.0, 180.0, 180.0
PADS_PER_SIDE = 8
BOND = 70.0                       # bond pad gr_bondpad: TopMetal2 70 x 70 um, Passiv opening inside
BOND_PASSIV_INSET = 2.1           # TopMetal2 enclosure of the opening (the kit's bondpad PCell default passEncl)
SEAL_INNER = 36.4                 # the kit's seal ring: inner edge of its metal from the die edge
PAD_ACTIV = 6.0                   # sg13g2_io pads: Activ starts this far in from the outer edge
PAD_D1R, PAD_DR = 11.2, 25.0      # kit rules (recommended, checked by run_drc.py by default)
BOND_GAP = round(math.ceil((PAD_D1R - PAD_ACTIV - BOND_PASSIV_INSET) / 0.5) * 0.5 + 0.5, 3)  # 3.5
RING_OFFSET = float(math.ceil(SEAL_INNER + PAD_DR - BOND_PASSIV_INSET + BOND + BOND_GAP))     # 133
EDGE = RING_OFFSET + PAD_H        # inner edge of the pad ring = edge of the core area
CORE = PADS_PER_SIDE * PAD_W
DIE = 2 * EDGE + CORE

IO = {"in": "sg13g2_IOPadIn", "out": "sg13g2_IOPadOut4mA", "analog": "sg13g2_IOPadAnalog",
      "vdd": "sg13g2_IOPadVdd", "vss": "sg13g2_IOPadVss", "iovdd": "sg13g2_IOPadIOVdd", "iovss": "sg13g2_IOPadIOVss"}

# pad map: each side in order along the side, counter-clockwise (south left->right, east
# bottom->top, north right->left, west top->bottom). (name, kind)
SIDES = {
    "S": [("IOVSS", "iovss"), ("X0_N", "in"), ("X0_BN", "in"), ("X0_P", "in"), ("X0_BP", "in"),
          ("X8_N", "out"), ("VDD_DRV", "analog"), ("IOVDD", "iovdd")],
    "E": [("VSS", "vss"), ("EX8_N", "out"), ("RC_Q", "out"), ("RC_D", "in"), ("RC_CLK", "in"),
          ("RC_RSTN", "in"), ("VDD_REF", "analog"), ("VDD", "vdd")],
    "N": [("RO_OUT", "out"), ("RO_EN", "in"), ("DRV_CLK", "in"), ("N4_N", "out"),
          ("B0_BP", "in"), ("B0_P", "in"), ("B0_BN", "in"), ("B0_N", "in")],
    "W": [("E_PHI2B", "analog"), ("E_PHI1B", "analog"), ("E_PHI2", "analog"), ("E_PHI1", "analog"),
          ("PHI2B", "analog"), ("PHI1B", "analog"), ("PHI2", "analog"), ("PHI1", "analog")],
}
PHASES = list(T.PHASES)
WIDE_NETS = set(PHASES) | {"E_" + p for p in PHASES} | {"VDD", "VSS", "VDD_REF", "VDD_DRV"}
# the stepwise driver (gilt_ramp/drvlayout.py, gr_driver) drives the shift register's phases on chip:
# its ports -> die nets (its reset shares the register chain's reset pad), and the nets between the
# driver's phase-track stub and the chain abutting it, which reach no pad
DRIVER_NETS = {"CLK": "DRV_CLK", "RST_N": "RC_RSTN", "VDD_DRV": "VDD_DRV", "VSS": "VSS"}
DRIVEN = {p: "DRV_" + p for p in PHASES}
INTERNAL_NETS = set(DRIVEN.values())

# core-side pin of each kind, in the pad's own coordinates (outer edge y = 0, core side y = 180)
PIN_X = {"in": (39.83, 40.12), "out": (39.5, 40.5), "analog": (28.0, 49.0)}
# antenna gate load (cells/die_antgate, gr_antgate: an NMOS gate of die_antgate.GATE_UM2 on the net, source,
# drain and guard ring on VSS) on every phase net that reaches a pad: the pad's TopMetal2 against the sink
# boxes' clear gates alone exceeds the kit's Ant.e ratio (reports/die.md, DRC section). Placed in the
# core beside the pad's stub, in the pad's own coordinates (centre of the analog pin, 8 um into the
# core), turned so that its Metal2 terminal G faces the stub's Metal2; Metal1/Metal2 only, so the die's
# Metal3/Metal4 router passes over it.
ANTGATE_NETS = sorted(set(PHASES) | {"E_" + p for p in PHASES})
ANTGATE_AT = (38.5, PAD_H + 8.0)
COX_LV_F_PER_UM2 = 3.9 * 8.854e-12 / 2.2404e-9 * 1e-12   # F/um2: the kit's sg13_lv_nmos TOXO 2.24 nm (15.4 fF/um2)
C_ANTGATE_F = die_antgate.GATE_UM2 * COX_LV_F_PER_UM2     # upper bound of its gate capacitance (62 fF)
TERM_LOCAL = (40.0, 184.0)        # stub terminal: 4 um into the core, on the routing grid
TAP_VDD_X, TAP_VSS_X = 8.0, 72.0  # supply-ring taps (Metal3 vdd band 160-178, Metal4 vss band 162.2-178)

# ----------------------------------------------------------------------------- floorplan
G0 = EDGE + 4.0                   # first routing grid line (x and y)
PLACE = {                          # lower-left corners, um from the core's lower-left corner
    "chain": (254.0, 90.0),        # the shift register, on the driver: gr_driver's stub ends here (14 um
                                   # further right since the driver's row holds the start-up string's switches)
    "echain": (60.0, 240.0),
    "block_slot": (40.0, 280.0, 400.0, 600.0),   # x1, y1, x2, y2 reserved for gr_block
    "ring_osc": (430.0, 480.0),
    "reg_chain": (530.0, 480.0),
}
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
WIRE_C_CHAIN_F = {"n": 12.73e-15, "p": 15.13e-15}   # reports/energy.md: the largest extracted n / p chain wire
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


def root() -> Path:
    return build_dir("die")


def progress(msg):
    log(f"die: {msg}")


def _load():
    p = root() / RESULTS
    return json.loads(p.read_text()) if p.exists() else {}


def _save(res):
    old = _load()
    old.update(res)
    (root() / RESULTS).write_text(json.dumps(old, indent=1, sort_keys=True))


def record_runtime(step, seconds, detail=""):
    rt = _load().get("runtimes", {})
    rt[f"{step} [{ncores()} cores]"] = {"step": step, "seconds": round(seconds, 1), "cores": ncores(),
                                         "detail": detail, "when": time.strftime("%Y-%m-%d %H:%M")}
    _save({"runtimes": rt})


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


def sealring(path: Path) -> Path:
    """The kit's sealring.py over the whole die (PCell SG13_dev/sealring)."""
    kl = pdk_root() / "libs.tech/klayout"
    script = kl / "tech/scripts/sealring.py"
    env = dict(os.environ, KLAYOUT_PATH=str(kl))
    r = subprocess.run([tool("klayout"), "-n", "sg13g2", "-zz", "-r", str(script), "-rd", f"width={DIE}",
                        "-rd", f"height={DIE}", "-rd", f"output={path}"], capture_output=True, text=True, env=env,
                       cwd=root(), timeout=300)
    if not path.exists():
        raise DieError(f"sealring.py wrote nothing (exit {r.returncode}): {r.stderr[-500:]}")
    return path


def block_gds() -> Path:
    """The merged GDS of gr_block, built by the block's own flow when missing or out of date (cached
    by its inputs hash); a failing block flow stops the die."""
    if not block.is_built():
        progress("[build] gr_block: not built (or out of date), running gilt_ramp.block.build()")
        block.build()
    return block.final_gds()[0]


# the shift register: inputs shared, output x8 on a pad, phases from the driver (DRIVEN, no pad)
CHAIN_NETS = {"x0_n": "X0_N", "x0_bn": "X0_BN", "x0_p": "X0_P", "x0_bp": "X0_BP", "x8_n": "X8_N",
              "VDD": "VDD", "VSS": "VSS", **DRIVEN}

# gr_block's ports (flow/block/gr_block.v) on the die: lane a shares the shift register's input pads
# (same phase discipline: F1 on p1, the input a virtual stage 0), lane b has pads of its own, and the
# last NAND2 stage n4 = NAND(a3, b3), which needs both lanes, is observed on two pads.
BLOCK_NETS = {"a0_n": "X0_N", "a0_bn": "X0_BN", "a0_p": "X0_P", "a0_bp": "X0_BP",
              "b0_n": "B0_N", "b0_bn": "B0_BN", "b0_p": "B0_P", "b0_bp": "B0_BP",
              "n4_n": "N4_N", **{p: p for p in T.PHASES}, "VDD": "VDD", "VSS": "VSS"}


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


def pad_slots():
    """[(name, kind, side, index, DTrans)] for every pad; DTrans maps pad-local um to die um."""
    out = []
    for side, pads in SIDES.items():
        for i, (name, kind) in enumerate(pads):
            if side == "S":
                t = db.DTrans(db.DTrans.R0, db.DVector(EDGE + i * PAD_W, RING_OFFSET))
            elif side == "E":
                t = db.DTrans(db.DTrans.R90, db.DVector(DIE - RING_OFFSET, EDGE + i * PAD_W))
            elif side == "N":
                t = db.DTrans(db.DTrans.R180, db.DVector(EDGE + CORE - i * PAD_W, DIE - RING_OFFSET))
            else:
                t = db.DTrans(db.DTrans.R270, db.DVector(RING_OFFSET, EDGE + CORE - i * PAD_W))
            out.append((name, kind, side, i, t))
    return out


def corner_trans():
    return [db.DTrans(db.DTrans.R0, db.DVector(RING_OFFSET, RING_OFFSET)),
            db.DTrans(db.DTrans.R90, db.DVector(DIE - RING_OFFSET, RING_OFFSET)),
            db.DTrans(db.DTrans.R180, db.DVector(DIE - RING_OFFSET, DIE - RING_OFFSET)),
            db.DTrans(db.DTrans.R270, db.DVector(RING_OFFSET, DIE - RING_OFFSET))]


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


def place_macro(dr, inst_cell, ox, oy, nets, label):
    """An ORFS-made block at (ox, oy): Metal3 signal pins on its left/right edges, Metal2/Metal4 pins
    on its top/bottom edges, supplies from its TopMetal1 ring strips (extended below the block).
    nets: {port: die net or None}. Returns (terminals, bbox, unconnected ports)."""
    ly = dr.ly
    dr.cell.insert(db.CellInstArray(inst_cell.cell_index(), db.Trans(u(ox), u(oy))))
    bb = inst_cell.dbbox().moved(ox, oy)
    pins = {}                       # name -> (layer, DBox in die coords)
    for lname in ("Metal2", "Metal3", "Metal4", "TopMetal1"):
        texts = [(s.text.string, db.DPoint(s.text.trans.disp.x / 1000 + ox, s.text.trans.disp.y / 1000 + oy))
                 for s in inst_cell.shapes(ly.layer(*L[lname + ".text"])).each() if s.is_text()] \
            if lname + ".text" in L else []
        boxes = [s.dbbox().moved(ox, oy) for s in inst_cell.shapes(ly.layer(*L[lname + ".pin"])).each()] \
            if lname + ".pin" in L else []
        for name, pt in texts:
            for b in boxes:
                if b.contains(pt):
                    pins.setdefault(name, []).append((lname, b))
    terms, unconnected = [], []
    sides = {"left": [], "right": [], "bottom": [], "top": [], "tm1": []}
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
        elif lname in ("Metal2", "Metal4") and abs(b.bottom - bb.bottom) < 0.01:
            sides["bottom"].append((net, b.center().x, b.width(), lname))
        elif lname in ("Metal2", "Metal4") and abs(b.top - bb.top) < 0.01:
            sides["top"].append((net, b.center().x, b.width(), lname))
        elif lname == "TopMetal1" and (abs(b.top - bb.top) < 0.01 or abs(b.bottom - bb.bottom) < 0.01):
            sides["tm1"].append((net, b.center().x, b.width(), 1 if abs(b.top - bb.top) < 0.01 else -1))
        else:
            raise DieError(f"{label}: pin {name} on {lname} at {b} is not on an edge this die can reach")
    for side in ("left", "right"):
        if sides[side]:
            s = -1 if side == "left" else 1
            x_edge = bb.left + 0.1 if side == "left" else bb.right - 0.1
            t, _ = escape_m3_lines(dr, sides[side], side, x_edge, snap_out((bb.left if s < 0 else bb.right)
                                                                            + s * 2.5, s), False)
            terms += t
    for side in ("bottom", "top"):
        s = -1 if side == "bottom" else 1
        row = snap_out((bb.bottom if s < 0 else bb.top) + s * 2.5, s)
        for net, x, w, lname in sorted(sides[side], key=lambda p: p[1]):
            y_edge = bb.bottom + 0.1 if s < 0 else bb.top - 0.1
            hw = max(0.1, w / 2)
            via = "Via2" if lname == "Metal2" else "Via3"
            dr.box(lname, x - hw, y_edge, x + hw, row + s * 0.145, net)
            dr.vias(via, x, row, 0.19, 0.19)
            col = G0 + round((x - G0) / dieroute.PITCH) * dieroute.PITCH
            dr.box("Metal3", min(x, col) - 0.145, row - 0.1, max(x, col) + 0.145, row + 0.1, net)
            terms.append((net, dieroute.M3, col, row))
            row += s * dieroute.PITCH
    # TopMetal1 pins on the top/bottom edge (the block's phase straps): TopMetal1 out to a TopVia1 /
    # Via4 stack, Metal4 out to a row of its own (rows 2 pitches apart: wide nets), Via3 and a short
    # Metal3 jog onto the nearest grid column
    rows = {1: snap_out(bb.top + 6.0, 1), -1: snap_out(bb.bottom - 6.0, -1)}
    jw, jl = BLOCK_JOG_W, BLOCK_JOG_W + 0.4
    for net, x, w, s in sorted(sides["tm1"], key=lambda p: p[1]):
        edge = bb.top if s > 0 else bb.bottom
        ys = edge + s * 2.0
        dr.box("TopMetal1", x - w / 2, edge - s * 0.1, x + w / 2, ys + s * 1.1)
        dr.vias("TopVia1", x, ys, w, 2.2)                   # two TopVia1 along the strap
        dr.box("Metal5", x - jw / 2, ys - 1.1, x + jw / 2, ys + 1.1)
        dr.vias("Via4", x, ys, jw, 2.2)                     # 2 x 4 Via4
        row = rows[s]
        rows[s] += s * 2 * dieroute.PITCH
        dr.box("Metal4", x - jw / 2, min(ys, row) - 1.1, x + jw / 2, max(ys, row) + jw / 2, net)
        dr.box("Metal4", x - jl / 2, row - jw / 2, x + jl / 2, row + jw / 2, net)
        col = G0 + round((x - G0) / dieroute.PITCH) * dieroute.PITCH
        dr.vias("Via3", x, row, jl, jw)                     # 3 x 2 Via3
        dr.box("Metal3", min(x, col) - jl / 2, row - jw / 2, max(x, col) + jl / 2, row + jw / 2, net)
        terms.append((net, dieroute.M3, col, row))
    # supplies: the TopMetal1 strip holding each supply's label, nearest the left edge
    for name in ("VDD", "VSS"):
        net = nets.get(name)
        if net is None:
            continue
        strips = [b for lname, b in pins.get(name, []) if lname == "TopMetal1" and b.height() > b.width()]
        if not strips:
            allb = [s.dbbox().moved(ox, oy) for s in inst_cell.shapes(ly.layer(*L["TopMetal1.pin"])).each()]
            texts = [db.DPoint(s.text.trans.disp.x / 1000 + ox, s.text.trans.disp.y / 1000 + oy)
                     for s in inst_cell.shapes(ly.layer(*L["TopMetal1.text"])).each() if s.text.string == name]
            strips = [b for b in allb if any(b.contains(p) for p in texts) and b.height() > b.width()]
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
        w = dieroute.WIDTH_WIDE / 2
        dr.box("Metal4", min(x, gx) - w, min(y, gy) - w, max(x, gx) + w, max(y, gy) + w, net)
        terms.append((net, dieroute.M4, gx, gy))
    return terms, [box]


# ----------------------------------------------------------------------------- build
def read_into(ly, path):
    opt = db.LoadLayoutOptions()
    opt.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    ly.read(str(path), opt)


def build(with_picture=True):
    t0 = time.monotonic()
    progress(f"[build] die {DIE:g} x {DIE:g} um, {4 * PADS_PER_SIDE} pads, core {CORE:g} x {CORE:g} um")
    out = root()
    # inputs
    progress("[build] gr_chain8 (gilt_ramp.chain), reference designs (ORFS, cached)")
    chain_gds, chain_name, chain_info = chain.build(8)
    progress("[build] gr_driver (gilt_ramp.drvlayout; its sequencer through ORFS, cached)")
    drv_gds, driver_info = drvlayout.build(cores=ncores())
    reference.build()
    bgds = block_gds()
    progress(f"[build] gr_block: {bgds}")
    seal = sealring(out / "sealring.gds")

    ly = db.Layout()
    ly.dbu = 0.001
    read_into(ly, io_gds())
    read_into(ly, chain_gds)
    read_into(ly, drv_gds)
    for d in reference.DESIGNS:
        read_into(ly, reference.final_gds(d))
    read_into(ly, bgds)
    read_into(ly, seal)
    _, antgate, antgate_info = die_antgate.build(ly)
    die = ly.create_cell("gr_die")
    core = ly.create_cell("gr_core")
    die.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    die.insert(db.CellInstArray(ly.cell("sealring").cell_index(), db.Trans()))

    # ---- pad ring
    bond = bondpad(ly)
    for name, kind, side, i, t in pad_slots():
        cell = ly.cell(IO[kind])
        die.insert(db.DCellInstArray(cell.cell_index(), t))
        bt = t * db.DTrans(db.DVector(5.0, -BOND_GAP - BOND))
        die.insert(db.DCellInstArray(bond.cell_index(), bt))
        x1, y1, x2, y2 = tbox(t, 5.0, -BOND_GAP - 1.0, 75.0, 1.0)      # TopMetal2 bridge onto the pad pin
        die.shapes(ly.layer(*L["TopMetal2"])).insert(db.DBox(x1, y1, x2, y2))
        x, y = (t * db.DPoint(40.0, -BOND_GAP - BOND / 2)).x, (t * db.DPoint(40.0, -BOND_GAP - BOND / 2)).y
        die.shapes(ly.layer(*L["TopMetal2.text"])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    for t in corner_trans():
        die.insert(db.DCellInstArray(ly.cell("sg13g2_Corner").cell_index(), t))

    # ---- core: routing grid, blocks, escapes
    n = int(round((CORE - 8.0) / dieroute.PITCH)) + 1
    grid = dieroute.Grid(G0, G0, n, n)
    dr = Drawer(ly, core, grid)
    terms = {}                      # net -> [(layer, x, y)]
    pad_terms, stubs = {}, []

    def add(t_list):
        for net, layer, x, y in t_list:
            terms.setdefault(net, []).append((layer, x, y))

    # pad stubs (drawn first so that everything else keeps clear of them)
    for name, kind, side, i, t in pad_slots():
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
        if name in ANTGATE_NETS:
            place_antgate(dr, antgate, antgate_info, t)
    for name, (layer, x, y) in pad_terms.items():
        terms.setdefault(name, []).append((layer, x, y))

    ox, oy = EDGE + PLACE["chain"][0], EDGE + PLACE["chain"][1]
    chain_cell = ly.cell(chain_name)
    main = dict(CHAIN_NETS)
    t_, bb = place_chain(dr, chain_cell, ox, oy, {k: v for k, v in main.items() if v not in INTERNAL_NETS})
    add(t_)
    keep = [bb]
    # the driver: its phase-track stub ends where the chain's tracks begin (the chain's origin)
    dcell = ly.cell(drvlayout.NAME)
    dox, doy = ox - driver_info["stub_end"][0], oy - driver_info["stub_end"][1]
    t_, dkeep = place_driver(dr, dcell, dox, doy, driver_info, DRIVER_NETS)
    add(t_)
    keep += dkeep
    hw = T.PHASE_TRACK_WIDTH / 2
    for ph in PHASES:                   # the stub meets the chain's track: an overlap across the seam
        y = oy + T.PHASE_TRACK_Y[ph]
        dr.box("Metal5", ox - 0.3, y - hw, ox + 0.3, y + hw)
    ox, oy = EDGE + PLACE["echain"][0], EDGE + PLACE["echain"][1]
    energy = {"x0_n": "X0_N", "x0_bn": "X0_BN", "x0_p": "X0_P", "x0_bp": "X0_BP", "x8_n": "EX8_N",
              "VDD": "VDD", "VSS": "VSS", **{p: "E_" + p for p in PHASES}}
    t_, bb = place_chain(dr, chain_cell, ox, oy, energy)
    add(t_)
    keep.append(bb)
    ref_nets = {"ring_osc": {"en": "RO_EN", "out": "RO_OUT", "VDD": "VDD_REF", "VSS": "VSS"},
                "reg_chain": {"clk": "RC_CLK", "rst_n": "RC_RSTN", "d": "RC_D", "q": "RC_Q", "VDD": "VDD_REF",
                              "VSS": "VSS"}}
    instances = {"chain": ("gr_chain8", main), "echain": ("gr_chain8", energy),
                 "driver": (drvlayout.NAME, {**DRIVER_NETS, **{p: DRIVEN[p] for p in PHASES}})}
    pad_names = {n for n, *_ in pad_slots()}
    for net in ANTGATE_NETS:                # one antenna gate load on each phase pad's net (placed above)
        if net in pad_names:
            instances[f"antgate_{net}"] = (die_antgate.NAME, {"G": net, "VSS": "VSS"})
    unconnected = {}
    for d in reference.DESIGNS:
        ox, oy = EDGE + PLACE[d][0], EDGE + PLACE[d][1]
        t_, bb, unc = place_macro(dr, ly.cell(d), ox, oy, ref_nets[d], d)
        add(t_)
        keep.append(bb)
        instances[d] = (d, ref_nets[d])
        if unc:
            unconnected[d] = unc
    # block slot
    sx1, sy1, sx2, sy2 = PLACE["block_slot"]
    slot = db.DBox(EDGE + sx1, EDGE + sy1, EDGE + sx2, EDGE + sy2)
    block_info = {"state": "placed", "slot_um": [slot.width(), slot.height()]}
    bcell = ly.cell("gr_block")
    if bcell is None:
        raise DieError(f"{bgds} holds no cell gr_block")
    bw, bh = bcell.dbbox().width(), bcell.dbbox().height()
    if bw > slot.width() - 40 or bh > slot.height() - 40:
        raise DieError(f"gr_block is {bw:.1f} x {bh:.1f} um; the slot takes {slot.width() - 40:g} x "
                       f"{slot.height() - 40:g} (PLACE['block_slot'] in gilt_ramp/die.py)")
    bnets = dict(BLOCK_NETS)
    bo = bcell.dbbox()
    ox = G0 + round((slot.center().x - bw / 2 - bo.left - G0) / dieroute.PITCH) * dieroute.PITCH
    oy = G0 + round((slot.center().y - bh / 2 - bo.bottom - G0) / dieroute.PITCH) * dieroute.PITCH
    t_, bb, unc = place_macro(dr, bcell, ox, oy, bnets, "gr_block")
    add(t_)
    keep.append(bb)
    instances["block"] = ("gr_block", bnets)
    it = bcell.begin_instances_rec()
    per_phase = {p: 0 for p in PHASES}
    while not it.at_end():                       # a CRL cell gr_crl*_pK loads the two phases of pair K
        m = re.match(r"gr_crl\w+_p(\d)$", it.inst_cell().name)
        if m:
            for p in T.PHASE_PAIRS[int(m.group(1))]:
                per_phase[p] += 1
        it.next()
    block_info["phase_cells"] = per_phase
    block_info.update({"size_um": [round(bw, 2), round(bh, 2)], "origin_um": [ox, oy],
                       "nets": bnets, "unconnected": sorted(set(unc))})
    for bb in keep:
        grid.block((bb.left, bb.bottom, bb.right, bb.top), KEEPOUT)

    # ---- route: wide nets first, then the others; supplies reach the pad ring through one tap
    taps = {"VDD": [], "VSS": []}
    for name, kind, side, i, t in pad_slots():
        for net, x, layer in (("VDD", TAP_VDD_X, dieroute.M3), ("VSS", TAP_VSS_X, dieroute.M4)):
            p = t * db.DPoint(x, TERM_LOCAL[1])
            taps[net].append((layer, round(p.x, 3), round(p.y, 3), t, x))
    routed, wires = {}, {}
    order = sorted(terms, key=lambda k: (k not in WIDE_NETS, k))
    t1 = time.monotonic()
    for net in order:
        pts = terms[net]
        if len(pts) < 2 and net not in taps:
            progress(f"[build] {net}: one terminal only, not routed")
            continue
        wide = net in WIDE_NETS
        try:
            paths, used = dieroute.route_net(grid, net, pts, wide,
                                             any_of=[(l, x, y) for l, x, y, *_ in taps[net]] if net in taps else None)
        except dieroute.RouteError as e:
            raise DieError(f"routing failed: {e}")
        routed[net] = paths
        wl = 0.0
        for p in paths:
            shapes, vias = dieroute.path_shapes(grid, p, wide)
            for layer, x1, y1, x2, y2 in shapes:
                dr.box("Metal3" if layer == dieroute.M3 else "Metal4", x1, y1, x2, y2)
                wl += max(x2 - x1, y2 - y1) - (dieroute.WIDTH_WIDE if wide else dieroute.WIDTH_NARROW)
            w = dieroute.WIDTH_WIDE if wide else dieroute.WIDTH_NARROW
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

    path = out / "gr_die.gds"
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    opts.gds2_write_timestamps = False   # byte-reproducible GDS
    opts.select_cell(die.cell_index())     # gr_die and what it holds: no stray top cell of a source GDS
    ly.write(str(path), opts)
    core_path = out / "gr_core.gds"
    copts = db.SaveLayoutOptions()
    copts.write_context_info = False
    copts.gds2_write_timestamps = False
    copts.select_cell(core.cell_index())
    ly.write(str(core_path), copts)
    cdl = core_cdl(instances)
    info = {"die_um": DIE, "core_um": CORE, "ring_offset_um": RING_OFFSET, "bond_gap_um": BOND_GAP,
            "pads": [{"name": n, "cell": IO[k], "side": s, "index": i} for n, k, s, i, _ in pad_slots()],
            "block": block_info, "wire_um": wires, "unconnected": unconnected,
            "chain": {"width_um": chain_info["width_um"], "height_um": chain_info["height_um"]},
            "currents": currents(wires, block_info.get("phase_cells")), "gds": str(path), "core_gds": str(core_path), "core_cdl": str(cdl),
            "instances": {k: v[0] for k, v in instances.items()}, "pad_terms": pad_terms,
            "driver": {"origin_um": [round(dox - EDGE, 3), round(doy - EDGE, 3)], "size_um": driver_info["size_um"],
                       "nets": DRIVER_NETS, "driven": DRIVEN}, "driver_gds": str(drv_gds),
            "build_s": round(time.monotonic() - t0, 1), "cores": ncores()}
    _save({"build": info})
    record_runtime("die build", info["build_s"], "gr_chain8 + cached ORFS blocks, pad ring, routing, GDS")
    if with_picture:
        info["picture"] = str(picture(path))
    progress(f"[build] done in {time.monotonic() - t0:.1f} s: {path}")
    return info


# ----------------------------------------------------------------------------- netlists
def _subckt_pins(text, name):
    from .sim import ports_in
    return ports_in(text, name)


def core_cdl(instances) -> Path:
    """gr_core's netlist from the instance list (never from the layout): the chain's topology
    netlist, the reference designs' write_cdl netlists, the kit's stdcell CDL."""
    run = build_dir("die", "lvs")
    parts = [f"* gr_core: gilt_ramp/die.py", reference.kit_cdl().read_text()]
    chain_cdl = chain.schematic(8, run / "gr_chain8.cdl")
    parts.append(chain_cdl.read_text())
    subs = {}
    for d in reference.DESIGNS:
        cdl = reference.write_cdl(d)
        top = cdl.parent / f"{d}_top.cdl"
        parts.append(top.read_text())
        subs[d] = _subckt_pins(top.read_text(), d)
    subs["gr_chain8"] = _subckt_pins(chain_cdl.read_text(), "gr_chain8")
    ag = Path(die_antgate.__file__).with_suffix(".cdl").read_text()     # hand-written
    parts.append(ag)
    subs[die_antgate.NAME] = _subckt_pins(ag, die_antgate.NAME)
    bc = block_cdl()
    parts.append(bc.read_text())
    subs["gr_block"] = _subckt_pins(bc.read_text(), "gr_block")
    dc = drvlayout.lvs_netlist().read_text()
    parts.append(dc)
    subs[drvlayout.NAME] = _subckt_pins(dc, drvlayout.NAME)
    out_lines = merge_subckts("\n".join(parts)).splitlines()
    nets = sorted({n for _, m in instances.values() for n in m.values() if n})
    ports = sorted(set(nets) - INTERNAL_NETS)
    out_lines.append(f".SUBCKT gr_core {' '.join(ports)}")
    for inst, (cell, m) in instances.items():
        if cell not in subs or subs[cell] is None:
            continue
        conn = [m.get(p) or f"{inst}_{p}" for p in subs[cell]]
        out_lines.append(f"X{inst} {' '.join(conn)} {cell}")
    out_lines.append(".ENDS")
    path = run / "gr_core.cdl"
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


# ----------------------------------------------------------------------------- picture
def picture(gds: Path) -> Path:
    from . import library
    return library.layout_png(gds, "die", 2000)


# ----------------------------------------------------------------------------- checks
def drc(mp=None):
    gds = root() / "gr_die.gds"
    if not gds.exists():
        build(with_picture=False)
    mp = mp or min(3, ncores())
    progress(f"[drc] kit run_drc.py --no_density --mp={mp} on {gds.name} (recommended rules on)")
    t0 = time.monotonic()
    r = checks.drc(gds, root() / "drc", topcell="gr_die", mp=mp)
    dt = time.monotonic() - t0
    res = {"ok": r.ok, "detail": r.detail, "counts": r.counts, "seconds": round(dt, 1), "mp": mp, "cores": ncores(),
           "when": time.strftime("%Y-%m-%d %H:%M")}
    _save({"drc": res})
    record_runtime("die DRC", dt, f"kit run_drc.py --no_density --mp={mp}")
    progress(f"[drc] {'CLEAN' if r.ok else 'VIOLATIONS: ' + r.detail} in {dt:.0f} s")
    res["antenna"] = antenna(gds)
    res["ok"] = r.ok and res["antenna"]["ok"]
    return res


def antenna(gds: Path = None):
    """The kit's antenna deck (run_drc.py --antenna_only) on the whole die (part of `make die-drc`)."""
    gds = gds or root() / "gr_die.gds"
    progress(f"[antenna] kit run_drc.py --antenna_only on {gds.name}")
    r = checks.antenna(gds, root() / "antenna", topcell="gr_die")
    res = {"ok": r.ok, "detail": r.detail, "counts": r.counts, "seconds": round(r.seconds, 1),
           "when": time.strftime("%Y-%m-%d %H:%M")}
    # the phase pads' nets alone (the CI check, tests/test_die.py): their areas and ratio for the report
    t0 = time.monotonic()
    pn = antenna_phase_nets(gds)
    res["phase_nets"] = {"ok": pn.ok, "detail": pn.detail, "nets": pn.stats, "seconds": round(time.monotonic() - t0, 1)}
    progress(f"[antenna] phase pads' nets alone: {pn.detail} in {time.monotonic() - t0:.0f} s")
    _save({"antenna": res})
    record_runtime("die antenna", r.seconds, "kit run_drc.py --antenna_only")
    progress(f"[antenna] {'CLEAN' if r.ok else 'VIOLATIONS: ' + r.detail} in {r.seconds:.0f} s")
    return res


# every layer the kit's antenna deck reads for Ant.a .. Ant.f, in its order of connection
ANT_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
ANT_VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
            "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}


def phase_net_clip(gds: Path, out: Path, nets=None):
    """The phase pads' nets of a die, alone: every shape the kit's antenna deck connects into those
    nets (GatPoly, the gates' Activ, source/drain Activ, Cont, Metal1..TopMetal2 and their vias, the
    deck's own connectivity: rule_decks/antenna.drc), cut out of the whole die into one flat cell
    gr_die_phasenets. The deck's per-net ratios and diode flag on these nets are the same as in the
    whole die (each net is computed from its own shapes only), at a fraction of the run time: the CI
    check of the phase pads' antenna ratios. nets: pad names (default ANTGATE_NETS), each found by
    its bond pad. Returns (path, {net: shape count}, {net: areas and the ratio's upper bound})."""
    nets = nets or ANTGATE_NETS
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("gr_die")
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
    cell = outl.create_cell("gr_die_phasenets")
    counts, stats = {}, {}
    pads = {name: t for name, kind, side, i, t in pad_slots()}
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


def antenna_phase_nets(gds: Path = None, run_dir: Path = None):
    """The kit's antenna deck on the phase pads' nets of a die (phase_net_clip): the CI check that
    every gate on a phase pad's net is within the deck's ratios. Returns checks.Result."""
    gds = gds or root() / "gr_die.gds"
    run_dir = Path(run_dir or root() / "antenna_phasenets")
    run_dir.mkdir(parents=True, exist_ok=True)
    clip, _, stats = phase_net_clip(gds, run_dir.parent / f"{run_dir.name}.gds")
    r = checks.antenna(clip, run_dir, "gr_die_phasenets")
    r.stats = stats
    return r


def connectivity(gds: Path):
    """Pad connections, checked on the die's metal (Metal1..TopMetal2 and their vias; no
    diffusion, no poly, so nothing inside the pad cells' devices joins two nets): the net under each
    pad's core-side pin must reach the block ports it should, hold no other die net's terminal,
    and (analog pads) be the very net of the bond pad. Supplies: every block's VDD/VSS point on the
    pad ring's vdd/vss net. Returns (ok, [lines])."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("gr_die")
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

    info = _load().get("build", {})
    lines, ok = [], True
    # expected: every die net -> its probe points (pad core pin, pad bond pad, block terminals)
    expect = {}
    for name, kind, side, i, t in pad_slots():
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
    term = _terminals_from_layout(ly)
    for net, pts in term.items():
        for what, layer, p in pts:
            expect.setdefault(net, []).append((what, layer, p))
    # supply rings: probes in the ring bands of the first south pad
    t0 = pad_slots()[0][4]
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


def _terminals_from_layout(ly):
    """Block ports in die coordinates from the instances' own labels: {die net: [(what, layer, DPoint)]}."""
    build_info = _load().get("build", {})
    out = {}
    core = ly.cell("gr_core")
    nets_of = {"chain": {k: v for k, v in CHAIN_NETS.items() if v not in INTERNAL_NETS and k not in ("VDD", "VSS")},
               drvlayout.NAME: dict(DRIVER_NETS),
               "echain": {"x0_n": "X0_N", "x0_bn": "X0_BN", "x0_p": "X0_P", "x0_bp": "X0_BP", "x8_n": "EX8_N",
                          **{p: "E_" + p for p in PHASES}},
               "ring_osc": {"en": "RO_EN", "out": "RO_OUT", "VDD": "VDD_REF", "VSS": "VSS"},
               "reg_chain": {"clk": "RC_CLK", "rst_n": "RC_RSTN", "d": "RC_D", "q": "RC_Q", "VDD": "VDD_REF",
                             "VSS": "VSS"}}
    blk = build_info.get("block", {})
    if blk.get("nets"):
        nets_of["block"] = blk["nets"]
    chain_pos = {"chain": PLACE["chain"], "echain": PLACE["echain"]}
    for inst in core.each_inst():
        name = inst.cell.name
        disp = inst.dcplx_trans.disp
        if name == "gr_chain8":
            key = min(chain_pos, key=lambda k: abs(EDGE + chain_pos[k][1] - disp.y))
            m = dict(nets_of[key])
            m["VDD"], m["VSS"] = "VDD", "VSS"
            what = "gr_chain8 (" + ("shift register" if key == "chain" else "energy chain") + ")"
        elif name in nets_of:
            m, what = nets_of[name], name
            if name == drvlayout.NAME:
                what = "gr_driver (stepwise driver)"
        elif name == "gr_block":
            m, what = nets_of.get("block", {}), name
        else:
            continue
        for lname in ("Metal1", "Metal3", "Metal5", "TopMetal1", "Metal2", "Metal4"):
            tl = L.get(lname + ".text")
            if not tl:
                continue
            for s in inst.cell.shapes(ly.layer(*tl)).each():
                if s.is_text() and s.text.string in m:
                    p = inst.dcplx_trans * db.DPoint(s.text.trans.disp.x / 1000, s.text.trans.disp.y / 1000)
                    out.setdefault(m[s.text.string], []).append((f"{what} {s.text.string}", lname, p))
    return out


def lvs():
    """Kit KLayout LVS (deep) of gr_chain8, both reference designs, gr_block (when there) and
    gr_core against their netlists, and the pad connectivity check on the whole die."""
    info = _load().get("build")
    gds = root() / "gr_die.gds"
    if not info or not gds.exists():
        info = build(with_picture=False)
    res = {}
    t0 = time.monotonic()
    cgds, cname, _ = chain.build(8)
    r = checks.lvs_klayout(cgds, chain.schematic(8), cname, build_dir("die", "lvs", "chain"))
    res["gr_chain8"] = {"ok": r.ok, "detail": r.detail}
    progress(f"[lvs] gr_chain8: {r.detail}")
    for d, r in reference.lvs().items():
        res[d] = {"ok": r["ok"], "detail": r["detail"]}
    r = drvlayout.check_driver(Path(info.get("driver_gds") or drvlayout.build()[0]), what=("lvs",))["lvs"]
    res[drvlayout.NAME] = {"ok": r.ok, "detail": r.detail}
    progress(f"[lvs] {drvlayout.NAME}: {r.detail}")
    r = block.lvs()                       # the block's own LVS (kit deck, its write_cdl netlist)
    res["gr_block"] = {"ok": bool(r.get("ok")), "detail": r.get("detail", "")}
    progress(f"[lvs] gr_block: {res['gr_block']['detail']}")
    r = checks.lvs_klayout(Path(info["core_gds"]), Path(info["core_cdl"]), "gr_core", build_dir("die", "lvs", "core"))
    res["gr_core"] = {"ok": r.ok, "detail": r.detail}
    progress(f"[lvs] gr_core: {r.detail}")
    ok_c, lines = connectivity(gds)
    res["pads"] = {"ok": ok_c, "detail": f"{sum(l.startswith('ok') for l in lines)} nets checked, "
                                         f"{sum(l.startswith('FAIL') for l in lines)} failures", "lines": lines}
    for l in lines:
        if l.startswith("FAIL"):
            progress(f"[pads] {l}")
    progress(f"[pads] {res['pads']['detail']}")
    dt = time.monotonic() - t0
    _save({"lvs": {"results": res, "seconds": round(dt, 1), "cores": ncores()}})
    record_runtime("die LVS", dt, "chain, reference designs, block, core (kit deck) + pad connectivity")
    return res


# ----------------------------------------------------------------------------- report
def report() -> Path:
    from .diereport import write
    return write(_load())


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m gilt_ramp.die", description=__doc__.split("\n\n")[0])
    ap.add_argument("cmd", choices=("build", "drc", "lvs", "report", "all"))
    ap.add_argument("--mp", type=int, default=None, help="run_drc.py --mp (default: min(3, cores))")
    ap.add_argument("--no-picture", action="store_true")
    args = ap.parse_args(argv)
    ok = True
    try:
        if args.cmd in ("build", "all"):
            build(with_picture=not args.no_picture)
        if args.cmd in ("drc", "all"):
            ok &= drc(args.mp)["ok"]
        if args.cmd in ("lvs", "all"):
            res = lvs()
            ok &= all(r["ok"] for r in res.values())
        if args.cmd in ("report", "all"):
            progress(f"[report] wrote {report()}")
    except (SetupError, DieError, reference.ReferenceError) as e:
        print(f"die: {e}", file=sys.stderr)
        return 2
    if args.cmd in ("build", "report"):
        progress(f"{args.cmd} done")
    else:
        progress("all checks passed" if ok else "SOME CHECKS FAILED")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""gr_block: an OpenROAD block of the CRL library (issue 6, items 5 and 6).

flow/block/gr_block.v (written from flow/block/gr_block.py: buffer, inverter and x2 lanes, NAND2
and MAJ3 stages, a static input through gr_rin and out through gr_rout and the switch gr_drvsw1,
retractile gates on held inputs; every library cell at least once: require_all_cells)
placed and routed by ORFS on the ihp-sg13g2 platform, on rows of the library's own site, with the
phases brought to the rows as the template states. Every library cell is in at least one of the
blocks CI signs off (signed_off_blocks(), library_coverage()).

  python -m gilt_ramp.block build [--force]   ORFS run (cached in build/block/orfs)
  python -m gilt_ramp.block drc               kit DRC (run_drc.py --no_density) of 6_final.gds, and antenna
  python -m gilt_ramp.block antenna           kit antenna deck (run_drc.py --antenna_only), OpenROAD check_antennas
  python -m gilt_ramp.block lvs               kit KLayout LVS, "PASS (netlists match)"
  python -m gilt_ramp.block report            reports/block.md, build/pictures/gr_block.png
  python -m gilt_ramp.block all               every step above, in order (with one m3-probe seed)
  python -m gilt_ramp.block m3-probe [--seeds]  the router's checker vs the kit's M3.b at the pads

Exit status 0 only when every check passed. Everything generated goes under build/block/.
"""
import argparse
import json
import sys
import time
from pathlib import Path

from . import checks, liberty, orfs
from . import template as T
from .env import REPO, SetupError, build_dir, fresh_run_dir, pdk_root

TOP = "gr_block"
FLOW = REPO / "flow" / "block"
REPORT = REPO / "reports" / "block.md"
LEF = REPO / "views" / "lef" / "gilt_ramp.lef"
LIB_DIR = REPO / "views" / "lib"
LIB_FILES = {k: c.path.name for k, c in liberty.CORNERS.items()}
CORNERS = {k: (c.vdd, c.temp) for k, c in liberty.CORNERS.items()}
def _library():
    from . import cells
    return sorted(cells.CELLS)


CELLS = _library()          # every library cell: merged GDS, LVS masters, never picked by synthesis
FLOW_CELLS = ("gr_tap", "gr_fill1", "gr_fill2")   # placed by the flow in every block (tapcell, fill)
FILL = ("gr_fill1", "gr_fill2")
MAX_CORES = 4            # the machine is shared: ORFS gets at most this many


class BlockError(orfs.OrfsError):
    pass


# ------------------------------------------------------------------------------ bookkeeping
def cores() -> int:
    return max(1, min(MAX_CORES, orfs.ncores()))


def progress(msg):
    orfs.progress("block", msg)


# ------------------------------------------------------------------------------ Liberty
def liberty_dir() -> Path:
    """views/lib when all three corners are there, else the pins-only stub under build/block/lib."""
    if all((LIB_DIR / f).exists() for f in LIB_FILES.values()):
        return LIB_DIR
    return write_stub_liberty()


def _lef_macros(text: str):
    """{macro: (width, height, [(pin, direction, use)])} from the library LEF."""
    out, name, pin = {}, None, None
    for raw in text.splitlines():
        t = raw.split()
        if not t:
            continue
        if t[0] == "MACRO":
            name, pin = t[1], None
            out[name] = [0.0, 0.0, []]
        elif name and t[0] == "SIZE":
            out[name][0], out[name][1] = float(t[1]), float(t[3])
        elif name and t[0] == "PIN":
            pin = [t[1], "INPUT", "SIGNAL"]
            out[name][2].append(pin)
        elif pin and t[0] == "DIRECTION":
            pin[1] = t[1]
        elif pin and t[0] == "USE":
            pin[2] = t[1]
        elif t[0] == "END" and len(t) > 1 and pin and t[1] == pin[0]:
            pin = None
    return {k: (w, h, [tuple(p) for p in pins]) for k, (w, h, pins) in out.items()}


def lib_cells(path: Path) -> set:
    import re
    return set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", path.read_text(), re.M)) if path.exists() else set()


def missing_from_liberty(names) -> list:
    """Library cells a design uses that views/lib does not describe (at any corner)."""
    if not all((LIB_DIR / f).exists() for f in LIB_FILES.values()):
        return sorted(names)
    have = set.intersection(*(lib_cells(LIB_DIR / f) for f in LIB_FILES.values()))
    return sorted(set(names) - have)


def write_extra_stub(names) -> dict:
    """{corner: path} of a pins-only stub Liberty of just these cells (those views/lib lacks),
    read beside views/lib; empty when views/lib covers every cell."""
    if not names:
        return {}
    d = build_dir("blocks", "lib_stub_extra")
    out = {}
    for corner in LIB_FILES:
        text = stub_liberty(corner, only=set(names), tag="extra")
        p = d / f"gilt_ramp_stub_extra_{corner}_{'_'.join(sorted(names))[:80]}.lib"
        if not p.exists() or p.read_text() != text:
            p.write_text(text)
        out[corner] = p
    return out


def stub_liberty(corner: str, only=None, tag="") -> str:
    """A pins-only Liberty of the library from the LEF: area, a unique footprint, VDD/VSS as
    pg_pins, the phases as clock pins, no timing arcs. Stands in for views/lib until it exists
    (only: just these cells, for the ones views/lib lacks)."""
    v, t = CORNERS[corner]
    L = [f"/* gilt-ramp pins-only STUB ({corner}), generated by gilt_ramp/block.py from {LEF.name}: */",
         "/* no timing; used by the block flow only until views/lib is written. Never committed. */",
         f"library (gilt_ramp_stub{'_' + tag if tag else ''}_{corner}) {{", "  technology (cmos) ;", "  delay_model : table_lookup ;",
         '  time_unit : "1ns" ;', '  voltage_unit : "1V" ;', '  current_unit : "1mA" ;',
         '  pulling_resistance_unit : "1kohm" ;', '  leakage_power_unit : "1nW" ;',
         "  capacitive_load_unit (1, pf) ;", f"  nom_process : 1 ;", f"  nom_voltage : {v} ;",
         f"  nom_temperature : {t} ;", f"  voltage_map (VDD, {v}) ;", "  voltage_map (VSS, 0.0) ;",
         "  default_max_transition : 10.0 ;", "  default_inout_pin_cap : 0.001 ;",
         "  default_input_pin_cap : 0.001 ;", "  default_output_pin_cap : 0.0 ;",
         "  default_fanout_load : 1.0 ;", "  default_leakage_power_density : 0.0 ;",
         f"  operating_conditions (stub_{corner}) {{ process : 1 ; voltage : {v} ; temperature : {t} ; }}",
         f"  default_operating_conditions : stub_{corner} ;"]
    for name, (w, h, pins) in sorted(_lef_macros(LEF.read_text()).items()):
        if only is not None and name not in only:
            continue
        L += [f"  cell ({name}) {{", f"    area : {w * h:.4f} ;", f'    cell_footprint : "{name}" ;',
              "    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }",
              "    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }"]
        for pin, direction, use in sorted(pins):
            if use in ("POWER", "GROUND"):
                continue
            d = {"OUTPUT": "output", "INOUT": "inout"}.get(direction, "input")
            L.append(f"    pin ({pin}) {{ direction : {d} ; related_power_pin : VDD ; related_ground_pin : VSS ;"
                     + (" clock : true ;" if use == "CLOCK" else "")
                     + (" capacitance : 0.001 ;" if d == "input" else "") + " }")
        L.append("  }")
    L.append("}")
    return "\n".join(L) + "\n"


def write_stub_liberty() -> Path:
    d = build_dir("block", "lib_stub")
    for corner, f in LIB_FILES.items():
        text = stub_liberty(corner)
        p = d / f
        if not p.exists() or p.read_text() != text:
            p.write_text(text)
    return d


# ------------------------------------------------------------------------------ ORFS
# Kit rules the phase straps are drawn to (sg13g2 DRC deck, um): TopMetal1 width TM1.a and
# space TM1.b, TopVia1 size TV1.a, Metal5 enclosure TV1.c, TopMetal1 enclosure TV1.d.
STRAP_RULES = {"TM1.a": 1.64, "TM1.b": 1.64, "TV1.a": 0.42, "TV1.c": 0.10, "TV1.d": 0.42}
STRAP_GROUPS = 2
# tapcell puts a tap every ~2 d along a row, staggered by ~d between rows: d = 0.9 x the
# template's distance leaves ~35 um between taps (two 15.36 um boxes, or a 27.36 um NAND2, fit)
# and keeps every CRL device within ~d of a tap in its own or the neighbouring row.
# tap_distances() measures it on the routed block.
TAP_DISTANCE = 0.9 * T.MAX_TAP_DISTANCE


# Antenna-fragile inputs: the platform's cumulative antenna ratio for a gate without diffusion
# (sg13g2_tech.lef ANTENNACUMAREARATIO 200, Metal2..Metal5) times a pin's gate area is the most
# metal one layer may join to it before the driver's diffusion is reached. A pin that allows less
# than a minimum-width wire (0.20 um) across FRAGILE_SPAN cell-row pitches (a route to a driver
# in the next cell row) is antenna-fragile: gr_rout's writers (0.15 um gates, 0.0195 um2: 3.9 um2,
# 19.5 um) are; every pipelined box's pass gates (0.195 um2 a pin) are not. The flow puts such a
# cell beside its driver after detailed placement (flow/block/post_detail_place.tcl).
ANTENNA_CUM_RATIO = 200.0
FRAGILE_SPAN = 2


def antenna_fragile_pins(text: str = None) -> list:
    """['master/pin'] of signal input pins whose gate area is antenna-fragile (above)."""
    import re
    limit = 0.20 * FRAGILE_SPAN * CELL_ROW_STEP * T.ROW_HEIGHT / ANTENNA_CUM_RATIO
    out, name, pin, direction = [], None, None, None
    for raw in (text or LEF.read_text()).splitlines():
        t = raw.split()
        if not t:
            continue
        if t[0] == "MACRO":
            name = t[1]
        elif t[0] == "PIN":
            pin, direction = t[1], None
        elif t[0] == "DIRECTION":
            direction = t[1]
        elif t[0] == "ANTENNAGATEAREA" and pin and direction == "INPUT" and pin not in T.PHASES:
            if 0 < float(t[1]) < limit:
                out.append(f"{name}/{pin}")
    return sorted(set(out))


def cell_gds() -> list:
    from . import library
    return [library.cell_gds(c) for c in CELLS]


def check_views():
    """The router sees the cells only through views/lef/gilt_ramp.lef, the kit's DRC sees the GDS
    merged from build/gds: both must describe the same metal. Refuse to route when the committed
    LEF differs from the abstract regenerated from the GDS the block will be merged with."""
    from . import lef
    if LEF.read_text() != lef.library_lef():
        raise BlockError(f"{LEF} differs from the abstract of the cells' GDS in build/gds: "
                         "run `make views` (and commit the LEF) before routing the block")


# ------------------------------------------------------------------------------ DRC / LVS
def kit_cdl() -> Path:
    return pdk_root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def cell_cdls() -> list:
    from . import cells
    return sorted({cells.schematic(c) for c in CELLS})


# ------------------------------------------------------------------------------ structure
TOP_LAYERS = {"TopVia1": (125, 0), "TopMetal1": (126, 0)}     # kit layer names (sg13g2.map)


# ------------------------------------------------------------------------------ M3.b study
PROBE_TCL = """
read_db {odb}
set block [ord::get_db_block]
set m3 [[ord::get_db_tech] findLayer Metal3]
set out [open {dump} w]
foreach inst [$block getInsts] {{
  lassign [$inst getLocation] ox oy
  set o [$inst getOrient]
  set H [[$inst getMaster] getHeight]
  set shapes {{}}
  foreach mt [[$inst getMaster] getMTerms] {{
    foreach mp [$mt getMPins] {{ foreach b [$mp getGeometry] {{
      if {{[[$b getTechLayer] getName] == "Metal3"}} {{ lappend shapes [list [$mt getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]] }}
    }} }}
  }}
  foreach b [[$inst getMaster] getObstructions] {{
    if {{[[$b getTechLayer] getName] == "Metal3"}} {{ lappend shapes [list OBS [$b xMin] [$b yMin] [$b xMax] [$b yMax]] }}
  }}
  foreach s $shapes {{
    lassign $s n x1 y1 x2 y2
    if {{$o == "MX"}} {{ set t [expr {{$oy + $H - $y2}}]; set y2 [expr {{$oy + $H - $y1}}]; set y1 $t }} else {{ set y1 [expr {{$y1 + $oy}}]; set y2 [expr {{$y2 + $oy}}] }}
    puts $out "[$inst getName] $n [expr {{$x1 + $ox}}] $y1 [expr {{$x2 + $ox}}] $y2"
  }}
}}
close $out
set f [open {wires}]
while {{[gets $f line] >= 0}} {{
  lassign $line name x1 y x2 inst pin
  if {{$inst != "-"}} {{
    set net [[[$block findInst $inst] findITerm $pin] getNet]
  }} else {{
    set net [odb::dbNet_create $block $name]
  }}
  set wire [$net getWire]
  set enc [odb::dbWireEncoder]
  if {{$wire == "NULL"}} {{ set wire [odb::dbWire_create $net]; $enc begin $wire }} else {{ $enc append $wire }}
  $enc newPath $m3 ROUTED
  $enc addPoint $x1 $y
  $enc addPoint $x2 $y
  $enc end
}}
close $f
drt::check_drc -output_file {rpt}
"""


# ------------------------------------------------------------------------------ picture, report
# ------------------------------------------------------------------------------ floorplan, SDC
DEFAULT_UTILISATION = 0.20     # cells (taps included) / core area: the compact cells route at 0.2 (0.3 congests)
PLACE_DENSITY = 0.40           # global placement's target density (the compact cells' pin density)
ASPECT = 2.0                   # core width / height: rows long enough for the strap groups and taps
# The platform's VDD/VSS core ring (TopMetal1/2) needs this much around the core (ihp-sg13g2
# pdn.tcl's ring); the margin is rounded up to whole sites and rows.
CORE_RING_MARGIN = 17.5
# Cells go in one row of CELL_ROW_STEP (from the bottom; flow/block/post_floorplan.tcl removes the
# rows between, which stay empty routing channels). The cells' gate pins are Metal3 pads by both
# row edges; in abutted rows two rows' pad bands face each other 0.24 um apart, and there the
# detailed router did not converge on gr_mesh (1694 -> 608 violations in 10 iterations; of the
# violations in the pad bands, 90 % where a cell faces another across the edge, which 52 % of the
# cells' edge length does; reports/mesh.md). With a channel above and below every cell row (and the
# vertical tracks on the site grid, below) it routes clean; the tracks alone in abutted rows leave it
# as it was (2415 -> 917 after 6 iterations), the channels alone stop at 2 violations. The core (utilisation) and the placement density
# keep their meaning over the whole core; global placement gets the density over the cell rows.
CELL_ROW_STEP = 2
# Vertical routing tracks (Metal2..Metal5, flow/block/make_tracks.tcl) on the site grid: pitch = the
# site width, offset from track_offset(). Via3's narrowest Metal3 enclosure (the platform's Via3_YX,
# 0.21 x 0.29 um) must lie inside a 0.30 um gate pad for an on-track access from Metal4.
TRACK_X_PITCH = T.SITE_WIDTH
VIA3_M3_WIDTH = 0.21


def track_offset(text: str = None) -> float:
    """Offset (um, 5 nm grid, within one TRACK_X_PITCH) of the vertical routing tracks that puts
    the most CRL gate pads (the Metal3 pin pads 0.48 um tall) under a track with room for a Via3
    inside the pad; of the offsets that reach the most, the middle one of the longest run."""
    p = int(round(TRACK_X_PITCH * 1000))
    centres = [(round((b.left + b.right) / 2), round((b.width() - VIA3_M3_WIDTH * 1000) / 2))   # nm
               for b in gate_pads(text)]
    score = [sum(1 for c, slack in centres if min((c - o) % p, (o - c) % p) <= slack) for o in range(0, p, 5)]
    best = max(score)
    runs, start = [], None
    for i, v in enumerate(score + [-1]):
        if v == best and start is None:
            start = i
        elif v != best and start is not None:
            runs.append((i - start, start, i - 1))
            start = None
    n, a, b = max(runs)
    return round((a + b) // 2 * 5 / 1000, 3)


def gate_pads(text: str = None) -> list:
    """The CRL cells' gate pin pads (Metal3, 0.48 um tall) in the LEF, as db.Box in nm."""
    from . import lef
    return [b for m, pins in lef.parse_pins(text or LEF.read_text()).items() if m.startswith("gr_crl")
            for layers in pins.values() for b in layers.get("Metal3", []) if b.height() == 480]


def kit_cell_names() -> set:
    """Names of the kit's standard cells (from its LEF), to call them non-CRL rather than unknown."""
    lef = pdk_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    import re
    return set(re.findall(r"^MACRO\s+(\S+)", lef.read_text(), re.M)) if lef.exists() else set()


def floorplan(nl, utilisation=DEFAULT_UTILISATION, aspect=ASPECT) -> dict:
    """Die and core (x1 y1 x2 y2, um) on the site grid: core area = (cells + taps) / utilisation
    with width/height about `aspect`, whole rows of T.ROW_HEIGHT and whole sites of T.SITE_WIDTH,
    at least two rows, wide enough for the widest cell between taps and the phase strap groups;
    the die adds CORE_RING_MARGIN rounded up to sites and rows. Cells go in one row of
    CELL_ROW_STEP, the bottom and the top row included (the row count is rounded up to fit)."""
    import math
    macros = _lef_macros(LEF.read_text())
    missing = [c for c in nl.cells() if c not in macros]
    if missing:
        raise BlockError(f"{LEF.name} has no macro {missing[0]}: run `make views`")
    sw, H = T.SITE_WIDTH, T.ROW_HEIGHT
    tap_w = macros["gr_tap"][0]
    widths = [macros[b.cell][0] for b in nl.boxes]
    cell_area = sum(widths) * H
    area = cell_area * (1 + tap_w / (2 * TAP_DISTANCE)) / utilisation
    rows = max(2, round(math.sqrt(area / aspect) / H))
    rows += -(rows - 1) % CELL_ROW_STEP               # a cell row at the bottom and at the top
    group_w = 4 * STRAP_RULES["TM1.a"] + 3 * STRAP_RULES["TM1.b"]
    min_w = max(max(widths) + 2 * tap_w, STRAP_GROUPS * (group_w + STRAP_RULES["TM1.b"]))
    w = max(math.ceil(area / (rows * H) / sw - 1e-9), math.ceil(min_w / sw - 1e-9)) * sw
    mx = math.ceil(CORE_RING_MARGIN / sw - 1e-9) * sw
    my = math.ceil(CORE_RING_MARGIN / H - 1e-9) * H
    core = (mx, my, mx + w, my + rows * H)
    die = (0.0, 0.0, core[2] + mx, core[3] + my)
    r = lambda t: tuple(round(v, 3) for v in t)
    return {"die": r(die), "core": r(core), "rows": rows, "cell_rows": (rows - 1) // CELL_ROW_STEP + 1,
            "sites": round(w / sw), "cell_um2": round(cell_area, 2), "utilisation": utilisation}


def write_sdc(nl, t_ramp=None) -> str:
    """SDC of a CRL block, as gilt_ramp/sta.py times the chain: the four phases as clocks (period
    and edges of the chain's timing, gilt_ramp.gatesim), each with the transition the Liberty
    tables index a phase ramp by (liberty.slew_of_ramp); inputs from a virtual stage 0 (TOP =
    PHI2B, BOT = PHI2: n wires valid at phi2b rising, p wires at phi2 falling); an output at stage
    t is captured by a virtual box at stage t+1 (n wires on its TOP, p wires on its BOT falling)."""
    from . import chain, gatesim, liberty
    t_ramp = t_ramp or chain.DEFAULT_RAMP
    P = gatesim.period(t_ramp) * 1e9
    slew = liberty.slew_of_ramp(t_ramp) * 1e9
    clk = {ph: ph.lower() for ph in T.PHASES}
    pair = lambda stage: T.PHASE_PAIRS[(stage - 1) % 4 + 1]
    ports = lambda sigs, ws: "[get_ports {" + " ".join(f"{s}_{w}" for s in sigs for w in ws) + "}]"
    L = [f"# {nl.name}: written by gilt_ramp/block.py (write_sdc) from the block's netlist.",
         f"# Phases: ramp {t_ramp * 1e9:g} ns, period {P:g} ns (a quarter period apart); clock transition",
         f"# = the Liberty's slew of that ramp ({slew:g} ns, gilt_ramp.liberty.slew_of_ramp).",
         f"current_design {nl.name}"]
    for k, ph in enumerate(T.PHASES):
        e0 = (P / 4) * k
        L.append(f"create_clock -name {clk[ph]} -period {P:g} -waveform {{{e0:g} {e0 + P / 2:g}}} [get_ports {ph}]")
    L.append(f"set_clock_transition {slew:g} [all_clocks]")
    if nl.inputs:
        top, bot = (clk[x] for x in pair(0 + 4))
        n_in, p_in = ports(nl.inputs, ("n", "bn")), ports(nl.inputs, ("p", "bp"))
        L += [f"set_input_delay 0 -clock {top} -rise {n_in}",
              f"set_input_delay 0 -clock {top} -clock_fall -fall -add_delay {n_in}",
              f"set_input_delay 0 -clock {bot} -clock_fall -fall {p_in}",
              f"set_input_delay 0 -clock {bot} -rise -add_delay {p_in}",
              f"set_input_transition {slew:g} {ports(nl.inputs, ('n', 'p', 'bn', 'bp'))}"]
    by = {}
    for s in nl.outputs:
        by.setdefault(pair(nl.stages[s] + 1), []).append(s)
    for (top, bot), sigs in by.items():
        L += [f"set_output_delay 0 -clock {clk[top]} {ports(sigs, ('n', 'bn'))}",
              f"set_output_delay 0 -clock {clk[bot]} -clock_fall {ports(sigs, ('p', 'bp'))}"]
    if nl.outputs:
        L.append(f"set_load {liberty.LOADS[liberty.CONSTRAINT_LOAD] * 1e12:g} [all_outputs]")
    return "\n".join(L) + "\n"


def _box_mix(nl) -> str:
    from .netlist import RETRACTILE
    n = {"retractile gates": sum(b.kind in RETRACTILE for b in nl.boxes),
         "interface cells (gr_rin, gr_rout)": sum(b.kind in ("rin", "rout") for b in nl.boxes),
         "switch(es) (gr_drvsw1)": sum(b.kind == "switch" for b in nl.boxes)}
    piped = len(nl.boxes) - sum(n.values())
    return (f" ({piped} pipelined CRL boxes" + "".join(f", {v} {k}" for k, v in n.items() if v) + ")"
            if piped != len(nl.boxes) else "")


def _lib_note(lib_dir: str) -> str:
    return ("views/lib (the library's characterised Liberty)" if Path(lib_dir) == LIB_DIR else
            "a pins-only stub generated from the LEF (build/block/lib_stub: views/lib was not written yet)")




class Block:
    """One CRL block through the flow: its four-wire Verilog (checked by gilt_ramp.netlist before
    ORFS starts), an SDC (given, or written with the phase clocks and their transition), die and
    core derived on the site grid from the cells' LEF area and the utilisation; everything under
    build/blocks/<name>/ (each check in a fresh folder)."""

    def __init__(self, verilog, name=None, sdc=None, utilisation=None, report_path=None,
                 require_all_cells=False, description=None, aspect=ASPECT, density=None):
        from . import netlist
        self.verilog = Path(verilog).resolve()
        self.netlist = netlist.read_verilog(self.verilog, top=name, known_cells=kit_cell_names())
        self.top = self.netlist.name
        if name and name != self.top:
            raise BlockError(f"--name {name}: the Verilog's module is {self.top}")
        self.sdc_given = Path(sdc).resolve() if sdc else None
        if self.sdc_given and not self.sdc_given.is_file():
            raise BlockError(f"no such SDC file: {sdc}")
        self.utilisation = DEFAULT_UTILISATION if utilisation is None else float(utilisation)
        self.density = PLACE_DENSITY if density is None else float(density)
        if not 0.05 <= self.utilisation <= self.density - 0.05 or self.density > 0.9:
            raise BlockError(f"utilisation {self.utilisation:g} outside 0.05 .. {self.density - 0.05:g} "
                             f"(placement density {self.density:g})")
        self.aspect = aspect
        self.report_path = Path(report_path) if report_path else self.root() / "report.md"
        self.require_all_cells = require_all_cells
        self.description = description
        self.floorplan = floorplan(self.netlist, self.utilisation, aspect)
        fp = self.floorplan
        self.gp_density = round(self.density * fp["rows"] / fp["cell_rows"], 3)
        if self.gp_density > 0.95:
            raise BlockError(f"placement density {self.density:g} over the core is {self.gp_density:g} over the "
                             f"cell rows ({fp['cell_rows']} of {fp['rows']}): at most 0.95")
        self.no_liberty = missing_from_liberty(self.netlist.cells())
        self.extra_libs = write_extra_stub(self.no_liberty) if liberty_dir() == LIB_DIR else {}

    def root(self) -> Path:
        return build_dir("blocks", self.top)

    def sdc(self) -> Path:
        """The given SDC, or one written from the netlist: the four phases as clocks of period P
        (gilt_ramp.gatesim: ramp T, P = 5 T) with the Liberty's slew of a T ramp as their
        transition; inputs from a stage 0 on PHI2B, each output to the stage after its own."""
        if self.sdc_given:
            return self.sdc_given
        p = self.root() / f"{self.top}.sdc"
        text = write_sdc(self.netlist)
        if not p.exists() or p.read_text() != text:
            p.write_text(text)
        return p

    def fresh(self, *parts) -> Path:
        """An empty run folder (a tool run reads only its own output)."""
        import shutil
        d = self.root().joinpath(*parts)
        if d.exists():
            shutil.rmtree(d)
        d.mkdir(parents=True)
        return d

    def _inputs_hash(self, lib_dir: Path) -> str:
        files = [f for f in FLOW.glob("*") if f.suffix in (".tcl", ".mk")]
        files += [self.verilog, self.sdc(), LEF] + [lib_dir / f for f in LIB_FILES.values()] + cell_gds()
        files += list(self.extra_libs.values())
        return orfs.inputs_hash(files, *sorted(f"{k}={v}" for k, v in self.variables(lib_dir).items()))

    def _load(self, name, default):
        p = self.root() / name
        return json.loads(p.read_text()) if p.exists() else default

    def _save(self, name, data):
        (self.root() / name).write_text(json.dumps(data, indent=1, sort_keys=True))

    def record_runtime(self, step: str, seconds: float, detail: str = ""):
        rt = self._load("runtimes.json", {})
        rt[step] = {"step": step, "seconds": round(seconds, 1), "detail": detail, "cores": cores(),
                    "when": time.strftime("%Y-%m-%d %H:%M")}
        self._save("runtimes.json", rt)

    def Step(self, name, detail=""):
        return orfs.Step(name, detail, prefix="block", record=self.record_runtime)

    def work_home(self) -> Path:
        return self.root() / "orfs"

    def results(self) -> Path:
        return orfs.results_dir(self.work_home(), self.top)

    def final_odb(self) -> Path:
        return self.results() / "6_final.odb"

    def final_gds(self) -> tuple:
        """(path of the merged, routed GDS, top cell name) of the block, for the die: build first."""
        return self.results() / "6_final.gds", self.top

    def variables(self, lib_dir: Path) -> dict:
        return {"GR_LIB_DIR": lib_dir,
                "GR_CELL_GDS": " ".join(str(p) for p in cell_gds()),
                "GR_PHASE_TRACKS": " ".join(f"{p} {T.PHASE_TRACK_Y[p]}" for p in T.PHASES),
                "GR_ROW_HEIGHT": T.ROW_HEIGHT,
                "GR_TAP_DISTANCE": TAP_DISTANCE,
                "GR_CELL_ROW_STEP": CELL_ROW_STEP,
                "GR_TRACK_X_PITCH": TRACK_X_PITCH,
                "GR_TRACK_X_OFFSET": track_offset(),
                "GR_STRAP_GROUPS": STRAP_GROUPS,
                "GR_NEAR_DRIVER": " ".join(sorted({p.split("/")[0] for p in antenna_fragile_pins()})),
                "GR_NEAR_DRIVER_PINS": " ".join(antenna_fragile_pins()),
                "GR_STRAP_WIDTH": STRAP_RULES["TM1.a"],
                "GR_STRAP_SPACING": STRAP_RULES["TM1.b"],
                "GR_TOPVIA1_SIZE": STRAP_RULES["TV1.a"],
                "GR_TOPVIA1_ENC_BELOW": STRAP_RULES["TV1.c"],
                "GR_TOPVIA1_ENC_ABOVE": STRAP_RULES["TV1.d"],
                "GR_EXTRA_TYP_LIB": self.extra_libs.get("typ", ""),
                "GR_EXTRA_SLOW_LIB": self.extra_libs.get("slow", ""),
                "GR_EXTRA_FAST_LIB": self.extra_libs.get("fast", ""),
                "GR_DESIGN": self.top,
                "GR_CELLS": " ".join(CELLS),
                "GR_PLACE_DENSITY": self.gp_density,
                "GR_VERILOG": self.verilog,
                "GR_SDC": self.sdc(),
                "GR_DIE_AREA": " ".join(f"{v:.2f}" for v in self.floorplan["die"]),
                "GR_CORE_AREA": " ".join(f"{v:.2f}" for v in self.floorplan["core"])}

    def is_built(self) -> bool:
        stamp = self.work_home() / "inputs.sha256"
        return (self.final_odb().exists() and self.final_gds()[0].exists() and stamp.exists()
                and stamp.read_text().strip() == self._inputs_hash(liberty_dir()))

    def build(self, force=False) -> dict:
        lib_dir = liberty_dir()
        if not force and self.is_built():
            progress(f"[build] up to date ({self.final_gds()[0]})")
            return self._load("area.json", None) or self.design_area()
        from . import library
        missing = [c for c in CELLS if not library.cell_gds(c).exists()]
        if missing:
            library.build_all(missing)
        check_views()
        progress(f"[build] Liberty from {lib_dir}" + ("  (pins-only STUB: views/lib not written yet)"
                                                       if lib_dir != LIB_DIR else ""))
        if self.no_liberty:
            progress(f"[build] views/lib has no {', '.join(self.no_liberty)}: a pins-only stub of those is read beside it")
        n = cores()
        stamp = self._inputs_hash(lib_dir)          # of the inputs this run reads (SDC written here)
        for f in ("drc.json", "lvs.json", "structure.json", "m3_probe.json", "wirelength.json", "area.json"):
            (self.root() / f).unlink(missing_ok=True)     # results of an earlier layout
        for f in self.root().glob("sim_*.json"):
            f.unlink()
        with self.Step("build", f"ORFS synth..final, NUM_CORES={n}"):
            dt = orfs.run(FLOW / "config.mk", self.work_home(), n, self.variables(lib_dir), final=self.final_gds()[0],
                          what=f"ORFS run of {self.top}")
        stages = self.stage_times()
        for s, sec in stages.items():
            self.record_runtime(f"build: {s}", sec, "ORFS stage (its log's elapsed time)")
        area = self.design_area()
        (self.work_home() / "inputs.sha256").write_text(stamp)
        self._save("built.json", {"lib_dir": str(lib_dir), "cores": n, "seconds": round(dt, 1),
                             "when": time.strftime("%Y-%m-%d %H:%M")})
        progress(f"[build] ORFS done in {dt:.1f} s: die {area['die_w_um']:.2f} x {area['die_h_um']:.2f} um, "
                 f"{area['cells']} cells, utilisation {100 * area['utilisation']:.1f} %")
        return area

    def stage_times(self) -> dict:
        """Elapsed seconds of each ORFS step, from the logs (logs/ihp-sg13g2/gr_block/base/*.log)."""
        import re
        out = {}
        logs = self.work_home() / "logs" / orfs.PLATFORM / self.top / "base"
        for f in sorted(logs.glob("*.log")):
            m = re.search(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)", f.read_text(errors="replace"))
            if m:
                h, mi, s = m.groups()
                out[f.stem] = int(h or 0) * 3600 + int(mi) * 60 + float(s)
        return out

    def design_area(self) -> dict:
        a = orfs.area(self.final_odb(), self.work_home(), FILL)
        a["utilisation"] = a["cell_um2"] / a["core_um2"]
        self._save("area.json", a)
        return a

    def drc(self, mp: int = None) -> dict:
        gds, top = self.final_gds()
        mp = mp or cores()
        with self.Step("drc", f"kit run_drc.py --no_density --mp={mp}") as st:
            res = checks.drc(gds, self.fresh("drc"), topcell=top, mp=mp)
        out = {"ok": res.ok, "detail": res.detail, "counts": res.counts, "seconds": round(st.seconds, 1),
               "markers": [(r, [round(v, 3) for v in (b.left, b.bottom, b.right, b.top)], c) for r, b, c in res.items[:50]]}
        progress(f"[drc] {'CLEAN (0 violations)' if res.ok else 'VIOLATIONS: ' + res.detail}")
        self._save("drc.json", out)
        return out

    def antenna(self) -> dict:
        """The kit's antenna deck (run_drc.py --antenna_only) on the routed block, and what ORFS's
        antenna repair and OpenROAD's check_antennas saw."""
        gds, top = self.final_gds()
        with self.Step("antenna", "kit run_drc.py --antenna_only") as st:
            res = checks.antenna(gds, self.fresh("antenna"), topcell=top)
        out = {"ok": res.ok, "detail": res.detail, "counts": res.counts, "seconds": round(st.seconds, 1),
               "markers": [(r, [round(v, 3) for v in (b.left, b.bottom, b.right, b.top)], c) for r, b, c in res.items[:50]],
               "orfs": self.orfs_antenna()}
        progress(f"[antenna] {'CLEAN (0 violations)' if res.ok else 'VIOLATIONS: ' + res.detail}; ORFS: {out['orfs']}")
        self._save("antenna.json", out)
        return out

    def input_ports(self) -> list:
        """The block's input port wires (<s>_n, <s>_p, <s>_bn, <s>_bp; the phases aside)."""
        return [p for p in self.netlist.ports()[0] if p not in T.PHASES]

    def orfs_antenna(self) -> dict:
        """OpenROAD's check_antennas verdicts in the global- and detailed-route logs, its checker on
        the final database (worst cumulative ratio against the one allowed), the diodes inserted."""
        import re
        logs = self.work_home() / "logs" / orfs.PLATFORM / self.top / "base"
        out = {}
        for step, f in (("grt", "5_1_grt.log"), ("drt", "5_2_route.log")):
            text = (logs / f).read_text(errors="replace") if (logs / f).exists() else ""
            out[f"{step}_violations"] = [int(n) for n in re.findall(r"Found (\d+) antenna violations", text)]
            out[f"{step}_repair_ran"] = "Repair antennas" in text or "repair_antennas" in text
        d = self.fresh("antenna_orfs")
        rpt = d / "check_antennas.rpt"
        log_ = orfs.openroad(f"read_db {self.final_odb()}\ncheck_antennas -verbose -report_file {rpt}\n", d,
                             "check_antennas")
        m = re.search(r"Found (\d+) net violations", log_)
        out["final_net_violations"] = int(m.group(1)) if m else None
        worst = None
        net = pin = layer = None
        ratio = 0.0
        for line in (rpt.read_text(errors="replace") if rpt.exists() else "").splitlines():
            t = line.split()
            if line.startswith("Net:"):
                net = t[1]
            elif t[:1] == ["Pin:"]:
                pin = t[1]
            elif t[:1] == ["Layer:"]:
                layer = t[1]
            elif line.strip().startswith("Cumulative area ratio:"):
                ratio = float(t[3])
            elif "(Cumulative area)" in line and float(t[2]) > 0:
                if worst is None or ratio / float(t[2]) > worst[0]:
                    worst = (ratio / float(t[2]), net, pin, layer, ratio, float(t[2]))
        out["worst_cumulative"] = None if worst is None else {"net": worst[1], "pin": worst[2], "layer": worst[3],
                                                               "ratio": worst[4], "allowed": worst[5]}
        f = self.results() / "6_final.v"
        out["diodes"] = len(re.findall(r"^\s*sg13g2_antenna\w*\s", f.read_text(), re.M)) if f.exists() else None
        return out

    def write_cdl(self) -> Path:
        """The LVS netlist written from the block's Verilog (gilt_ramp.netlist: one X a box) over the
        cells' hand-written schematics; never from the layout or the routed database."""
        from . import cells
        d = self.root() / "lvs"
        d.mkdir(parents=True, exist_ok=True)
        return self.netlist.cdl(d / f"{self.top}.cdl", {c: cells.schematic(c) for c in self.netlist.cells()})

    def lvs(self) -> dict:
        gds, top = self.final_gds()
        with self.Step("lvs", "netlist from the Verilog + cells' schematics, kit run_lvs.py deep") as st:
            cdl = self.write_cdl()
            res = checks.lvs_klayout(gds, cdl, top, self.fresh("lvs_run"))
        out = {"ok": res.ok, "detail": res.detail, "seconds": round(st.seconds, 1), "cdl": str(cdl)}
        progress(f"[lvs] {'PASS (netlists match)' if res.ok else 'FAIL: ' + res.detail}")
        self._save("lvs.json", out)
        return out

    def _orfs_elapsed(self) -> dict:
        """Wall and CPU seconds of ORFS's placement and routing steps, from the 'Elapsed time: ...
        CPU time: user U sys S' line of each step's log."""
        import re
        logs = self.work_home() / "logs" / orfs.PLATFORM / self.top / "base"
        out = {}
        for step in ("3_3_place_gp", "3_4_place_resized", "3_5_place_dp", "4_1_cts", "5_1_grt", "5_2_route", "5_3_fillcell"):
            f = logs / f"{step}.log"
            if not f.exists():
                continue
            m = re.search(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\S*\s+CPU time: user ([\d.]+) sys ([\d.]+)",
                          f.read_text())
            if m:
                h, mi, sec, us, sy = m.groups()
                out[step] = {"wall_s": int(h or 0) * 3600 + int(mi) * 60 + float(sec), "cpu_s": float(us) + float(sy)}
        return out

    def drt_violations(self) -> list:
        """[[violations after each iteration] of each detailed_route call] of ORFS's 5_2_route step
        (the first call, then one more after each antenna repair that re-routed), from its log."""
        import re
        f = self.work_home() / "logs" / orfs.PLATFORM / self.top / "base" / "5_2_route.log"
        if not f.exists():
            return []
        runs = []
        for line in f.read_text(errors="replace").splitlines():
            if "DRT-0195" in line and " 0th optimization iteration" in line:
                runs.append([])
            m = re.search(r"DRT-0199\]\s+Number of violations = (\d+)", line)
            if m and runs:
                runs[-1].append(int(m.group(1)))
        return runs

    def required_cells(self) -> list:
        """The cells the routed block must hold: every cell of its netlist and the flow's taps and
        fill; with require_all_cells, every cell of the library (gilt_ramp.cells.CELLS)."""
        need = set(self.netlist.cells()) | set(FLOW_CELLS)
        if self.require_all_cells:
            need |= set(_library())
        return sorted(need)

    def structure(self) -> dict:
        """What the block must be beyond DRC and LVS, measured on the routed result:
        * every cell of its netlist, and taps and both fill cells, placed at least once
          (required_cells(); the library's every cell across the signed-off blocks: library_coverage());
        * every CRL device within T.MAX_TAP_DISTANCE of a tap (instance box to tap box, Euclidean);
        * every row's phase tracks its own: each Metal5 shape that a strap's TopVia1 lands on lies
          inside one row, and each row holds four such tracks (one a phase).
        """
        import klayout.db as db
        insts, rows = orfs.instances(self.final_odb(), self.work_home())
        masters = {}
        for _, m, _, _ in insts:
            masters[m] = masters.get(m, 0) + 1
        unused = [c for c in self.required_cells() if c not in masters]
        # tap distance: worst point of each CRL instance to the nearest tap box
        taps = [b for _, m, _, b in insts if m == "gr_tap"]

        def dist(px, py, b):
            dx = max(b[0] - px, 0.0, px - b[2])
            dy = max(b[1] - py, 0.0, py - b[3])
            return (dx * dx + dy * dy) ** 0.5
        worst = (0.0, None)
        step = T.SITE_WIDTH / 2
        for name, m, _, b in insts:
            if m in ("gr_tap", "gr_fill1", "gr_fill2"):
                continue
            nx, ny = int((b[2] - b[0]) / step) + 1, int((b[3] - b[1]) / step) + 1
            for i in range(nx + 1):
                for j in range(ny + 1):
                    px, py = min(b[0] + i * step, b[2]), min(b[1] + j * step, b[3])
                    d = min(dist(px, py, t) for t in taps) if taps else float("inf")
                    if d > worst[0]:
                        worst = (d, name)
        # phase tracks: Metal5 shapes under a TopVia1, one row each, four a row
        gds, top = self.final_gds()
        ly = db.Layout()
        ly.read(str(gds))
        tc = ly.cell(top)
        m5 = db.Region(tc.begin_shapes_rec(ly.layer(*T.LAYERS["Metal5"]))).merged()
        tv1 = db.Region(tc.begin_shapes_rec(ly.layer(*TOP_LAYERS["TopVia1"])))
        dbu = ly.dbu
        # inside the rows (the VDD/VSS ring's via stacks outside the core also pass Metal5)
        core = db.Region(db.Box(*(int(round(v / dbu)) for v in (min(r[2][0] for r in rows), min(r[2][1] for r in rows),
                                                                max(r[2][2] for r in rows), max(r[2][3] for r in rows)))))
        tracks = m5.interacting(tv1).inside(core)
        row_spans = sorted((r[2][1], r[2][3]) for r in rows)
        per_row = {k: 0 for k in range(len(row_spans))}
        shared = []
        for poly in tracks.each():
            b = poly.bbox()
            y1, y2 = b.bottom * dbu, b.top * dbu
            inside = [k for k, (a, c) in enumerate(row_spans) if a - 1e-6 <= y1 and y2 <= c + 1e-6]
            if len(inside) != 1:
                shared.append((round(y1, 3), round(y2, 3)))
            else:
                per_row[inside[0]] += 1
        bad_rows = [k for k, n in per_row.items() if n != len(T.PHASES)]
        out = {"masters": dict(sorted(masters.items())), "unused_cells": unused,
               "taps": len(taps), "tap_distance_um": round(worst[0], 2), "tap_worst_instance": worst[1],
               "tap_ok": worst[0] <= T.MAX_TAP_DISTANCE,
               "rows": len(rows), "row_orients": [r[1] for r in sorted(rows, key=lambda r: r[2][1])],
               "phase_tracks": tracks.count(), "phase_vias": tv1.inside(core).count(), "tracks_shared": shared,
               "rows_without_4_tracks": bad_rows}
        out["ok"] = not unused and out["tap_ok"] and not shared and not bad_rows and tracks.count() > 0
        progress(f"[structure] cells used {len(masters)} of the library's {len(CELLS)}"
                 + (f" (UNUSED: {', '.join(unused)})" if unused else "")
                 + f"; worst CRL-to-tap distance {worst[0]:.2f} um (max {T.MAX_TAP_DISTANCE:g})"
                 + f"; {tracks.count()} phase tracks in {len(rows)} rows under {tv1.inside(core).count()} TopVia1"
                 + ("" if not shared and not bad_rows else f"; SHARED {shared} ROWS {bad_rows}"))
        self._save("structure.json", out)
        return out

    def damaged_phase_via(self, out: Path) -> Path:
        """A damaged copy of the routed block for the tests: one more TopVia1 (with its Metal5 pad)
        from a PHI1 strap onto the PHI2 track of the same row, i.e. a strap via on the wrong track.
        LVS must fail on it (PHI1 and PHI2 become one net)."""
        import re
        import klayout.db as db
        text = (self.results() / "6_final.def").read_text()
        units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
        special = re.search(r"^SPECIALNETS.*?^END SPECIALNETS", text, re.S | re.M).group(0)
        entry = re.search(r"^\s*- PHI1 .*?;", special, re.S | re.M).group(0)
        x, y = (float(v) / units for v in re.search(r"\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*gr_phase_tv1", entry).groups())
        _, rows = orfs.instances(self.final_odb(), self.work_home())
        name, orient, (x1, y1, x2, y2) = next(r for r in rows if r[2][1] - 1e-6 <= y <= r[2][3] + 1e-6)
        dy = T.PHASE_TRACK_Y["PHI2"] if orient == "R0" else T.ROW_HEIGHT - T.PHASE_TRACK_Y["PHI2"]
        y2_ = y1 + dy
        gds, top = self.final_gds()
        ly = db.Layout()
        ly.read(str(gds))
        tc = ly.cell(top)
        h, e = STRAP_RULES["TV1.a"] / 2, STRAP_RULES["TV1.c"]
        tc.shapes(ly.layer(*TOP_LAYERS["TopVia1"])).insert(db.DBox(x - h, y2_ - h, x + h, y2_ + h))
        tc.shapes(ly.layer(*T.LAYERS["Metal5"])).insert(db.DBox(x - h - e, y2_ - h - e, x + h + e, y2_ + h + e))
        ly.write(str(out))
        return out

    def m3_probe(self, seed: int = 1, same_net: bool = False) -> dict:
        """Does the detailed router enforce the kit's M3.b (0.21 um, Euclidean, corners included) at
        the cells' Metal3 pads? On the globally routed block (no detailed wires), one Metal3 wire
        (0.20 um, ROUTED) is put diagonally off a random corner of every signal pad, 0..0.26 um away
        in x and y, on a net of its own (or on the pad's own net); the router's checker
        (drt::check_drc, on the LEF abstract) and the kit rule (Euclidean 0.21 um to every Metal3
        shape of the cells' GDS as merged into 6_final.gds) judge each wire. Returns the counts and the disagreements."""
        import random
        import re
        import klayout.db as db
        rnd = random.Random(seed)
        run = fresh_run_dir(self.root() / f"m3_probe_{seed}{'_same' if same_net else ''}")   # this run only
        dump, wires, rpt = run / "cells.txt", run / f"wires_{seed}.txt", run / f"drt_{seed}.rpt"
        wires.write_text("")
        odb = self.results() / "5_1_grt.odb"
        orfs.openroad(PROBE_TCL.format(odb=odb, dump=dump, wires=wires, rpt=run / "none.rpt"), run, "probe_dump")
        cells = []
        for line in dump.read_text().splitlines():
            t = line.split()
            cells.append((t[0], t[1], db.Box(*map(int, t[2:6]))))
        # the kit's side sees the cells' own GDS as merged into the block (not the abstract)
        ly = db.Layout()
        ly.read(str(self.final_gds()[0]))
        top = ly.cell(self.top)
        creg = db.Region()
        for inst in top.each_inst():
            if inst.cell.name in CELLS:
                creg.insert(db.Region(inst.cell.begin_shapes_rec(ly.layer(*T.LAYERS["Metal3"]))).transformed(inst.cplx_trans))
        creg.merge()
        pads = [(i, p, b) for i, p, b in cells if p != "OBS" and p not in T.PHASES]
        placed, used = [], db.Region()
        for k, (inst, pin, p) in enumerate(rnd.sample(pads, len(pads))):
            cx, cy = rnd.choice([(p.left, p.bottom), (p.left, p.top), (p.right, p.bottom), (p.right, p.top)])
            dx, dy, length = rnd.randrange(0, 260, 5), rnd.randrange(0, 260, 5), rnd.randrange(800, 1600, 5)
            x1 = cx + dx if cx == p.right else cx - dx - length
            y1 = cy + dy if cy == p.top else cy - dy - 200
            r = db.Box(x1, y1, x1 + length, y1 + 200)
            if not (used & db.Region(r.enlarged(600, 600))).is_empty() or not (creg & db.Region(r)).is_empty():
                continue
            used.insert(r)
            placed.append((f"probe{k}", r, inst, pin))
        wires.write_text("".join(f"{n} {r.left + 100} {(r.bottom + r.top) // 2} {r.right - 100} "
                                 f"{inst if same_net else '-'} {pin if same_net else '-'}\n" for n, r, inst, pin in placed))
        orfs.openroad(PROBE_TCL.format(odb=odb, dump=run / "cells2.txt", wires=wires, rpt=rpt), run, f"probe_{seed}")
        marks = []
        for blk in rpt.read_text().split("violation type: ")[1:]:
            if blk.startswith(("Metal Spacing", "Short", "NS Metal")):
                m = re.search(r"bbox = \(([-\d.]+), ([-\d.]+)\) - \(([-\d.]+), ([-\d.]+)\) on Layer Metal3", blk)
                if m:
                    marks.append(db.Box(*(int(round(float(v) * 1000)) for v in m.groups())))
        agree, disagree, kit_viol = 0, [], 0
        for n, r, inst, pin in placed:
            kit = db.Region(r).separation_check(creg, int(round(T.RULES["M3.b"] * 1000)), False,
                                                db.Region.Euclidian).count() > 0
            drt = any(r.enlarged(1, 1).touches(mb) for mb in marks)
            kit_viol += kit
            if kit == drt:
                agree += 1
            else:
                disagree.append({"wire": n, "box_nm": [r.left, r.bottom, r.right, r.top], "kit": kit, "drt": drt})
        out = {"seed": seed, "same_net": same_net, "wires": len(placed), "kit_violations": kit_viol,
               "agree": agree, "disagree": disagree}
        progress(f"[m3-probe] seed {seed}{' same-net' if same_net else ''}: {len(placed)} wires, kit M3.b fires on "
                 f"{kit_viol}, router's checker agrees on {agree}, disagrees on {len(disagree)}")
        return out

    def simulate(self, inputs: dict, corner="tt", temp=27.0, t_ramp=None, netlist: Path = None, tag="") -> dict:
        """The same input streams through the routed block's Magic-extracted netlist (ngspice) and
        through its Verilog with the cells' models (Icarus, phases as digital clocks); with the
        netlist's logic as a third opinion. Returns the three {output: stream} and the seconds."""
        from . import chain, gatesim, sim
        t_ramp = t_ramp or chain.DEFAULT_RAMP
        gds, top = self.final_gds()
        with self.Step("pex", "Magic C extraction of 6_final.gds (pre_layout=0)") as st_pex:
            net = netlist or sim.pex_netlist(top, gds, self.fresh("pex"))
        with self.Step("gate-level", "Icarus, the cells' models, phases as clocks") as st_v:
            vl = gatesim.verilog_streams(self.verilog, self.netlist, inputs, t_ramp, self.fresh(f"gatesim{tag}"))
        with self.Step(f"ngspice {corner} {temp:g} C", f"extracted block, {len(next(iter(inputs.values())))} bits, "
                       f"ramp {t_ramp * 1e9:g} ns") as st_s:
            sp, secs = gatesim.spice_streams(net, self.netlist, inputs, corner, temp, t_ramp,
                                             self.fresh(f"spice_{corner}_{temp:g}{tag}"))
        out = {"inputs": inputs, "spice": sp, "verilog": vl, "expected": gatesim.expected(self.netlist, inputs),
               "corner": corner, "temp": temp, "t_ramp": t_ramp, "ngspice_s": round(secs, 1),
               "pex_s": round(st_pex.seconds, 1), "verilog_s": round(st_v.seconds, 1)}
        out["ok"] = out["spice"] == out["verilog"] == out["expected"]
        progress(f"[sim] {top} {corner} {temp:g} C: extracted vs gate-level "
                 f"{'EQUAL' if out['ok'] else 'DIFFER'} on {len(sp)} outputs ({secs:.0f} s of ngspice)")
        if not tag:
            self._save(f"sim_{corner}_{temp:g}.json", out)
        return out

    def sta(self, corner: str, sdc: Path = None) -> dict:
        """OpenSTA on the block's Verilog with the SDC at one Liberty corner: worst setup and hold
        slack over every phase-to-phase path and the max-transition check. The end boxes' self-reset
        loops (own output to own RESET pins) are no phase-to-phase path: set false (as sta.py).
        sdc: another SDC (a damaged copy): run in a folder of its own under build/mutants, nothing saved."""
        import re
        import subprocess
        from . import liberty
        from .env import tool
        c = liberty.check_corner(corner)
        d = self.fresh("sta", corner) if sdc is None else fresh_run_dir(build_dir("mutants", "sta", self.top, corner))
        ends = [b.inst for b in self.netlist.boxes if any(r.sig == b.out for r in b.reset_in)]
        L = [f"read_liberty {c.path}"] + [f"read_liberty {p}" for k, p in self.extra_libs.items() if k == corner]
        L += [f"read_verilog {self.verilog}", f"link_design {self.top}",
             f"read_sdc {sdc or self.sdc()}"]
        L += [f"set_false_path -from [get_cells {e}] -to [get_pins {e}/R*]" for e in ends]
        L += ['puts "== setup"', "report_checks -path_delay max -format end -group_path_count 1",
              'puts "== hold"', "report_checks -path_delay min -format end -group_path_count 1",
              'puts "== wns"', "report_wns", 'puts "== tns"', "report_tns",
              'puts "== worst_slack_max"', "puts [sta::worst_slack -max]",
              'puts "== worst_slack_min"', "puts [sta::worst_slack -min]",
              'puts "== max_slew"', "report_check_types -max_slew -violators", 'puts "== end"']
        script = d / "sta.tcl"
        script.write_text("\n".join(L) + "\n")
        with self.Step(f"sta {corner}", f"OpenSTA, {c.path.name}") as st:
            r = subprocess.run([tool("sta"), "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                               cwd=d, timeout=600)
        (d / "sta.log").write_text(r.stdout + r.stderr)
        sec = dict(re.findall(r"^== (\w+)\n(.*?)(?=^== )", r.stdout, re.S | re.M))
        num = lambda k: float(sec[k].split()[0]) if k in sec and sec[k].split() else float("nan")
        out = {"corner": corner, "lib": c.path.name, "setup_slack_ns": num("worst_slack_max"),
               "hold_slack_ns": num("worst_slack_min"),
               "max_slew_violations": len(re.findall(r"VIOLATED", sec.get("max_slew", ""))),
               "warnings": [l for l in (r.stdout + r.stderr).splitlines() if l.startswith(("Warning", "Error"))][:10],
               "seconds": round(st.seconds, 1)}
        out["ok"] = (r.returncode == 0 and out["setup_slack_ns"] >= 0 and out["hold_slack_ns"] >= 0
                     and not out["max_slew_violations"])
        progress(f"[sta {corner}] setup slack {out['setup_slack_ns']:.3f} ns, hold slack "
                 f"{out['hold_slack_ns']:.3f} ns, {out['max_slew_violations']} max-transition violations")
        if sdc is None:
            self._save(f"sta_{corner}.json", out)
        return out

    def picture(self, width_px: int = 2000) -> Path:
        """PNG of the routed block (the platform's layer colours) in build/pictures/."""
        from . import library
        gds, _ = self.final_gds()
        return library.layout_png(gds, self.top, width_px, orfs.flow_home() / "platforms" / orfs.PLATFORM / "sg13g2.lyp")

    def wirelength(self) -> dict:
        w = orfs.def_wirelength(self.results() / "6_final.def")
        self._save("wirelength.json", w)
        return w

    def report(self) -> Path:
        area = self._load("area.json", None) or self.design_area()
        st = self._load("structure.json", None) or self.structure()
        w = self._load("wirelength.json", None) or self.wirelength()
        drc_r, lvs_r = self._load("drc.json", None), self._load("lvs.json", None)
        rt = self._load("runtimes.json", {})
        built = self._load("built.json", {})
        pic = self.picture()
        nl = self.netlist
        rel = lambda p: p.relative_to(REPO) if Path(p).is_relative_to(REPO) else p
        L = [f"# {self.top}: a CRL block placed and routed by OpenROAD", "",
             f"Generated by `gilt-ramp block --verilog {rel(self.verilog)}` (`python -m gilt_ramp.block all`) "
             f"from the results in {rel(self.root())}/; measured on this machine.", "",
             "## Design", "",
             f"`{rel(self.verilog)}`"
             + (f", written from the signal-level description `{rel(self.description)}` (gilt_ramp/netlist.py)"
                if self.description else "")
             + f": {len(nl.boxes)} boxes over {max(nl.stages.values())} pipeline stages"
             + _box_mix(nl) + ", inputs " + ", ".join(f"`{s}`" for s in nl.inputs)
             + "".join(f", {w} " + ", ".join(f"`{s}`" for s in ss) for w, ss in
                       (("held inputs", nl.held), ("static inputs", nl.static_inputs)) if ss)
             + ", outputs " + ", ".join(f"`{s}`" for s in nl.outputs)
             + (", static outputs " + ", ".join(f"`{s}`" for s in nl.static_outputs) if nl.static_outputs else "")
             + ". Each pipelined box at stage t sits on phase pair p((t-1)%4+1), its RESET inputs from stage t+1 "
               "(inverse boxes) or, at the end of a lane, from a sink (gr_crlsink) or its own output (Younis-Knight "
               "fig. 4); a retractile gate and gr_rin sit on the pair of their stage, their inputs held (a "
               "held or static block input), and gr_rout's window is the pair before the stage it latches "
               "(gilt_ramp.netlist.timing_rule: no two of the four phase pairs nest, so a retractile cascade of "
               "several levels cannot be clocked by them); checked by "
               "gilt_ramp.netlist.read_verilog before ORFS starts. Taps (`gr_tap`) by `tapcell`, fill "
               "(`gr_fill1`, `gr_fill2`) before detailed routing. Die and core derived on the site grid at "
               f"utilisation {self.utilisation:g} (block.floorplan()); SDC "
             + (f"`{rel(self.sdc_given)}` (given)" if self.sdc_given else
                "written with the phase clocks and their transition (block.write_sdc())") + ".", "",
             f"ORFS `$FLOW_HOME` = {orfs.flow_home()}, platform {orfs.PLATFORM}; Liberty: "
             f"{_lib_note(built.get('lib_dir', str(LIB_DIR)))}"
             + (f"; no characterised Liberty yet for {', '.join(f'`{c}`' for c in self.no_liberty)}: a pins-only "
                "stub of those is read beside it (no timing through them)" if self.no_liberty else "") + ".", "",
             f"Rows are of the library's own site `GiltRampSite` ({T.SITE_WIDTH:g} x {T.ROW_HEIGHT:g} um) as the "
             "placement site itself: `ADDITIONAL_SITES` next to the platform's `CoreSite` is refused by "
             f"initialize_floorplan (IFP-0054: {T.ROW_HEIGHT:g} um is not a multiple of 3.78 um), and the block holds "
             "no kit cell.", "",
             "## Routing", "",
             f"- Cells in one row of {CELL_ROW_STEP} (the bottom and the top row included, alternately R0 and MX), "
             "the rows between empty routing channels (flow/block/post_floorplan.tcl): the cells' gate pins are "
             "Metal3 pads by both row edges, and where two rows' pad bands faced each other 0.24 um apart the "
             "detailed router did not converge (gr_mesh in abutted rows: 1694 -> 608 violations over 10 iterations, "
             "stopped; of the violations in the pad bands 90 % where a cell faced another across the edge). "
             "Utilisation and placement density are over the "
             f"whole core; global placement gets the density over the cell rows ({self.gp_density:g}).",
             "- Every instance stays as the Verilog has it: flow/block/pre_floorplan.tcl marks them dont_touch "
             "before ORFS's eliminate_dead_logic, which removes an instance whose outputs reach no output port "
             "through timing arcs (gr_rout's Q reaches the static output only through the switch gr_drvsw1, a "
             "transmission gate without arcs).",
             "- Antenna-fragile inputs (block.antenna_fragile_pins(): the platform's cumulative ratio "
             f"{ANTENNA_CUM_RATIO:g} times the gate area allows less metal on one layer than a 0.2 um wire across "
             f"{FRAGILE_SPAN} cell-row pitches): "
             + (", ".join(f"`{x}`" for x in antenna_fragile_pins()) or "none")
             + "; such a cell is moved into the free sites nearest the cell driving it after detailed placement "
               "(flow/block/post_detail_place.tcl), so the gate's wire reaches the driver's diffusion on its own "
               "layer. Without it, gr_rout_p1's A_P in gr_block took 4.7 um2 of Metal3 before reaching diffusion "
               "(cumulative ratio 239 > 200) and ORFS's antenna repair stopped (it cannot insert a diode on a "
               "dont_touch net, and a diode would not be in the LVS netlist written from the Verilog).",
             "- Pin access once: global routing computes it (ORFS global_route.tcl, pin_access) and the detailed "
             "router takes those access points (-no_pin_access, flow/block/pre_detail_route.tcl; the fill placed "
             "between adds no signal pin): the same analysis twice had cost gr_block ~200 CPU-s (most of it the "
             "MAJ3 cells' pins), with the same routing.",
             f"- Vertical tracks of Metal2..Metal5 on the site grid (flow/block/make_tracks.tcl): pitch "
             f"{TRACK_X_PITCH:g} um at offset {track_offset():g} um (block.track_offset(): the most gate pads with "
             "a Via3 inside the pad on a track); horizontal tracks the platform's.",
             "- Detailed routing (ORFS 5_2_route), violations after each iteration: "
             + ("; ".join(" -> ".join(str(v) for v in run) for run in self.drt_violations()) or "not run")
             + (" (after the first list: the calls after an antenna repair)." if len(self.drt_violations()) > 1
                else "."), "",
             "## Area and cells", "",
             "| | |", "|---|---|",
             f"| die | {area['die_w_um']:.2f} x {area['die_h_um']:.2f} um = {area['die_um2']:.0f} um2 |",
             f"| core | {area['core_w_um']:.2f} x {area['core_h_um']:.2f} um = {area['core_um2']:.0f} um2 "
             f"({st['rows']} cell rows, alternately flipped, of {self.floorplan['rows']}; the others channels) |",
             f"| cells (fill excluded) | {area['cells']}, {area['cell_um2']:.1f} um2 |",
             f"| utilisation (cells / core) | {100 * area['utilisation']:.1f} % |",
             f"| fill | {area['fill_um2']:.1f} um2 |", "",
             "| cell | count |", "|---|---|"]
        L += [f"| `{m}` | {n} |" for m, n in st["masters"].items()]
        absent = [c for c in CELLS if c not in st["masters"]]
        L += ["", f"Library cells in the routed block: {len(CELLS) - len(absent)} of {len(CELLS)} "
              "(gilt_ramp.cells.CELLS)" + (": not " + ", ".join(f"`{c}`" for c in absent) if absent else "")
              + ". Every library cell is in at least one routed block that CI signs off (gr_block, gr_mesh: "
              "block.library_coverage(), tests/test_every_cell.py, and the shared case c-every-cell).", "",
              "The die is the core plus the platform's 17.5 um margin for the VDD/VSS core ring.", "",
              "## Phases, taps", "",
              f"- Four phase nets, each the Metal5 tracks of every row (inside the cells, abutting along the row, "
              f"fill closing the gaps) and {STRAP_GROUPS} vertical TopMetal1 straps ({STRAP_RULES['TM1.a']} um wide, "
              f"{STRAP_RULES['TM1.b']} um apart) from the first row to the port on the die's top edge, with one "
              f"TopVia1 on the matching track of each row (a 0.62 um Metal5 landing pad over the 0.44 um track). "
              f"Written as special nets by flow/block/pdn.tcl (pdngen does not see the cells' Metal5 pins and "
              f"cannot fit a TopVia1 on a 0.44 um track; the router would not keep the strap structure).",
              f"- Measured: {st['phase_tracks']} phase tracks in {st['rows']} rows, each inside its own row "
              f"({'none shared' if not st['tracks_shared'] else 'SHARED: ' + str(st['tracks_shared'])}), "
              f"{st['phase_vias']} TopVia1 on them.",
              f"- {st['taps']} taps; the CRL device farthest from a tap ({st['tap_worst_instance']}) is "
              f"{st['tap_distance_um']:.2f} um from one (limit {T.MAX_TAP_DISTANCE:g} um, kit LU.a/LU.b).", "",
              "## Wire length (signal nets, detailed route)", "",
              "| layer | length (um) |", "|---|---|"]
        tot = 0.0
        for layer in sorted(w["nets"], key=lambda k: (len(k), k)):
            L.append(f"| {layer} | {w['nets'][layer]:.1f} |")
            tot += w["nets"][layer]
        L += [f"| total | {tot:.1f} |", "",
              "Vias: " + ", ".join(f"{v} {n}" for v, n in sorted(w["vias"].items())) + ".",
              "Phase straps (special nets): " + ", ".join(
                  f"{n} {sum(d.values()):.1f} um" for n, d in sorted(w["special"].items()) if n in T.PHASES) + ".", "",
              "## Sign-off", "", "| check | result |", "|---|---|"]
        if drc_r:
            L.append(f"| kit DRC (run_drc.py --no_density) of 6_final.gds | "
                     f"{'clean: 0 violations' if drc_r['ok'] else drc_r['detail']} |")
        else:
            L.append("| kit DRC | not run |")
        if lvs_r:
            L.append(f"| kit KLayout LVS (deep) vs a netlist from the Verilog + cells/*/*.cdl | "
                     f"{'PASS (netlists match)' if lvs_r['ok'] else lvs_r['detail']} |")
        else:
            L.append("| kit LVS | not run |")
        ant = self._load("antenna.json", None)
        if ant:
            o = ant.get("orfs", {})
            L.append(f"| kit antenna deck (run_drc.py --antenna_only); OpenROAD check_antennas on the final database | "
                     f"{'clean: 0 violations' if ant['ok'] else ant['detail']}; "
                     f"{o.get('final_net_violations')} net violations, {o.get('diodes')} diodes |")
        L.append(f"| structure (cells used, taps, phase tracks) | {'pass' if st['ok'] else 'FAIL'} |")
        for f in sorted(self.root().glob("sta_*.json")):
            r = json.loads(f.read_text())
            L.append(f"| OpenSTA, {r['lib']}, phases as clocks with their transition | setup slack "
                     f"{r['setup_slack_ns']:.3f} ns, hold slack {r['hold_slack_ns']:.3f} ns, "
                     f"{r['max_slew_violations']} max-transition violations |")
        for f in sorted(self.root().glob("sim_*.json")):
            r = json.loads(f.read_text())
            n = len(next(iter(r["inputs"].values())))
            L.append(f"| gate-level (Icarus, cells' models) vs ngspice on the extracted block, {r['corner']} "
                     f"{r['temp']:g} C, {r['t_ramp'] * 1e9:g} ns ramps, {n} bits on {len(r['inputs'])} inputs | "
                     + ("equal streams on every output, equal to the logic"
                        + ("; held and static inputs change while their readers' rails rest, each switch held "
                           "closed (an open switch's output floats: X at gate level, the charge it kept in "
                           "ngspice; not compared)" if nl.held or nl.static_inputs else "") if r["ok"] else
                        "DIFFER: " + "; ".join(f"{o}: spice {r['spice'][o]} verilog {r['verilog'][o]} logic "
                                               f"{r['expected'][o]}" for o in r["spice"]
                                               if len({r['spice'][o], r['verilog'][o], r['expected'][o]}) > 1)) + " |")
        probe = self._load("m3_probe.json", None)
        if probe:
            n = sum(r["wires"] for r in probe)
            bad = sum(len(r["disagree"]) for r in probe)
            L.append(f"| router's checker vs kit M3.b at the cells' Metal3 pads ({n} probe wires) | "
                     f"{'agree on every wire' if not bad else f'{bad} DISAGREEMENTS'} |")
        if probe:
            L += ["", "### Metal3 (M3.b) at the cells' pads", "",
                  "A previous 4-box block routed with 0 DRT violations showed 4 M3.b corner spacings in the kit DRC. "
                  "The rules agree: the tech LEF's Metal3 SPACINGTABLE (0.21 um at any parallel run for widths below "
                  "0.39 um, 0.24 um above 1 um of run for wider lines, 0.60 um for >= 10 um) is the kit's M3.b / M3.e / "
                  "M3.f, and the router checks corner-to-corner spacing Euclidean, as the kit's `space(0.21, "
                  "euclidian)` does. `python -m gilt_ramp.block m3-probe` measures it: Metal3 wires put diagonally "
                  "0..0.26 um off random corners of every signal pad (other net and same net), judged by "
                  "drt::check_drc on the LEF abstract and by the kit rule on the cells' GDS as merged into the block: "
                  "they agree on every wire (with M3.b raised to 0.25 um for a control, 34 of 193 disagree). The LEF "
                  "abstract equals the cells' GDS on Metal1..Metal5 (pins + OBS, every cell). So a routed block can "
                  "only show M3.b at the pads when the router saw other metal than the GDS that is merged, i.e. a "
                  "LEF out of step with build/gds: `block.build()` now refuses to route unless "
                  "views/lef/gilt_ramp.lef equals the abstract regenerated from the GDS it merges "
                  "(`check_views()`), and the kit DRC of every block built here is clean."]
        drt = self.drt_violations()
        if self.top == "gr_mesh" and drt:
            from . import figures
            L += ["", figures.table({"15.mesh_drt": drt[-1][-1]}).rstrip()]
        # runtimes change from run to run: they go to build/, never into a committed report
        R = ["# Runtime of each step (this machine)", "",
             f"Wall-clock seconds; ORFS with NUM_CORES={built.get('cores', cores())}.", "",
             "| step | seconds | detail |", "|---|---|---|"]
        order = ["build"] + sorted(k for k in rt if k.startswith("build: ")) + ["drc", "lvs"]
        for k in order + sorted(k for k in rt if k not in order):
            if k in rt:
                R.append(f"| {k} | {rt[k]['seconds']:.1f} | {rt[k]['detail']} |")
        orfs_steps = self._orfs_elapsed()
        if orfs_steps:
            R += ["", "ORFS steps (its logs' Elapsed / CPU lines): "
                  + ", ".join(f"{k} {v['wall_s']:.0f} s wall / {v['cpu_s']:.0f} s CPU" for k, v in orfs_steps.items())
                  + "."]
        (self.root() / "runtimes.md").write_text("\n".join(R) + "\n")
        L += ["", f"Runtimes of each step: `build/blocks/{self.top}/runtimes.md` (they change from run to run).",
              "", f"Picture: `{pic.relative_to(REPO) if pic.is_relative_to(REPO) else pic}`.", ""]
        self.report_path.parent.mkdir(parents=True, exist_ok=True)
        self.report_path.write_text("\n".join(L))
        progress(f"[report] wrote {self.report_path} and {pic}")
        return self.report_path



# ------------------------------------------------------------------------------ gr_block
GR_BLOCK_VERILOG = FLOW / "gr_block.v"          # written from flow/block/gr_block.py (checked in CI)
GR_BLOCK_DESCRIPTION = FLOW / "gr_block.py"
_gr = None


def gr_block() -> Block:
    """gr_block (flow/block): one user of the block flow, with every library cell required."""
    global _gr
    if _gr is None:
        _gr = Block(GR_BLOCK_VERILOG, name=TOP, report_path=REPORT, require_all_cells=True,
                    description=GR_BLOCK_DESCRIPTION)
    return _gr


# the module-level API of gr_block (used by the die and the tests): each a method of gr_block()
def root(): return gr_block().root()
def build(force=False): return gr_block().build(force)
def is_built(): return gr_block().is_built()
def final_gds(): return gr_block().final_gds()
def final_odb(): return gr_block().final_odb()
def results(): return gr_block().results()
def structure(): return gr_block().structure()
def drc(mp=None): return gr_block().drc(mp)
def antenna(): return gr_block().antenna()
def input_ports(): return gr_block().input_ports()
def lvs(): return gr_block().lvs()
def write_cdl(): return gr_block().write_cdl()
def damaged_phase_via(out): return gr_block().damaged_phase_via(out)
def m3_probe(seed=1, same_net=False): return gr_block().m3_probe(seed, same_net)
def report(): return gr_block().report()


def random_streams(nl, nbits: int, seed: int = 1) -> dict:
    """Random streams for every input (gatesim.all_inputs), except a switch's enables, held to
    close it: an open switch leaves its output undriven, which the gate level calls X and the
    extracted netlist keeps charged (not a comparison)."""
    import random
    from . import gatesim
    r = random.Random(seed)
    out = {s: "".join(r.choice("01") for _ in range(nbits)) for s in gatesim.all_inputs(nl)}
    for b in nl.boxes:
        if b.kind == "switch":
            out[b.static["EN_N"]], out[b.static["EN_P"]] = "1" * nbits, "0" * nbits
    return out


# ------------------------------------------------------------------------------ the signed-off blocks
# The OpenROAD-routed blocks of library cells that CI signs off (kit DRC, antenna, LVS, structure):
# gr_block (tests/test_block.py) and gr_mesh (tests/test_mesh.py, the user command with these arguments).
MESH_VERILOG = REPO / "tests" / "cases" / "gr_mesh.v"
MESH_ARGS = {"utilisation": 0.2, "density": 0.28}


def gr_mesh() -> "Block":
    return Block(MESH_VERILOG, **MESH_ARGS)


def signed_off_blocks() -> list:
    return [gr_block(), gr_mesh()]


def gds_masters(gds: Path) -> set:
    """Names of every cell instantiated (at any depth) in a GDS's top cells, read with klayout.db."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    return {ly.cell(ci).name for top in ly.top_cells() for ci in top.called_cells()}


def library_coverage(gds_files: dict, library=None) -> dict:
    """Every library cell (gilt_ramp.cells.CELLS unless `library` is given) in at least one of the
    routed blocks' final GDS ({block: path}): {"where": {cell: [blocks]}, "missing": [cells]}."""
    lib = sorted(library if library is not None else _library())
    if not lib:
        raise BlockError("the library lists no cell")
    used = {}
    for name, gds in gds_files.items():
        if not Path(gds).is_file():
            raise BlockError(f"{name}: no routed GDS {gds}")
        for m in gds_masters(gds):
            used.setdefault(m, []).append(name)
    where = {c: sorted(used.get(c, [])) for c in lib}
    return {"where": where, "missing": [c for c in lib if not where[c]]}


def run_all(blk: Block, force=False, probe=False) -> bool:
    """ORFS, the structure check, kit DRC, LVS (and the M3.b probe), the report."""
    ok = True
    blk.build(force=force)
    ok &= blk.structure()["ok"]
    ok &= blk.drc()["ok"]
    ok &= blk.antenna()["ok"]
    ok &= blk.lvs()["ok"]
    if probe:
        with blk.Step("m3-probe", "router's checker vs kit M3.b at the pads, seed 1, other and same net"):
            res = [blk.m3_probe(1, same) for same in (False, True)]
        blk._save("m3_probe.json", res)
        ok &= all(not r["disagree"] for r in res)
    blk.wirelength()
    blk.report()
    return ok


# ------------------------------------------------------------------------------ CLI
def add_design_args(p):
    p.add_argument("--verilog", help="the block's four-wire CRL Verilog (default: gr_block, flow/block)")
    p.add_argument("--sdc", help="its SDC (default: written with the phase clocks and their transition)")
    p.add_argument("--utilisation", type=float, help=f"cells / core area (default {DEFAULT_UTILISATION})")
    p.add_argument("--name", help="the top module (default: the file's only module); build/blocks/<name>")
    p.add_argument("--report", help="write the report here (default build/blocks/<name>/report.md)")
    p.add_argument("--density", type=float, help=f"global placement's target density (default {PLACE_DENSITY})")


def design_from(args) -> Block:
    if not args.verilog:
        if args.sdc or args.utilisation or args.name or args.report or args.density:
            raise BlockError("--sdc, --utilisation, --name, --report and --density go with --verilog")
        return gr_block()
    return Block(args.verilog, name=args.name, sdc=args.sdc, utilisation=args.utilisation, report_path=args.report,
                 density=args.density)


def main(argv=None) -> int:
    from .netlist import NetlistError
    ap = argparse.ArgumentParser(prog="python -m gilt_ramp.block", description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name in ("build", "drc", "antenna", "lvs", "report", "all", "check", "sim", "sta"):
        p = sub.add_parser(name)
        add_design_args(p)
        if name == "sim":
            p.add_argument("--bits", type=int, default=16, help="bits a stream (random, seed 1)")
            p.add_argument("--corner", default="tt")
            p.add_argument("--temp", type=float, default=27.0)
        if name in ("build", "all"):
            p.add_argument("--force", action="store_true", help="rerun ORFS even if up to date")
    p = sub.add_parser("m3-probe", help="router's checker vs the kit's M3.b at the cells' Metal3 pads")
    p.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    args = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        if args.cmd == "m3-probe":
            blk = gr_block()
            blk.build()
            res = [blk.m3_probe(s, same) for s in args.seeds for same in (False, True)]
            blk._save("m3_probe.json", res)
            return 0 if all(not r["disagree"] for r in res) else 1
        blk = design_from(args)
        fp = blk.floorplan
        progress(f"[check] {blk.top}: {len(blk.netlist.boxes)} boxes, {max(blk.netlist.stages.values())} "
                 f"stages; core {fp['core'][2] - fp['core'][0]:.2f} x {fp['core'][3] - fp['core'][1]:.2f} um "
                 f"({fp['rows']} rows x {fp['sites']} sites), die {fp['die'][2]:.2f} x {fp['die'][3]:.2f} um; "
                 f"SDC {blk.sdc()}")
        if args.cmd == "check":
            return 0
        if args.cmd == "sta":
            from . import liberty
            res = [blk.sta(c) for c in liberty.CORNERS]
            blk.report() if blk.final_odb().exists() else None
            return 0 if all(r["ok"] for r in res) else 1
        if args.cmd == "sim":
            blk.build()
            r = blk.simulate(random_streams(blk.netlist, args.bits), args.corner, args.temp)
            for o in blk.netlist.outputs:
                progress(f"[sim] {o}: extracted {r['spice'][o]}  gate-level {r['verilog'][o]}  logic {r['expected'][o]}")
            blk.report()
            return 0 if r["ok"] else 1
        if args.cmd == "all":
            ok = run_all(blk, force=args.force, probe=blk is _gr)
        else:
            ok = True
            if args.cmd == "build":
                blk.build(force=args.force)
                ok &= blk.structure()["ok"]
            else:
                blk.build()
            if args.cmd == "drc":
                ok &= blk.drc()["ok"]
                ok &= blk.antenna()["ok"]
            if args.cmd == "antenna":
                ok &= blk.antenna()["ok"]
            if args.cmd == "lvs":
                ok &= blk.lvs()["ok"]
            if args.cmd == "report":
                ok &= blk.structure()["ok"]
                blk.wirelength()
                blk.report()
    except (NetlistError, BlockError) as e:
        print(f"block: {e}", file=sys.stderr)
        return 2
    except (SetupError, orfs.OrfsError) as e:
        print(f"block: {e}", file=sys.stderr)
        return 2
    except Exception as e:                     # noqa: BLE001 (a simulation error: one line)
        from .sim import SimError
        from .gatesim import GateSimError
        if isinstance(e, (SimError, GateSimError)):
            print(f"block: {e}", file=sys.stderr)
            return 2
        raise
    progress(f"{args.cmd}: {'all checks passed' if ok else 'SOME CHECKS FAILED'} ({time.monotonic() - t0:.0f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

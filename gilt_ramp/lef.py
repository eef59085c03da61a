"""LEF abstract of every cell, read back from the cell's own GDS (not from the generator).

* SIZE on the template's site; SYMMETRY X (rows flip); CLASS CORE.
* PIN shapes: a signal's Metal3 access pad (the labelled net of the layout, found by connectivity
  from the label); the phases are the Metal5 tracks (USE CLOCK); VDD/VSS the Metal1 rails
  (USE POWER/GROUND).
* ANTENNAGATEAREA / ANTENNADIFFAREA of each signal and phase pin: the gate and source/drain
  diffusion area its net reaches inside the cell (antenna_areas), for the router's antenna checks.
* OBS: every other shape on Metal1..Metal4 (the signals' own Metal1/Metal2, inner nodes, the
  phase via stacks' pads and Metal4 buses), so a router reaches a pin from Metal3 or Metal4.
`check_pins()` compares each LEF pin with the layout shapes it came from.
"""
from pathlib import Path

import klayout.db as db

from . import cells, checks, library
from . import template as T
from .env import REPO

METALS = checks.METALS
LEF_PATH = REPO / "views" / "lef" / "gilt_ramp.lef"


def nets_of(gds: Path, topcell: str):
    """{net name: {metal: db.Region}} for every labelled net, plus '' for unlabelled metal."""
    l2n, regs = checks.connectivity(gds, topcell)
    ly = l2n._layout
    top = ly.cell(topcell)
    out = {}
    circ = l2n.netlist().circuit_by_name(topcell)
    named = {m: db.Region() for m in METALS}
    for net in circ.each_net():
        if not net.name:
            continue
        shapes = {}
        for m in METALS:
            r = l2n.shapes_of_net(net, regs[m], True)
            r.merge()
            shapes[m] = r
            named[m] += r
        out[net.name] = shapes
    out[""] = {m: (db.Region(top.begin_shapes_rec(ly.layer(*T.LAYERS[m]))) - named[m]).merged() for m in METALS}
    return out


def antenna_areas(gds: Path, topcell: str):
    """{net: (gate area, diffusion area) in um2}: the gate area (GatPoly over Activ) and the
    source/drain diffusion each labelled net reaches inside the cell, for the LEF's
    ANTENNAGATEAREA / ANTENNADIFFAREA (what a router's antenna checker and repair read)."""
    l2n, regs = checks.connectivity(gds, topcell, with_poly=True)
    circ = l2n.netlist().circuit_by_name(topcell)
    out = {}
    for net in circ.each_net():
        if not net.name:
            continue
        gate = (l2n.shapes_of_net(net, regs["GatPoly"], True) & regs["Activ"]).merged().area() / 1e6
        diff = l2n.shapes_of_net(net, regs["sd"], True).merged().area() / 1e6
        out[net.name] = (gate, diff)
    return out


def _rects(region):
    """Region -> list of boxes (merged polygons cut into rectangles)."""
    out = []
    for p in region.merged().each():
        if p.is_box():
            out.append(p.bbox())
        else:
            for q in db.Region(p).decompose_trapezoids_to_region().each():
                out.append(q.bbox())
    return sorted(out, key=lambda b: (b.left, b.bottom, b.right, b.top))


def pin_layers(net):
    if net in ("VDD", "VSS"):
        return ("Metal1",)
    if net in T.PHASES:
        return (T.PHASE_TRACK_LAYER,)
    return ("Metal3",)


def _f(v):
    return f"{v / 1000:.3f}"


def macro(name: str) -> str:
    gds = library.cell_gds(name)
    if not gds.exists():
        library.build_cell(name)
    nets = nets_of(gds, name)
    ant = antenna_areas(gds, name)
    W = int(round(cells.build(name).W))
    H = int(round(T.ROW_HEIGHT * 1000))
    lines = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {_f(W)} BY {_f(H)} ;", "  SYMMETRY X ;", f"  SITE {T.SITE_NAME} ;"]
    for net in sorted(n for n in nets if n):
        if net in ("VDD", "VSS"):
            use, direction, layers = ("POWER" if net == "VDD" else "GROUND"), "INOUT", ["Metal1"]
        elif net in T.PHASES:
            use, direction, layers = "CLOCK", "INPUT", [T.PHASE_TRACK_LAYER]
        else:
            use, layers = "SIGNAL", list(pin_layers(net))
            direction = "OUTPUT" if net.startswith("Y") else "INPUT"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        gate, diff = ant.get(net, (0.0, 0.0))
        if use in ("SIGNAL", "CLOCK") and gate > 0:
            lines.append(f"    ANTENNAGATEAREA {gate:.4f} ;")
        if use in ("SIGNAL", "CLOCK") and diff > 0:
            lines.append(f"    ANTENNADIFFAREA {diff:.4f} ;")
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for m in layers:
            rs = _rects(nets[net][m])
            if rs:
                lines.append(f"      LAYER {m} ;")
                lines += [f"        RECT {_f(b.left)} {_f(b.bottom)} {_f(b.right)} {_f(b.top)} ;" for b in rs]
        lines += ["    END", f"  END {net}"]
    # obstructions: every metal shape not given as a pin above
    obs = []
    for m in METALS[:4]:
        r = nets[""][m].dup()
        for net, sh in nets.items():
            if not net:
                continue
            if m not in pin_layers(net):
                r += sh[m]
        rs = _rects(r.merged())
        if rs:
            obs.append(f"    LAYER {m} ;")
            obs += [f"      RECT {_f(b.left)} {_f(b.bottom)} {_f(b.right)} {_f(b.top)} ;" for b in rs]
    if obs:
        lines += ["  OBS", *obs, "  END"]
    lines.append(f"END {name}")
    return "\n".join(lines)


def library_lef(names=None) -> str:
    names = names or sorted(cells.CELLS)
    head = ["# gilt-ramp cells: generated by `make views` from the cells' GDS (gilt_ramp/lef.py)",
            "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            f"SITE {T.SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY X ;",
            f"  SIZE {T.SITE_WIDTH:.3f} BY {T.ROW_HEIGHT:.3f} ;", f"END {T.SITE_NAME}", ""]
    return "\n".join(head + [macro(n) + "\n" for n in names]) + "END LIBRARY\n"


def write(path: Path = None) -> Path:
    path = path or LEF_PATH
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_lef())
    return path


def parse_pins(text: str):
    """{macro: {pin: {layer: [db.Box]}}} from LEF text (only what this module writes)."""
    out, macro_, pin, layer = {}, None, None, None
    for raw in text.splitlines():
        t = raw.split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro_ = out.setdefault(t[1], {})
        elif t[0] == "PIN" and macro_ is not None:
            pin = macro_.setdefault(t[1], {})
        elif t[0] == "END" and pin is not None and len(t) > 1 and t[1] in macro_:
            pin = None
        elif t[0] == "OBS":
            pin = None
        elif t[0] == "LAYER" and pin is not None:
            layer = pin.setdefault(t[1], [])
        elif t[0] == "RECT" and pin is not None:
            x1, y1, x2, y2 = (int(round(float(v) * 1000)) for v in t[1:5])
            layer.append(db.Box(x1, y1, x2, y2))
    return out


def check_pins(lef_text: str, names=None):
    """Each LEF pin shape must lie on its own net in the layout, and each pin's label must lie
    on its LEF shapes. Returns a list of problems."""
    pins = parse_pins(lef_text)
    probs = []
    for name in names or sorted(cells.CELLS):
        if name not in pins:
            probs.append(f"{name}: not in the LEF")
            continue
        nets = nets_of(library.cell_gds(name), name)
        for pin, layers in pins[name].items():
            if "," in pin:
                probs.append(f"{name}: labels {pin} are one net in the layout (short)")
                continue
            if pin not in nets:
                probs.append(f"{name}.{pin}: no such net in the layout")
                continue
            for m, boxes in layers.items():
                lef_r = db.Region()
                for b in boxes:
                    lef_r.insert(b)
                off = lef_r - nets[pin][m]
                if not off.is_empty():
                    probs.append(f"{name}.{pin}: LEF shape on {m} off the layout's {pin} at {off.bbox()}")
        for pin in nets:
            if pin and pin not in pins[name]:
                probs.append(f"{name}.{pin}: labelled in the layout, missing from the LEF")
    return probs

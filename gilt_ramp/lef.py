"""LEF abstract of every cell, read back from the cell's own GDS (not from the generator), with no
assumption about how a cell brings its pins up: everything comes from the shapes and their labels.

* SIZE on the template's site; SYMMETRY X (rows flip). CLASS CORE for logic cells, CORE WELLTAP for
  the tap cell, CORE SPACER for the fills (cells.family).
* PIN ports: a labelled net's shapes on the highest metal that carries its label and on every metal
  above it, with the cuts (Via1..Via4) between two of those metals; a power/ground net (VDD, VSS):
  its shapes on its labelled metal only (the rails, SHAPE ABUTMENT); the phases are USE CLOCK.
* OBS: every other metal shape (Metal1..Metal5) and every other cut (Via1..Via4), whatever its
  net, so a router sees every shape it must keep its own wires and vias away from.
* ANTENNAGATEAREA: the gate area on the pin's net, i.e. GatPoly over Activ of every poly shape
  connected to the net (through Cont, Metal and vias); ANTENNADIFFAREA: the source/drain diffusion
  (Activ not under GatPoly) connected to it. Both from the layout, in um2, on signal and phase pins.
`check()` compares the LEF with the layout both ways: each pin shape on its own net, each label's
net in the LEF, and every metal and cut shape of the layout covered by the LEF (pin or OBS) and
nothing in the LEF that is not in the layout. `grid_report()` lists the signal pins that offer no
point on a routing track of the ORFS platform's tech LEF (on the layers whose pitch the template
repeats).
"""
from pathlib import Path

import klayout.db as db

from . import cells, checks, library
from . import template as T
from .env import REPO

METALS = checks.METALS
CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5")}
LAYERS = METALS + list(CUTS)                  # every layer the LEF describes
POWER = {"VDD": "POWER", "VSS": "GROUND"}
LEF_PATH = REPO / "views" / "lef" / "gilt_ramp.lef"
CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def _connectivity(gds: Path, topcell: str):
    """Nets of the whole stack: source/drain diffusion and gate poly through Cont to Metal1, the
    metals and their vias, named from the metals' labels."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(topcell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    regs = {n: l2n.make_layer(ly.layer(*T.LAYERS[n]), n) for n in ["Activ", "GatPoly", "Cont", *LAYERS]}
    regs["sd"] = regs["Activ"] - regs["GatPoly"]
    l2n.register(regs["sd"], "sd")
    for x in ("sd", "GatPoly", "Cont"):
        l2n.connect(regs[x])
    l2n.connect(regs["sd"], regs["Cont"])
    l2n.connect(regs["GatPoly"], regs["Cont"])
    l2n.connect(regs["Cont"], regs["Metal1"])
    labels = {}
    for m in METALS:
        if m + ".text" in T.LAYERS:
            labels[m] = l2n.make_text_layer(ly.layer(*T.LAYERS[m + ".text"]), m + "_t")
            l2n.connect(regs[m], labels[m])
    checks.connect_vias(l2n, regs, CUTS)
    l2n.extract_netlist()
    return l2n, regs, labels, ly, top


def nets_of(gds: Path, topcell: str):
    """{net name: {layer: db.Region, 'label_layers': [metals], 'gate_area': um2, 'diff_area': um2}}
    for every labelled net, plus '' holding every unlabelled metal and cut shape."""
    l2n, regs, labels, ly, top = _connectivity(gds, topcell)
    out = {}
    circ = l2n.netlist().circuit_by_name(topcell)
    named = {m: db.Region() for m in LAYERS}
    for net in circ.each_net():
        if not net.name:
            continue
        d = {}
        for m in LAYERS:
            r = l2n.shapes_of_net(net, regs[m], True)
            r.merge()
            d[m] = r
            named[m] += r
        d["label_layers"] = [m for m in METALS if m in labels and
                             not l2n.shapes_of_net(net, labels[m], True).is_empty()]
        gate = l2n.shapes_of_net(net, regs["GatPoly"], True) & regs["Activ"]
        d["gate_area"] = gate.merged().area() / 1e6
        d["diff_area"] = l2n.shapes_of_net(net, regs["sd"], True).merged().area() / 1e6
        out[net.name] = d
    out[""] = {m: (db.Region(top.begin_shapes_rec(ly.layer(*T.LAYERS[m]))) - named[m]).merged() for m in LAYERS}
    return out


def layout_layers(gds: Path, topcell: str):
    """{layer: merged db.Region} of every metal and cut of the cell."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(topcell)
    return {m: db.Region(top.begin_shapes_rec(ly.layer(*T.LAYERS[m]))).merged() for m in LAYERS}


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


def port_layers(net, d):
    """The layers of a net given as its pin port (see the module text)."""
    if not d["label_layers"]:
        return ()
    if net in POWER:
        metals = list(d["label_layers"])
    else:
        metals = METALS[METALS.index(d["label_layers"][-1]):]
    metals = [m for m in metals if not d[m].is_empty()]
    cuts = [v for v, (a, b) in CUTS.items() if a in metals and b in metals and not d[v].is_empty()]
    return tuple(sorted(metals + cuts, key=LAYERS_ORDER.index))


LAYERS_ORDER = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]


def _f(v):
    return f"{v / 1000:.3f}"


def _a(v):
    return f"{v:.4f}"


def model_directions(name: str) -> dict:
    """{pin: INPUT | OUTPUT | INOUT} as the cell's hand-written Verilog model declares its module
    ports (cells/<family>/gr_*.v): gr_rout's Q is an output, a switch's A and B are inout. Empty
    when the cell has no model (tap, fill: supply pins only)."""
    import re
    try:
        text = cells.model(name).read_text()
    except FileNotFoundError:
        return {}
    text = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", " ", text, flags=re.S))
    m = re.search(rf"\bmodule\s+{re.escape(name)}\s*\((.*?)\)\s*;", text, re.S)
    if not m:
        return {}
    out, cur = {}, None
    for tok in re.split(r"[\s,]+", m.group(1)):
        if tok in ("input", "output", "inout"):
            cur = tok.upper()
        elif tok and tok not in ("wire", "reg") and cur:
            out[tok] = cur
    return out


def macro(name: str) -> str:
    gds = library.cell_gds(name)
    if not gds.exists():
        library.build_cell(name)
    nets = nets_of(gds, name)
    W = int(round(cells.build(name).W))
    H = int(round(T.ROW_HEIGHT * 1000))
    cls = CLASSES.get(cells.family(name), "CORE")
    lines = [f"MACRO {name}", f"  CLASS {cls} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {_f(W)} BY {_f(H)} ;", "  SYMMETRY X ;", f"  SITE {T.SITE_NAME} ;"]
    ports = {}
    for net in sorted(n for n in nets if n):
        d = nets[net]
        if net in POWER:
            use, direction = POWER[net], "INOUT"
        elif net in T.PHASES:
            use, direction = "CLOCK", "INPUT"
        else:
            use = "SIGNAL"
            direction = model_directions(name).get(net) or ("OUTPUT" if net.startswith("Y") else "INPUT")
        ports[net] = port_layers(net, d)
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        else:
            if d["gate_area"] > 0:
                lines.append(f"    ANTENNAGATEAREA {_a(d['gate_area'])} ;")
            if d["diff_area"] > 0:
                lines.append(f"    ANTENNADIFFAREA {_a(d['diff_area'])} ;")
        lines.append("    PORT")
        for m in ports[net]:
            rs = _rects(d[m])
            lines.append(f"      LAYER {m} ;")
            lines += [f"        RECT {_f(b.left)} {_f(b.bottom)} {_f(b.right)} {_f(b.top)} ;" for b in rs]
        lines += ["    END", f"  END {net}"]
    # obstructions: every metal and cut shape not given as a pin port above
    obs = []
    for m in LAYERS_ORDER:
        r = nets[""][m].dup()
        for net, d in nets.items():
            if net and m not in ports[net]:
                r += d[m]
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


def compare_committed(path: Path = None, regenerated: str = None) -> list:
    """The committed LEF (default views/lef/gilt_ramp.lef) against library_lef() of the current
    cells (or the text given): [] when equal, else one line (missing, cut short, where it differs)."""
    from .env import compare_view
    return compare_view(path or LEF_PATH, library_lef() if regenerated is None else regenerated,
                        "views/lef is stale: run `make views`")


def write(path: Path = None) -> Path:
    path = path or LEF_PATH
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".lef.tmp")
    tmp.write_text(library_lef())
    tmp.replace(path)
    return path


def parse(text: str):
    """{macro: {"pins": {pin: {layer: [db.Box]}}, "obs": {layer: [db.Box]}, "class": str,
    "antenna": {pin: {"gate": um2, "diff": um2}}} from LEF text (only what this module writes)."""
    out, mac, pin, layer, target = {}, None, None, None, None
    for raw in text.splitlines():
        t = raw.split()
        if not t:
            continue
        if t[0] == "MACRO":
            mac = out.setdefault(t[1], {"pins": {}, "obs": {}, "class": None, "antenna": {}})
            pin, target = None, None
        elif mac is None:
            continue
        elif t[0] == "CLASS" and pin is None:
            mac["class"] = " ".join(t[1:]).rstrip(" ;")
        elif t[0] == "PIN":
            pin = t[1]
            target = mac["pins"].setdefault(pin, {})
        elif t[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and pin is not None:
            mac["antenna"].setdefault(pin, {})["gate" if t[0] == "ANTENNAGATEAREA" else "diff"] = float(t[1])
        elif t[0] == "END" and len(t) > 1 and pin is not None and t[1] == pin:
            pin, target = None, None
        elif t[0] == "OBS":
            pin, target = None, mac["obs"]
        elif t[0] == "END" and len(t) == 1 and pin is None:
            target = None
        elif t[0] == "LAYER" and target is not None:
            layer = target.setdefault(t[1], [])
        elif t[0] == "RECT" and target is not None:
            x1, y1, x2, y2 = (int(round(float(v) * 1000)) for v in t[1:5])
            layer.append(db.Box(x1, y1, x2, y2))
    return out


def parse_pins(text: str):
    """{macro: {pin: {layer: [db.Box]}}} from LEF text."""
    return {m: d["pins"] for m, d in parse(text).items()}


def _region(boxes):
    r = db.Region()
    for b in boxes:
        r.insert(b)
    return r.merged()


def check(lef_text: str, names=None):
    """The LEF against each cell's layout, both ways. Returns a list of problems (empty: agree).

    * each pin shape lies on its own net in the layout, on metal and cut layers alike;
    * each labelled net of the layout is a pin of the LEF;
    * on every metal and cut layer, the LEF's pins and OBS together cover the layout's shapes
      exactly: a cut or metal shape missing from the LEF, or one the layout does not have, is caught;
    * the antenna areas equal the layout's (gate area, diffusion area of the pin's net);
    * tap and fill cells carry CLASS CORE WELLTAP / CORE SPACER."""
    lef = parse(lef_text)
    probs = []
    for name in names or sorted(cells.CELLS):
        if name not in lef:
            probs.append(f"{name}: not in the LEF")
            continue
        gds = library.cell_gds(name)
        nets = nets_of(gds, name)
        mac = lef[name]
        want_cls = CLASSES.get(cells.family(name), "CORE")
        if mac["class"] != want_cls:
            probs.append(f"{name}: CLASS {mac['class']}, expected {want_cls}")
        for pin, layers in mac["pins"].items():
            if "," in pin:
                probs.append(f"{name}: labels {pin} are one net in the layout (short)")
                continue
            if pin not in nets:
                probs.append(f"{name}.{pin}: no such net in the layout")
                continue
            for m, boxes in layers.items():
                if m not in LAYERS:
                    probs.append(f"{name}.{pin}: unknown layer {m}")
                    continue
                off = _region(boxes) - nets[pin][m]
                if not off.is_empty():
                    probs.append(f"{name}.{pin}: LEF shape on {m} off the layout's {pin} at {off.bbox()}")
            if pin not in POWER:
                d = nets[pin]
                got = mac["antenna"].get(pin, {})
                for k, area in (("gate", d["gate_area"]), ("diff", d["diff_area"])):
                    if abs(got.get(k, 0.0) - area) > 1e-4:
                        probs.append(f"{name}.{pin}: ANTENNA{k.upper()}AREA {got.get(k, 0.0):.4f} in the LEF, "
                                     f"{area:.4f} um2 in the layout")
        for pin in nets:
            if pin and pin not in mac["pins"]:
                probs.append(f"{name}.{pin}: labelled in the layout, missing from the LEF")
        lay = layout_layers(gds, name)
        for m in LAYERS:
            boxes = list(mac["obs"].get(m, []))
            for layers in mac["pins"].values():
                boxes += layers.get(m, [])
            lef_r = _region(boxes)
            missing = lay[m] - lef_r
            extra = lef_r - lay[m]
            if not missing.is_empty():
                probs.append(f"{name}: {m} shapes of the layout missing from the LEF "
                             f"({missing.count()}, first at {_rects(missing)[0]})")
            if not extra.is_empty():
                probs.append(f"{name}: {m} shapes in the LEF that the layout does not have "
                             f"({extra.count()}, first at {_rects(extra)[0]})")
    return probs


def check_pins(lef_text: str, names=None):
    """Kept for callers of the earlier check: the full check."""
    return check(lef_text, names)


# ------------------------------------------------------------------------------ routing grid
def tech_tracks(tech_lef: Path = None):
    """{metal: (direction, pitch um, offset um)} from the routing tech LEF of the ORFS platform."""
    from . import orfs
    tech_lef = tech_lef or orfs.flow_home() / "platforms" / orfs.PLATFORM / "lef" / "sg13g2_tech.lef"
    out, layer = {}, None
    for raw in Path(tech_lef).read_text().splitlines():
        t = raw.replace(";", " ").split()
        if not t:
            continue
        if t[0] == "LAYER" and len(t) == 2 and ";" not in raw:      # a layer definition, not a use
            layer = t[1] if t[1] in METALS and t[1] not in out else None
            if layer:
                out[layer] = ["", 0.0, 0.0]
        elif layer and t[0] in ("DIRECTION", "PITCH", "OFFSET"):
            i = ("DIRECTION", "PITCH", "OFFSET").index(t[0])
            out[layer][i] = t[1] if i == 0 else float(t[1])
        elif t[0] == "END" and len(t) == 2 and t[1] == layer:
            layer = None
    return {m: tuple(v) for m, v in out.items()}


def grid_report(lef_text: str, tracks=None):
    """Which signal pins offer an on-track access: a port shape on a metal whose track pitch the
    template repeats (vertical pitch dividing the site width, horizontal pitch dividing the row
    height, so that every placement and flip keeps the cell on the grid) that a track's centre
    line crosses. A pin with no port on an allowed layer is not counted (the template does not allow
    it). Returns ({layer: allowed?}, {macro: [pins off grid]})."""
    tracks = tracks or tech_tracks()
    site, row = int(round(T.SITE_WIDTH * 1000)), int(round(T.ROW_HEIGHT * 1000))
    allowed = {}
    for m, (d, pitch, off) in tracks.items():
        p = int(round(pitch * 1000))
        allowed[m] = p > 0 and ((site % p == 0) if d == "VERTICAL" else (row % p == 0))
    off_grid = {}
    for name, mac in parse(lef_text).items():
        for pin, layers in mac["pins"].items():
            if pin in POWER or pin in T.PHASES:
                continue
            ok = False
            for m, boxes in layers.items():
                if m not in tracks or not allowed[m]:
                    continue
                d, pitch, off = tracks[m]
                p, o = int(round(pitch * 1000)), int(round(off * 1000))
                for b in boxes:
                    lo, hi = (b.left, b.right) if d == "VERTICAL" else (b.bottom, b.top)
                    k = -(-(lo - o) // p)
                    if o + k * p <= hi:
                        ok = True
            if not ok and any(allowed.get(m) for m in layers if m in METALS):
                off_grid.setdefault(name, []).append(pin)
    return allowed, off_grid

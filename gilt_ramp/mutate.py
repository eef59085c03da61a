"""Damaged copies: small, stated transformations of a freshly generated cell's GDS, written
under build/mutants/. Each must be caught by the check named in its docstring."""
import re
from pathlib import Path

import klayout.db as db

from . import template as T
from .env import build_dir


def _open(gds: Path, topcell: str):
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.cell(topcell)


def _save(ly, name: str) -> Path:
    out = build_dir("mutants") / f"{name}.gds"
    ly.write(str(out))
    return out


def _layer(ly, name):
    return ly.layer(*T.LAYERS[name])


def metal1_spacing_cut(gds: Path, topcell: str, gap_um: float = 0.12) -> Path:
    """Caught by the kit's DRC (M1.b = 0.18 um): widen the first n gate contact pad (gate row by
    the VSS edge) sideways until it stands gap_um from the next column's pad."""
    ly, c = _open(gds, topcell)
    li = _layer(ly, "Metal1")
    m1 = db.Region(c.shapes(li))
    m1.merge()
    y = int(round(T.GATE_VIA_Y[0] * 1000))
    pads = sorted((p.bbox() for p in m1.each() if p.bbox().bottom <= y <= p.bbox().top
                   and p.bbox().top < int(T.N_OUTER[0] * 1000) and p.bbox().bottom > 300), key=lambda b: b.left)
    first, nxt = pads[0], pads[1]
    gap = int(round(gap_um * 1000))
    c.shapes(li).insert(db.Box(first.left, first.bottom, nxt.left - gap, first.top))
    return _save(ly, f"{topcell}__m1_spacing")


def remove_only_contact(gds: Path, topcell: str) -> Path:
    """Caught by LVS (KLayout deck and netgen): delete the single Cont that joins the first
    pass gate's NMOS gate (GatPoly) to its Metal1 gate pad, so that gate floats."""
    ly, c = _open(gds, topcell)
    cont, poly = _layer(ly, "Cont"), _layer(ly, "GatPoly")
    polys = db.Region(c.shapes(poly))
    on_poly = [s for s in c.shapes(cont).each() if not (polys & db.Region(s.bbox())).is_empty()]
    victim = min(on_poly, key=lambda s: (s.bbox().bottom, s.bbox().left))
    c.shapes(cont).erase(victim)
    return _save(ly, f"{topcell}__no_gate_contact")


def copy_kit_cell(kit_gds: Path, kit_cell: str, as_name: str) -> Path:
    """Caught by the XOR check: a kit cell copied and renamed into the library."""
    ly, _ = _kit_copy(kit_gds, kit_cell, as_name)
    return _save(ly, f"{as_name}__kit_copy")


def _kit_copy(kit_gds: Path, kit_cell: str, as_name: str):
    ly = db.Layout()
    ly.read(str(kit_gds))
    c = ly.cell(kit_cell)
    c.flatten(True)
    keep = c.cell_index()
    for other in [x.cell_index() for x in ly.each_cell() if x.cell_index() != keep]:
        if ly.is_valid_cell_index(other):
            ly.delete_cell(other)
    c.name = as_name
    return ly, c


def mirrored_kit_copy(kit_gds: Path, kit_cell: str, as_name: str) -> Path:
    """Caught by the XOR check: a kit cell copied, mirrored about the y axis and renamed."""
    ly, c = _kit_copy(kit_gds, kit_cell, as_name)
    c.transform(db.Trans(db.Trans.M90))
    return _save(ly, f"{as_name}__kit_mirrored")


def kit_copy_plus_metal1_square(kit_gds: Path, kit_cell: str, as_name: str, side_um: float = 0.3) -> Path:
    """Caught by the XOR check: a kit cell copied with one Metal1 square added, in the middle of
    the cell's box where no Metal1 lies (else at its centre)."""
    ly, c = _kit_copy(kit_gds, kit_cell, as_name)
    li = _layer(ly, "Metal1")
    m1 = db.Region(c.shapes(li))
    bb = db.Region(c.shapes(_layer(ly, "prBoundary"))).bbox()
    bb = bb if not bb.empty() else c.bbox()
    a = int(round(side_um / ly.dbu))
    spots = [db.Box(x, y, x + a, y + a) for y in range(bb.bottom, bb.top - a, 50) for x in range(bb.left, bb.right - a, 50)]
    free = [s for s in spots if (m1 & db.Region(s.enlarged(200, 200))).is_empty()]
    ctr = bb.center()
    sq = min(free, key=lambda s: s.center().distance(ctr)) if free else db.Box(ctr.x - a // 2, ctr.y - a // 2,
                                                                                 ctr.x + a // 2, ctr.y + a // 2)
    c.shapes(li).insert(sq)
    return _save(ly, f"{as_name}__kit_plus_m1")


def kit_copy_shape_moved(kit_gds: Path, kit_cell: str, as_name: str, layer: str = "GatPoly", dx_nm: int = 5) -> Path:
    """Caught by the XOR check: a kit cell copied with one shape (the largest on `layer`) moved by
    dx_nm in x."""
    ly, c = _kit_copy(kit_gds, kit_cell, as_name)
    li = _layer(ly, layer)
    shapes = list(c.shapes(li).each())
    victim = max(shapes, key=lambda s: s.bbox().area())
    victim.transform(db.Trans(int(round(dx_nm * 0.001 / ly.dbu)), 0))
    return _save(ly, f"{as_name}__kit_moved_{layer}")


def kit_copy_plus_tie_strip(kit_gds: Path, kit_cell: str, as_name: str) -> Path:
    """Caught by the XOR check: a kit cell copied with a substrate-tie strip added below it over
    its width (Activ 0.36 um high with a row of Cont under a Metal1 strip, pSD), the prBoundary
    grown over the strip."""
    ly, c = _kit_copy(kit_gds, kit_cell, as_name)
    prl = _layer(ly, "prBoundary")
    pr = db.Region(c.shapes(prl)).bbox()
    u = lambda um: int(round(um / ly.dbu))
    x0, x1, y1 = pr.left, pr.right, pr.bottom
    c.shapes(_layer(ly, "Activ")).insert(db.Box(x0 + u(0.1), y1 - u(0.62), x1 - u(0.1), y1 - u(0.26)))
    c.shapes(_layer(ly, "pSD")).insert(db.Box(x0, y1 - u(0.75), x1, y1 - u(0.13)))
    c.shapes(_layer(ly, "Metal1")).insert(db.Box(x0 + u(0.05), y1 - u(0.66), x1 - u(0.05), y1 - u(0.22)))
    cont = _layer(ly, "Cont")
    x = x0 + u(0.2)
    while x + u(0.16) <= x1 - u(0.2):
        c.shapes(cont).insert(db.Box(x, y1 - u(0.52), x + u(0.16), y1 - u(0.36)))
        x += u(0.36)
    c.shapes(prl).clear()
    c.shapes(prl).insert(db.Box(x0, y1 - u(0.88), x1, pr.top))
    return _save(ly, f"{as_name}__kit_tie_strip")


def move_phase_track(gds: Path, topcell: str, phase: str = "PHI2", dy_um: float = 0.42) -> Path:
    """Caught by the template checker: shift one phase track (and its label) off its stated y."""
    ly, c = _open(gds, topcell)
    y = int(round(T.PHASE_TRACK_Y[phase] * 1000))
    dy = int(round(dy_um * 1000))
    PL = T.PHASE_TRACK_LAYER
    for name in (PL, PL + ".pin", PL + ".text"):
        li = _layer(ly, name)
        for s in list(c.shapes(li).each()):
            b = s.bbox()
            if b.bottom <= y <= b.top:
                s.transform(db.Trans(0, dy))
    return _save(ly, f"{topcell}__moved_{phase}")


def metal4_bus(gds: Path, topcell: str) -> Path:
    """Caught by the template checker (T7): a Metal4 bus along the row over the n outer via stacks,
    the drawing that left no vertical Metal4 routing track across a cell."""
    ly, c = _open(gds, topcell)
    W = db.Region(c.begin_shapes_rec(_layer(ly, "prBoundary"))).bbox().width()
    y = int(round(T.OUTER_VIA_Y[0] * 1000))
    c.shapes(_layer(ly, "Metal4")).insert(db.Box(105, y - 100, W - 105, y + 100))
    return _save(ly, f"{topcell}__m4_bus")


def short_phase_tracks(gds: Path, topcell: str) -> Path:
    """Caught by the device-free check (pins on separate nets): a bar on the phase layer joining
    the PHI1 and PHI2 tracks."""
    ly, c = _open(gds, topcell)
    y1 = int(round(T.PHASE_TRACK_Y["PHI1"] * 1000))
    y2 = int(round(T.PHASE_TRACK_Y["PHI2"] * 1000))
    c.shapes(_layer(ly, T.PHASE_TRACK_LAYER)).insert(db.Box(200, y1, 500, y2))
    return _save(ly, f"{topcell}__phi_short")


# ------------------------------------------------------------------ chain netlist mutations
def _instances(text, top):
    """(line index, instance name, nets, cell) of every X line of subckt `top` (continuations joined)."""
    lines = text.splitlines()
    out, inside, i = [], False, 0
    while i < len(lines):
        l = lines[i]
        if l.lower().startswith(f".subckt {top.lower()} "):
            inside = True
        elif inside and l.lower().startswith(".ends"):
            break
        elif inside and l.startswith("X"):
            j, toks = i, l.split()
            while j + 1 < len(lines) and lines[j + 1].startswith("+"):
                j += 1
                toks += lines[j][1:].split()
            out.append((i, j, toks[0], toks[1:-1], toks[-1]))
            i = j
        i += 1
    return out


def _subckt_ports(text, cell):
    from .sim import ports_in
    return ports_in(text, cell)


def chain_swap_rails(netlist: Path, top: str, net: str = "x3") -> Path:
    """Damaged chain (a): at the box whose SET input is <net>, the true and complement n wires
    of that input are exchanged (A_N <- <net>_bn, AB_N <- <net>_n): a small, stated change of the
    extracted netlist. Caught by the chain's bit-stream check."""
    text = netlist.read_text()
    lines = text.splitlines()
    for i, j, name, nets, cell in _instances(text, top):
        ports = _subckt_ports(text, cell)
        pos = {p: k for k, p in enumerate(ports)}
        if nets[pos["A_N"]] == f"{net}_n" and nets[pos["AB_N"]] == f"{net}_bn":
            nets[pos["A_N"]], nets[pos["AB_N"]] = nets[pos["AB_N"]], nets[pos["A_N"]]
            lines[i:j + 1] = [" ".join([name] + nets + [cell])] + [""] * (j - i)
            out = netlist.with_name(netlist.stem + "__swap_rails.spice")
            out.write_text("\n".join(lines) + "\n")
            return out
    raise ValueError(f"no box with SET input {net} in {netlist}")


def chain_cut_clamp(netlist: Path, top: str, net: str = "x3") -> Path:
    """Damaged chain (b): in the box driving <net>, the gate node of the NMOS clamp that holds
    YB_N (gate Y_N) is cut from Y_N and left floating; only that one instance is changed (its
    cell's subckt is copied under a new name). Caught as wrong bits or a hold violation."""
    text = netlist.read_text()
    for i, j, name, nets, cell in _instances(text, top):
        ports = _subckt_ports(text, cell)
        if nets[ports.index("Y_N")] != f"{net}_n":
            continue
        m = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends$", text, flags=re.M | re.S)
        body = m.group(0).replace(f".subckt {cell} ", f".subckt {cell}_cut ", 1)
        blines = body.splitlines()
        for k, l in enumerate(blines):
            t = l.split()
            if l.startswith("X") and "sg13_lv_nmos" in l and "w=0.15u" in l and t[1] == "YB_N" and t[2] == "Y_N":
                t[2] = "clamp_gate_cut"
                blines[k] = " ".join(t)
                break
        else:
            raise ValueError(f"no YB_N clamp in {cell}")
        lines = text.splitlines()
        lines[i:j + 1] = [" ".join([name] + nets + [cell + "_cut"])] + [""] * (j - i)
        out = netlist.with_name(netlist.stem + "__cut_clamp.spice")
        out.write_text("\n".join(blines) + "\n" + "\n".join(lines) + "\n")
        return out
    raise ValueError(f"no box driving {net} in {netlist}")


def move_lef_pin(lef_text: str, macro: str = "gr_crlbuf_p1", pin: str = "Y_N", dx_um: float = 0.5,
                 every: bool = False, dy_um: float = 0.0) -> str:
    """Caught by the LEF-vs-layout check: the first RECT of one pin (every RECT: every=True, caught
    by the routing-grid check too when shifted by half a track pitch) shifted by dx_um in x (and dy_um in y)."""
    out, in_macro, in_pin, done = [], False, False, False
    for line in lef_text.splitlines():
        t = line.split()
        if t[:1] == ["MACRO"]:
            in_macro = t[1] == macro
        elif in_macro and t[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and t[:1] == ["END"] and len(t) > 1:
            in_pin = False
        elif in_pin and t and t[0] == "RECT" and (every or not done):
            x1, y1, x2, y2 = (float(v) for v in t[1:5])
            line = line[:line.index("RECT")] + f"RECT {x1 + dx_um:.3f} {y1 + dy_um:.3f} {x2 + dx_um:.3f} {y2 + dy_um:.3f} ;"
            done = True
        out.append(line)
    if not done:
        raise ValueError(f"no pin {macro}.{pin} in the LEF")
    return "\n".join(out) + "\n"


def lef_pin_between_tracks(lef_text: str, macro: str = "gr_crlbuf_p1", pin: str = "A_N", tracks=None) -> str:
    """Caught by the routing-grid check (lef.grid_report): every RECT of one pin replaced by a
    0.1 um square that lies between two tracks in both directions (a quarter pitch past a track)."""
    from . import lef
    tracks = tracks or lef.tech_tracks()
    px = min(p for d, p, _ in tracks.values() if d == "VERTICAL")
    py = min(p for d, p, _ in tracks.values() if d == "HORIZONTAL")
    out, in_macro, in_pin, done = [], False, False, False
    for line in lef_text.splitlines():
        t = line.split()
        if t[:1] == ["MACRO"]:
            in_macro = t[1] == macro
        elif in_macro and t[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and t[:1] == ["END"] and len(t) > 1:
            in_pin = False
        elif in_pin and t[:1] == ["RECT"]:
            x1, y1 = (float(v) for v in t[1:3])
            x = (x1 // px) * px + px / 4
            y = (y1 // py) * py + py / 4
            line = line[:line.index("RECT")] + f"RECT {x:.3f} {y:.3f} {x + 0.1:.3f} {y + 0.1:.3f} ;"
            done = True
        out.append(line)
    if not done:
        raise ValueError(f"no pin {macro}.{pin} in the LEF")
    return "\n".join(out) + "\n"


def remove_lef_cut(lef_text: str, macro: str = "gr_crlbuf_p3", layer: str = "Via3", k: int = 0) -> str:
    """Caught by the LEF-vs-layout check: the k-th RECT on one cut layer of one macro (pin port or
    OBS) deleted, as when a router is not told about a cell's via (issue 15)."""
    out, in_macro, on_layer, seen, done = [], False, False, 0, False
    for line in lef_text.splitlines():
        t = line.split()
        if t[:1] == ["MACRO"]:
            in_macro = t[1] == macro
        elif in_macro and t[:1] == ["LAYER"]:
            on_layer = t[1] == layer
        elif in_macro and t[:1] in (["END"], ["PIN"], ["OBS"]):
            on_layer = False
        elif in_macro and on_layer and t[:1] == ["RECT"] and not done:
            if seen == k:
                done = True
                continue
            seen += 1
        out.append(line)
    if not done:
        raise ValueError(f"no {layer} shape {k} in {macro} in the LEF")
    return "\n".join(out) + "\n"


def liberty_drop_function(lib_text: str, cell: str = "gr_crlbuf_p1", pin: str = "Y_N") -> str:
    """Caught by yosys read_liberty (no -lib): one output's function line deleted."""
    out, in_cell, in_pin, done = [], False, False, False
    for line in lib_text.splitlines():
        s = line.strip()
        if s.startswith("cell ("):
            in_cell = s == f"cell ({cell}) {{"
        elif in_cell and s.startswith("pin ("):
            in_pin = s == f"pin ({pin}) {{"
        elif in_cell and in_pin and s.startswith("function :") and not done:
            done = True
            continue
        out.append(line)
    if not done:
        raise ValueError(f"no function on {cell}.{pin}")
    return "\n".join(out) + "\n"


def swap_pin_labels(gds: Path, topcell: str, a: str = "A_N", b: str = "AB_N") -> Path:
    """Caught by LVS (KLayout deck and netgen): the labels of two inputs exchanged on every layer,
    so the layout's A_N is the schematic's AB_N and the other way round."""
    ly, c = _open(gds, topcell)
    for name in ("Metal1.text", "Metal3.text"):
        li = _layer(ly, name)
        for s in list(c.shapes(li).each()):
            if s.is_text() and s.text_string in (a, b):
                s.text_string = b if s.text_string == a else a
    return _save(ly, f"{topcell}__swap_{a}_{b}")


# ------------------------------------------------------------------------------ Liberty (issue 22)
# Damaged copies of a Liberty file written by gilt_ramp/liberty.py, each wrong in one entry of one cell:
# every one is caught by the independent check (gilt_ramp/libcheck.py, `python -m gilt_ramp.liberty
# recheck`), which compares each entry with a simulation of its own; tests/test_libcheck.py runs them.
def _lib_span(lines, cell, pin=None):
    """(first, end) line indices of a cell group, or of one of its pin groups."""
    a = next((i for i, l in enumerate(lines) if re.match(rf"\s*cell \({re.escape(cell)}\) \{{", l)), None)
    if a is None:
        raise ValueError(f"no cell {cell} in the Liberty file")
    b = next((i for i in range(a + 1, len(lines)) if re.match(r"\s*cell \(", lines[i])), len(lines))
    if pin is None:
        return a, b
    p = next((i for i in range(a, b) if re.match(rf"\s*pin \({re.escape(pin)}\) \{{", lines[i])), None)
    if p is None:
        raise ValueError(f"no pin {pin} in {cell}")
    q = next((i for i in range(p + 1, b) if re.match(r"\s*pin \(", lines[i])), b)
    return p, q


def _scaled(line, factor):
    def one(m):
        x = m.group(0)
        dec = len(x.split(".")[1]) if "." in x else 0
        return f"{float(x) * factor:.{dec}f}"
    return re.sub(r"-?\d+\.\d+", one, line)


def liberty_scale_table(lib_text: str, cell: str, pin: str, table: str, factor: float = 0.5,
                        timing_type: str = None, related: str = None) -> str:
    """Every value of one table of a pin (cell_rise, cell_fall, rise_transition, fall_transition,
    rise_power, fall_power, rise_constraint, fall_constraint; a regular expression) multiplied by
    factor; only in the timing groups whose timing_type matches (setup_rising, hold_\\w+, ...) and of
    that related pin when given."""
    lines = lib_text.split("\n")
    a, b = _lib_span(lines, cell, pin)
    ttype = rel = None
    done = 0
    i = a
    while i < b:
        s = lines[i].strip()
        if re.match(r"(timing|internal_power) \(\) \{", s):
            ttype = rel = None
        m = re.match(r"timing_type : (\S+);", s)
        ttype = m.group(1) if m else ttype
        m = re.match(r'related_pin : "(\S+)";', s)
        rel = m.group(1) if m else rel
        if re.match(rf"{table} \(", s) and (timing_type is None or re.fullmatch(timing_type, ttype or "")) and \
                (related is None or rel == related):
            j = i + 1
            while not lines[j].strip().startswith("}"):
                if '"' in lines[j]:
                    lines[j] = _scaled(lines[j], factor)
                j += 1
            done += 1
            i = j
        i += 1
    if not done:
        raise ValueError(f"no {table} table in {cell}.{pin}" + (f" ({timing_type})" if timing_type else ""))
    return "\n".join(lines)


def _swap_in_pin(lib_text, cell, pin, a, b, pattern=None):
    lines = lib_text.split("\n")
    p, q = _lib_span(lines, cell, pin)
    n = 0
    for i in range(p, q):
        if re.search(pattern or rf"\b({a}|{b})\b", lines[i]):
            new = re.sub(rf"\b{a}\b", "\0", lines[i])
            new = re.sub(rf"\b{b}\b", a, new).replace("\0", b)
            if new != lines[i]:
                lines[i] = new
                n += 1
    if not n:
        raise ValueError(f"no {a} or {b} in {cell}.{pin}")
    return "\n".join(lines)


def liberty_swap_edges(lib_text: str, cell: str, pin: str) -> str:
    """An output's arcs on the other edge of their clock: timing_type rising_edge <-> falling_edge."""
    return _swap_in_pin(lib_text, cell, pin, "rising_edge", "falling_edge", r"timing_type : (rising|falling)_edge;")


def liberty_swap_setup_hold(lib_text: str, cell: str, pin: str) -> str:
    """An input's setup and hold timing types exchanged (setup_X <-> hold_X), the tables where they are."""
    lines = lib_text.split("\n")
    p, q = _lib_span(lines, cell, pin)
    n = 0
    for i in range(p, q):
        m = re.search(r"timing_type : (setup|hold)_(\w+);", lines[i])
        if m:
            other = "hold" if m.group(1) == "setup" else "setup"
            lines[i] = lines[i].replace(f"{m.group(1)}_{m.group(2)}", f"{other}_{m.group(2)}")
            n += 1
    if not n:
        raise ValueError(f"no setup/hold timing in {cell}.{pin}")
    return "\n".join(lines)


def liberty_swap_tables(lib_text: str, cell: str, pin: str, a: str = "rise_power", b: str = "fall_power") -> str:
    """Two table groups of a pin exchanged by name (rise_power <-> fall_power: the SET half's energy
    booked as the RESET half's; cell_rise <-> cell_fall)."""
    return _swap_in_pin(lib_text, cell, pin, a, b, rf"^\s*({a}|{b}) \(")


def liberty_swap_sense(lib_text: str, cell: str, pin: str) -> str:
    """A combinational arc's sense inverted: positive_unate <-> negative_unate."""
    return _swap_in_pin(lib_text, cell, pin, "positive_unate", "negative_unate", r"timing_sense : ")


def liberty_scale_attr(lib_text: str, cell: str, pin: str = None, attr: str = "capacitance",
                       factor: float = 2.0, when: str = None) -> str:
    """One simple attribute multiplied by factor: a pin's capacitance, or (pin None) the cell's
    cell_leakage_power, or (when given) the value of its leakage_power group of that state."""
    lines = lib_text.split("\n")
    a, b = _lib_span(lines, cell, pin)
    for i in range(a, b):
        s = lines[i].strip()
        if pin is None and when is None and re.match(r"pin \(", s):
            break
        if when is not None:
            if s == f'when : "{when}";':
                k = next(k for k in range(i - 1, a, -1) if lines[k].strip().startswith("value :"))
                lines[k] = _scaled(lines[k], factor)
                return "\n".join(lines)
            continue
        if re.match(rf"{attr} : ", s):
            lines[i] = _scaled(lines[i], factor)
            return "\n".join(lines)
    raise ValueError(f"no {attr if when is None else 'leakage_power when ' + when} in {cell}" + (f".{pin}" if pin else ""))


def cut_inner_node_layout(gds: Path, topcell: str, net: str = "YB_N", gap_um: float = 0.20) -> Path:
    """Caught by both LVS and by the extracted ngspice-vs-Verilog check: the Metal1 strap that joins
    an output's n inner diffusion to its Metal2 bar (default the NAND2's AND output YB_N, at the
    series network's output position) cut just above the n inner strip, so the NMOS half of the
    TOP network no longer reaches the output (it cannot return to 0 V through the PMOS alone)."""
    from . import cells, template as T
    built = cells.build(topcell)
    terms = [t for t in built.terms if t.net == net and t.kind == "inner"]
    if not terms:
        raise ValueError(f"{topcell} has no inner strap for {net}")
    x = terms[0].x
    y = int(round((T.N_INNER[1] + 0.12) * 1000))
    g = int(round(gap_um * 1000)) // 2
    ly, c = _open(gds, topcell)
    li = _layer(ly, "Metal1")
    cut = db.Region(db.Box(x - 200, y - g, x + 200, y + g))
    r = db.Region(c.shapes(li)) - cut
    c.shapes(li).clear()
    c.shapes(li).insert(r)
    return _save(ly, f"{topcell}__cut_{net}")


MISMATCH_SCALE = 6.0


def scale_mismatch(section_text: str, factor: float = MISMATCH_SCALE) -> str:
    """Caught by the Monte Carlo check (tests/test_montecarlo.py), test-only: a copy of a Monte Carlo
    model section (montecarlo.section) whose local-mismatch sigmas (every *_mm parameter of the kit's
    sg13g2_moslv_mismatch.lib, read where it lies) are multiplied by factor."""
    pat = re.compile(r"^(\s*\.include\s+)(\S*sg13g2_moslv_mismatch\.lib)\s*$", re.M | re.I)
    m = pat.search(section_text)
    if not m:
        raise ValueError("the section includes no sg13g2_moslv_mismatch.lib")
    params = []
    for line in Path(m.group(2)).read_text().splitlines():
        p = re.match(r"\s*\.param\s+(\w+_mm)\s*=\s*([0-9.eE+-]+)\s*$", line)
        if p:
            params.append(f".param {p.group(1)} = {float(p.group(2)) * factor:.6g}")
    if not params:
        raise ValueError(f"no *_mm parameter in {m.group(2)}")
    return section_text[:m.start()] + "\n".join(params) + section_text[m.end():]


def antenna_plate(gds: Path, topcell: str, pins=None, plate_um=(4.0, 100.0)) -> Path:
    """Caught by the kit's antenna deck (checks.antenna, Ant.b): a long metal plate (plate_um =
    width, length) hung on a gate input. The net of an input pin is found from its label (no
    internal geometry assumed): the first pin whose net reaches no source/drain diffusion, and a
    shape of that net from which a straight strip, on the same metal or (through one via) on the
    metal above, leaves the layout's extent without coming within 0.3 um of any other shape of that
    metal; the plate lies beyond the extent."""
    from . import checks
    l2n, regs = checks.connectivity(gds, topcell)
    ly = l2n._layout
    top = ly.cell(topcell)
    ext = top.bbox()
    circ = next(c for c in l2n.netlist().each_circuit() if c.name == topcell)
    nets = {}
    for net in circ.each_net():
        for name in (net.name or "").split(","):
            if name:
                nets[name] = net
    pins = pins or [p for p in ("A_N", "A_P", "AB_N", "AB_P", "RA_N", "RA_P", "RAB_N", "RAB_P", "A", "B")
                    if p in nets]
    sep, w, length = 300, int(round(plate_um[0] * 1000)), int(round(plate_um[1] * 1000))
    via_up = {below: (via, above) for via, (below, above) in checks.VIAS.items() if below in checks.METALS}
    hv = 95
    for pin in pins:
        net = nets.get(pin)
        if net is None or not l2n.shapes_of_net(net, regs["sd"], True).is_empty():
            continue
        for layer in reversed(checks.METALS):
            mine = l2n.shapes_of_net(net, regs[layer], True)
            others = regs[layer] - mine
            for poly in mine.each():
                b = poly.bbox()
                c = b.center()
                options = [(layer, others, None)]
                if layer in via_up and poly.inside(c):
                    via, above = via_up[layer]
                    options.append((above, regs[above], via))       # every shape of the metal above
                for lay, obstacles, via in options:
                    sw = min(b.width(), 200) if via is None else 200
                    for down in (True, False):
                        y1, y2 = (ext.bottom - 1000, c.y) if down else (c.y, ext.top + 1000)
                        strip = db.Box(c.x - sw // 2, y1, c.x + sw // 2, y2)
                        if not (obstacles & db.Region(strip.enlarged(sep, sep))).is_empty():
                            continue
                        py = y1 - w if down else y2
                        li = ly.layer(*T.LAYERS[lay])
                        top.shapes(li).insert(strip)
                        top.shapes(li).insert(db.Box(c.x - length // 2, py, c.x + length // 2, py + w))
                        if via is not None:
                            top.shapes(ly.layer(*T.LAYERS[via])).insert(db.Box(c.x - hv, c.y - hv, c.x + hv, c.y + hv))
                        return _save(ly, f"{topcell}__antenna_plate")
    raise ValueError(f"{topcell}: no gate-input pin of {pins} can take an antenna plate")


def block_swap_port_wires(netlist: Path, top: str, a: str, b: str) -> Path:
    """Damaged routed block: two of the top subckt's port wires exchanged inside the block (e.g. an
    input's n wire and its complement's: every device and parasitic on a's wire now hangs on b's
    pin and the other way round), i.e. the block wired to the wrong pins. The header is kept, so a
    bench that connects by the header's names still sees the damage. Caught by the block's
    gate-level vs extracted stream check."""
    import re
    text = netlist.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+([^\n]*(?:\n\+[^\n]*)*)\n", text, re.M | re.I)
    if not m:
        raise ValueError(f"no subckt {top} in {netlist}")
    ports = m.group(1).replace("\n+", " ").split()
    if a not in ports or b not in ports:
        raise ValueError(f"{top} has no ports {a}, {b}")
    end = re.compile(r"^\.ends\b", re.M | re.I).search(text, m.end())
    body = text[m.end():end.start() if end else len(text)]
    swap = {a: b, b: a}
    body = re.sub(rf"(?<![\w.#$]){re.escape(a)}(?![\w#$])|(?<![\w.#$]){re.escape(b)}(?![\w#$])",
                  lambda k: swap[k.group(0)], body)
    out = netlist.with_name(netlist.stem + f"__swap_{a}_{b}.spice")
    out.write_text(text[:m.end()] + body + (text[end.start():] if end else ""))
    return out


def energy_unsensed_class(instrumented: str, cls: str = "set_p") -> str:
    """Damaged energy bench: the power sensors of one device class (e.g. every SET PMOS) left out
    of their integrators (the integrator reads 0), so those devices' energy is not counted. Caught
    by the energy balance (device total vs source total, energy.BALANCE_TOL_J)."""
    pat = re.compile(rf"^(Bacc_{re.escape(cls)} 0 acc_{re.escape(cls)} I=)\{{.*\}}$", re.M)
    out, n = pat.subn(r"\g<1>{0}", instrumented)
    if not n:
        raise ValueError(f"no integrator of class {cls} in the instrumented netlist")
    return out


def chain_extra_wire_cap(netlist: Path, top: str, net: str = "x4_n", farad: float = 5e-15) -> Path:
    """Damaged chain: one more capacitor of <farad> from <net> to VSS at the chain's top level
    (as a longer route would add). Caught by the wire-C bound (energy.CI_BOUNDS)."""
    text = netlist.read_text()
    m = re.search(rf"^\.subckt {re.escape(top)} .*?^\.ends$", text, flags=re.M | re.S)
    if not m:
        raise ValueError(f"no subckt {top} in {netlist}")
    body = m.group(0)
    body = body[:-len(".ends")] + f"Cdamage {net} VSS {farad * 1e15:g}f\n.ends"
    out = netlist.with_name(netlist.stem + "__extra_cap.spice")
    out.write_text(text[:m.start()] + body + text[m.end():])
    return out


def rout_writers_swapped(name: str = "gr_rout_p1") -> Path:
    """Caught by both LVS and by the extracted cell against its Verilog model: the output cell drawn
    with its two NMOS writers' gates on each other's wire (QB's writer gated by AB_N, Q's by A_N), so a
    true signal pulls Q down against its PMOS writer. Drawn by the cell's own engine from its
    description with that one change (cells/rout/rout.py elements)."""
    import dataclasses

    from .cells import rout
    from .compact import Writer, build
    els = rout.elements()
    w = [i for i, e in enumerate(els) if isinstance(e, Writer)]
    (ga, da), (gb, db_) = els[w[0]].n, els[w[1]].n
    els[w[0]] = dataclasses.replace(els[w[0]], n=(gb, da))
    els[w[1]] = dataclasses.replace(els[w[1]], n=(ga, db_))
    cell = build(name, els, 1, rout.INPUTS + rout.OUTPUTS)
    out = build_dir("mutants") / f"{name}__writers_swapped.gds"
    cell.write(out)
    return out


def drawn_on_other_pair(name: str = "gr_rbuf_p1", variant: int = 2) -> Path:
    """Caught by the template checker (T6: a cell ..._pk ties its variant's pair): the cell drawn by its
    own generator on another phase pair (its rails on PHI2/PHI2B) under its own name."""
    from . import cells
    fn, _, _ = cells.CELLS[name]
    cell = fn(variant)
    cell.cell.name = name
    out = build_dir("mutants") / f"{name}__pair{variant}.gds"
    cell.write(out)
    return out


# ------------------------------------------------------------------ hand-written schematic (CDL) mutations
# Issue 25: LVS alone must reject a schematic one device of which is just past the setup's W/L
# tolerance, and one whose subcircuit has two ports exchanged in its .SUBCKT line (every instance that
# connects to it by position then puts each of the two nets on the other port). The committed
# schematic is read, never changed: the damaged copy goes to build/mutants/cdl (or `out`).
class SchematicError(ValueError):
    """The schematic, subcircuit, device, parameter or port named is not there (or not once)."""


def _logical(text):
    """The CDL's logical lines: [(first physical line, last physical line, joined text)]; '+' lines
    continue the line before."""
    lines = text.split("\n")
    out = []
    for i, l in enumerate(lines):
        if l.startswith("+") and out:
            a, _, t = out[-1]
            out[-1] = (a, i, t + " " + l[1:].strip())
        else:
            out.append((i, i, l))
    return lines, out


def cdl_subckts(cdl: Path):
    """{subckt name: {"ports": [...], "line": logical index of its .SUBCKT line, "body": [logical
    indices up to .ENDS]}} of a CDL file (names as written; compare them case-insensitively)."""
    _, logical = _logical(Path(cdl).read_text())
    subs, cur = {}, None
    for k, (_, _, t) in enumerate(logical):
        toks = t.split()
        if toks and toks[0].lower() == ".subckt" and len(toks) >= 2:
            cur = toks[1]
            subs[cur] = {"ports": toks[2:], "line": k, "body": []}
        elif toks and toks[0].lower() == ".ends":
            cur = None
        elif cur is not None and toks and not toks[0].startswith("*"):
            subs[cur]["body"].append(k)
    return subs


def _find(names, want, what, where):
    hit = [n for n in names if n == want] or [n for n in names if n.lower() == want.lower()]
    if len(hit) != 1:
        raise SchematicError(f"{where}: {what} {want} found {len(hit)} times")
    return hit[0]


def positional_subckts(cdl: Path):
    """{subckt defined in this file: [(parent subckt, instance name)]} for every subcircuit that another
    subcircuit of the same file instantiates (an X line: nets by position, the subcircuit's name last)."""
    text = Path(cdl).read_text()
    _, logical = _logical(text)
    subs = cdl_subckts(cdl)
    lower = {s.lower(): s for s in subs}
    out = {}
    for parent, d in subs.items():
        for k in d["body"]:
            toks = logical[k][2].split()
            if toks[0][:1].upper() == "X" and toks[-1].lower() in lower:
                out.setdefault(lower[toks[-1].lower()], []).append((parent, toks[0]))
    return out


_PARAM = r"(?i)(?<![\w.])({p})\s*=\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)"


def _device_line(cdl: Path, device: str, subckt: str = None):
    text = Path(cdl).read_text()
    lines, logical = _logical(text)
    subs = cdl_subckts(cdl)
    if subckt is not None:
        subckt = _find(list(subs), subckt, ".SUBCKT", cdl)
        idx = subs[subckt]["body"]
    else:
        idx = [k for d in subs.values() for k in d["body"]]
    names = [logical[k][2].split()[0] for k in idx]
    name = _find(names, device, "device", f"{cdl}" + (f" .SUBCKT {subckt}" if subckt else ""))
    return text, lines, logical, idx[names.index(name)]


def lone_devices(cdl: Path, subckt: str, param: str = "w"):
    """The MOS devices (M lines) of `subckt` that carry `param` and share their terminals (drain and
    source either way round, gate, bulk) and model with no other device of the subcircuit: a change of
    that one device's size cannot hide in a parallel merge (netgen and KLayout add the W of devices in
    parallel)."""
    _, logical = _logical(Path(cdl).read_text())
    subs = cdl_subckts(cdl)
    subckt = _find(list(subs), subckt, ".SUBCKT", cdl)
    devs = []
    for k in subs[subckt]["body"]:
        toks = logical[k][2].split()
        if toks[0][:1].upper() == "M" and len(toks) >= 6:
            d, g, s, b, model = toks[1:6]
            devs.append((toks[0], (frozenset((d, s)), g, b, model.lower()), logical[k][2]))
    keys = [key for _, key, _ in devs]
    return [n for n, key, t in devs if keys.count(key) == 1 and re.search(_PARAM.format(p=re.escape(param)), t)]


def nmos_gate_ports(cdl: Path, subckt: str):
    """Ports of `subckt`, in .SUBCKT order, that drive the gate of an NMOS device inside it."""
    _, logical = _logical(Path(cdl).read_text())
    subs = cdl_subckts(cdl)
    subckt = _find(list(subs), subckt, ".SUBCKT", cdl)
    gates = set()
    for k in subs[subckt]["body"]:
        toks = logical[k][2].split()
        if toks[0][:1].upper() == "M" and len(toks) >= 6 and "nmos" in toks[5].lower():
            gates.add(toks[2])
    return [p for p in subs[subckt]["ports"] if p in gates]


def _write_cdl(lines, cdl: Path, tag: str, out: Path = None) -> Path:
    out = Path(out) if out else build_dir("mutants", "cdl") / f"{Path(cdl).stem}__{tag}.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f".{out.name}.tmp")
    tmp.write_text("\n".join(lines))
    tmp.replace(out)                  # whole or not at all
    return out


def schematic_device_scaled(cdl: Path, device: str, scale: float, param: str = "w", subckt: str = None,
                            out: Path = None) -> Path:
    """A copy of a hand-written schematic with one device's `param` (w or l) multiplied by `scale`
    (e.g. 1.012: 1.2 % wider, just past netgen's 1 % w/l tolerance in the kit's setup; KLayout's deck
    compares W and L exactly). The device is named (searched inside `subckt` if given) and must be
    there once, with `param`=value[unit] on its line. Caught by both LVS tools."""
    text, lines, logical, k = _device_line(cdl, device, subckt)
    a, b, t = logical[k]
    m = list(re.finditer(_PARAM.format(p=re.escape(param)), t))
    if len(m) != 1:
        raise SchematicError(f"{cdl}: {param}= found {len(m)} times on device {device}")
    m = m[0]
    new = t[:m.start(2)] + f"{float(m.group(2)) * scale:.6g}" + t[m.end(2):]
    lines = lines[:a] + [new] + lines[b + 1:]
    return _write_cdl(lines, cdl, f"{device}_{param}x{scale:g}", out)


def schematic_ports_swapped(cdl: Path, subckt: str, a: str, b: str, out: Path = None) -> Path:
    """A copy of a hand-written schematic with ports `a` and `b` exchanged in `subckt`'s .SUBCKT line
    only (its body and every instance line unchanged): each instance that connects to it by position
    now puts a's net on b's devices and the other way round. Caught by both LVS tools."""
    text = Path(cdl).read_text()
    lines, logical = _logical(text)
    subs = cdl_subckts(cdl)
    name = _find(list(subs), subckt, ".SUBCKT", cdl)
    ports = subs[name]["ports"]
    if a == b:
        raise SchematicError(f"{cdl}: ports to exchange must differ ({a})")
    pa = _find(ports, a, "port", f"{cdl} .SUBCKT {name}")
    pb = _find(ports, b, "port", f"{cdl} .SUBCKT {name}")
    i, j = ports.index(pa), ports.index(pb)
    ports = list(ports)
    ports[i], ports[j] = ports[j], ports[i]
    first, last, t = logical[subs[name]["line"]]
    head = t.split()[:2]
    lines = lines[:first] + [" ".join(head + ports)] + lines[last + 1:]
    return _write_cdl(lines, cdl, f"{name}_{pa}_{pb}_swapped", out)


def device_model(cdl: Path, device: str, subckt: str = None) -> str:
    """The model name on a device's line (e.g. sg13_lv_nmos): an M line's sixth field."""
    _, _, logical, k = _device_line(cdl, device, subckt)
    toks = logical[k][2].split()
    if toks[0][:1].upper() != "M" or len(toks) < 6:
        raise SchematicError(f"{cdl}: {device} is not a MOS device line")
    return toks[5]


# ------------------------------------------------------------------ cut-short and garbled inputs (issue 26)
def truncated_copy(path: Path, nbytes: int, out: Path = None) -> Path:
    """The first nbytes of a file (a GDS, LEF or Liberty cut short), in build/mutants/cut (or out)."""
    path = Path(path)
    out = Path(out) if out else build_dir("mutants", "cut") / f"{path.stem}__first{nbytes}{path.suffix}"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_bytes(path.read_bytes()[:nbytes])
    return out


def liberty_garble_value(lib_text: str, cell: str = "gr_crlbuf_p1", pin: str = "Y_N", kind: str = "cell_rise",
                         value: str = "abc") -> str:
    """A Liberty text whose first `kind` table of `cell`.`pin` has its first entry replaced by `value`
    (not a number). Caught by every reader of the tables: the arc recheck, OpenSTA."""
    c = lib_text.find(f"cell ({cell})")
    if c < 0:
        raise ValueError(f"no cell {cell}")
    p = lib_text.find(f"pin ({pin})", c)
    nxt = lib_text.find("\n  cell (", c + 1)
    if p < 0 or (nxt >= 0 and p > nxt):
        raise ValueError(f"no pin {pin} in cell {cell}")
    t = lib_text.find(f"{kind} (", p)
    if t < 0 or (nxt >= 0 and t > nxt):
        raise ValueError(f"no {kind} table on {cell}.{pin}")
    v = lib_text.index('"', lib_text.index("values (", t)) + 1      # the first row, on its line or the next
    end = min(lib_text.index(",", v), lib_text.index('"', v))
    return lib_text[:v] + value + lib_text[end:]

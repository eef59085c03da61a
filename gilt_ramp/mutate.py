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
    ly = db.Layout()
    ly.read(str(kit_gds))
    c = ly.cell(kit_cell)
    c.flatten(True)
    keep = c.cell_index()
    for other in [x.cell_index() for x in ly.each_cell() if x.cell_index() != keep]:
        if ly.is_valid_cell_index(other):
            ly.delete_cell(other)
    c.name = as_name
    return _save(ly, f"{as_name}__kit_copy")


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


def move_lef_pin(lef_text: str, macro: str = "gr_crlbuf_p1", pin: str = "Y_N", dx_um: float = 0.5) -> str:
    """Caught by the LEF-vs-layout check: the first RECT of one pin shifted by dx_um in x."""
    out, in_macro, in_pin, done = [], False, False, False
    for line in lef_text.splitlines():
        t = line.split()
        if t[:2] == ["MACRO", macro]:
            in_macro = True
        elif in_macro and t[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and t and t[0] == "RECT" and not done:
            x1, y1, x2, y2 = (float(v) for v in t[1:5])
            line = line[:line.index("RECT")] + f"RECT {x1 + dx_um:.3f} {y1:.3f} {x2 + dx_um:.3f} {y2:.3f} ;"
            done = True
        out.append(line)
    if not done:
        raise ValueError(f"no pin {macro}.{pin} in the LEF")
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


def halve_liberty_delay(lib_text: str, cell: str = "gr_crlbuf_p1", pin: str = "Y_N") -> str:
    """Caught by the arc re-simulation (liberty.recheck): every value of the cell_rise table of one
    output's SET arc (TOP rising -> pin) halved."""
    out, in_cell, in_pin, in_table, done = [], False, False, False, False
    for line in lib_text.splitlines():
        s = line.strip()
        if s.startswith("cell ("):
            in_cell = s == f"cell ({cell}) {{"
        elif in_cell and s.startswith("pin ("):
            in_pin = s == f"pin ({pin}) {{"
        elif in_pin and s.startswith("cell_rise (") and not done:
            in_table = True
        elif in_table and s.startswith("}"):
            in_table, done = False, True
        elif in_table and '"' in line:
            head, body, tail = line.split('"')
            line = head + '"' + ", ".join(f"{float(v) / 2:.4f}" for v in body.split(",")) + '"' + tail
        out.append(line)
    if not done:
        raise ValueError(f"no cell_rise table for {cell}.{pin}")
    return "\n".join(out) + "\n"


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

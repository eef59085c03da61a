"""Switch cells of the stepwise power-clock driver (gilt_ramp/driver_spec.py), on the template row
(compact engine, gilt_ramp/compact.py).

gr_drvsw<F>: a transmission gate between A and B, on while EN_N is high and EN_P low. One column
of the compact engine holds four devices: its inner NMOS and PMOS strips are one TG (A | EN | B),
its outer strips a second one in parallel, so a column is NMOS 2 x template.NMOS_FINGER_W and
PMOS 2 x template.PMOS_FINGER_W (L = template.L); gr_drvsw<F> has F columns (A | B | A ...),
F odd, so that A's first and B's last outer strap are clear of the gate pins' access columns.
The block sits on no rail (stack=None): the four phase tracks pass through unused.

Pins: EN_N / EN_P are gate pads (the engine's access columns); A and B are Metal2 bars whose
outer Metal3 straps are the access: a router drops a Via2 on the bar at the strap's x and runs
Metal3 up (A) or down (B) to the row edge over its own net's strap.
"""
from gilt_ramp.compact import PAD_H, PAD_HW, Block, CompactCell

MIN_M2_AREA = 0.144e6      # dbu^2, kit M2.d

PINS = ["A", "B", "EN_N", "EN_P"]


def build(cols):
    nets = ["A" if i % 2 == 0 else "B" for i in range(cols + 1)]
    cell = CompactCell(f"gr_drvsw{cols}")
    cell.add(Block(["EN"] * cols, list(nets), list(nets), stack=None))
    cell.finish(pin_nets=["EN_N", "EN_P"])
    for net in ("A", "B"):
        route = next(r for r in cell.routes if r[0] == net)
        xs, y = route[1], route[2]
        bar = next(s.bbox() for s in cell.cell.shapes(cell.layer("Metal2")).each()
                   if s.bbox().contains(xs[0], y) and s.bbox().height() < 300)
        if bar.width() * bar.height() < MIN_M2_AREA:     # a one-column bar: grow it to a via pad (M2.d)
            x = bar.center().x
            cell.box("Metal2", x - PAD_HW, y - PAD_H // 2, x + PAD_HW, y + PAD_H // 2)
        cell.label("Metal2", net, bar)
        cell._m1_label(net, [t for t in cell.terms if t.net == net], y)
        outer = sorted(t.x for t in cell.terms if t.net == net and t.kind == "outer")
        cell.access.append((net, outer[0] if net == "A" else outer[-1], y))
    return cell

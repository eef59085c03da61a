"""Switch cells of the stepwise power-clock driver (gilt_ramp/driver_spec.py), on the template row.

gr_drvsw<F>: one transmission gate between A and B, NMOS F x template.NMOS_FINGER_W and PMOS
F x template.PMOS_FINGER_W (L = template.L), on while EN_N is high and EN_P low. The driver uses
one a level of each phase line (A: the line, B: VSS, a tank or VDD_DRV) and a string of them for
start-up (driver_spec.START_SWITCHES). The four phase tracks pass through unused; A and B are
brought out as Metal4 risers towards the VDD edge, EN_N towards the VSS edge and EN_P towards VDD.
"""
from ..layout import PassGate, RailStrap, RowCell

PIN_NETS = {"A", "B", "EN_N", "EN_P"}


def build(fingers):
    cell = RowCell(f"gr_drvsw{fingers}")
    # two bare Metal1 straps on A left of the gate and two on B right of it: room along each bus
    # for its riser clear of the gate's own (EN_P) riser
    for col in (RailStrap("A"), RailStrap("A"), PassGate("EN_N", "EN_P", "A", "B", fingers),
                RailStrap("B"), RailStrap("B")):
        cell.add(col)
    cell.finish(pin_nets=PIN_NETS)
    _min_area_buses(cell)
    return cell


def _min_area_buses(cell):
    """A gate bus with one terminal is shorter than the kit's Metal2 minimum area (M2.d, 0.144 um2
    at 0.20 um width): lengthen it symmetrically to 0.72 um."""
    from ..layout import M2W, u
    need = u(0.72)
    for net, xs, ty in cell.routes:
        if net not in ("EN_N", "EN_P") or len(xs) != 1:
            continue
        x = xs[0]
        cell.box("Metal2", x - need // 2, ty - M2W // 2, x + need // 2, ty + M2W // 2)

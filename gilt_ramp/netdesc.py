"""Cell descriptions kept apart from their drawing.

A cell is described by its devices only: `Switch(sig, a, b)` is a transmission gate between nets
a and b that conducts when dual-rail signal `sig` is true (NMOS gate on `<sig>_N`, PMOS gate on
`<sig>_P`); `Keeper(n, gate, drain)` is a minimum NMOS (to VSS) or PMOS (to VDD) device
(the clamps, and the static inverters and latch of the interface cells); `Tie(net, channels)`
joins a net's gate channels (a static net on both the n and p gates). The list order is the
drawing order on today's row engine (gilt_ramp/layout.py RowCell); `draw()` is the only place
that knows that engine, so another engine can redraw the same list. Rails are named TOP / BOT
(the cell's clock pair) until the cell is drawn on a template pair.
"""
from dataclasses import dataclass

from .gen1 import template as T
from .gen1.layout import Clamp, Jumper, PassGate, RailStrap, RowCell


@dataclass(frozen=True)
class Switch:
    sig: str
    a: str
    b: str


@dataclass(frozen=True)
class Keeper:
    n: bool
    gate: str
    drain: str
    source: str = None        # None: the rail (VSS for NMOS, VDD for PMOS); else a stacked device


@dataclass(frozen=True)
class Tie:
    net: str
    channels: tuple = ("bottom", "middle", "top")


@dataclass(frozen=True)
class Strap:
    net: str          # a bare rail strap (coupling balance, as in gr_crlbuf)


CLAMPS = (Keeper(False, "YB_P", "Y_P"), Keeper(False, "Y_P", "YB_P"),
          Keeper(True, "YB_N", "Y_N"), Keeper(True, "Y_N", "YB_N"))


def device_count(desc):
    return sum(2 if isinstance(d, Switch) else 1 for d in desc if isinstance(d, (Switch, Keeper)))


def draw(name, desc, variant=None, pin_nets=(), gates=None):
    """Draw a description on the row template; variant k ties TOP/BOT to template.PHASE_PAIRS[k]
    (None: a static cell, no phase tied); gates: {sig: (NMOS gate net, PMOS gate net)} where the
    default "<sig>_N" / "<sig>_P" does not apply."""
    gates = gates or {}
    top, bot = T.PHASE_PAIRS[variant] if variant else (None, None)
    rail = {"TOP": top, "BOT": bot}
    cell = RowCell(name)
    for d in desc:
        if isinstance(d, Switch):
            gn, gp = gates.get(d.sig, (f"{d.sig}_N", f"{d.sig}_P"))
            cell.add(PassGate(gn, gp, rail.get(d.a, d.a), rail.get(d.b, d.b)))
        elif isinstance(d, Keeper):
            cell.add(Clamp(d.n, rail.get(d.gate, d.gate), d.drain, d.source))
        elif isinstance(d, Tie):
            cell.add(Jumper(d.net, d.channels))
        elif isinstance(d, Strap):
            cell.add(RailStrap(rail[d.net]))
    return cell.finish(top_rail=top, bot_rail=bot, pin_nets=set(pin_nets))

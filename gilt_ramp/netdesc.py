"""Cell descriptions by their devices alone, apart from any drawing (issue 17).

`Switch(sig, a, b)` is a transmission gate between nets a and b that conducts when dual-rail
signal `sig` is true (NMOS gate on `<sig>_N`, PMOS gate on `<sig>_P`); `Keeper(n, gate, drain)` is a
minimum NMOS (to VSS) or PMOS (to VDD) device (the clamps, static inverters and latches);
`Tie(net, channels)` joins a net's gate channels. Rails are named TOP / BOT (the cell's clock pair).
The first-generation column engine that drew these lists is gone (the retractile cells are drawn
by the compact engine, gilt_ramp/compact.py); what is left describes the pipelined XOR2 of
cells/crl_xor2 until it is drawn on the compact engine too.
"""
from dataclasses import dataclass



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

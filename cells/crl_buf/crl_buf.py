"""CRL dual-rail buffer (Younis-Knight section 2: the identity gate, I(a) = a).

Signal A is four wires: A_N/A_P (true, driving n/p gates) and AB_N/AB_P (complement).
SET pass gates (controlled by A) are paralleled in the same order by RESET pass gates
(controlled by RA, the copy of A returned by the inverse box):

    TOP --[A  | RA ]-- Y_N       BOT --[A  | RA ]-- Y_P
    TOP --[/A | /RA]-- YB_N      BOT --[/A | /RA]-- YB_P

TOP swings VSS->VDD and BOT VDD->VSS when the cell is SET. Clamps hold the idle output
pair: NMOS Y_N->VSS gated by YB_N and YB_N->VSS gated by Y_N; PMOS Y_P->VDD gated by YB_P,
YB_P->VDD gated by Y_P. Variants p1..p4 tie TOP/BOT to template.PHASE_PAIRS[k].
"""
from .. import template as T
from ..layout import Clamp, PassGate, RailStrap, RowCell

INPUTS = ["A_N", "A_P", "AB_N", "AB_P", "RA_N", "RA_P", "RAB_N", "RAB_P"]
OUTPUTS = ["Y_N", "Y_P", "YB_N", "YB_P"]


# PMOS clamps first, NMOS clamps next: Y_P and YB_P buses meet only over the PMOS clamps,
# Y_N and YB_N only over the NMOS clamps, and Y_P never meets YB_N.
CLAMPS = [Clamp(False, "YB_P", "Y_P"), Clamp(False, "Y_P", "YB_P"),
          Clamp(True, "YB_N", "Y_N"), Clamp(True, "Y_N", "YB_N")]


def columns(invert=False):
    """Y networks, then the four clamps, then the YB networks: the Y and YB Metal2 buses meet
    only over the clamps, so a driven output couples little into its idle twin."""
    yn, yp, ybn, ybp = ("YB_N", "YB_P", "Y_N", "Y_P") if invert else ("Y_N", "Y_P", "YB_N", "YB_P")
    def pair(cn, cp, outn, outp):
        return [PassGate(cn, cp, "TOP", outn), PassGate(cn, cp, "BOT", outp)]
    return (pair("A_N", "A_P", yn, yp) + pair("RA_N", "RA_P", yn, yp) + [RailStrap("TOP")]
            + CLAMPS
            + pair("AB_N", "AB_P", ybn, ybp) + pair("RAB_N", "RAB_P", ybn, ybp) + [RailStrap("TOP")])


def build_row(name, cols, variant):
    top, bot = T.PHASE_PAIRS[variant]
    cell = RowCell(name)
    for c in cols:
        # the row's own rail names: the phases this variant is tied to
        rail = {"TOP": top, "BOT": bot}
        if isinstance(c, PassGate):
            c = PassGate(c.gate_n, c.gate_p, rail.get(c.a, c.a), rail.get(c.b, c.b), c.fingers)
        elif isinstance(c, RailStrap):
            c = RailStrap(rail[c.net])
        cell.add(c)
    return cell.finish(top_rail=top, bot_rail=bot, pin_nets=PIN_NETS)


PIN_NETS = set(INPUTS + OUTPUTS) | {s.replace("A", "B", 1) for s in INPUTS}   # B inputs: NAND2


def build(variant):
    return build_row(f"gr_crlbuf_p{variant}", columns(invert=False), variant)

"""Static-to-dual-rail input cell: one static CMOS input IN -> the four wires of a retractile signal.

    INB = /IN (static inverter, minimum devices)
    TOP --[IN]-- Y_N    BOT --[IN]-- Y_P    TOP --[INB]-- YB_N    BOT --[INB]-- YB_P
A switch "IN" has its NMOS gate on IN and its PMOS gate on INB (and the reverse for "INB"), so the
static pair drives both gate channels; Tie columns join them. IN is held while the cascade runs;
the rails (pair p1: level 0 of the adder) ramp the four wires adiabatically. + 4 clamps.
"""
from ..netdesc import CLAMPS, Keeper, Switch, Tie, draw

INPUTS = ["IN"]
OUTPUTS = ["Y_N", "Y_P", "YB_N", "YB_P"]
DESC = ([Keeper(True, "IN", "INB"), Keeper(False, "IN", "INB"),
         Tie("IN", ("bottom", "middle")), Switch("IN", "TOP", "Y_N"), Switch("IN", "BOT", "Y_P"),
         Tie("INB", ("bottom", "middle", "top")),
         Switch("INB", "TOP", "YB_N"), Switch("INB", "BOT", "YB_P"), Tie("IN", ("middle", "top"))]
        + list(CLAMPS))
GATES = {"IN": ("IN", "INB"), "INB": ("INB", "IN")}       # switch signal -> (NMOS gate, PMOS gate)


def build(variant=1):
    return draw(f"gr_rin_p{variant}", DESC, variant, INPUTS + OUTPUTS, gates=GATES)

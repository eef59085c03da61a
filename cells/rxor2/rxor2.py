"""Retractile dual-rail XOR2 (SET networks only): Y = A xor B, YB = A xnor B.

    n side (TOP):  TOP --[A]-- M1 --[/B]-- Y_N      M1 --[B]-- YB_N
                   TOP --[/A]-- M3 --[B]-- Y_N      M3 --[/B]-- YB_N
    p side (BOT):  the same with BOT, M2, M4, Y_P, YB_P
The inner nodes are shared by the XOR and XNOR branches (12 switches, 24 devices, + 4 clamps).
"""
from ..netdesc import CLAMPS, Switch, draw

INPUTS = ["A_N", "A_P", "AB_N", "AB_P", "B_N", "B_P", "BB_N", "BB_P"]
OUTPUTS = ["Y_N", "Y_P", "YB_N", "YB_P"]
DESC = ([Switch("A", "TOP", "M1"), Switch("A", "BOT", "M2"),
         Switch("AB", "TOP", "M3"), Switch("AB", "BOT", "M4"),
         Switch("B", "M1", "YB_N"), Switch("B", "M3", "Y_N"), Switch("B", "M2", "YB_P"), Switch("B", "M4", "Y_P")]
        + list(CLAMPS)
        + [Switch("BB", "M1", "Y_N"), Switch("BB", "M3", "YB_N"), Switch("BB", "M2", "Y_P"), Switch("BB", "M4", "YB_P")])


def build(variant=1):
    return draw(f"gr_rxor2_p{variant}", DESC, variant, INPUTS + OUTPUTS)

"""Retractile dual-rail majority (carry) MAJ3, SET networks only: Y = MAJ(A, B, C), YB = MAJ(/A, /B, /C).

    Y_N : TOP --[A]-- M1 --[B]-- Y_N,  M1 --[C]-- Y_N,  TOP --[B]-- M2 --[C]-- Y_N
    Y_P : the same from BOT through M3, M4
    YB_N: TOP --[/A]-- M5 --[/B]-- YB_N, M5 --[/C]-- YB_N, TOP --[/B]-- M6 --[/C]-- YB_N
    YB_P: the same from BOT through M7, M8
20 switches (40 devices) + 4 clamps. Chosen instead of a full-adder box: the sum is an XOR2 of the
propagate signal (A xor B, level 1) and the carry, so the carry chain is one MAJ3 a level.
"""
from ..netdesc import CLAMPS, Switch, draw

INPUTS = [f"{s}{w}" for s in ("A", "AB", "B", "BB", "C", "CB") for w in ("_N", "_P")]
OUTPUTS = ["Y_N", "Y_P", "YB_N", "YB_P"]
DESC = ([Switch("A", "TOP", "M1"), Switch("A", "BOT", "M3"),
         Switch("B", "TOP", "M2"), Switch("B", "BOT", "M4"), Switch("B", "M1", "Y_N"), Switch("B", "M3", "Y_P"),
         Switch("C", "M1", "Y_N"), Switch("C", "M2", "Y_N"), Switch("C", "M3", "Y_P"), Switch("C", "M4", "Y_P")]
        + list(CLAMPS)
        + [Switch("CB", "M5", "YB_N"), Switch("CB", "M6", "YB_N"), Switch("CB", "M7", "YB_P"), Switch("CB", "M8", "YB_P"),
           Switch("BB", "M5", "YB_N"), Switch("BB", "M7", "YB_P"), Switch("BB", "TOP", "M6"), Switch("BB", "BOT", "M8"),
           Switch("AB", "TOP", "M5"), Switch("AB", "BOT", "M7")])


def build(variant=1):
    return draw(f"gr_rmaj3_p{variant}", DESC, variant, INPUTS + OUTPUTS)

"""NOT REGISTERED (issue 17, left for the compact cell engine of issue 13): on today's RowCell the
middle channel's seven tracks (with Metal3 overflow) do not route this description for every
phase variant; no schematic or model is written yet.

Pipelined CRL dual-rail majority (carry) MAJ3, SET and RESET networks: Y = MAJ(A,B,C), YB = MAJ(/A,/B,/C).

    Y_N : TOP --[A]-- M1 --[B]-- Y_N, M1 --[C]-- Y_N, TOP --[B]-- M2 --[C]-- Y_N  (Y_P: BOT, M3, M4)
    YB_N: the same on /A, /B, /C through M5, M6                                   (YB_P: BOT, M7, M8)
every switch paralleled by its RESET twin (RA, RB, RC, ...) sharing the inner nodes:
40 switches (80 devices) + 4 clamps.
"""
from ..netdesc import CLAMPS, Switch, draw

INPUTS = [f"{r}{s}{w}" for r in ("", "R") for s in ("A", "AB", "B", "BB", "C", "CB") for w in ("_N", "_P")]
OUTPUTS = ["Y_N", "Y_P", "YB_N", "YB_P"]


def desc():
    d = []
    for r in ("", "R"):
        d += [Switch(r + "A", "TOP", "M1"), Switch(r + "A", "BOT", "M3")]
    for r in ("", "R"):
        d += [Switch(r + "B", "TOP", "M2"), Switch(r + "B", "BOT", "M4"), Switch(r + "B", "M1", "Y_N"),
              Switch(r + "B", "M3", "Y_P")]
    for r in ("", "R"):
        d += [Switch(r + "C", "M1", "Y_N"), Switch(r + "C", "M2", "Y_N"), Switch(r + "C", "M3", "Y_P"),
              Switch(r + "C", "M4", "Y_P")]
    d += list(CLAMPS)
    for r in ("", "R"):
        d += [Switch(r + "CB", "M5", "YB_N"), Switch(r + "CB", "M6", "YB_N"), Switch(r + "CB", "M7", "YB_P"),
              Switch(r + "CB", "M8", "YB_P")]
    for r in ("", "R"):
        d += [Switch(r + "BB", "M5", "YB_N"), Switch(r + "BB", "M7", "YB_P"), Switch(r + "BB", "TOP", "M6"),
              Switch(r + "BB", "BOT", "M8")]
    for r in ("", "R"):
        d += [Switch(r + "AB", "TOP", "M5"), Switch(r + "AB", "BOT", "M7")]
    return d


DESC = desc()


def build(variant):
    return draw(f"gr_crlmaj3_p{variant}", DESC, variant, INPUTS + OUTPUTS)

"""Retractile dual-rail majority (carry) MAJ3, SET networks only: Y = MAJ(A, B, C), YB = MAJ(/A, /B, /C).

    Y_N : TOP --[A]-- M1 --[B]-- Y_N,  M1 --[C]-- Y_N,  TOP --[B]-- M2 --[C]-- Y_N
    Y_P : the same from BOT through M3, M4
    YB_N: TOP --[/A]-- M5 --[/B]-- YB_N, M5 --[/C]-- YB_N, TOP --[/B]-- M6 --[/C]-- YB_N
    YB_P: the same from BOT through M7, M8
20 switches (40 devices) + 4 clamps: 44 devices, the hand-written schematic rmaj3.cdl. Every pass
gate is one column (NMOS 0.50/0.13, PMOS 1.00/0.13), the series ones too, as gr_crlnand2.
Chosen instead of a full-adder box: the sum is an XOR2 of the propagate signal (A xor B, level 1)
and the carry, so the carry chain is one MAJ3 a level.

Drawing (gilt_ramp/compact.py): the Y networks left of the clamps, the YB networks right of them:

    M1 |A| TOP |B| M2 |C| Y |B| M1 |C| Y  .  clamps  .  YB |/C| M5 |/B| YB |/C| M6 |/B| TOP |/A| M5

B, C (and /B, /C) each gate two switches on columns that are not neighbours: they are joined on
the gate rows' Metal3 join tracks (compact.py, "gate joins"), B and C overlapping (one a track).
"""
from gilt_ramp.compact import Block, build as build_cell

from .crl_buf import clamps

INPUTS = [f"{s}{w}" for s in ("A", "AB", "B", "BB", "C", "CB") for w in ("_N", "_P")]
OUTPUTS = ["Y_N", "Y_P", "YB_N", "YB_P"]


def elements():
    return [Block(["A", "B", "C", "B", "C"], ["M1", "TOP", "M2", "Y_N", "M1", "Y_N"],
                  ["M3", "BOT", "M4", "Y_P", "M3", "Y_P"], 1),
            clamps("Y"),
            Block(["CB", "BB", "CB", "BB", "AB"], ["YB_N", "M5", "YB_N", "M6", "TOP", "M5"],
                  ["YB_P", "M7", "YB_P", "M8", "BOT", "M7"], 4)]


def build(variant=1):
    return build_cell(f"gr_rmaj3_p{variant}", elements(), variant, INPUTS + OUTPUTS)

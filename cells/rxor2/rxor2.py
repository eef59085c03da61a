"""Retractile dual-rail XOR2 (SET networks only): Y = A xor B, YB = A xnor B, compact drawing.

    n side (TOP):  TOP --[A]-- M1 --[/B]-- Y_N      M1 --[B]-- YB_N
                   TOP --[/A]-- M3 --[B]-- Y_N      M3 --[/B]-- YB_N
    p side (BOT):  the same with BOT, M2, M4, Y_P, YB_P
The inner nodes are shared by the XOR and XNOR branches (12 switches, 24 devices, + 4 clamps:
28 devices, the hand-written schematic rxor2.cdl). Every pass gate is one column (NMOS 0.50/0.13,
PMOS 1.00/0.13), the series ones too, as gr_crlnand2.

Drawing (gilt_ramp/compact.py): the clamps, then one diffusion run a network (an Euler path of its
six switches) with TOP near its right end (the block's TOP stack there):

    clamps  .  M1 |B| YB |/B| M3 |B| Y |/B| M1 |A| TOP |/A| M3

B and /B each gate two switches between different nodes, on columns that are not neighbours: they
are joined on the gate rows' Metal3 join tracks (compact.py, "gate joins"). Three series/output nets
are open at once, so one p output runs on the sixth bar over the p outer strip (template.OUTER_BAR_Y).
"""
from gilt_ramp.compact import Block, build as build_cell

from .crl_buf import clamps

INPUTS = ["A_N", "A_P", "AB_N", "AB_P", "B_N", "B_P", "BB_N", "BB_P"]
OUTPUTS = ["Y_N", "Y_P", "YB_N", "YB_P"]


def elements():
    return [clamps("Y"),
            Block(["B", "BB", "B", "BB", "A", "AB"], ["M1", "YB_N", "M3", "Y_N", "M1", "TOP", "M3"],
                  ["M2", "YB_P", "M4", "Y_P", "M2", "BOT", "M4"], 5)]


def build(variant=1):
    return build_cell(f"gr_rxor2_p{variant}", elements(), variant, INPUTS + OUTPUTS)

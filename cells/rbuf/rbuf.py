"""Retractile dual-rail buffer (SET network only): Y = A, compact drawing.

    TOP --[A]-- Y_N    BOT --[A]-- Y_P    TOP --[/A]-- YB_N    BOT --[/A]-- YB_P

No RESET copies: in a retractile cascade the input is held while the cell's rails fall, so the
output retracts through the same switches. The clamps hold the idle output pair (between the two
halves, as in gr_crlbuf). Strips:

    TOP network (inner)  TOP |A| Y_N    ...clamps...    YB_N |AB| TOP
    BOT network (outer)  BOT |A| Y_P    ...clamps...    YB_P |AB| BOT

Rails: pair p1 (PHI1/PHI1B); in a cascade each level's group of cells has clock tracks of its own
(one variant is enough: cells/rbuf/rbuf.cdl, docs/liberty.md).
"""
from gilt_ramp.compact import Block, build as build_cell

from .crl_buf import clamps

INPUTS = ["A_N", "A_P", "AB_N", "AB_P"]
OUTPUTS = ["Y_N", "Y_P", "YB_N", "YB_P"]


def elements():
    return [Block(["A"], ["TOP", "Y_N"], ["BOT", "Y_P"], "left"), clamps("Y"),
            Block(["AB"], ["YB_N", "TOP"], ["YB_P", "BOT"], "right")]


def build(variant=1):
    return build_cell(f"gr_rbuf_p{variant}", elements(), variant, INPUTS + OUTPUTS)

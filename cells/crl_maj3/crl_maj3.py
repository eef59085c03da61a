"""Pipelined CRL dual-rail majority (carry) MAJ3, SET and RESET networks (as gr_crlnand2):
Y = MAJ(A, B, C) = AB + AC + BC, YB = MAJ(/A, /B, /C).

    Y_N : TOP --[A]-- M1 --[B]-- Y_N,  M1 --[C]-- Y_N,  TOP --[B]-- M2 --[C]-- Y_N
    YB_N: the same on /A, /B, /C through M5, M6
    Y_P, YB_P: the same from BOT through M3, M4 and M7, M8
Every SET pass gate is paralleled by its RESET twin (RA, RB, RC, ...), sharing the inner nodes as
the paper requires (their charge returns through the RESET network): 40 switches (80 devices)
+ 4 clamps = 84 devices, the hand-written schematic crl_maj3.cdl.

Sizing (the rule of gr_crlnand2): every pass gate is one column, NMOS 0.50/0.13 and PMOS
1.00/0.13, the series ones too (a series path has twice the resistance of a parallel branch).

Drawing (gilt_ramp/compact.py): one diffusion run a network half (an Euler trail of its ten
switches, TOP at both ends and once inside), the Y half left of the clamps, the YB half right of
them, its mirror image:

    TOP |RA| M1 |A| TOP |B| M2 |C| Y |B| M1 |C| Y |RC| M1 |RB| Y |RC| M2 |RB| TOP   .  clamps  .  (mirror, /A ..)

B, C, RB, RC (and their complements) each gate two switches on columns that are not neighbours:
joined on the gate rows' Metal3 join tracks (compact.py, "gate joins"), two overlapping joins at a
time (B with C, RC with RB). Variants p1..p4 tie TOP/BOT to template.PHASE_PAIRS[k].
"""
from gilt_ramp.compact import Block, build as build_cell

from .crl_buf import clamps

INPUTS = [f"{r}{s}{w}" for r in ("", "R") for s in ("A", "AB", "B", "BB", "C", "CB") for w in ("_N", "_P")]
OUTPUTS = ["Y_N", "Y_P", "YB_N", "YB_P"]
# the Y half's trail: positions (T = the rail) and the gate between each two
TRAIL = "T RA M1 A T B M2 C Y B M1 C Y RC M1 RB Y RC M2 RB T".split()


def half(trail, comp):
    """The Block of one output's networks: TOP network on the inner strips, BOT network (its twin
    from BOT through the outer nodes) on the outer strips; comp: the YB half (complement inputs)."""
    pos, gates = trail[0::2], trail[1::2]
    if comp:
        gates = [g + "B" for g in gates]
        pos = [{"M1": "M5", "M2": "M6", "Y": "YB"}.get(p, p) for p in pos]
    outer_node = {"M1": "M3", "M2": "M4", "M5": "M7", "M6": "M8"}
    inner = ["TOP" if p == "T" else f"{p}_N" if p in ("Y", "YB") else p for p in pos]
    outer = ["BOT" if p == "T" else f"{p}_P" if p in ("Y", "YB") else outer_node[p] for p in pos]
    return Block(gates, inner, outer, "left" if pos[0] == "T" else "right")


def elements():
    return [half(TRAIL, False), clamps("Y"), half(TRAIL[::-1], True)]


def build(variant):
    return build_cell(f"gr_crlmaj3_p{variant}", elements(), variant, INPUTS + OUTPUTS)

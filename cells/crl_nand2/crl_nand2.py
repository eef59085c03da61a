"""CRL AND/NAND2 (Younis-Knight fig. 1), compact drawing: 16 pass gates S1-S8, R1-R8, four clamps.

    Y_N : TOP --[/A]-- Y_N  ||  TOP --[/B]-- Y_N       (S1, S2; R1, R2 with /RA, /RB)
    YB_N: TOP --[A]-- M1 --[B]-- YB_N                   (S3, S4; R3, R4: TOP --[RA]-- M1 --[RB]-- YB_N)
    Y_P, YB_P: the same between BOT and the p outputs, series node M2.

Y is NAND(A, B) and YB is AND(A, B). The series node of the SET and RESET chains is shared
(M1, M2) as the paper requires, so its charge is recovered. Strips:

    parallel half  TOP |/A| Y_N |/RA| TOP |/B| Y_N |/RB| TOP      (and BOT .. Y_P .. on the outer strips)
    series half    TOP |A| M1 |B| YB_N |RB| M1 |RA| TOP          (and BOT .. M2 .. YB_P .. M2 .. BOT)

Sizing: every pass gate is one column (NMOS 0.50/0.13, PMOS 1.00/0.13); the series path has
twice the resistance of a parallel branch (first generation: series gates two fingers wide).
"""
from gilt_ramp.compact import Block, Clamps, build as build_cell

from .crl_buf import clamps

INPUTS = ["A_N", "A_P", "AB_N", "AB_P", "RA_N", "RA_P", "RAB_N", "RAB_P",
          "B_N", "B_P", "BB_N", "BB_P", "RB_N", "RB_P", "RBB_N", "RBB_P"]
OUTPUTS = ["Y_N", "Y_P", "YB_N", "YB_P"]


def elements():
    par = Block(["AB", "RAB", "BB", "RBB"], ["TOP", "Y_N", "TOP", "Y_N", "TOP"],
                ["BOT", "Y_P", "BOT", "Y_P", "BOT"], "left")
    ser = Block(["A", "B", "RB", "RA"], ["TOP", "M1", "YB_N", "M1", "TOP"],
                ["BOT", "M2", "YB_P", "M2", "BOT"], "right")
    return [par, clamps("Y"), ser]


def build(variant):
    return build_cell(f"gr_crlnand2_p{variant}", elements(), variant, INPUTS + OUTPUTS)

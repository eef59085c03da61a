"""CRL AND/NAND2 (Younis-Knight fig. 1): 16 pass gates S1-S8, R1-R8, plus four clamps.

    Y_N : TOP --[/A]-- Y_N  ||  TOP --[/B]-- Y_N       (S1, S2; R1, R2 with /RA, /RB)
    YB_N: TOP --[A]-- M1 --[B]-- YB_N                   (S3, S4; R3, R4 in the same order)
    Y_P : BOT --[/A]-- Y_P  ||  BOT --[/B]-- Y_P       (S5, S6; R5, R6)
    YB_P: BOT --[A]-- M2 --[B]-- YB_P                   (S7, S8; R7, R8)

Y is NAND(A, B) and YB is AND(A, B). The series node of the SET and RESET chains is shared
(M1, M2), as the paper requires, so its charge is recovered.

Sizing rule (equal RC on both networks): a parallel-network pass gate is one finger
(NMOS 0.50/0.13, PMOS 1.00/0.13); a series-network pass gate is two fingers (NMOS 2 x 0.50,
PMOS 2 x 1.00), so the series path TOP->YB_N has the resistance of one parallel branch.
"""
from ..layout import PassGate, RailStrap
from .crl_buf import CLAMPS, build_row


def columns():
    """Parallel (Y) networks, the clamps, then the series (YB) networks: Y and YB buses meet
    only over the clamps."""
    cols = []
    for sig in ("A", "RA", "B", "RB"):                # parallel networks, one finger
        cols.append(PassGate(f"{sig}B_N", f"{sig}B_P", "TOP", "Y_N"))
        cols.append(PassGate(f"{sig}B_N", f"{sig}B_P", "BOT", "Y_P"))
    cols += [RailStrap("TOP")] + CLAMPS
    for sig, (na, nb), (pa, pb) in (("A", ("TOP", "M1"), ("BOT", "M2")), ("RA", ("TOP", "M1"), ("BOT", "M2")),
                                    ("B", ("YB_N", "M1"), ("YB_P", "M2")), ("RB", ("YB_N", "M1"), ("YB_P", "M2"))):
        cols.append(PassGate(f"{sig}_N", f"{sig}_P", na, nb, fingers=2))
        cols.append(PassGate(f"{sig}_N", f"{sig}_P", pa, pb, fingers=2))
    return cols


def build(variant):
    return build_row(f"gr_crlnand2_p{variant}", columns(), variant)

"""Retractile dual-rail buffer (SET network only): Y = A.

    TOP --[A]-- Y_N    BOT --[A]-- Y_P    TOP --[/A]-- YB_N    BOT --[/A]-- YB_P

No RESET copies: in a retractile cascade the input is held while the cell's rails fall, so the
output retracts through the same switches. Clamps hold the idle output pair. Rails: pair p1
(a level's own clock pair in the adder).
"""
from ..netdesc import CLAMPS, Strap, Switch, draw

INPUTS = ["A_N", "A_P", "AB_N", "AB_P"]
OUTPUTS = ["Y_N", "Y_P", "YB_N", "YB_P"]
DESC = ([Switch("A", "TOP", "Y_N"), Switch("A", "BOT", "Y_P"), Strap("TOP")] + list(CLAMPS)
        + [Switch("AB", "TOP", "YB_N"), Switch("AB", "BOT", "YB_P"), Strap("TOP")])


def build(variant=1):
    return draw(f"gr_rbuf_p{variant}", DESC, variant, INPUTS + OUTPUTS)

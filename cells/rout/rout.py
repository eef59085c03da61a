"""Dual-rail-to-static output cell: a set/reset latch on the n wires of a retractile signal.

    QB pulled down by A_N (NMOS, gate A_N), Q pulled down by AB_N; Q and QB cross-coupled
    (two minimum inverters). When the signal's level rises, the true or complement n wire
    flips the latch; when it retracts (both n wires at 0) the latch holds Q = A until the next add.
Static (DC VDD only, no clock pair). The p wires of the signal are not used.
"""
from ..netdesc import Keeper, draw

INPUTS = ["A_N", "AB_N"]
OUTPUTS = ["Q", "QB"]
DESC = [Keeper(True, "A_N", "QB"), Keeper(True, "QB", "Q"), Keeper(False, "QB", "Q"),
        Keeper(False, "Q", "QB"), Keeper(True, "Q", "QB"), Keeper(True, "AB_N", "Q")]


def build(variant=None):
    return draw("gr_rout", DESC, None, INPUTS + OUTPUTS)

"""Static-to-dual-rail input cell: one static CMOS input IN -> the four wires of a retractile signal,
compact drawing.

    INB = /IN (static inverter, keeper-size devices on one poly column)
    TOP --[IN]-- Y_N    BOT --[IN]-- Y_P    TOP --[INB]-- YB_N    BOT --[INB]-- YB_P
A switch "IN" has its NMOS gate on IN and its PMOS gate on INB (the reverse for "INB"): the block
columns' gate pins are joined to the inverter by Metal2 runs in the gate rows (compact.Inverter:
IN runs left in the n row and right in the p row, INB the other way), so the inverter sits between
the true and the complement column. IN is held while the cascade runs; the rails (pair p1: level 0
of a cascade) ramp the four wires adiabatically. + 4 clamps. Pin IN: the p gate row's run (Metal3
access up), labelled on the inverter's n gate contact too.

    TOP |IN| Y_N   inverter   clamps   YB_N |INB| TOP     (and BOT .. Y_P .. YB_P .. BOT outside)
"""
from gilt_ramp.compact import Block, Inverter, build as build_cell

from .crl_buf import clamps

INPUTS = ["IN"]
OUTPUTS = ["Y_N", "Y_P", "YB_N", "YB_P"]
# Block gate pins (the engine names a column's n gate <sig>_N, its p gate <sig>_P) -> the static net
TIES = {"IN_N": "IN", "IN_P": "INB", "INB_N": "INB", "INB_P": "IN"}


def elements():
    return [Block(["IN"], ["TOP", "Y_N"], ["BOT", "Y_P"], "left"), Inverter("IN", "INB", dict(TIES)),
            clamps("Y"), Block(["INB"], ["YB_N", "TOP"], ["YB_P", "BOT"], "right")]


def build(variant=1):
    return build_cell(f"gr_rin_p{variant}", elements(), variant, INPUTS + OUTPUTS)

"""NOT IN THE LIBRARY (cells.STUDY; figure 17.crl_xor2_cells unmet): the pipelined CRL dual-rail
XOR2/XNOR2 in the one form the compact row holds, kept drawn and checked for the record
(reports/crl_xor2.md, `python -m gilt_ramp.xor2_study`). Y = A xor B, YB = A xnor B.

    SET   n side (TOP):  TOP --[A]-- M1 --[/B]-- Y_N     M1 --[B]-- YB_N
                         TOP --[/A]-- M3 --[B]-- Y_N     M3 --[/B]-- YB_N
          p side (BOT):  the same with BOT, M2, M4, Y_P, YB_P
    RESET the same network on RA, /RA, RB, /RB through inner nodes of its own: M5, M7 (n side),
          M6, M8 (p side)
24 switches (48 devices, every pass gate NMOS 0.50/0.13, PMOS 1.00/0.13, the series ones too,
as gr_crlnand2) + 4 clamps = 52 devices, the hand-written schematic crl_xor2.cdl, model
gr_crlxor2.v. Drawn as two retractile XOR2 blocks (gr_rxor2_p1), mirror images, on either side of
the clamps:

    M1 |A| TOP |/A| M3 |B| Y |/B| M1 |B| YB |/B| M3   .  clamps  .
                                 M5 |RB| YB |/RB| M7 |RB| Y |/RB| M5 |RA| TOP |/RA| M7

B, /B (and RB, /RB) are joined on the gate rows' Metal3 join tracks, crossing, one on each track;
one p output runs on the sixth bar. 9.12 x 5.88 um; p1..p4 kit DRC between taps, antenna, both
LVS, XOR and template clean.

Why this form and not the paper's (each RESET pass gate beside its SET twin on the same inner
nodes, the same 52 devices): gilt_ramp/colsearch.py, exhaustive over block splits and orders,
column orders, block reversal, the clamps' place, the BOT network's order, the TOP stacks, the two
join tracks a gate row and the six bars, finds no drawing of it (none with a seventh bar either;
one with eight, or with the join rules dropped: the bars with the join tracks bind, since B, /B,
RB, /RB each gate two switches with no node in common). Nor of six variants that recover the
charge with 14 or 16 columns (colsearch.NETWORKS). This form and `half` are the ones that fit.

Why it is not in the library: its logic is the paper's (RA = A whenever both are valid; while one
input set is valid only its network conducts in either form, while both are valid the paper's
mixed paths join the same nodes as its pure ones), but not its charge. A SET-charged inner node
(M1 when A = 1) is cut off when the SET inputs go idle and keeps its charge through the RESET; the
next SET inputs join it, with TOP at rest, to TOP (charge dumped) or to the output that must stay
idle (charge shared: an idle output pushed 0.32..0.44 V towards its gates' threshold, where
gr_crlnand2 and gr_crlmaj3 see 0.08..0.19 V by the same measure); and the
RESET node (M5, at rest) is joined to TOP high when the RESET inputs arrive. Measured (tt 27 C,
reports/crl_xor2.md): 14.4 fJ a cycle at 100 ns ramps against 0.76 (gr_crlnand2) and 1.28
(gr_crlmaj3, 84 devices); the same devices at schematic level 10.3 fJ unshared against 1.07 fJ
shared. And at ss 125 C the extracted cell fails its check: an idle YB_P at 1.132 V (< 95 % VDD)
at the end of SET (vector A=1 B=0 after A=0 B=1). Variants p1..p4 tie TOP/BOT to
template.PHASE_PAIRS[k].
"""
from gilt_ramp.compact import Block, build as build_cell

from .crl_buf import clamps

INPUTS = [f"{r}{s}{w}" for r in ("", "R") for s in ("A", "AB", "B", "BB") for w in ("_N", "_P")]
OUTPUTS = ["Y_N", "Y_P", "YB_N", "YB_P"]


def elements():
    set_net = Block(["A", "AB", "B", "BB", "B", "BB"], ["M1", "TOP", "M3", "Y_N", "M1", "YB_N", "M3"],
                    ["M2", "BOT", "M4", "Y_P", "M2", "YB_P", "M4"], 1)
    reset_net = Block(["RB", "RBB", "RB", "RBB", "RA", "RAB"], ["M5", "YB_N", "M7", "Y_N", "M5", "TOP", "M7"],
                      ["M6", "YB_P", "M8", "Y_P", "M6", "BOT", "M8"], 5)
    return [set_net, clamps("YB"), reset_net]


def build(variant):
    return build_cell(f"gr_crlxor2_p{variant}", elements(), variant, INPUTS + OUTPUTS)
